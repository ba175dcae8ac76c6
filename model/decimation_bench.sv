`timescale 1ns / 1ps

module decimation_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  osr = 3'd0;
    logic [9:0]  code;
    logic        done;
    logic        pd;
    logic [15:0] result;
    logic        ready;

    ticsense_model model (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (1'b0),
        .enable    (1'b1),
        .code      (code),
        .done      (done),
        .pd        (pd),
        .osr       (osr),
        .result    (result),
        .ready     (ready)
    );

    always #250 clk = ~clk;

    // The first average after a reset may start before the synchronised osr is taken, so it
    // is read and dropped.
    task automatic average(input int ratio, input int count);
        osr = ratio[2:0];
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(posedge ready);
        for (int index = 0; index < count; index++) begin
            @(posedge ready);
            #1 $display("result %0d %0d %0d", ratio, index, result);
        end
    endtask

    initial begin
        real sensor;
        int low;
        int high;
        int count;

        if (!$value$plusargs("sensor=%f", sensor))
            $fatal(1, "decimation_bench: no +sensor");
        if (!$value$plusargs("osr_low=%d", low) || !$value$plusargs("osr_high=%d", high)
                || low < 0 || high > 6 || low > high)
            $fatal(1, "decimation_bench: +osr_low and +osr_high must give a range in 0 to 6");
        if (!$value$plusargs("averages=%d", count) || count < 2)
            $fatal(1, "decimation_bench: +averages must be 2 or more");

        // parameters are read at time zero, so the sensor is set after them
        #1 model.sensor_ff = sensor;
        for (int ratio = low; ratio <= high; ratio++)
            average(ratio, count);
        $finish;
    end

endmodule
