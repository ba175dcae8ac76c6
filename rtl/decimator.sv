`timescale 1ns / 1ps

module decimator #(
    parameter int LAST_CYCLE = 14
) (
    input  logic        clk,
    input  logic        data_clk,
    input  logic        rst_n,
    input  logic [5:0]  cycle,
    input  logic        sync_enable,
    input  logic        leaving,
    input  logic        test_active,
    input  logic [9:0]  conversion,
    input  logic [2:0]  osr,
    output logic [15:0] result,
    output logic        ready
);

    localparam int MAX_OSR = 6;

    logic [2:0]  osr_meta;
    logic [2:0]  osr_sync;
    logic [2:0]  requested;
    logic [2:0]  taken;
    logic [5:0]  count;
    logic [15:0] sum;
    logic [15:0] total;
    logic        mode;
    logic        spoiled;
    logic        finishing;
    logic        complete;
    logic        ending;

    // osr synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osr_meta <= '0;
            osr_sync <= '0;
        end else begin
            osr_meta <= osr;
            osr_sync <= osr_meta;
        end
    end

    // osr 7 averages as 6, and a change between the two is no change
    assign requested = (osr_sync > MAX_OSR) ? 3'(MAX_OSR) : osr_sync;

    // conversion is the code register's input, so the average that the code's own edge
    // completes is ready in the same cycle as done
    assign finishing = (cycle == LAST_CYCLE - 1);
    assign total     = sum + 16'(conversion);

    // An osr change seen before this edge spoils the average even if it changes back, and
    // only an unspoiled average of exactly 2^taken codes completes. A change that reaches
    // osr_sync on this very edge is seen from the next one.
    assign complete = !spoiled && requested == taken && count == 6'((1 << taken) - 1);

    // the taken enable low parks the counter on this edge, which ends the average either way
    assign ending = complete || spoiled || requested != taken || !sync_enable;

    // test_active changes only on a finishing or leaving edge, and the code of a finishing
    // edge was still converted in the old mode, so a change is acted on one edge later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            mode <= 1'b0;
        else
            mode <= test_active;
    end

    // ready and spoiled, at every edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            spoiled <= 1'b0;
            ready   <= 1'b0;
        end else begin
            ready <= finishing && complete;
            if ((finishing && ending) || leaving)
                spoiled <= 1'b0;
            else if (!finishing && requested != taken)
                spoiled <= 1'b1;
        end
    end

    // data_clk passes only the finishing edge, the edge after it and the leaving edge. mode
    // differs from test_active only just after the finishing or leaving edge, and the leaving
    // edge has already cleared the sum, so no other edge would change these registers. The
    // average that starts at the release of rst_n takes the synchroniser's reset value 0, so
    // with another osr on the pin its first frame is spoiled and discarded.
    always_ff @(posedge data_clk or negedge rst_n) begin
        if (!rst_n) begin
            taken  <= '0;
            count  <= '0;
            sum    <= '0;
            result <= '0;
        end else begin
            if (finishing && complete)
                result <= total << (MAX_OSR - taken);

            if ((finishing && ending) || leaving) begin
                taken <= requested;
                count <= '0;
                sum   <= '0;
            end else if (finishing) begin
                count <= count + 1'b1;
                sum   <= total;
            end else if (mode != test_active) begin
                count <= '0;
                sum   <= '0;
            end
        end
    end

endmodule
