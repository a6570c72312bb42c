`timescale 1ns / 1ps

module otkeep_dor4_1 (
    input  A,
    input  B,
    input  C,
    input  D,
    input  CLK,
    output X
);

    assign X = CLK & (A | B | C | D);

endmodule
