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
  localparam int MARK_BITS = $clog2(UNITS);
  localparam int STATE_BITS = 2 * UNITS + 5 + RUN_BITS + MARK_BITS;

  // STATE CLOCK
  // The ring state samples the registered decision on a delayed copy of CKD,
  // so n and the run count follow the decision of the same edge. The delay is
  // the time p has to resolve and to pass its select into the state, about
  // 0.5 ns at the fast Liberty corner and 1.1 ns at the slow one.
  logic state_delayed;
  logic state_stretched;
  logic state_clock;

  sg13g2_dlygate4sd3_1 state_delay (
      .X(state_delayed),
      .A(CKD)
  );

  // A second buf_1 gives the select path its setup time after the stock
  // flow's wires. It costs the main code about 0.1 ns at the slow corner.
  sg13g2_buf_1 state_stretch (
      .X(state_stretched),
      .A(state_delayed)
  );

  sg13g2_buf_1 state_buffer (
      .X(state_clock),
      .A(state_stretched)
  );

  // RESET SYNCHRONISER
  // The release follows the state clock, so it reaches the state registers
  // just after one of their edges and the decision register well before CKD.
  logic enable_first;
  logic ring_reset_n;

  always_ff @(posedge state_clock or negedge EN)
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
  // that changes at the edge cannot split the ring state. Q feeds the dither
  // gates' buffer and the clock-gate enables, Q_N the state select buffers.
  localparam int SELECT_FANOUT = 7;  // multiplexers on each select buffer
  localparam int SELECT_LEAVES = (STATE_BITS + SELECT_FANOUT - 1) / SELECT_FANOUT;

  logic decision;
  logic decision_n;
  logic [SELECT_LEAVES-1:0] decision_state_n;

  sg13g2_dfrbp_2 decision_register (
      .Q(decision),
      .Q_N(decision_n),
      .CLK(CKD),
      .D(DEC),
      .RESET_B(ring_reset_n)
  );

  // One level of select buffers, each on a share of the multiplexers, keeps
  // every net under the kit's fanout limit of 8 and the load on Q_N light.
  sg13g2_buf_4 state_select[SELECT_LEAVES-1:0] (
      .X(decision_state_n),
      .A(decision_n)
  );

  // RING STATE
  // The stored arc holds the main units and the dither slot, n + 2 units from
  // the tail. The slot is the arc's tail pair after a high decision and its
  // head pair after a low one. At n = 16 the arc would fill the ring, so the
  // slot is stored as the two clear bits instead.
  logic [UNITS-1:0] arc;
  logic [4:0] code;  // n, 0 to 16
  logic applied;  // decision taken into the state
  logic [RUN_BITS-1:0] run;

  logic [6:0] ring_clock;  // eight flip-flops or fewer on each
  logic full;

  logic [UNITS-1:0] next_kept;
  logic [UNITS-1:0] next_arc;
  logic [4:0] next_code;
  logic [RUN_BITS-1:0] next_run;
  logic [MARK_BITS-1:0] next_mark;

  localparam logic [UNITS-1:0] ARC_RESET = UNITS'(2'b11);  // the first slot

  for (genvar i = 0; i < UNITS; i++) begin : g_arc
    always_ff @(posedge ring_clock[i/8] or negedge ring_reset_n)
      if (!ring_reset_n) arc[i] <= ARC_RESET[i];
      else arc[i] <= next_arc[i];
  end

  always_ff @(posedge ring_clock[2] or negedge ring_reset_n)
    if (!ring_reset_n) begin
      code <= '0;
      applied <= 1'b0;
    end else begin
      code <= next_code;
      applied <= ~decision_state_n[SELECT_LEAVES-1];
    end

  always_ff @(posedge ring_clock[3] or negedge ring_reset_n)
    if (!ring_reset_n) run <= '0;
    else run <= next_run;

  // TURN MARK
  // The unit whose leaving sets the next extra advance. It moves on by one at
  // each advance, so the units that lose a step of dwell to it change from
  // turn to turn; with a fixed mark the units just ahead of it lost that step
  // every turn and their on-time fell 12 to 15% below the mean.
  logic [MARK_BITS-1:0] mark;
  logic [UNITS-1:0] mark_unit;

  always_ff @(posedge ring_clock[6] or negedge ring_reset_n)
    if (!ring_reset_n) mark <= '0;
    else mark <= next_mark;

  for (genvar i = 0; i < UNITS; i++) begin : g_mark
    assign mark_unit[i] = (mark == MARK_BITS'(i));
  end

  // FULL FLAG FOR THE DITHER GATES
  // A copy of code[4] with no other load, so the main code reaches every
  // dither gate one strong flip-flop after the state clock.
  logic full_dither;

  sg13g2_dfrbpq_2 full_register (
      .Q(full_dither),
      .CLK(ring_clock[3]),
      .D(next_code[4]),
      .RESET_B(ring_reset_n)
  );

  // ARC COPY FOR THE NEXT STATE
  // The next-state logic reads the arc through one buffer a bit, so each arc
  // flip-flop drives its dither gate and that buffer alone.
  logic [UNITS-1:0] arc_copy;

  sg13g2_buf_1 arc_buffer[UNITS-1:0] (
      .X(arc_copy),
      .A(arc)
  );

  // KEPT REGISTERS
  // Each unit's kept term is stored in its own flip-flop, so it changes once
  // at the state clock. Decoded from the arc and slot flags at the output, it
  // gave 10 to 80 ps pulses on units that leave or stay, which cost charge on
  // the unit gates and lose edges in the co-simulation view. The flip-flops
  // reset to Q low, so a unit is off until the ring runs.
  logic [UNITS-1:0] kept;
  logic [UNITS-1:0] kept_n;

  sg13g2_dfrbp_1 kept_register[UNITS-1:0] (
      .Q(kept),
      .Q_N(kept_n),
      .CLK({ring_clock[3], ring_clock[3], {8{ring_clock[5]}}, {8{ring_clock[4]}}}),
      .D(next_kept),
      .RESET_B(ring_reset_n)
  );

  // PARKED CLOCK GATE
  // Parked with a low decision, the state is a fixed point apart from the run
  // count, which the next high decision restarts anyway. Six gate cells of
  // at most eight flip-flops each give every state register nearly the same
  // clock. The decision goes straight to the scan enable, the second input of
  // each gate cell's OR, because the cells latch it one delay after CKD.
  logic ring_busy;

  assign ring_busy = applied | (code != '0);

  sg13g2_slgcp_1 ring_gate[6:0] (
      .GCLK(ring_clock),
      .CLK (state_clock),
      .GATE(ring_busy),
      .SCE (decision)
  );

  assign full = code[4];

  // NEXT STATE FOR EACH DECISION
  // Both candidates come from the stored state alone during the period, and
  // the registered decision only selects between them. The keep attribute
  // holds that split through synthesis.
  typedef enum logic [1:0] {
    KEEP,
    SHRINK,
    GROW
  } join_t;

  (* keep *) logic [1:0][STATE_BITS-1:0] candidate;

  for (genvar d = 0; d < 2; d++) begin : g_option
    localparam bit HIGH = (d == 1);

    // RUN COUNT AND MAIN CODE
    logic [RUN_BITS-1:0] option_run;
    logic step;
    logic step_up;
    logic step_down;
    logic [4:0] option_code;

    // A reversal after a run of 2K that moved n restarts the count at K, so n
    // steps back on that same edge instead of overshooting by another K
    // periods. A run held at either end of the code moved nothing to take back.
    logic take_back;

    assign take_back = (run == RUN_BITS'(RUN_MAX)) && (HIGH ? (code != '0) : !full);

    always_comb begin
      if (HIGH != applied) option_run = take_back ? RUN_BITS'(K) : RUN_BITS'(1);
      else if (run == RUN_BITS'(RUN_MAX)) option_run = run;
      else option_run = run + 1'b1;
    end

    assign step = (option_run == RUN_BITS'(K)) || (option_run == RUN_BITS'(RUN_MAX));
    assign step_up = step & HIGH & ~full;
    assign step_down = step & ~HIGH & (code != '0);
    assign option_code = code + {4'b0, step_up} - {4'b0, step_down};

    // ARC UPDATE
    // Every update is the arc advanced by 0 to 2 units, alone or joined with
    // itself one unit further on. AND clears the first set bit after each
    // clear one, and OR sets the first clear bit after each set one.
    logic [1:0] shift;
    join_t join_mode;

    always_comb begin
      shift = 2'd0;
      join_mode = KEEP;
      if (full) begin
        // The clear pair moves on by two where the slot turns from the head
        // to the tail, so the pair that leaves next is the oldest.
        if (step_down) begin
          shift = 2'd1;
          join_mode = GROW;
        end else if (HIGH && !applied) shift = 2'd2;
      end else if (HIGH) begin
        if (step_up && code == 5'd15) begin
          shift = 2'd1;
          join_mode = SHRINK;
        end else if (step_up) join_mode = GROW;
      end else if (applied) begin
        shift = 2'd2;
        if (step_down) join_mode = SHRINK;
      end else if (step_down) join_mode = SHRINK;
    end

    // Where the marked unit leaves the arc at the tail, the arc advances one
    // more unit, so a steady odd n does not hold the tail on one parity.
    logic [UNITS-1:0] pre_shifted;
    logic [UNITS-1:0] pre_neighbour;
    logic [UNITS-1:0] pre_turn_arc;
    logic leaves_mark;
    logic [MARK_BITS-1:0] option_mark;
    logic [1:0] total_shift;
    logic [UNITS-1:0] shifted;
    logic [UNITS-1:0] neighbour;
    logic [UNITS-1:0] option_arc;

    assign pre_shifted = (shift == 2'd1) ? {arc_copy[UNITS-2:0], arc_copy[UNITS-1]}
                       : (shift == 2'd2) ? {arc_copy[UNITS-3:0], arc_copy[UNITS-1:UNITS-2]}
                       : arc_copy;

    assign pre_neighbour = {pre_shifted[UNITS-2:0], pre_shifted[UNITS-1]};

    always_comb
      case (join_mode)
        SHRINK: pre_turn_arc = pre_shifted & pre_neighbour;
        GROW: pre_turn_arc = pre_shifted | pre_neighbour;
        default: pre_turn_arc = pre_shifted;
      endcase

    assign leaves_mark = ~option_code[4] & |(mark_unit & (arc_copy | {UNITS{full}}) & ~pre_turn_arc);
    assign option_mark = !leaves_mark ? mark : (mark == MARK_BITS'(UNITS - 1)) ? '0 : mark + 1'b1;
    assign total_shift = shift + {1'b0, leaves_mark};

    assign shifted = (total_shift == 2'd1) ? {arc_copy[UNITS-2:0], arc_copy[UNITS-1]}
                   : (total_shift == 2'd2) ? {arc_copy[UNITS-3:0], arc_copy[UNITS-1:UNITS-2]}
                   : (total_shift == 2'd3) ? {arc_copy[UNITS-4:0], arc_copy[UNITS-1:UNITS-3]}
                   : arc_copy;

    assign neighbour = {shifted[UNITS-2:0], shifted[UNITS-1]};

    always_comb
      case (join_mode)
        SHRINK: option_arc = shifted & neighbour;
        GROW: option_arc = shifted | neighbour;
        default: option_arc = shifted;
      endcase

    // KEPT TERMS
    // A unit is kept when it lies in the arc away from the slot pair, that
    // is with two arc units behind it (slot at the tail) or ahead of it (slot
    // at the head).
    logic option_tail_slot;
    logic option_head_slot;
    logic [UNITS-1:0] option_kept;

    assign option_tail_slot = HIGH | option_code[4];
    assign option_head_slot = ~HIGH | option_code[4];

    for (genvar i = 0; i < UNITS; i++) begin : g_kept
      assign option_kept[i] = option_arc[i] &
          ((option_tail_slot & option_arc[(i+UNITS-1)%UNITS] & option_arc[(i+UNITS-2)%UNITS]) |
           (option_head_slot & option_arc[(i+1)%UNITS] & option_arc[(i+2)%UNITS]));
    end

    assign candidate[d] = {option_kept, option_arc, option_code, option_run, option_mark};
  end

  // One kit multiplexer a state bit, so the registered decision passes one
  // buffer and one select to each state flip-flop. Synthesis stores the bits
  // that reset high inverted, with an inverter at D. Those bits pass the
  // multiplexer inverted instead, which keeps the inverter off the select path.
  // The mask follows the field order of candidate. A stale mask still
  // cancels across the multiplexer and only costs the inverter's delay.
  localparam logic [STATE_BITS-1:0] RESET_HIGH = {{UNITS{1'b0}}, ARC_RESET, {(STATE_BITS - 2 * UNITS){1'b0}}};

  logic [STATE_BITS-1:0] next_state;
  logic [STATE_BITS-1:0] next_state_stored;
  logic [STATE_BITS-1:0] state_select_bit;

  for (genvar b = 0; b < STATE_BITS; b++) begin : g_select
    assign state_select_bit[b] = decision_state_n[b/SELECT_FANOUT];
  end

  sg13g2_mux2_1 state_mux[STATE_BITS-1:0] (
      .X (next_state_stored),
      .A0(candidate[1] ^ RESET_HIGH),
      .A1(candidate[0] ^ RESET_HIGH),
      .S (state_select_bit)
  );

  assign next_state = next_state_stored ^ RESET_HIGH;

  assign {next_kept, next_arc, next_code, next_run, next_mark} = next_state;

  // UNIT OUTPUTS
  // Each output is a NAND of the kept register and the dither term, so the
  // registered decision passes one buffer and two gates to ON. The last two
  // gates are placed here, because the co-simulation view takes their inputs
  // and draws them on transistors.
  logic decision_dither;

  sg13g2_buf_16 dither_buffer (
      .X(decision_dither),
      .A(decision)
  );

  logic [UNITS-1:0] dither_n;

  sg13g2_o21ai_1 dither_gate[UNITS-1:0] (
      .Y (dither_n),
      .A1(arc),
      .A2({UNITS{full_dither}}),
      .B1({UNITS{decision_dither}})
  );

  sg13g2_nand2_2 last_gate[UNITS-1:0] (
      .Y(ON),
      .A(kept_n),
      .B(dither_n)
  );

endmodule
