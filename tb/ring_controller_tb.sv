`timescale 1ns / 1ps

module ring_controller_tb;

  localparam real PERIOD = 10.0;
  localparam int UNITS = 18;
  localparam int K = 3;

  logic ckd = 1'b0;
  logic en = 1'b0;
  logic dec = 1'b0;
  bit clock_running = 1'b1;

  wire [UNITS-1:0] on;
  wire [UNITS-1:0] on_reference;
  wire test;
  wire test_reference;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int gated_edges = 0;
  int mark_moves = 0;
  bit enabled_once = 1'b0;
  bit clocked_once = 1'b0;
  bit walk_valid = 1'b0;
  logic [UNITS-1:0] last_on;
  integer seed = 1729;

  ring_controller dut (
      .CKD (ckd),
      .EN  (en),
      .DEC (dec),
      .ON  (on),
      .TEST(test)
  );

  ring_reference #(
      .K(K)
  ) reference (
      .CKD (ckd),
      .EN  (en),
      .DEC (dec),
      .ON  (on_reference),
      .TEST(test_reference)
  );

  // CLOCK
  always #(PERIOD / 2) if (clock_running) ckd = ~ckd;

  always @(posedge ckd) clocked_once <= 1'b1;

  always @(posedge dut.ring_clock[0]) gated_edges++;

  always @(reference.mark) mark_moves++;

  // HELPERS
  function automatic int units_on(logic [UNITS-1:0] value);
    int count = 0;
    for (int unit = 0; unit < UNITS; unit++) count += (value[unit] === 1'b1);
    return count;
  endfunction

  // First unit of the arc, or -1 where the units on are not one arc.
  function automatic int arc_start(logic [UNITS-1:0] value);
    int starts = 0;
    int first = -1;
    for (int unit = 0; unit < UNITS; unit++)
      if (value[unit] && !value[(unit+UNITS-1)%UNITS]) begin
        starts++;
        first = unit;
      end
    return (starts == 1) ? first : -1;
  endfunction

  function automatic int random_below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("# %0.1f ns: %s (ON %b, reference %b)", $realtime, what, on, on_reference);
  endtask

  // One-way walk of the DUT's own outputs: tail and head each advance by at
  // most four units a period and never step back.
  task automatic check_walk();
    int count = units_on(on);
    int last_count = units_on(last_on);
    int first, last_first, tail_move, head_move;

    if (walk_valid && count > 0 && count < UNITS && last_count > 0 && last_count < UNITS) begin
      first = arc_start(on);
      last_first = arc_start(last_on);
      if (first < 0 || last_first < 0) fail("units on are not one arc");
      else begin
        tail_move = (first - last_first + UNITS) % UNITS;
        head_move = (first + count - last_first - last_count + 2 * UNITS) % UNITS;
        if (tail_move > 4 || head_move > 4) fail("arc stepped backwards");
      end
    end
    last_on = on;
    walk_valid = 1'b1;
  endtask

  task automatic check_outputs();
    int unknown_bits = 0;

    checks++;
    for (int unit = 0; unit < UNITS; unit++) unknown_bits += $isunknown(on[unit]);
    if (enabled_once) unknown_outputs += unknown_bits;
    if (clocked_once && $isunknown(test)) unknown_outputs++;

    if (!en) begin
      if (on !== '0) fail("units on while EN is low");
      walk_valid = 1'b0;
    end else begin
      if (on !== on_reference) fail("ON differs from the reference");
      check_walk();
    end
    if (clocked_once && test !== test_reference) fail("TEST differs from the reference");
    if (en && reference.enabled &&
        units_on(on_reference) != reference.code + 2 * reference.decision)
      fail("reference arc length is not n + 2p");
  endtask

  always @(posedge ckd) begin
    #(0.4 * PERIOD);
    check_outputs();
  end

  // STIMULUS
  task automatic drive(bit value);
    @(negedge ckd);
    dec = value;
  endtask

  int expected[$];

  task automatic expect_counts(string what);
    foreach (expected[index]) begin
      @(posedge ckd);
      #(0.4 * PERIOD);
      if (units_on(on) != expected[index]) begin
        fail($sformatf("%s, period %0d: %0d units on, %0d expected", what, index, units_on(on),
                       expected[index]));
      end
    end
  endtask

  task automatic hold_decision(bit value, int periods);
    repeat (periods) drive(value);
  endtask

  task automatic random_decisions(int periods, int percent_high);
    repeat (periods) drive(random_below(100) < percent_high);
  endtask

  // A load that wants a number of units, in tenths, which wanders and jumps.
  task automatic loop_decisions(int periods);
    int demand = 60;
    repeat (periods) begin
      if (random_below(100) == 0) demand = random_below(221) - 20;
      else demand += random_below(7) - 3;
      if (demand < -20) demand = -20;
      if (demand > 200) demand = 200;
      drive(units_on(on) * 10 < demand + random_below(11) - 5);
    end
  endtask

  task automatic drop_enable_clocked();
    @(posedge ckd);
    #(0.3 * PERIOD);
    en = 1'b0;
    #1;
    if (on !== '0) fail("units on 1 ns after EN fell");
    hold_decision(1'b1, 4);
    #(0.2 * PERIOD);
    en = 1'b1;
  endtask

  task automatic drop_enable_stopped();
    @(negedge ckd);
    clock_running = 1'b0;
    #(2 * PERIOD);
    en = 1'b0;
    #1;
    if (on !== '0) fail("units on 1 ns after EN fell with the clock stopped");
    #(3 * PERIOD);
    if (on !== '0) fail("units on with EN low and the clock stopped");
    en = 1'b1;
    #(2 * PERIOD);
    if (on !== '0) fail("units on before the release reached the ring");
    clock_running = 1'b1;
  endtask

  initial begin
    int parked_edges;

    // RESET AND THE 2K RULE UPWARDS
    expected = '{0, 0, 2, 2, 3, 3, 3};
    for (int count = 4; count <= UNITS; count++) expected.push_back(count);
    repeat (6) expected.push_back(UNITS);
    repeat (4) @(posedge ckd);
    @(negedge ckd);
    dec = 1'b1;
    #(0.2 * PERIOD);
    en = 1'b1;
    enabled_once = 1'b1;
    expect_counts("ramp up from reset");

    // FULL RING
    expected.delete();
    repeat (10) begin
      expected.push_back(16);
      expected.push_back(UNITS);
    end
    fork
      expect_counts("dither at the full ring");
      repeat (10) begin
        drive(1'b0);
        drive(1'b1);
      end
    join
    hold_decision(1'b1, 10);

    // THE 2K RULE DOWNWARDS AND PARKING
    expected = '{16, 16, 15, 15, 15};
    for (int count = 14; count >= 0; count--) expected.push_back(count);
    repeat (6) expected.push_back(0);
    @(posedge ckd);
    fork
      expect_counts("ramp down to park");
      hold_decision(1'b0, expected.size());
    join
    parked_edges = gated_edges;
    hold_decision(1'b0, 20);
    if (gated_edges - parked_edges > 1) fail("ring clock runs while parked");
    expected = '{2, 0, 0};
    @(posedge ckd);
    fork
      expect_counts("unpark");
      begin
        drive(1'b1);
        drive(1'b0);
        drive(1'b0);
      end
    join

    // TAKE-BACK AFTER A RUN OF 2K
    // n climbs on every edge once the run reaches 2K, and the first low
    // decision after it steps n back at once.
    expected = '{2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 5, 5, 5, 4, 3, 2, 1, 0, 0};
    @(posedge ckd);
    fork
      expect_counts("take-back after a run of 2K");
      begin
        hold_decision(1'b1, 10);
        hold_decision(1'b0, 9);
      end
    join

    // TURN MARK
    // Seven high decisions take n to 3 at full rate, the first low one takes it
    // back to 2, and alternating decisions then hold n at 2 while the pair walks
    // the arc round the ring. Each turn advance moves the mark on by one unit,
    // and ON follows the reference model through every one of them.
    hold_decision(1'b1, 7);
    mark_moves = 0;
    repeat (150) begin
      drive(1'b0);
      drive(1'b1);
    end
    if (mark_moves < 10) fail($sformatf("the turn mark moved %0d times in 300 periods", mark_moves));
    hold_decision(1'b0, 30);

    // RANDOM DECISIONS
    loop_decisions(3000);
    drop_enable_clocked();
    loop_decisions(3000);
    random_decisions(1500, 50);
    random_decisions(500, 85);
    random_decisions(500, 15);
    drop_enable_stopped();
    loop_decisions(1000);

    @(posedge ckd);
    #(0.5 * PERIOD);
    if (checks < 9000) $fatal(1, "only %0d checks ran", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
