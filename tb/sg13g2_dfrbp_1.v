// Behavioural model of the kit flip-flop with reset for RTL runs, the same as the stronger one.
`timescale 1ns / 1ps

module sg13g2_dfrbp_1 (
    output Q,
    output Q_N,
    input  CLK,
    input  D,
    input  RESET_B
);

  sg13g2_dfrbp_2 flop (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));

endmodule
