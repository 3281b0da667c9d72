`timescale 1ns / 1ps

module ring_sequence_tb;

  localparam real PERIOD = 10.0;
  localparam int UNITS = 18;
  localparam int MOST = 100000;

  logic ckd = 1'b0;
  logic en = 1'b0;
  logic dec = 1'b0;
  logic decisions[MOST];
  string path;
  int count;

  wire [UNITS-1:0] on;
  wire [UNITS-1:0] on_reference;
  wire test;
  wire test_reference;

  ring_controller dut (
      .CKD (ckd),
      .EN  (en),
      .DEC (dec),
      .ON  (on),
      .TEST(test)
  );

  ring_reference reference (
      .CKD (ckd),
      .EN  (en),
      .DEC (dec),
      .ON  (on_reference),
      .TEST(test_reference)
  );

  always #(PERIOD / 2) ckd = ~ckd;

  // Each line holds the decision of one edge, the RTL's ON between CKD and
  // the state clock (the dither pair on the old state), the reference's ON
  // and the RTL's ON late in the period.
  initial begin
    logic [UNITS-1:0] early;

    if (!$value$plusargs("decisions=%s", path) || !$value$plusargs("count=%d", count))
      $fatal(1, "give +decisions=FILE and +count=N");
    if (count < 1 || count > MOST) $fatal(1, "count %0d out of range", count);
    $readmemb(path, decisions, 0, count - 1);
    for (int index = 0; index < count; index++)
      if (decisions[index] !== 1'b0 && decisions[index] !== 1'b1) $fatal(1, "decision %0d is not 0 or 1", index);

    repeat (4) @(posedge ckd);
    @(negedge ckd);
    #(0.2 * PERIOD);
    en = 1'b1;
    wait (reference.enabled);

    for (int index = 0; index < count; index++) begin
      @(negedge ckd);
      dec = decisions[index];
      @(posedge ckd);
      #0.3;
      early = on;
      #(0.4 * PERIOD);
      $display("%b %b %b %b", dec, early, on_reference, on);
    end
    $display("done %0d", count);
    $finish(0);
  end

endmodule
