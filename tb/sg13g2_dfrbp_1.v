// Behavioural model of the kit flip-flop with reset for RTL runs.
`timescale 1ns / 1ps

module sg13g2_dfrbp_1 (
    output reg Q,
    output     Q_N,
    input      CLK,
    input      D,
    input      RESET_B
);

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;

  assign Q_N = ~Q;

endmodule
