module ring_controller (CK, IN, OUT);
  input CK;
  input IN;
  output OUT;

  sg13g2_buf_1 stage (.A(IN), .X(OUT));
endmodule
