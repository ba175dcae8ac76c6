`timescale 1ns / 1ps

// d_cosim carries one input vector and one output vector, so the ports are packed here
module sar_control_cosim (
    input  logic [4:0]  inputs,
    output logic [28:0] outputs
);

    logic [12:0] plate;
    logic        reset, eq, store, strobe, done, pd;
    logic [9:0]  code;

    sar_control control (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .test_mode (inputs[2]),
        .enable    (inputs[1]),
        .decision  (inputs[0]),
        .plate     (plate),
        .reset     (reset),
        .eq        (eq),
        .store     (store),
        .strobe    (strobe),
        .done      (done),
        .pd        (pd),
        .code      (code)
    );

    assign outputs = {plate, reset, eq, store, strobe, done, pd, code};

endmodule
