`timescale 1ns / 1ps

module flow_activity;

    localparam real HALF_PERIOD = 250.0;
    localparam int FRAMES = 5;
    localparam int FRAME = 40;
    localparam int PARKED_CYCLES = 200;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test_mode = 1'b0;
    logic        enable = 1'b1;
    logic        decision = 1'b0;
    logic [12:0] plate;
    logic        reset, eq, store, strobe, done, pd, sleep;
    logic [9:0]  code;
    logic [2:0]  osr = 3'd1;
    logic [15:0] result;
    logic        ready;
    integer      seed = 1;
    bit          parked;

    sar_control dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // a new decision 20 ns after each strobe rises, as the latch gives it
    always @(posedge strobe) begin
        #20 decision = $random(seed);
    end

    // codes and averages printed for comparison with the routed netlist
    always @(negedge clk) begin
        if (done)
            $display("code %0d", code);
        if (ready)
            $display("result %0d", result);
    end

    // With +parked, enable is low from the start, so the first frame converts and parks. The
    // dump starts two edges after pd rises, once the gate has closed, and holds only the park.
    initial begin
        parked = $test$plusargs("parked");
        enable = !parked;
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        if (parked) begin
            wait (pd === 1'b1);
            repeat (2) @(posedge clk);
            $dumpfile("parked.vcd");
            $dumpvars(0, dut);
            repeat (PARKED_CYCLES) @(posedge clk);
        end else begin
            @(posedge clk);
            $dumpfile("activity.vcd");
            $dumpvars(0, dut);
            repeat (FRAMES * FRAME) @(posedge clk);
        end
        $dumpflush;
        $finish;
    end

endmodule
