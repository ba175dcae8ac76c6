`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 500.0;
    localparam int FRAME = 40;
    localparam int DONE_CYCLE = 14;
    localparam int FRAMES_COUNTED = 5;

    // A test_mode edge up to cycle 11 clears both synchroniser flops before the edge that
    // starts cycle 14 takes it, so it sets the next frame's conversion. Later edges wait a frame.
    localparam int LAST_CYCLE_FOR_NEXT_FRAME = 11;

    // sensor code 767 is the bitwise complement of the test code 256, so any mix of the two
    // searches differs from both
    localparam real TOGGLE_SENSOR_FF = 1151.5;

    // reset values of sar_control
    localparam logic [12:0] RESET_PLATE = 13'h13ff;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic [9:0] code;
    logic       done;

    int failures = 0;
    int edges = 0;

    ticsense_model model (.clk, .rst_n, .test_mode, .code, .done);

    always #(PERIOD / 2) clk = ~clk;

    // rising edges since the release of rst_n, so cycle n of frame f follows edge 40 f + n
    always @(posedge clk) if (rst_n === 1'b1) edges++;

    function automatic int cycle_of(int count);
        return count % FRAME;
    endfunction

    function automatic int frame_of(int count);
        return count / FRAME;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("failure: %s", message);
    endtask

    // done must be high in cycle 14 and low in every other cycle
    always @(negedge clk)
        if (rst_n === 1'b1 && done !== (cycle_of(edges) == DONE_CYCLE))
            fail($sformatf("done is %b in cycle %0d of frame %0d", done,
                           cycle_of(edges), frame_of(edges)));

    function automatic int expected_code(input logic mode, input real sensor_ff);
        real stepped_ff;
        int value;
        stepped_ff = mode ? model.ctest_ff : sensor_ff + model.sense_ff;
        value = $rtoi($floor((stepped_ff - model.cref_ff) / model.bit_ff[0]));
        if (value < 0) value = 0;
        if (value > 1023) value = 1023;
        return value;
    endfunction

    task automatic check_nominal();
        if (model.cref_ff != 384.0 || model.ctest_ff != 640.0 || model.sense_ff != 0.0
                || model.offset_mv != 0.0 || model.vref_v != 1.0)
            fail($sformatf("model not at its nominal parameters (cref %g, ctest %g, sense %g, offset %g mV, vref %g V)",
                           model.cref_ff, model.ctest_ff, model.sense_ff, model.offset_mv, model.vref_v));
        for (int i = 0; i < 10; i++)
            if (model.bit_ff[i] != 2.0 ** i)
                fail($sformatf("model bit %0d weighs %g fF, not %g", i, model.bit_ff[i], 2.0 ** i));
    endtask

    task automatic wait_edge(input int count);
        wait (edges >= count);
    endtask

    // rst_n is asserted and released while clk is low, away from every edge
    task automatic restart(input logic mode, input real sensor_ff);
        @(negedge clk);
        #50;
        rst_n = 1'b0;
        test_mode = mode;
        model.sensor_ff = sensor_ff;
        repeat (2) @(negedge clk);
        #50;
        edges = 0;
        rst_n = 1'b1;
    endtask

    task automatic read_code(input int frame, output logic [9:0] value);
        wait_edge(frame * FRAME + DONE_CYCLE);
        #100;
        value = code;
    endtask

    task automatic check_reset_outputs(input string where);
        logic [12:0] plate;
        plate = model.logic_core.plate;
        if (code !== 10'd0 || done !== 1'b0 || plate !== RESET_PLATE
                || model.logic_core.reset !== 1'b1 || model.logic_core.eq !== 1'b1
                || model.logic_core.store !== 1'b1 || model.logic_core.strobe !== 1'b0)
            fail($sformatf("%s: outputs not at reset (code %b done %b plate %b reset %b eq %b store %b strobe %b)",
                           where, code, done, plate, model.logic_core.reset, model.logic_core.eq,
                           model.logic_core.store, model.logic_core.strobe));
    endtask

    // codes of the case file
    task automatic convert_cases();
        int count;
        real sensor_ff;
        logic [9:0] value;

        if (!$value$plusargs("case_count=%d", count) || count < 1)
            $fatal(1, "no +case_count");
        for (int index = 0; index < count; index++) begin
            if (!$value$plusargs($sformatf("case_%0d=%%f", index), sensor_ff))
                $fatal(1, "no +case_%0d", index);
            restart(1'b0, sensor_ff);
            for (int frame = 0; frame < 2; frame++) begin
                read_code(frame, value);
                if (value !== expected_code(1'b0, sensor_ff))
                    fail($sformatf("sensor %.1f fF frame %0d: code %0d, expected %0d",
                                   sensor_ff, frame, value, expected_code(1'b0, sensor_ff)));
            end
        end
    endtask

    // done once per frame for one period, code held, over five frames of one code
    task automatic count_done(input logic mode, input real sensor_ff);
        int first;
        int last;
        int pulses[FRAMES_COUNTED];
        int changes;
        realtime rise;
        logic [9:0] expected;

        expected = expected_code(mode, sensor_ff);
        restart(mode, sensor_ff);
        first = 2 * FRAME;
        last = first + FRAMES_COUNTED * FRAME;
        wait_edge(first);
        #100;
        if (code !== expected)
            fail($sformatf("mode %b: code %0d before the counted frames, expected %0d",
                           mode, code, expected));
        foreach (pulses[frame]) pulses[frame] = 0;
        changes = 0;
        fork
            forever begin
                @(posedge done);
                rise = $realtime;
                if (edges >= first && edges < last)
                    pulses[frame_of(edges - first)]++;
                @(negedge done);
                if ($realtime - rise != PERIOD)
                    fail($sformatf("mode %b: done high for %.1f ns", mode, $realtime - rise));
            end
            forever begin
                @(code);
                changes++;
            end
            begin
                wait_edge(last);
                #100;
            end
        join_any
        disable fork;
        for (int frame = 0; frame < FRAMES_COUNTED; frame++)
            if (pulses[frame] != 1)
                fail($sformatf("mode %b: done rose %0d times in counted frame %0d",
                               mode, pulses[frame], frame));
        if (changes != 0 || code !== expected)
            fail($sformatf("mode %b: code changed %0d times, ends at %0d, expected %0d",
                           mode, changes, code, expected));
    endtask

    // test_mode toggled in cycle 0 to 39 of frame 2, from either level
    task automatic toggle_test_mode(input int cycle, input logic from);
        logic [9:0] value;
        logic mode;
        int switched;
        int sensor_code;
        int test_code;
        string names[2];

        names = '{"sensor", "test"};

        sensor_code = expected_code(1'b0, TOGGLE_SENSOR_FF);
        test_code = expected_code(1'b1, TOGGLE_SENSOR_FF);
        switched = cycle <= LAST_CYCLE_FOR_NEXT_FRAME ? 3 : 4;
        restart(from, TOGGLE_SENSOR_FF);
        fork
            begin
                wait_edge(2 * FRAME + cycle);
                #100;
                test_mode = ~from;
            end
            for (int frame = 1; frame <= 5; frame++) begin
                read_code(frame, value);
                mode = frame >= switched ? ~from : from;
                if (value === (mode ? test_code : sensor_code))
                    continue;
                if (value === (mode ? sensor_code : test_code))
                    fail($sformatf("test_mode %b->%b in cycle %0d: frame %0d done carries the %s code",
                                   from, ~from, cycle, frame, names[!mode]));
                else
                    fail($sformatf("test_mode %b->%b in cycle %0d: frame %0d done carries code %0d, neither %0d nor %0d",
                                   from, ~from, cycle, frame, value, sensor_code, test_code));
            end
        join
    endtask

    // rst_n asserted in the middle of a search, then one fresh conversion
    task automatic reset_in_search(input int cycle, input real delay);
        logic [9:0] value;
        string where;

        where = $sformatf("reset in cycle %0d", cycle);
        restart(1'b0, 731.6);
        wait_edge(FRAME + cycle);
        #(delay);
        rst_n = 1'b0;
        #0.001;
        check_reset_outputs(where);
        repeat (3) @(posedge clk);
        #100;
        check_reset_outputs({where, ", held over three edges"});

        model.sensor_ff = 1010.2;
        @(negedge clk);
        #50;
        edges = 0;
        rst_n = 1'b1;
        read_code(0, value);
        if (value !== expected_code(1'b0, 1010.2))
            fail($sformatf("%s: first frame after release codes %0d, expected %0d",
                           where, value, expected_code(1'b0, 1010.2)));
    endtask

    initial begin
        #1;
        check_nominal();
        convert_cases();

        count_done(1'b0, 878.7);
        count_done(1'b1, 878.7);

        for (int cycle = 0; cycle < FRAME; cycle++) begin
            toggle_test_mode(cycle, 1'b0);
            toggle_test_mode(cycle, 1'b1);
        end

        reset_in_search(3, 130.0);
        reset_in_search(8, 380.0);
        reset_in_search(13, 380.0);
        reset_in_search(14, 130.0);

        $display("failures = %0d", failures);
        $finish(0);
    end

    // limit in simulated time, in case a wait never ends
    initial begin
        #100ms;
        $fatal(1, "bench did not finish within 100 ms of simulated time");
    end

endmodule
