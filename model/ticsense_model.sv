`timescale 1ns / 1ps

module ticsense_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        enable,
    output logic [9:0]  code,
    output logic        done,
    output logic        pd,
    input  logic [2:0]  osr,
    output logic [15:0] result,
    output logic        ready
);

    // bench parasitic of the sensor's top plate
    localparam real SENSOR_TOP_FF = 100.0;

    real sensor_ff = 500.0;
    real bit_ff [0:9];
    real cref_ff = 384.0;
    real ctest_ff = 640.0;
    real sense_ff = 0.0;
    real top_ff = 3000.0;
    real preamp_ff = 0.0;
    real hold_bit_ff [0:9];
    real hold_sense_ff = 0.0;
    real hold_test_ff = 0.0;
    real hold_ref_ff = 0.0;
    real hold_total_ff = 600.0;
    real offset_mv = 0.0;
    real vref_v = 1.0;
    real strobe_noise_uv = 0.0;
    real store_noise_uv = 0.0;
    real top_mv = 0.0;

    // noise samples at the top plate, in mV
    integer noise_seed;
    real store_sample_mv = 0.0;
    real strobe_sample_mv = 0.0;

    logic [12:0] plate;
    logic        reset;
    logic        eq;
    logic        store;
    logic        strobe;
    logic        sleep;
    logic        decision = 1'b0;

    sar_control logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .enable    (enable),
        .decision  (decision),
        .plate     (plate),
        .reset     (reset),
        .eq        (eq),
        .store     (store),
        .strobe    (strobe),
        .done      (done),
        .pd        (pd),
        .sleep     (sleep),
        .code      (code),
        .osr       (osr),
        .result    (result),
        .ready     (ready)
    );

    // nominal array: Cu = 32 fF, so bit i weighs 2^i fF at the top plate through the bridge
    initial begin
        for (int i = 0; i < 10; i++) begin
            bit_ff[i] = 2.0 ** i;
            hold_bit_ff[i] = 0.0;
        end
        read_parameters();
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            noise_seed = 1;
    end

    // Gaussian draw of unit rms. $dist_normal returns an integer, so the draw is taken
    // with an rms of 1e6 and scaled back.
    function automatic real unit_normal();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Charge that the plates have put on the top plate since reset, in fF times V. The
    // reset state (sensor and test plates at vss, reference and array plates at vref) is
    // the zero, so the top plate sits at its stored level while reset holds it.
    function automatic real top_charge();
        real charge;
        charge = 0.0;
        if (plate[10])
            charge += (sensor_ff + sense_ff) * vref_v;
        if (plate[11])
            charge += ctest_ff * vref_v;
        if (!plate[12])
            charge -= cref_ff * vref_v;
        for (int i = 0; i < 10; i++)
            if (!plate[i])
                charge -= bit_ff[i] * vref_v;
        return charge;
    endfunction

    // top plate relative to its stored level, in mV
    function automatic real top_level_mv();
        if (reset)
            return 0.0;
        return 1000.0 * top_charge() / (sensor_ff + SENSOR_TOP_FF + top_ff + preamp_ff);
    endfunction

    // Hold floats once reset opens, and the plates reach it through their own small
    // couplings and, for the LSB plates, through the bridge node. The preamplifier compares
    // top against hold, so this charge moves the trip point with the plates' state.
    function automatic real hold_level_mv();
        real charge;
        if (reset)
            return 0.0;
        charge = 0.0;
        if (plate[10])
            charge += hold_sense_ff * vref_v;
        if (plate[11])
            charge += hold_test_ff * vref_v;
        if (!plate[12])
            charge -= hold_ref_ff * vref_v;
        for (int i = 0; i < 10; i++)
            if (!plate[i])
                charge -= hold_bit_ff[i] * vref_v;
        return 1000.0 * charge / hold_total_ff;
    endfunction

    always @(plate or reset or sensor_ff)
        top_mv = top_level_mv();

    // Cos holds the preamplifier's noise from the moment store opens until the next reset
    always @(negedge store)
        store_sample_mv = 1.0e-3 * store_noise_uv * unit_normal();

    // The latch decides at the strobe and holds its decision through the next rising edge.
    // Decision 1 keeps the trial bit, as in the transistor channel (top at or above its trip
    // point). The strobe sample carries the open preamplifier's noise and the latch's own.
    always @(posedge strobe) begin
        strobe_sample_mv = 1.0e-3 * strobe_noise_uv * unit_normal();
        decision <= top_level_mv() - hold_level_mv() + store_sample_mv + strobe_sample_mv >= offset_mv;
    end

    task automatic read_parameters();
        string path;
        string line;
        string name;
        string rest;
        real value;
        int file;
        int number;
        if (!$value$plusargs("model_parameters=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ticsense_model: cannot open %s", path);
        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            number++;
            if (is_blank(line))
                continue;
            if ($sscanf(line, "%s = %f %s", name, value, rest) != 2)
                $fatal(1, "ticsense_model: %s line %0d is not 'name = value': %s", path, number, line);
            set_parameter(name, value, path, number);
        end
        $fclose(file);
    endtask

    function automatic bit is_blank(string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#")
                return 1;
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 0;
        end
        return 1;
    endfunction

    task automatic set_parameter(string name, real value, string path, int number);
        int index;
        if (name == "sensor_ff")
            sensor_ff = value;
        else if (name == "cref_ff")
            cref_ff = value;
        else if (name == "ctest_ff")
            ctest_ff = value;
        else if (name == "sense_ff")
            sense_ff = value;
        else if (name == "top_ff")
            top_ff = value;
        else if (name == "preamp_ff")
            preamp_ff = value;
        else if (name == "hold_sense_ff")
            hold_sense_ff = value;
        else if (name == "hold_test_ff")
            hold_test_ff = value;
        else if (name == "hold_ref_ff")
            hold_ref_ff = value;
        else if (name == "hold_total_ff") begin
            if (!(value > 0.0))
                $fatal(1, "ticsense_model: %s line %0d: hold_total_ff is not positive", path, number);
            hold_total_ff = value;
        end
        else if (name == "offset_mv")
            offset_mv = value;
        else if (name == "vref_v")
            vref_v = value;
        else if (name == "strobe_noise_uv" || name == "store_noise_uv") begin
            if (value < 0.0)
                $fatal(1, "ticsense_model: %s line %0d: %s is negative", path, number, name);
            if (name == "strobe_noise_uv")
                strobe_noise_uv = value;
            else
                store_noise_uv = value;
        end
        else if ($sscanf(name, "bit%d_ff", index) == 1 && index >= 0 && index < 10
                 && name == $sformatf("bit%0d_ff", index))
            bit_ff[index] = value;
        else if ($sscanf(name, "hold_bit%d_ff", index) == 1 && index >= 0 && index < 10
                 && name == $sformatf("hold_bit%0d_ff", index))
            hold_bit_ff[index] = value;
        else
            $fatal(1, "ticsense_model: %s line %0d: unknown parameter '%s'", path, number, name);
    endtask

endmodule
