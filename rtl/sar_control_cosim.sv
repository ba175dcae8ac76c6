`timescale 1ns / 1ps

// d_cosim carries one input vector and one output vector, so the ports are packed here.
// Icarus's shim passes at most 32 bits in one port, so the 47 outputs are split in two,
// which d_cosim joins in port order, each with its first node on the most significant bit.
module sar_control_cosim (
    input  logic [7:0]  inputs,
    output logic [29:0] outputs,
    output logic [16:0] averages
);

    logic [12:0] plate;
    logic        reset, eq, store, strobe, done, pd, sleep;
    logic [9:0]  code;
    logic        ready;
    logic [15:0] result;

    sar_control control (
        .clk       (inputs[7]),
        .rst_n     (inputs[6]),
        .test_mode (inputs[5]),
        .enable    (inputs[4]),
        .decision  (inputs[3]),
        .plate     (plate),
        .reset     (reset),
        .eq        (eq),
        .store     (store),
        .strobe    (strobe),
        .done      (done),
        .pd        (pd),
        .sleep     (sleep),
        .code      (code),
        .osr       (inputs[2:0]),
        .result    (result),
        .ready     (ready)
    );

    assign outputs  = {plate, reset, eq, store, strobe, done, pd, sleep, code};
    assign averages = {ready, result};

endmodule
