`timescale 1ns / 1ps

module logic_reset;

    // every input at x, 0 or 1 and osr at x, 0 or 7 (243 cases), with rst_n falling from 1 or from x
    localparam int CASES = 486;

    // Whether an asynchronous reset sees a falling edge of an rst_n that is low from time zero
    // depends on the simulator's order at time zero, so rst_n starts at 1 or x and falls at 1 ns.
    localparam realtime ASSERTED = 1.0;

    function automatic logic level(input int index);
        case (index)
            0: return 1'bx;
            1: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    function automatic logic [2:0] vector(input int index);
        return {3{level(index)}};
    endfunction

    function automatic string describe(input int index);
        return $sformatf("clk %b test_mode %b decision %b enable %b osr %b rst_n %b->0",
                         level(index % 3), level(index / 3 % 3), level(index / 9 % 3),
                         level(index / 27 % 3), vector(index / 81 % 3), index / 243 ? 1'bx : 1'b1);
    endfunction

    // bits unknown at either look, in the order plate, reset, eq, store, strobe, done, pd, sleep,
    // code, ready, result
    logic [46:0] unknown [CASES];

    genvar index;
    generate
        for (index = 0; index < CASES; index++) begin : cases
            logic        clk;
            logic        rst_n;
            logic        test_mode;
            logic        enable;
            logic        decision;
            logic [12:0] plate;
            logic        reset;
            logic        eq;
            logic        store;
            logic        strobe;
            logic        done;
            logic        pd;
            logic        sleep;
            logic [9:0]  code;
            logic [2:0]  osr;
            logic        ready;
            logic [15:0] result;

            sar_control control (
                .clk, .rst_n, .test_mode, .enable, .decision,
                .plate, .reset, .eq, .store, .strobe, .done, .pd, .sleep, .code,
                .osr, .result, .ready
            );

            function automatic logic [46:0] unknown_bits();
                logic [46:0] outputs;
                logic [46:0] found;
                outputs = {plate, reset, eq, store, strobe, done, pd, sleep, code, ready, result};
                for (int bit_index = 0; bit_index < 47; bit_index++)
                    found[bit_index] = $isunknown(outputs[bit_index]);
                return found;
            endfunction

            // outputs just after rst_n falls and again 20 ns into the reset
            initial begin
                clk = level(index % 3);
                test_mode = level(index / 3 % 3);
                decision = level(index / 9 % 3);
                enable = level(index / 27 % 3);
                osr = vector(index / 81 % 3);
                rst_n = index / 243 ? 1'bx : 1'b1;
                #(ASSERTED);
                rst_n = 1'b0;
                #1;
                unknown[index] = unknown_bits();
                #20;
                unknown[index] |= unknown_bits();
            end
        end
    endgenerate

    function automatic int ones(input logic [46:0] value, input int low, input int high);
        int found;
        found = 0;
        for (int bit_index = low; bit_index <= high; bit_index++)
            found += value[bit_index];
        return found;
    endfunction

    initial begin
        string names[11];
        int lows[11];
        int highs[11];
        int unknown_outputs;
        int found;

        names = '{"plate", "reset", "eq", "store", "strobe", "done", "pd", "sleep", "code", "ready",
                  "result"};
        lows = '{34, 33, 32, 31, 30, 29, 28, 27, 17, 16, 0};
        highs = '{46, 33, 32, 31, 30, 29, 28, 27, 26, 16, 15};
        unknown_outputs = 0;

        #(ASSERTED + 30.0);
        for (int case_index = 0; case_index < CASES; case_index++)
            for (int name = 0; name < 11; name++) begin
                found = ones(unknown[case_index], lows[name], highs[name]);
                if (found > 0)
                    $display("unknown: %s: %s has %0d unknown bits", describe(case_index),
                             names[name], found);
                unknown_outputs += found;
            end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
