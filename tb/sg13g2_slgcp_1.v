// Behavioural model of the kit scan clock gate for RTL and co-simulation runs.
`timescale 1ns / 1ps

module sg13g2_slgcp_1 (
    output GCLK,
    input  CLK,
    input  GATE,
    input  SCE
);

  reg enabled;

  always @(CLK or GATE or SCE)
    if (!CLK) enabled = GATE | SCE;

  assign #0.21 GCLK = CLK & enabled;  // about the typical Liberty delay

endmodule
