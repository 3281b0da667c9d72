// Behavioural model of the kit buffer for RTL runs.
`timescale 1ns / 1ps

module sg13g2_buf_4 (
    output X,
    input  A
);

  assign X = A;

endmodule
