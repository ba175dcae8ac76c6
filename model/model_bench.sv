`timescale 1ns / 1ps

module model_bench;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_mode = 1'b0;
    logic [9:0] code;
    logic       done;
    logic       pd;

    ticsense_model model (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .enable    (1'b1),
        .code      (code),
        .done      (done),
        .pd        (pd),
        .osr       (3'd0),
        .result    (),
        .ready     ()
    );

    always #250 clk = ~clk;

    // one frame at the given sensor value; the code is registered at the edge that raises done
    task automatic convert(input real sensor, output int result);
        model.sensor_ff = sensor;
        @(posedge done);
        #1 result = code;
    endtask

    // smallest sensor value in [low, high] that codes at least target, to within resolution
    task automatic transition(input int target, input real low, input real high,
                              input real resolution, output real found);
        int result;
        while (high - low > resolution) begin
            convert((low + high) / 2.0, result);
            if (result >= target)
                high = (low + high) / 2.0;
            else
                low = (low + high) / 2.0;
        end
        found = high;
    endtask

    initial begin
        int result;
        int mode;
        int draws;
        int repeats;
        int frame;
        int below;
        int above;
        string lower_text;
        string upper_text;
        real strobe_sum;
        real store_sum;
        real sensor;
        real low;
        real high;
        real found;
        string key;

        if ($value$plusargs("test_mode=%d", mode))
            test_mode = mode[0];

        // reset asserted after the parameters are read; every code is read at done, so the
        // release time does not matter
        #1 rst_n = 1'b0;
        #1099 rst_n = 1'b1;

        // test_mode is taken at cycle 14, so the first frame after reset senses the sensor
        if (test_mode)
            @(posedge done);

        // rms of the model's own noise draws at the parameters' scale
        if ($value$plusargs("noise_draws=%d", draws)) begin
            strobe_sum = 0.0;
            store_sum = 0.0;
            for (int draw = 0; draw < draws; draw++) begin
                strobe_sum += (model.strobe_noise_uv * model.unit_normal()) ** 2;
                store_sum += (model.store_noise_uv * model.unit_normal()) ** 2;
            end
            $display("noise_rms %0d %.4f %.4f", draws, (strobe_sum / draws) ** 0.5,
                     (store_sum / draws) ** 0.5);
        end

        // one frame for each +sensorN=fF, in order, each repeated +repeat times, printed
        // as the raw code
        if (!$value$plusargs("repeat=%d", repeats))
            repeats = 1;
        frame = 0;
        for (int index = 0; ; index++) begin
            key = $sformatf("sensor%0d=%%f", index);
            if (!$value$plusargs(key, sensor))
                break;
            for (int again = 0; again < repeats; again++) begin
                convert(sensor, result);
                $display("code %0d %.4f %0d", frame, sensor, result);
                frame++;
            end
        end

        // the transitions on either side of each +sensorN, into its own code and into the
        // next, within 8 fF
        if ($test$plusargs("nearest")) begin
            for (int index = 0; ; index++) begin
                key = $sformatf("sensor%0d=%%f", index);
                if (!$value$plusargs(key, sensor))
                    break;
                convert(sensor, result);
                lower_text = "none";
                upper_text = "none";
                if (result > 0) begin
                    convert(sensor - 8.0, below);
                    if (below >= result)
                        $fatal(1, "model_bench: code %0d both at %.4f fF and 8 fF below", result, sensor);
                    transition(result, sensor - 8.0, sensor, 1e-5, found);
                    lower_text = $sformatf("%.6f", found);
                end
                if (result < 1023) begin
                    convert(sensor + 8.0, above);
                    if (above <= result)
                        $fatal(1, "model_bench: code %0d both at %.4f fF and 8 fF above", result, sensor);
                    transition(result + 1, sensor, sensor + 8.0, 1e-5, found);
                    upper_text = $sformatf("%.6f", found);
                end
                $display("near %0d %.4f %0d %s %s", index, sensor, result, lower_text, upper_text);
            end
        end

        // every code transition between +sweep_low and +sweep_high, by bisection, since
        // a successive-approximation code never falls as the sensor rises
        if ($value$plusargs("sweep_low=%f", low) && $value$plusargs("sweep_high=%f", high)) begin
            convert(low, result);
            if (result != 0)
                $fatal(1, "model_bench: the sweep starts at code %0d, not 0", result);
            convert(high, result);
            if (result != 1023)
                $fatal(1, "model_bench: the sweep ends at code %0d, not 1023", result);
            for (int target = 1; target < 1024; target++) begin
                transition(target, low, high, 1e-4, found);
                $display("transition %0d %.5f", target, found);
                low = found - 1e-4;
            end
        end

        $finish;
    end

endmodule
