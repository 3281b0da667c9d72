// Behavioural model of the kit NAND gate for RTL runs.
`timescale 1ns / 1ps

module sg13g2_nand2_2 (
    output Y,
    input  A,
    input  B
);

  assign Y = ~(A & B);

endmodule
