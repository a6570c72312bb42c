`timescale 1ns / 1ps

module otkeep_dand2_1 (
    input  A,
    input  B,
    input  CLK,
    output X
);

    assign X = CLK & A & B;

endmodule
