`timescale 1ps / 1ps

// The kit inverters at the edges of the co-simulation view invert every
// signal, so this wrapper takes and gives complements.
module dldo_ctrl_cosim (
    input         CKD_N,
    input         EN_N,
    input         DEC_N,
    output [17:0] ON_N,
    output        TEST_N
);

  wire [17:0] on;
  wire test;

  ring_controller core (
      .CKD (~CKD_N),
      .EN  (~EN_N),
      .DEC (~DEC_N),
      .ON  (on),
      .TEST(test)
  );

  assign ON_N = ~on;
  assign TEST_N = ~test;

endmodule
