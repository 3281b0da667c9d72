// Behavioural model of the kit AND-OR-invert gate for RTL runs.
`timescale 1ns / 1ps

module sg13g2_a22oi_1 (
    output Y,
    input  A1,
    input  A2,
    input  B1,
    input  B2
);

  assign Y = ~((A1 & A2) | (B1 & B2));

endmodule
