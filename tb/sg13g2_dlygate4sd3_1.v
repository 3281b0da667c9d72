// Behavioural model of the kit delay cell for RTL and co-simulation runs.
`timescale 1ns / 1ps

module sg13g2_dlygate4sd3_1 (
    output X,
    input  A
);

  assign #0.39 X = A;  // typical Liberty delay into the state buffer

endmodule
