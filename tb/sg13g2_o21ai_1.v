// Behavioural model of the kit OR-AND-invert gate for RTL runs.
`timescale 1ns / 1ps

module sg13g2_o21ai_1 (
    output Y,
    input  A1,
    input  A2,
    input  B1
);

  assign Y = ~((A1 | A2) & B1);

endmodule
