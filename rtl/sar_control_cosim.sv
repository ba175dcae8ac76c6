`timescale 1ns / 1ps

// d_cosim carries one input vector and one output vector, so the ports are packed here
module sar_control_cosim (
    input  logic [3:0]  inputs,
    output logic [27:0] outputs
);

    logic [12:0] plate;
    logic        reset, eq, store, strobe, done;
    logic [9:0]  code;

    sar_control control (
        .clk       (inputs[3]),
        .rst_n     (inputs[2]),
        .test_mode (inputs[1]),
        .decision  (inputs[0]),
        .plate     (plate),
        .reset     (reset),
        .eq        (eq),
        .store     (store),
        .strobe    (strobe),
        .done      (done),
        .code      (code)
    );

    assign outputs = {plate, reset, eq, store, strobe, done, code};

endmodule
