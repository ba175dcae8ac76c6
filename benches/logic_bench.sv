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

    logic [2:0]  osr = 3'd0;
    logic [15:0] result;
    logic        ready;

    int failures = 0;
    int cases = 0;
    int edges = 0;

    // the edge that parks the counter at cycle 14 and the edge that leaves the park
    int park_edge = NEVER;
    int wake_edge = NEVER;

    ticsense_model model (.clk, .rst_n, .test_mode, .enable, .code, .done, .pd, .osr, .result, .ready);

    wire sleep = model.sleep;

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
            if (sleep !== (park_cycle_of(edges) >= DONE_CYCLE))
                fail($sformatf("sleep is %b after edge %0d (cycle %0d, park %0d to %0d)", sleep, edges,
                               park_cycle_of(edges), park_edge, wake_edge));
        end else if (rst_n === 1'b0 && sleep !== 1'b0) begin
            fail($sformatf("sleep is %b at %.1f ns with rst_n low", sleep, $realtime));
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
    realtime sleep_rise_time = -1.0;

    always @(posedge rst_n) release_time = $realtime;
    always @(posedge sleep) sleep_rise_time = $realtime;
    always @(negedge pd) pd_fall_time = $realtime;
    always @(posedge pd) pd_rise_time = $realtime;

    always @(negedge model.logic_core.store)
        if (rst_n === 1'b1) begin
            store_time = $realtime;
            if (sleep !== 1'b0)
                fail($sformatf("store opens at %.1f ns with sleep %b", $realtime, sleep));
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

    // Bit 0 is taken on the edge that raises sleep, while the latch still holds the last strobe's
    // decision. The code is read once both flops have settled.
    always @(posedge done)
        if (rst_n === 1'b1) begin
            #10;
            if (sleep_rise_time != done_time)
                fail($sformatf("done at %.1f ns, sleep last rose at %.1f ns", done_time, sleep_rise_time));
            if (code[0] !== model.decision)
                fail($sformatf("done at %.1f ns: code bit 0 is %b, the latch holds %b", done_time, code[0],
                               model.decision));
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

        cases++;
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

        cases++;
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
        cases++;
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

    // A pulse on enable while parked starts the given time after a rising edge. It wakes the
    // channel as a rise would only if it spans the next rising edge, and enable then rises for
    // good in cycle 25 after the wake, or 20 edges after the pulse if it did not wake.
    task automatic enable_pulse(input real start, input real width);
        string where;
        int pulse;
        int rise;

        cases++;
        where = $sformatf("enable pulse of %.0f ns at %.0f ns after an edge while parked", width, start);
        restart(1'b0, 731.6, 1'b0);
        park_edge = DONE_CYCLE;
        pulse = 2 * FRAME;
        if (start + width > PERIOD) begin
            wake_edge = pulse + WAKE_EDGES;
            rise = wake_edge + 10;
        end else begin
            rise = pulse + 20;
            wake_edge = rise + WAKE_EDGES;
        end
        fork
            begin
                wait_edge(pulse);
                #(start);
                enable = 1'b1;
                #(width);
                enable = 1'b0;
                wait_edge(rise);
                #100;
                enable = 1'b1;
            end
            begin
                check_code(where, DONE_CYCLE, 1'b0, 731.6);
                for (int frame = 0; frame < 2; frame++)
                    check_code(where, done_after_wake(frame), 1'b0, 731.6);
            end
        join
    endtask

    // test_mode changed around the rise of enable is taken on the edge that leaves the park
    task automatic mode_at_wake(input int offset, input logic from);
        string where;
        int rise;
        logic first_mode;

        cases++;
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
            cases++;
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

        cases++;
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

        cases++;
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

        cases++;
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

    // decimation

    localparam int MAX_OSR = 6;

    // An osr or test_mode change made after edge e passes the two synchroniser flops and is
    // seen from edge e + 3 on. The osr synchroniser resets to 0.
    localparam int SEEN_EDGES = 3;

    // the sensor steps at cycle 20 of every frame, in the reset phase
    localparam int SENSOR_STEP_EDGES = 6;

    // every frame, park, wake and ready of a scored case, with the osr and test_mode pins
    bit          scoring = 1'b0;
    int          frame_count = 0;
    int          frame_edges[$];
    logic [9:0]  frame_codes[$];
    real         frame_sensors[$];
    int          park_edges[$];
    int          wake_edges[$];
    int          ready_edges[$];
    logic [15:0] ready_results[$];
    int          osr_edges[$];
    int          osr_values[$];
    int          mode_edges[$];
    logic        mode_values[$];
    int          sensor_index = 0;

    logic        last_done = 1'b0;
    logic        last_pd = 1'b0;
    logic        last_ready = 1'b0;
    logic [15:0] last_result = '0;
    bit          reset_between = 1'b1;

    function automatic real stepped_sensor(input int index);
        return 456.5 + (index * 389) % 737;
    endfunction

    always @(negedge rst_n) reset_between = 1'b1;

    // ready only with done, in exactly one cycle, and result changes only with ready
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (ready !== 1'b0 && ready !== 1'b1)
                fail($sformatf("ready is %b after edge %0d", ready, edges));
            if (ready === 1'b1 && done !== 1'b1)
                fail($sformatf("ready without done after edge %0d", edges));
            if (ready === 1'b1 && last_ready === 1'b1 && !reset_between)
                fail($sformatf("ready high for a second cycle after edge %0d", edges));
            if (result !== last_result && ready !== 1'b1 && !reset_between)
                fail($sformatf("result changed from %0d to %0d without ready after edge %0d",
                               last_result, result, edges));
            if ($isunknown(result))
                fail($sformatf("result is %b after edge %0d", result, edges));
        end
        if (rst_n === 1'b1 && scoring) begin
            if (done === 1'b1 && last_done !== 1'b1) begin
                frame_edges.push_back(edges);
                frame_codes.push_back(code);
                frame_sensors.push_back(model.sensor_ff);
                frame_count++;
            end
            if (pd === 1'b1 && last_pd !== 1'b1)
                park_edges.push_back(edges);
            if (pd === 1'b0 && last_pd === 1'b1)
                wake_edges.push_back(edges);
            if (ready !== 1'b0) begin
                ready_edges.push_back(edges);
                ready_results.push_back(result);
            end
            if (frame_count > 0 && edges == frame_edges[frame_count - 1] + SENSOR_STEP_EDGES) begin
                sensor_index++;
                model.sensor_ff = stepped_sensor(sensor_index);
            end
        end
        last_done = done;
        last_pd = pd;
        last_ready = ready;
        last_result = result;
        reset_between = rst_n !== 1'b1;
    end

    always @(osr)
        if (scoring) begin
            osr_edges.push_back(edges);
            osr_values.push_back(osr);
        end

    always @(test_mode)
        if (scoring) begin
            mode_edges.push_back(edges);
            mode_values.push_back(test_mode);
        end

    // restart with the scoring cleared, osr and test_mode held from before the release
    task automatic restart_scored(input logic mode, input int osr_value, input logic level = 1'b1);
        scoring = 1'b0;
        osr = 3'(osr_value);
        sensor_index = 0;
        restart(mode, stepped_sensor(0), level);
        frame_edges.delete();
        frame_codes.delete();
        frame_sensors.delete();
        park_edges.delete();
        wake_edges.delete();
        ready_edges.delete();
        ready_results.delete();
        osr_edges = '{0};
        osr_values = '{osr_value};
        mode_edges = '{0};
        mode_values = '{mode};
        frame_count = 0;
        last_done = 1'b0;
        last_pd = 1'b0;
        scoring = 1'b1;
    endtask

    // osr that the decimator sees at an edge, 7 averaging as 6
    function automatic int seen_osr(input int at_edge);
        int value;
        value = 0;
        if (at_edge >= SEEN_EDGES)
            foreach (osr_edges[index])
                if (osr_edges[index] <= at_edge - SEEN_EDGES)
                    value = osr_values[index];
        return value > MAX_OSR ? MAX_OSR : value;
    endfunction

    function automatic logic seen_mode(input int at_edge);
        logic value;
        value = 1'b0;
        foreach (mode_edges[index])
            if (mode_edges[index] <= at_edge - SEEN_EDGES)
                value = mode_values[index];
        return value;
    endfunction

    function automatic bit parked_after(input int at_edge);
        foreach (park_edges[index])
            if (park_edges[index] == at_edge)
                return 1'b1;
        return 1'b0;
    endfunction

    // The averages that the scored frames must give: 2^osr consecutive codes of one test_mode
    // with no park between them and the osr that was seen when the average started seen at
    // every edge until it ends. Each must be marked by ready at its last done, and no other
    // ready may come. Returns the number of averages that started after the given edge.
    task automatic check_averages(input string where, input int after_edge, output int whole);
        int expected_edges[$];
        logic [15:0] expected_results[$];
        int start;
        int taken;
        int count;
        int sum;
        bit spoiled;
        bit ended;
        int first_edge;
        int woke;
        logic mode;
        logic previous_mode;
        int matched;

        scoring = 1'b0;
        whole = 0;
        start = 0;
        taken = 0;
        count = 0;
        sum = 0;
        spoiled = 1'b0;
        ended = 1'b0;
        previous_mode = 1'b0;
        for (int frame = 0; frame < frame_count; frame++) begin
            first_edge = frame == 0 ? 0 : frame_edges[frame - 1];
            woke = -1;
            foreach (wake_edges[index])
                if (wake_edges[index] > first_edge && wake_edges[index] < frame_edges[frame])
                    woke = wake_edges[index];
            if (woke >= 0)
                first_edge = woke;

            // the first frame after rst_n always senses the sensor
            mode = frame == 0 ? 1'b0 : seen_mode(first_edge);
            if (frame_codes[frame] !== expected_code(mode, frame_sensors[frame]))
                fail($sformatf("%s: done at edge %0d carries code %0d, expected %0d", where,
                               frame_edges[frame], frame_codes[frame],
                               expected_code(mode, frame_sensors[frame])));

            if (frame > 0 && (ended || woke >= 0 || mode != previous_mode)) begin
                start = first_edge;
                taken = seen_osr(start);
                count = 0;
                sum = 0;
                spoiled = 1'b0;
            end
            for (int at_edge = first_edge + 1; at_edge <= frame_edges[frame]; at_edge++)
                if (seen_osr(at_edge) != taken)
                    spoiled = 1'b1;
            sum += frame_codes[frame];
            count++;
            ended = 1'b1;
            if (!spoiled && count == (1 << taken)) begin
                expected_edges.push_back(frame_edges[frame]);
                expected_results.push_back(16'(sum << (MAX_OSR - taken)));
                if (start > after_edge)
                    whole++;
            end else if (!spoiled && !parked_after(frame_edges[frame])) begin
                ended = 1'b0;
            end
            previous_mode = mode;
        end

        matched = 0;
        foreach (expected_edges[index]) begin
            while (matched < ready_edges.size() && ready_edges[matched] < expected_edges[index]) begin
                fail($sformatf("%s: ready after edge %0d with result %0d marks no whole average",
                               where, ready_edges[matched], ready_results[matched]));
                matched++;
            end
            if (matched < ready_edges.size() && ready_edges[matched] == expected_edges[index]) begin
                if (ready_results[matched] !== expected_results[index])
                    fail($sformatf("%s: ready after edge %0d gives result %0d, expected %0d",
                                   where, ready_edges[matched], ready_results[matched],
                                   expected_results[index]));
                matched++;
            end else begin
                fail($sformatf("%s: no ready after edge %0d for an average of result %0d", where,
                               expected_edges[index], expected_results[index]));
            end
        end
        for (; matched < ready_edges.size(); matched++)
            fail($sformatf("%s: ready after edge %0d with result %0d marks no whole average",
                           where, ready_edges[matched], ready_results[matched]));
    endtask

    // the cycle 14 edge that takes a change made after the given edge
    function automatic int taken_after(input int change);
        return (cycle_of(change) <= LAST_CYCLE_FOR_NEXT_FRAME ? frame_of(change)
                                                              : frame_of(change) + 1) * FRAME
               + DONE_CYCLE;
    endfunction

    // until the first ready after the given edge, or ten frames later
    task automatic wait_ready_after(input int after_edge);
        while (edges < after_edge + 10 * FRAME
               && !(ready_edges.size() > 0 && ready_edges[ready_edges.size() - 1] > after_edge)) begin
            @(negedge clk);
            #1;
        end
        @(negedge clk);
        #1;
    endtask

    task automatic wait_frames(input int count);
        wait (frame_count >= count);
        @(negedge clk);
        #1;
    endtask

    // every osr over two whole averages, one pulse of ready for each
    task automatic average_every_osr(input int osr_value);
        string where;
        int length;
        int first;
        int whole;

        cases++;
        where = $sformatf("osr %0d", osr_value);
        length = 1 << (osr_value > MAX_OSR ? MAX_OSR : osr_value);

        // the synchroniser resets to 0, so with another osr the first frame is discarded
        first = length == 1 ? 0 : 1;
        restart_scored(1'b0, osr_value);
        wait_frames(first + 2 * length);
        check_averages(where, -1, whole);
        if (whole != 2 || ready_edges.size() != 2)
            fail($sformatf("%s: %0d ready pulses in %0d frames, expected 2 whole averages (%0d found)",
                           where, ready_edges.size(), frame_count, whole));
    endtask

    // The average of osr 2 that starts at the first done has 160 cycles. osr, test_mode or
    // enable changes at one of them, and the next whole average must follow.
    localparam int AVERAGE_CYCLES = 4 * FRAME;

    task automatic osr_changes(input int cycle, input bit glitch);
        string where;
        int start;
        int whole;

        cases++;
        where = $sformatf("osr 2->1%s in cycle %0d of an average", glitch ? "->2" : "", cycle);
        restart_scored(1'b0, 2);
        wait (frame_count >= 1);
        start = frame_edges[0];
        wait_edge(start + cycle);
        #100;
        osr = 3'd1;
        if (glitch) begin
            wait_edge(start + cycle + 1);
            #100;
            osr = 3'd2;
        end
        wait_ready_after(taken_after(start + cycle));
        check_averages(where, start + cycle, whole);
        if (whole < 1)
            fail($sformatf("%s: no whole average after the change", where));
    endtask

    task automatic mode_changes(input int cycle, input logic from);
        string where;
        int start;
        int whole;

        cases++;
        where = $sformatf("test_mode %b->%b in cycle %0d of an average", from, ~from, cycle);
        restart_scored(from, 2);
        wait (frame_count >= 1);
        start = frame_edges[0];
        wait_edge(start + cycle);
        #100;
        test_mode = ~from;
        wait_ready_after(taken_after(start + cycle));
        check_averages(where, start + cycle, whole);
        if (whole < 1)
            fail($sformatf("%s: no whole average after the change", where));
    endtask

    // enable falls in a cycle of the average and rises once the channel has parked
    task automatic enable_changes(input int cycle);
        string where;
        int start;
        int change;
        int rise;
        int whole;

        cases++;
        where = $sformatf("enable 1->0->1 in cycle %0d of an average", cycle);
        restart_scored(1'b0, 2);
        wait (frame_count >= 1);
        start = frame_edges[0];
        change = start + cycle;
        park_edge = taken_after(change);
        rise = park_edge + PARKED_EDGES;
        wake_edge = rise + WAKE_EDGES;
        wait_edge(change);
        #100;
        enable = 1'b0;
        wait_edge(rise);
        #100;
        enable = 1'b1;
        wait_ready_after(wake_edge);
        check_averages(where, start + cycle, whole);
        if (whole < 1)
            fail($sformatf("%s: no whole average after the wake", where));
    endtask

    task automatic check_average_reset(input string where);
        if (result !== 16'd0 || ready !== 1'b0)
            fail($sformatf("%s: result %0d ready %b, expected 0 and 0", where, result, ready));
    endtask

    // rst_n held over three edges, checked at its fall and at the end
    task automatic hold_reset(input string where);
        rst_n = 1'b0;
        #0.001;
        check_average_reset(where);
        repeat (3) @(posedge clk);
        #100;
        check_average_reset({where, ", held over three edges"});
    endtask

    // rst_n with enable low converts one frame and parks, and rst_n while parked clears result
    task automatic average_reset_parked(input int osr_value);
        string where;
        int whole;
        int rise;

        cases++;
        where = $sformatf("osr %0d, rst_n with enable low", osr_value);
        restart_scored(1'b0, osr_value, 1'b0);
        park_edge = DONE_CYCLE;
        wait_frames(1);
        wait_edge(frame_edges[0] + 2 * FRAME);
        #130;
        check_averages(where, -1, whole);
        if (whole != (osr_value == 0))
            fail($sformatf("%s: %0d whole averages before the park", where, whole));
        hold_reset({where, ", rst_n while parked"});

        // released again with enable low, then woken
        where = $sformatf("osr %0d, released while parked", osr_value);
        restart_scored(1'b0, osr_value, 1'b0);
        park_edge = DONE_CYCLE;
        rise = 2 * FRAME;
        wake_edge = rise + WAKE_EDGES;
        wait_edge(rise);
        #100;
        enable = 1'b1;
        wait_ready_after(wake_edge);
        check_averages(where, rise, whole);
        if (whole < 1)
            fail($sformatf("%s: no whole average after the wake", where));
    endtask

    // rst_n in the cycle that marks a whole average, and in the middle of one
    task automatic average_reset_running(input int cycle);
        string where;
        int whole;
        int start;

        cases++;
        where = $sformatf("osr 2, rst_n in cycle %0d of an average", cycle);
        restart_scored(1'b0, 2);
        wait (frame_count >= 1);
        start = frame_edges[0];
        wait_edge(start + cycle);
        #100;
        if (cycle == AVERAGE_CYCLES && ready !== 1'b1)
            fail($sformatf("%s: no ready before the reset", where));
        check_averages(where, -1, whole);
        hold_reset(where);
        restart_scored(1'b0, 2);
        wait_frames(9);
        check_averages({where, ", after the release"}, -1, whole);
        if (whole != 2)
            fail($sformatf("%s: %0d whole averages after the release", where, whole));
    endtask

    task automatic averages();
        for (int osr_value = 0; osr_value <= 7; osr_value++)
            average_every_osr(osr_value);
        for (int cycle = 0; cycle < AVERAGE_CYCLES; cycle++) begin
            osr_changes(cycle, 1'b0);
            osr_changes(cycle, 1'b1);
            mode_changes(cycle, 1'b0);
            mode_changes(cycle, 1'b1);
            enable_changes(cycle);
        end
        average_reset_parked(0);
        average_reset_parked(1);
        average_reset_running(AVERAGE_CYCLES);
        average_reset_running(70);
        average_reset_running(3);
        scoring = 1'b0;
        osr = 3'd0;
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
        enable_pulse(50.0, 100.0);
        enable_pulse(300.0, 100.0);
        enable_pulse(450.0, 100.0);
        enable_pulse(240.0, 20.0);
        for (int offset = -2; offset <= 2; offset++) begin
            mode_at_wake(offset, 1'b0);
            mode_at_wake(offset, 1'b1);
        end
        mode_at_wake(-40, 1'b0);
        mode_at_wake(-40, 1'b1);
        averages();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // limit in simulated time, in case a wait never ends
    initial begin
        #500ms;
        $fatal(1, "bench did not finish within 500 ms of simulated time");
    end

endmodule
