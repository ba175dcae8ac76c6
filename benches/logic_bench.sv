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

    // an edge count that is never reached, for a case with no park or no wake
    localparam int NEVER = 1 << 30;

    // pd must have been low for the rest of reset after a wake before the store opens
    localparam real BIAS_SETTLE = 26 * PERIOD;

    // enable passes two flops as test_mode does, so an edge up to cycle 11 is taken at cycle 14
    // of that frame. The park is left one gated edge after the taken enable, on the fourth edge
    // after a rise.
    localparam int WAKE_EDGES = 4;
    localparam int PARKED_EDGES = 25;

    // test_mode passes two flops on the gated clock, which runs from the second edge after the
    // rise of enable, so a change up to three edges before the wake sets the first frame after it
    localparam int MODE_LEAD_EDGES = 3;

    // the reset synchroniser releases the logic on the second rising edge after rst_n rises
    localparam int RELEASE_EDGES = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic       enable = 1'b1;
    logic [9:0] code;
    logic       done;
    logic       pd;

    int failures = 0;
    int edges = 0;

    // the edge that parks the counter at cycle 14 and the edge that leaves the park
    int park_edge = NEVER;
    int wake_edge = NEVER;

    ticsense_model model (.clk, .rst_n, .test_mode, .enable, .code, .done, .pd);

    always #(PERIOD / 2) clk = ~clk;

    // rising edges since the logic's own release, so cycle n of frame f follows edge 40 f + n
    always @(posedge clk) if (rst_n === 1'b1) edges++;

    function automatic int cycle_of(int count);
        return count % FRAME;
    endfunction

    // cycle after the given edge, with the park held at cycle 14
    function automatic int park_cycle_of(int count);
        if (count < park_edge)
            return count % FRAME;
        if (count < wake_edge)
            return DONE_CYCLE;
        return (count - (wake_edge - park_edge - 1)) % FRAME;
    endfunction

    function automatic bit parked_at(int count);
        return count >= park_edge && count < wake_edge;
    endfunction

    // edge that raises done for the given frame after the wake
    function automatic int done_after_wake(int frame);
        return wake_edge + FRAME - 1 + frame * FRAME;
    endfunction

    function automatic int frame_of(int count);
        return count / FRAME;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("failure: %s", message);
    endtask

    // done must be high in cycle 14 and low in every other cycle, and only in the first cycle of a park
    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (done !== (park_cycle_of(edges) == DONE_CYCLE && (edges <= park_edge || edges >= wake_edge)))
                fail($sformatf("done is %b after edge %0d (cycle %0d, park %0d to %0d)", done, edges,
                               park_cycle_of(edges), park_edge, wake_edge));
            if (pd !== parked_at(edges))
                fail($sformatf("pd is %b after edge %0d (park %0d to %0d)", pd, edges, park_edge,
                               wake_edge));
        end

    // while parked, reset stays closed with the plates at their reset levels
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1 && edges > park_edge && edges < wake_edge
                && (model.logic_core.plate !== RESET_PLATE || model.logic_core.reset !== 1'b1
                    || model.logic_core.eq !== 1'b1 || model.logic_core.store !== 1'b1
                    || model.logic_core.strobe !== 1'b0))
            fail($sformatf("parked after edge %0d: plate %b reset %b eq %b store %b strobe %b", edges,
                           model.logic_core.plate, model.logic_core.reset, model.logic_core.eq,
                           model.logic_core.store, model.logic_core.strobe));
    end

    // Every done must carry a whole conversion with the bias on: pd low when the store opens,
    // for the rest of reset after a wake, and from then until the edge that raises done.
    realtime release_time = 0.0;
    realtime pd_fall_time = 0.0;
    realtime pd_rise_time = -1.0;
    realtime store_time = -1.0;
    realtime done_time = -1.0;

    always @(posedge rst_n) release_time = $realtime;
    always @(negedge pd) pd_fall_time = $realtime;
    always @(posedge pd) pd_rise_time = $realtime;

    always @(negedge model.logic_core.store)
        if (rst_n === 1'b1) begin
            store_time = $realtime;
            if (pd !== 1'b0)
                fail($sformatf("store opens at %.1f ns with pd %b", $realtime, pd));
            else if (pd_fall_time > release_time && $realtime - pd_fall_time < BIAS_SETTLE)
                fail($sformatf("store opens %.1f ns after pd fell", $realtime - pd_fall_time));
        end

    always @(posedge done)
        if (rst_n === 1'b1) begin
            if (store_time < release_time || store_time < done_time)
                fail($sformatf("done at %.1f ns with no store since the last done", $realtime));
            else if (pd_rise_time > store_time && pd_rise_time < $realtime)
                fail($sformatf("done at %.1f ns, pd rose at %.1f ns in its conversion", $realtime,
                               pd_rise_time));
            done_time = $realtime;
        end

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
    task automatic restart(input logic mode, input real sensor_ff, input logic level = 1'b1);
        @(negedge clk);
        #50;
        rst_n = 1'b0;
        test_mode = mode;
        enable = level;
        model.sensor_ff = sensor_ff;
        park_edge = NEVER;
        wake_edge = NEVER;
        repeat (2) @(negedge clk);
        #50;
        release_reset();
    endtask

    // edges count from the logic's own release, RELEASE_EDGES after rst_n rises
    task automatic release_reset();
        edges = -RELEASE_EDGES;
        rst_n = 1'b1;
    endtask

    task automatic read_code(input int frame, output logic [9:0] value);
        read_at(frame * FRAME + DONE_CYCLE, value);
    endtask

    task automatic read_at(input int edge_count, output logic [9:0] value);
        wait_edge(edge_count);
        #100;
        value = code;
    endtask

    task automatic check_code(input string where, input int edge_count, input logic mode,
                              input real sensor_ff);
        logic [9:0] value;
        read_at(edge_count, value);
        if (value !== expected_code(mode, sensor_ff))
            fail($sformatf("%s: done at edge %0d carries code %0d, expected %0d", where, edge_count,
                           value, expected_code(mode, sensor_ff)));
    endtask

    task automatic check_reset_outputs(input string where);
        logic [12:0] plate;
        plate = model.logic_core.plate;
        if (code !== 10'd0 || done !== 1'b0 || pd !== 1'b0 || plate !== RESET_PLATE
                || model.logic_core.reset !== 1'b1 || model.logic_core.eq !== 1'b1
                || model.logic_core.store !== 1'b1 || model.logic_core.strobe !== 1'b0)
            fail($sformatf("%s: outputs not at reset (code %b done %b pd %b plate %b reset %b eq %b store %b strobe %b)",
                           where, code, done, pd, plate, model.logic_core.reset, model.logic_core.eq,
                           model.logic_core.store, model.logic_core.strobe));
    endtask

    // enable falls in cycle 0 to 39 of frame 2, and rises again once the channel has parked
    task automatic enable_falls(input int cycle);
        string where;
        int rise;

        where = $sformatf("enable falling in cycle %0d", cycle);
        restart(1'b0, 731.6);
        park_edge = (cycle <= LAST_CYCLE_FOR_NEXT_FRAME ? 2 : 3) * FRAME + DONE_CYCLE;
        rise = park_edge + PARKED_EDGES;
        wake_edge = rise + WAKE_EDGES;
        fork
            begin
                wait_edge(2 * FRAME + cycle);
                #100;
                enable = 1'b0;
                wait_edge(rise);
                #100;
                enable = 1'b1;
            end
            begin
                for (int frame = 1; frame * FRAME + DONE_CYCLE <= park_edge; frame++)
                    check_code(where, frame * FRAME + DONE_CYCLE, 1'b0, 731.6);
                for (int frame = 0; frame < 2; frame++)
                    check_code(where, done_after_wake(frame), 1'b0, 731.6);
            end
        join
    endtask

    // enable low at the release of rst_n rises in cycle 0 to 39 of the first frame
    task automatic enable_rises(input int cycle);
        string where;

        where = $sformatf("enable rising in cycle %0d", cycle);
        restart(1'b0, 1010.2, 1'b0);
        if (cycle > LAST_CYCLE_FOR_NEXT_FRAME) begin
            park_edge = DONE_CYCLE;
            wake_edge = cycle + WAKE_EDGES;
        end
        fork
            begin
                wait_edge(cycle);
                #100;
                enable = 1'b1;
            end
            begin
                check_code(where, DONE_CYCLE, 1'b0, 1010.2);
                for (int frame = 0; frame < 2; frame++)
                    check_code(where, wake_edge == NEVER ? (frame + 1) * FRAME + DONE_CYCLE
                                                         : done_after_wake(frame), 1'b0, 1010.2);
            end
        join
    endtask

    // rst_n with enable low converts one frame and parks; rst_n while parked does it again
    task automatic reset_with_enable_low();
        restart(1'b0, 560.3, 1'b0);
        park_edge = DONE_CYCLE;
        check_code("rst_n with enable low", DONE_CYCLE, 1'b0, 560.3);
        wait_edge(3 * FRAME);
        #130;
        rst_n = 1'b0;
        #0.001;
        check_reset_outputs("rst_n while parked");
        repeat (3) @(posedge clk);
        #100;
        check_reset_outputs("rst_n while parked, held over three edges");

        model.sensor_ff = 895.3;
        park_edge = NEVER;
        @(negedge clk);
        #50;
        park_edge = DONE_CYCLE;
        release_reset();
        check_code("rst_n while parked", DONE_CYCLE, 1'b0, 895.3);
        wait_edge(3 * FRAME);
        #100;

        // released with enable high, the channel runs on
        rst_n = 1'b0;
        enable = 1'b1;
        park_edge = NEVER;
        repeat (2) @(negedge clk);
        #50;
        release_reset();
        for (int frame = 0; frame < 3; frame++)
            check_code("rst_n while parked, released with enable high", frame * FRAME + DONE_CYCLE,
                       1'b0, 895.3);
    endtask

    // test_mode changed around the rise of enable is taken on the edge that leaves the park
    task automatic mode_at_wake(input int offset, input logic from);
        string where;
        int rise;
        logic first_mode;

        where = $sformatf("test_mode %b->%b %0d edges from the wake's enable rise", from, ~from, offset);
        rise = 2 * FRAME;
        restart(from, TOGGLE_SENSOR_FF, 1'b0);
        park_edge = DONE_CYCLE;
        wake_edge = rise + WAKE_EDGES;
        first_mode = rise + offset <= wake_edge - MODE_LEAD_EDGES ? ~from : from;
        fork
            begin
                wait_edge(rise + offset);
                #100;
                test_mode = ~from;
            end
            begin
                wait_edge(rise);
                #100;
                enable = 1'b1;
            end
            begin
                // the first frame after rst_n always senses the sensor
                check_code(where, DONE_CYCLE, 1'b0, TOGGLE_SENSOR_FF);
                check_code(where, done_after_wake(0), first_mode, TOGGLE_SENSOR_FF);
                check_code(where, done_after_wake(1), ~from, TOGGLE_SENSOR_FF);
            end
        join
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
        release_reset();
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

        for (int cycle = 0; cycle < FRAME; cycle++) begin
            enable_falls(cycle);
            enable_rises(cycle);
        end
        reset_with_enable_low();
        for (int offset = -2; offset <= 2; offset++) begin
            mode_at_wake(offset, 1'b0);
            mode_at_wake(offset, 1'b1);
        end
        mode_at_wake(-40, 1'b0);
        mode_at_wake(-40, 1'b1);

        $display("failures = %0d", failures);
        $finish(0);
    end

    // limit in simulated time, in case a wait never ends
    initial begin
        #100ms;
        $fatal(1, "bench did not finish within 100 ms of simulated time");
    end

endmodule
