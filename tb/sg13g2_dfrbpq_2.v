// Behavioural model of the kit flip-flop with reset for RTL runs.
`timescale 1ns / 1ps

module sg13g2_dfrbpq_2 (
    output reg Q,
    input      CLK,
    input      D,
    input      RESET_B
);

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else Q <= D;

endmodule
