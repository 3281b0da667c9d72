// Behavioural model of the kit clock gate for RTL and co-simulation runs.
module sg13g2_lgcp_1 (
    output GCLK,
    input  CLK,
    input  GATE
);

  reg enabled;

  always @(CLK or GATE)
    if (!CLK) enabled = GATE;

  assign GCLK = CLK & enabled;

endmodule
