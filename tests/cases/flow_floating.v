module ring_controller (CKD, EN, GCLK0, GCLK1);
  input CKD;
  input EN;
  output GCLK0;
  output GCLK1;
  wire root;
  wire state_delayed;
  wire state_clock;

  sg13g2_buf_4 clock_root (.A(CKD), .X(root));
  sg13g2_dlygate4sd3_1 state_delay (.A(root), .X(state_delayed));
  sg13g2_buf_1 state_buffer (.A(state_delayed), .X(state_clock));
  sg13g2_slgcp_1 \ring_gate[0] (.CLK(state_clock), .GATE(EN), .SCE(EN), .GCLK(GCLK0));
  sg13g2_slgcp_1 \ring_gate[1] (.CLK(state_clock), .GATE(EN), .SCE(), .GCLK(GCLK1));
endmodule
