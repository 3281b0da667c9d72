// N+2 unidirectional ring controller for the 18 power units.
module ring_controller #(
    parameter int K = 3
) (
    input  logic        CKD,
    input  logic        EN,
    input  logic        DEC,
    output logic [17:0] ON,
    output logic        TEST
);

  localparam int UNITS = 18;
  localparam int RUN_MAX = 2 * K;
  localparam int RUN_BITS = $clog2(RUN_MAX + 1);

  // RESET SYNCHRONISER
  logic enable_first;
  logic ring_reset_n;

  always_ff @(posedge CKD or negedge EN)
    if (!EN) begin
      enable_first <= 1'b0;
      ring_reset_n <= 1'b0;
    end else begin
      enable_first <= 1'b1;
      ring_reset_n <= enable_first;
    end

  // TEST REGISTER
  always_ff @(posedge CKD) TEST <= DEC;

  // DECISION REGISTER
  // DEC reaches this flip-flop and no other ring register, so a decision
  // that changes at the edge cannot split the ring state.
  logic decision;

  always_ff @(posedge CKD or negedge ring_reset_n)
    if (!ring_reset_n) decision <= 1'b0;
    else decision <= DEC;

  // RING STATE
  // The stored arc holds the main units and the dither slot, n + 2 units from
  // the tail. The slot is the arc's tail pair after a high decision and its
  // head pair after a low one. At n = 16 the arc would fill the ring, so the
  // slot is stored as the two clear bits instead.
  logic [UNITS-1:0] arc;
  logic [4:0] code;  // n, 0 to 16
  logic applied;  // decision already taken into the state
  logic [RUN_BITS-1:0] run;
  logic tail_slot;  // slot at the tail, or full ring
  logic head_slot;  // slot at the head, or full ring

  logic [2:0] ring_clock;  // one gate cell for each third of the ring
  logic ring_active;

  logic full;
  logic [UNITS-1:0] next_arc;
  logic [4:0] next_code;
  logic [RUN_BITS-1:0] next_run;

  for (genvar i = 0; i < UNITS; i++) begin : g_arc
    always_ff @(posedge ring_clock[i/6] or negedge ring_reset_n)
      if (!ring_reset_n) arc[i] <= (i < 2);
      else arc[i] <= next_arc[i];
  end

  always_ff @(posedge ring_clock[0] or negedge ring_reset_n)
    if (!ring_reset_n) code <= '0;
    else code <= next_code;

  always_ff @(posedge ring_clock[1] or negedge ring_reset_n)
    if (!ring_reset_n) begin
      applied <= 1'b0;
      run <= '0;
    end else begin
      applied <= decision;
      run <= next_run;
    end

  always_ff @(posedge ring_clock[2] or negedge ring_reset_n)
    if (!ring_reset_n) begin
      tail_slot <= 1'b0;
      head_slot <= 1'b1;
    end else begin
      tail_slot <= decision | next_code[4];
      head_slot <= ~decision | next_code[4];
    end

  // PARKED CLOCK GATE
  // Parked with a low decision, the state is a fixed point apart from the run
  // count, which the next high decision restarts anyway. Three gate cells keep
  // the load on each gated clock near ten flip-flops.
  assign ring_active = decision | applied | (code != '0);

  sg13g2_lgcp_1 ring_gate_0 (
      .GCLK(ring_clock[0]),
      .CLK (CKD),
      .GATE(ring_active)
  );

  sg13g2_lgcp_1 ring_gate_1 (
      .GCLK(ring_clock[1]),
      .CLK (CKD),
      .GATE(ring_active)
  );

  sg13g2_lgcp_1 ring_gate_2 (
      .GCLK(ring_clock[2]),
      .CLK (CKD),
      .GATE(ring_active)
  );

  // RUN COUNT AND MAIN CODE
  logic step;
  logic step_up;
  logic step_down;

  assign full = code[4];

  always_comb begin
    if (decision != applied) next_run = RUN_BITS'(1);
    else if (run == RUN_BITS'(RUN_MAX)) next_run = run;
    else next_run = run + 1'b1;
  end

  assign step = (next_run == RUN_BITS'(K)) || (next_run == RUN_BITS'(RUN_MAX));
  assign step_up = step & decision & ~full;
  assign step_down = step & ~decision & (code != '0);
  assign next_code = code + {4'b0, step_up} - {4'b0, step_down};

  // ARC UPDATE
  // Every update is the arc advanced by 0 to 2 units, alone or joined with
  // itself one unit further on. AND clears the first set bit after each clear
  // one, and OR sets the first clear bit after each set one.
  typedef enum logic [1:0] {
    KEEP,
    SHRINK,
    GROW
  } join_t;

  logic [1:0] shift;
  join_t join_mode;
  logic pre_turn_zero;  // unit 0 after the update, before the turn advance
  logic leaves_zero;
  logic [1:0] total_shift;
  logic [UNITS-1:0] shifted;
  logic [UNITS-1:0] neighbour;

  always_comb begin
    shift = 2'd0;
    join_mode = KEEP;
    if (full) begin
      // The clear pair moves on by two where the slot turns from the head to
      // the tail, so the pair that leaves next is the oldest.
      if (step_down) begin
        shift = 2'd1;
        join_mode = GROW;
      end else if (decision && !applied) shift = 2'd2;
    end else if (decision) begin
      if (step_up && code == 5'd15) begin
        shift = 2'd1;
        join_mode = SHRINK;
      end else if (step_up) join_mode = GROW;
    end else if (applied) begin
      shift = 2'd2;
      if (step_down) join_mode = SHRINK;
    end else if (step_down) join_mode = SHRINK;
  end

  // Unit 0 leaves the arc at the tail once a turn. The arc then advances one
  // more unit, so a steady odd n does not hold the tail on one parity.
  logic zero_source;
  logic zero_neighbour;

  assign {zero_source, zero_neighbour} = (shift == 2'd1) ? {arc[UNITS-1], arc[UNITS-2]}
                                      : (shift == 2'd2) ? {arc[UNITS-2], arc[UNITS-3]}
                                      : {arc[0], arc[UNITS-1]};

  always_comb
    case (join_mode)
      SHRINK: pre_turn_zero = zero_source & zero_neighbour;
      GROW: pre_turn_zero = zero_source | zero_neighbour;
      default: pre_turn_zero = zero_source;
    endcase

  assign leaves_zero = (full | arc[0]) & ~(next_code[4] | pre_turn_zero);
  assign total_shift = shift + {1'b0, leaves_zero};

  assign shifted = (total_shift == 2'd1) ? {arc[UNITS-2:0], arc[UNITS-1]}
                 : (total_shift == 2'd2) ? {arc[UNITS-3:0], arc[UNITS-1:UNITS-2]}
                 : (total_shift == 2'd3) ? {arc[UNITS-4:0], arc[UNITS-1:UNITS-3]}
                 : arc;

  assign neighbour = {shifted[UNITS-2:0], shifted[UNITS-1]};

  always_comb
    case (join_mode)
      SHRINK: next_arc = shifted & neighbour;
      GROW: next_arc = shifted | neighbour;
      default: next_arc = shifted;
    endcase

  // UNIT OUTPUTS
  // The slot follows the registered decision alone. The keep attributes hold
  // each output to a NAND of three terms, which keeps CKD to ON short.
  for (genvar i = 0; i < UNITS; i++) begin : g_unit
    (* keep *) wire tail_kept_n = ~(arc[i] & tail_slot & arc[(i+UNITS-1)%UNITS] & arc[(i+UNITS-2)%UNITS]);
    (* keep *) wire head_kept_n = ~(arc[i] & head_slot & arc[(i+1)%UNITS] & arc[(i+2)%UNITS]);
    (* keep *) wire dither_n = ~(decision & (arc[i] | full));

    assign ON[i] = ~(tail_kept_n & head_kept_n & dither_n);
  end

endmodule
