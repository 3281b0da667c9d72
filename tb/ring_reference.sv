// Reference model of the ring controller, kept as a tail and a length.
module ring_reference #(
    parameter int K = 3
) (
    input  logic        CKD,
    input  logic        EN,
    input  logic        DEC,
    output logic [17:0] ON,
    output logic        TEST
);

  localparam int UNITS = 18;

  int  tail;  // first unit on
  int  length;  // units on, n + 2p
  int  code;  // n
  int  run;
  int  mark;  // unit whose leaving sets the next turn advance
  bit  decision;  // p
  bit  enable_first;
  bit  enabled;

  bit  next;
  bit  step;
  int  new_tail;
  int  new_length;
  int  new_code;
  int  new_run;
  int  new_mark;

  function automatic bit holds_unit(int first, int count, int unit);
    return ((unit - first + UNITS) % UNITS) < count;
  endfunction

  // The stored arc is the units on plus the dither slot, which is the tail
  // pair of the units on after a high decision and the two units past the
  // head after a low one.
  function automatic bit stored_holds(int first, int count, bit high, int unit);
    return high ? holds_unit(first, count, unit) : holds_unit(first, count + 2, unit);
  endfunction

  always @(posedge CKD) TEST <= DEC;

  always @(posedge CKD or negedge EN)
    if (!EN) begin
      enable_first <= 0;
      enabled <= 0;
    end else begin
      enable_first <= 1;
      enabled <= enable_first;
    end

  // Every change takes the decision of the same edge.
  always @(posedge CKD or negedge enabled)
    if (!enabled) begin
      tail <= 0;
      length <= 0;
      code <= 0;
      run <= 0;
      mark <= 0;
      decision <= 0;
    end else begin
      next = DEC;
      new_tail = tail;
      new_length = length;
      new_code = code;

      // RUN COUNT
      if (next != decision) new_run = (run == 2 * K && (next ? code > 0 : code < 16)) ? K : 1;
      else new_run = (run < 2 * K) ? run + 1 : run;
      step = (new_run == K) || (new_run == 2 * K);

      // MAIN CODE
      if (step && next && code < 16) begin
        new_code = code + 1;
        new_length = new_length + 1;
      end else if (step && !next && code > 0) begin
        new_code = code - 1;
        new_tail = new_tail + 1;
        new_length = new_length - 1;
      end

      // DITHER PAIR
      if (decision && !next) begin
        new_tail = new_tail + 2;
        new_length = new_length - 2;
      end else if (!decision && next) begin
        new_length = new_length + 2;
      end
      new_tail = new_tail % UNITS;

      // ONE EXTRA UNIT A TURN
      // Where the marked unit leaves, and the mark then moves on by one.
      new_mark = mark;
      if (stored_holds(tail, length, decision, mark) && !stored_holds(new_tail, new_length, next, mark)) begin
        new_tail = (new_tail + 1) % UNITS;
        new_mark = (mark + 1) % UNITS;
      end

      tail <= new_tail;
      length <= new_length;
      code <= new_code;
      run <= new_run;
      mark <= new_mark;
      decision <= next;
    end

  always_comb
    for (int unit = 0; unit < UNITS; unit++) ON[unit] = holds_unit(tail, length, unit);

endmodule
