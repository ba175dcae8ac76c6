`timescale 1ns / 1ps

// d_cosim carries one input vector and one output vector, so the ports are packed here
module sar_control_cosim (
    input  logic [7:0]  inputs,
    output logic [45:0] outputs
);

    logic [12:0] plate;
    logic        reset, eq, store, strobe, done, pd;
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
        .code      (code),
        .osr       (inputs[2:0]),
        .result    (result),
        .ready     (ready)
    );

    assign outputs = {plate, reset, eq, store, strobe, done, pd, code, ready, result};

endmodule
