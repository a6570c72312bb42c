`timescale 1ns / 1ps

module otkeep_ckdrv_4 (
    input  A,
    output X
);

    assign X = A;

endmodule
