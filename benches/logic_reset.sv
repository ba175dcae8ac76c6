`timescale 1ns / 1ps

module logic_reset;

    // every input at x, 0 or 1 (81 cases), with rst_n falling from 1 or from x
    localparam int CASES = 162;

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

    function automatic string describe(input int index);
        return $sformatf("clk %b test_mode %b decision %b enable %b rst_n %b->0", level(index % 3),
                         level(index / 3 % 3), level(index / 9 % 3), level(index / 27 % 3),
                         index / 81 ? 1'bx : 1'b1);
    endfunction

    // bits unknown at either look, in the order plate, reset, eq, store, strobe, done, pd, code
    logic [28:0] unknown [CASES];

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
            logic [9:0]  code;

            sar_control control (
                .clk, .rst_n, .test_mode, .enable, .decision,
                .plate, .reset, .eq, .store, .strobe, .done, .pd, .code
            );

            function automatic logic [28:0] unknown_bits();
                logic [28:0] outputs;
                logic [28:0] found;
                outputs = {plate, reset, eq, store, strobe, done, pd, code};
                for (int bit_index = 0; bit_index < 29; bit_index++)
                    found[bit_index] = $isunknown(outputs[bit_index]);
                return found;
            endfunction

            // outputs just after rst_n falls and again 20 ns into the reset
            initial begin
                clk = level(index % 3);
                test_mode = level(index / 3 % 3);
                decision = level(index / 9 % 3);
                enable = level(index / 27 % 3);
                rst_n = index / 81 ? 1'bx : 1'b1;
                #(ASSERTED);
                rst_n = 1'b0;
                #1;
                unknown[index] = unknown_bits();
                #20;
                unknown[index] |= unknown_bits();
            end
        end
    endgenerate

    function automatic int ones(input logic [28:0] value, input int low, input int high);
        int found;
        found = 0;
        for (int bit_index = low; bit_index <= high; bit_index++)
            found += value[bit_index];
        return found;
    endfunction

    initial begin
        string names[8];
        int lows[8];
        int highs[8];
        int unknown_outputs;
        int found;

        names = '{"plate", "reset", "eq", "store", "strobe", "done", "pd", "code"};
        lows = '{16, 15, 14, 13, 12, 11, 10, 0};
        highs = '{28, 15, 14, 13, 12, 11, 10, 9};
        unknown_outputs = 0;

        #(ASSERTED + 30.0);
        for (int case_index = 0; case_index < CASES; case_index++)
            for (int name = 0; name < 8; name++) begin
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
