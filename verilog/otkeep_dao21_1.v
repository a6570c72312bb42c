`timescale 1ns / 1ps

module otkeep_dao21_1 (
    input  A1,
    input  A2,
    input  B1,
    input  CLK,
    output X
);

    assign X = CLK & (A1 & A2 | B1);

endmodule
