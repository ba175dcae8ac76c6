`timescale 1ns / 1ps

module sar_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        enable,
    input  logic        decision,
    output logic [12:0] plate,
    output logic        reset,
    output logic        eq,
    output logic        store,
    output logic        strobe,
    output logic        done,
    output logic        pd,
    output logic        sleep,
    output logic [9:0]  code,
    input  logic [2:0]  osr,
    output logic [15:0] result,
    output logic        ready
);

    localparam int FRAME = 40;
    localparam int STEP = 3;
    localparam int FIRST_TRIAL = 4;
    localparam int LAST_CYCLE = 14;

    logic [5:0] cycle;
    logic [9:0] sar;
    logic       sync_meta;
    logic       sync_test;
    logic       enable_meta;
    logic       sync_enable;
    logic       leaving;
    logic       test_active;
    logic       stepped;
    logic       step_window;
    logic       trial_window;
    logic       store_hold;
    logic       release_meta;
    logic       released;
    logic       wake;
    logic       clock_on;
    logic       enable_clock_on;
    logic       search_on;
    logic       code_on;
    logic       average_on;
    logic       enable_clk;

    // kept by name through synthesis, because the flow names these nets for its clock trees
    (* keep *) logic gated_clk;
    (* keep *) logic search_clk;
    (* keep *) logic code_clk;
    (* keep *) logic average_clk;

    // reset synchroniser, released on the second rising edge after rst_n
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released     <= release_meta;
        end
    end

    // The enable synchroniser's gate closes only while parked with the pin and both flops low,
    // when its edges would load 0 over 0, and the pin itself opens it. A pin edge or glitch at a
    // rising clk edge can then leave a runt pulse on enable_clk, which reaches these two flops
    // alone. sync_enable loads the steady 0 of enable_meta, and enable_meta has until the next
    // rising edge to settle, as any first synchroniser flop has, before the main gate's latch
    // takes it. The counter never reads the pin, and only the main gate clocks it.
    assign enable_clock_on = ~pd | enable | enable_meta | sync_enable;

    sky130_fd_sc_hd__dlclkp_1 enable_gate (.GATE(enable_clock_on), .CLK(clk), .GCLK(enable_clk));

    // enable synchroniser, set by reset so that the first frame converts
    always_ff @(posedge enable_clk or negedge released) begin
        if (!released) begin
            enable_meta <= 1'b1;
            sync_enable <= 1'b1;
        end else begin
            enable_meta <= enable;
            sync_enable <= enable_meta;
        end
    end

    // The gate stays open for the edge after the park, which lowers done, and opens again as
    // soon as the first enable flop is high. The park is left one gated edge after the taken
    // enable is seen (wake), so the test_mode synchroniser has had two gated edges by then.
    assign clock_on = ~pd | done | wake | enable_meta | sync_enable;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(clock_on), .CLK(clk), .GCLK(gated_clk));

    // wide registers, each group clocked only for the edges on which it loads
    assign search_on  = (cycle >= STEP - 1 && cycle <= LAST_CYCLE - 1) | done;
    assign code_on    = (cycle == LAST_CYCLE - 1);
    assign average_on = (cycle == LAST_CYCLE - 1) | done | leaving;

    sky130_fd_sc_hd__dlclkp_1 search_gate (.GATE(search_on), .CLK(gated_clk), .GCLK(search_clk));
    sky130_fd_sc_hd__dlclkp_1 code_gate (.GATE(code_on), .CLK(gated_clk), .GCLK(code_clk));
    sky130_fd_sc_hd__dlclkp_1 average_gate (.GATE(average_on), .CLK(gated_clk), .GCLK(average_clk));

    // The counter parks at cycle 14 while the taken enable is low, so reset stays closed
    // and the frame in progress has always finished with the bias on.
    assign leaving = pd & wake;

    // frame counter and park
    always_ff @(posedge gated_clk or negedge released) begin
        if (!released) begin
            cycle <= '0;
            pd    <= 1'b0;
            wake  <= 1'b0;
        end else begin
            wake <= pd & sync_enable;
            if (cycle == LAST_CYCLE - 1) begin
                cycle <= cycle + 1'b1;
                pd    <= ~sync_enable;
            end else if (pd) begin
                if (wake) begin
                    cycle <= cycle + 1'b1;
                    pd    <= 1'b0;
                end
            end else if (cycle == FRAME - 1) begin
                cycle <= '0;
            end else begin
                cycle <= cycle + 1'b1;
            end
        end
    end

    // test_mode synchroniser
    always_ff @(posedge gated_clk or negedge released) begin
        if (!released) begin
            sync_meta <= 1'b0;
            sync_test <= 1'b0;
        end else begin
            sync_meta <= test_mode;
            sync_test <= sync_meta;
        end
    end

    // phases, registered at the edge that starts each cycle
    always_ff @(posedge gated_clk or negedge released) begin
        if (!released) begin
            reset        <= 1'b1;
            sleep        <= 1'b0;
            stepped      <= 1'b0;
            step_window  <= 1'b0;
            trial_window <= 1'b0;
            test_active  <= 1'b0;
        end else begin
            reset        <= (cycle >= LAST_CYCLE - 1) || (cycle < STEP - 2);
            sleep        <= (cycle >= LAST_CYCLE - 1) && (cycle < FRAME - 1);
            stepped      <= (cycle >= STEP - 1) && (cycle < LAST_CYCLE - 1);
            step_window  <= (cycle == STEP - 1);
            trial_window <= (cycle >= FIRST_TRIAL - 1) && (cycle < LAST_CYCLE - 1);
            if (cycle == LAST_CYCLE - 1 || leaving)
                test_active <= sync_test;
        end
    end

    // store opens on the falling edge of cycle 2
    always_ff @(negedge gated_clk or negedge released) begin
        if (!released)
            store_hold <= 1'b1;
        else
            store_hold <= reset;
    end

    always_ff @(posedge gated_clk or negedge released) begin
        if (!released)
            done <= 1'b0;
        else
            done <= (cycle == LAST_CYCLE - 1);
    end

    // successive approximation
    always_ff @(posedge search_clk or negedge released) begin
        if (!released) begin
            sar <= '0;
        end else begin
            if (cycle >= FIRST_TRIAL - 1 && cycle < LAST_CYCLE - 1) begin
                if (cycle >= FIRST_TRIAL)
                    sar[LAST_CYCLE - 1 - cycle] <= decision;
                sar[LAST_CYCLE - 2 - cycle] <= 1'b1;
            end else if (cycle == LAST_CYCLE - 1) begin
                sar[0] <= decision;
            end else begin
                sar <= '0;
            end
        end
    end

    always_ff @(posedge code_clk or negedge released) begin
        if (!released)
            code <= '0;
        else
            code <= {sar[9:1], decision};
    end

    // Strobe and the step cycle's equalize are the registered window gated by the low phase of
    // the gated clock, the clock that registers the windows. Each window changes only after a
    // rising edge of that clock, while its low phase is already over, so neither can glitch,
    // and both stay still while the gate is closed.
    assign strobe = trial_window & ~gated_clk;
    assign eq     = reset | (step_window & ~gated_clk);
    assign store  = store_hold;

    assign plate[9:0] = ~sar;
    assign plate[10]  = stepped & ~test_active;
    assign plate[11]  = stepped & test_active;
    assign plate[12]  = ~stepped;

    decimator #(.LAST_CYCLE(LAST_CYCLE)) averaging (
        .clk         (gated_clk),
        .data_clk    (average_clk),
        .rst_n       (released),
        .cycle       (cycle),
        .sync_enable (sync_enable),
        .leaving     (leaving),
        .test_active (test_active),
        .conversion  ({sar[9:1], decision}),
        .osr         (osr),
        .result      (result),
        .ready       (ready)
    );

endmodule
