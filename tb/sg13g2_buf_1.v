// Behavioural model of the kit buffer for RTL and co-simulation runs.
`timescale 1ns / 1ps

module sg13g2_buf_1 (
    output X,
    input  A
);

  assign #0.12 X = A;  // typical Liberty delay

endmodule
