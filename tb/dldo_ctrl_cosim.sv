`timescale 1ps / 1ps

// The kit inverters at the inputs of the co-simulation view invert every
// input, and the view draws each unit's last gate on transistors, so this
// wrapper takes the complements of CKD, EN and DEC and gives the inputs of
// every last gate, inverted, so that an output Icarus has not driven yet and
// an unknown one both leave the unit off.
module dldo_ctrl_cosim (
    input         CKD_N,
    input         EN_N,
    input         DEC_N,
    output [17:0] KEPT,
    output [17:0] DITHER,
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

  initial $sdf_annotate(`CTRL_SDF, core);

  // LAST GATE INPUTS
  assign KEPT[17] = core.\last_gate[17] .A === 1'b0;
  assign KEPT[16] = core.\last_gate[16] .A === 1'b0;
  assign KEPT[15] = core.\last_gate[15] .A === 1'b0;
  assign KEPT[14] = core.\last_gate[14] .A === 1'b0;
  assign KEPT[13] = core.\last_gate[13] .A === 1'b0;
  assign KEPT[12] = core.\last_gate[12] .A === 1'b0;
  assign KEPT[11] = core.\last_gate[11] .A === 1'b0;
  assign KEPT[10] = core.\last_gate[10] .A === 1'b0;
  assign KEPT[9] = core.\last_gate[9] .A === 1'b0;
  assign KEPT[8] = core.\last_gate[8] .A === 1'b0;
  assign KEPT[7] = core.\last_gate[7] .A === 1'b0;
  assign KEPT[6] = core.\last_gate[6] .A === 1'b0;
  assign KEPT[5] = core.\last_gate[5] .A === 1'b0;
  assign KEPT[4] = core.\last_gate[4] .A === 1'b0;
  assign KEPT[3] = core.\last_gate[3] .A === 1'b0;
  assign KEPT[2] = core.\last_gate[2] .A === 1'b0;
  assign KEPT[1] = core.\last_gate[1] .A === 1'b0;
  assign KEPT[0] = core.\last_gate[0] .A === 1'b0;

  assign DITHER[17] = core.\last_gate[17] .B === 1'b0;
  assign DITHER[16] = core.\last_gate[16] .B === 1'b0;
  assign DITHER[15] = core.\last_gate[15] .B === 1'b0;
  assign DITHER[14] = core.\last_gate[14] .B === 1'b0;
  assign DITHER[13] = core.\last_gate[13] .B === 1'b0;
  assign DITHER[12] = core.\last_gate[12] .B === 1'b0;
  assign DITHER[11] = core.\last_gate[11] .B === 1'b0;
  assign DITHER[10] = core.\last_gate[10] .B === 1'b0;
  assign DITHER[9] = core.\last_gate[9] .B === 1'b0;
  assign DITHER[8] = core.\last_gate[8] .B === 1'b0;
  assign DITHER[7] = core.\last_gate[7] .B === 1'b0;
  assign DITHER[6] = core.\last_gate[6] .B === 1'b0;
  assign DITHER[5] = core.\last_gate[5] .B === 1'b0;
  assign DITHER[4] = core.\last_gate[4] .B === 1'b0;
  assign DITHER[3] = core.\last_gate[3] .B === 1'b0;
  assign DITHER[2] = core.\last_gate[2] .B === 1'b0;
  assign DITHER[1] = core.\last_gate[1] .B === 1'b0;
  assign DITHER[0] = core.\last_gate[0] .B === 1'b0;

  assign TEST_N = ~test;

endmodule
