// Annotates the gate-level controller with typical Liberty delays.
module gate_timing;

  initial $sdf_annotate("build/ctrl/ring_controller.sdf", ring_controller_tb.dut);

endmodule
