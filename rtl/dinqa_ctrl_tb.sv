`timescale 1ns / 1ps

module dinqa_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam real SAMPLE = 4.0;
  localparam real SKEW   = 4.0;
  localparam real GLITCH = 3.0;
  localparam int  OUTPUTS = 48;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        START = 1'b0;
  logic [15:0] X     = '0;
  logic        WE    = 1'b0;
  logic [3:0]  WADDR = '0;
  logic        WD    = 1'b0;
  logic        DEC   = 1'b0;

  wire [15:0] WL;
  wire [15:0] XB;
  wire        BL;
  wire        BLB;
  wire        PRE;
  wire        PREB;
  wire [4:0]  D;
  wire        RSTD;
  wire        RSTDB;
  wire        CONN;
  wire        CONNB;
  wire        CLKC;
  wire [4:0]  CODE;
  wire [4:0]  COUNT;
  wire        DONE;
  wire        BUSY;

  dinqa_ctrl dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .START (START),
    .X     (X),
    .WE    (WE),
    .WADDR (WADDR),
    .WD    (WD),
    .DEC   (DEC),
    .WL    (WL),
    .XB    (XB),
    .BL    (BL),
    .BLB   (BLB),
    .PRE   (PRE),
    .PREB  (PREB),
    .D     (D),
    .RSTD  (RSTD),
    .RSTDB (RSTDB),
    .CONN  (CONN),
    .CONNB (CONNB),
    .CLKC  (CLKC),
    .CODE  (CODE),
    .COUNT (COUNT),
    .DONE  (DONE),
    .BUSY  (BUSY)
  );

  always #(PERIOD / 2) CLK = !CLK;

  // results
  int passed = 0;
  int failed = 0;

  task automatic check(input logic condition, input string message);
    if (condition === 1'b1)
      passed++;
    else begin
      failed++;
      $display("%8.1f ns  FAIL  %s", $realtime, message);
    end
  endtask

  wire [OUTPUTS-1:0] watched = {WL, XB, D, BL, BLB, PRE, PREB, RSTD, RSTDB,
                                CONN, CONNB, CLKC, DONE, BUSY};

  function automatic string output_name(input int index);
    string names [11] = '{"BUSY", "DONE", "CLKC", "CONNB", "CONN", "RSTDB",
                          "RSTD", "PREB", "PRE", "BLB", "BL"};
    if (index >= 32) return $sformatf("WL[%0d]", index - 32);
    if (index >= 16) return $sformatf("XB[%0d]", index - 16);
    if (index >= 11) return $sformatf("D[%0d]", index - 11);
    return names[index];
  endfunction

  // Icarus miscounts with the built-in functions on expressions, so the bit
  // count and the unknown test are written out.
  function automatic int ones(input logic [31:0] value);
    int total = 0;
    for (int index = 0; index < 32; index++)
      total += value[index] === 1'b1;
    return total;
  endfunction

  task automatic check_known(input string where);
    check((^{watched, CODE, COUNT}) !== 1'bx, {"outputs known ", where});
  endtask

  // clock edges
  realtime last_rise = -100.0;
  realtime last_fall = -100.0;

  always @(posedge CLK) last_rise = $realtime;
  always @(negedge CLK) last_fall = $realtime;

  // column model
  // A row takes BL while its word line is high, as a bitcell would, and
  // only when BL and BLB differ: the low line does the write.
  logic [15:0] weight = 'x;
  logic [15:0] weight_written = 'x;

  always @(WL or BL or BLB) begin
    for (int row = 0; row < 16; row++)
      if (WL[row] === 1'b1)
        weight[row] = (BL !== BLB) ? BL : 1'bx;
  end

  // comparator model
  // DEC starts each decision at the wrong level and settles 3 ns later, and
  // takes a random level in the high phase, so a SAR latch that opens outside
  // its window is caught.
  logic [4:0] decision;
  int         bit_index = 4;
  logic       tie_random = 1'b0;
  int         ties_kept = 0;
  int         ties_dropped = 0;
  integer     seed = 1234;

  always @(posedge CLKC) begin : comparator
    int   count;
    logic keep;
    count = ones(weight & ~XB);
    if (2 * count > D)
      keep = 1'b1;
    else if (2 * count == D && tie_random) begin
      keep = $random(seed);
      if (keep) ties_kept++;
      else ties_dropped++;
    end else
      keep = 2 * count == D;
    DEC = !keep;
    #3 DEC = keep;
    decision[bit_index] = keep;
  end

  always @(posedge CLK) begin
    #5 DEC = $random(seed);
  end

  // glitch watch
  // In the kit's gate-level models only flops and latches carry a unit delay,
  // so a combinational hazard shows here only where it passes through one.
  realtime changed_at [OUTPUTS];

  initial
    for (int index = 0; index < OUTPUTS; index++)
      changed_at[index] = -100.0;

  logic watching = 1'b0;

  for (genvar index = 0; index < OUTPUTS; index++) begin : watch
    always @(watched[index]) begin
      if (watching && $realtime - changed_at[index] > 0.0 && $realtime - changed_at[index] < GLITCH) begin
        failed++;
        $display("%8.1f ns  FAIL  pulse of %.1f ns on %s", $realtime,
                 $realtime - changed_at[index], output_name(index));
      end
      changed_at[index] = $realtime;
    end
  end

  // write timing watch
  logic [15:0] word_lines_before = '0;
  logic        write_cycle = 1'b0;
  logic        evaluating = 1'b0;

  always @(WL) begin : word_line_watch
    logic [15:0] rising;
    logic [15:0] falling;
    rising  = WL & ~word_lines_before;
    falling = ~WL & word_lines_before;
    word_lines_before = WL;
    #0.1;
    if (RST_N && (^WL) !== 1'bx) begin
      check(ones(WL) <= 1, "at most one word line high");
      if (rising != 0) begin
        check(CLK == 1'b0 && $realtime - last_fall < SKEW,
              "word line rises just after a falling edge");
        check(!evaluating, "no word line while busy");
      end
      if (falling != 0)
        check(CLK == 1'b1 && $realtime - last_rise < SKEW,
              "word line falls just after a rising edge");
    end
  end

  always @(BL or BLB) begin
    #0.1;
    if (RST_N && $realtime > 1.0)
      check(CLK == 1'b0 && $realtime - last_fall < SKEW && write_cycle,
            "BL and BLB change only at the falling edge of a write cycle");
  end

  // stimulus helpers
  task automatic after_rise(input real delay);
    @(posedge CLK);
    #(delay);
  endtask

  task automatic after_fall(input real delay);
    @(negedge CLK);
    #(delay);
  endtask

  // Writes one row per cycle, back to back. Called and left SAMPLE after a
  // rising edge.
  task automatic write_rows(input logic [15:0] rows, input logic [15:0] values);
    for (int row = 0; row < 16; row++) begin
      if (!rows[row]) continue;
      WE    = 1'b1;
      WADDR = row;
      WD    = values[row];
      after_rise(SAMPLE);
      WE    = 1'b0;
      WADDR = $random(seed);
      WD    = $random(seed);
      write_cycle = 1'b1;
      check(WL == 16'h0000, "word lines low in the high phase");
      after_fall(SAMPLE);
      check(WL == 16'h0001 << row, $sformatf("WL[%0d] alone in the low phase", row));
      check(BL == values[row] && BLB == !values[row], "bit lines carry the data");
      weight_written[row] = values[row];
      after_rise(SAMPLE);
      write_cycle = 1'b0;
      check(WL == 16'h0000, "word line falls with the rising edge");
      check(BL == values[row], "BL holds after the write");
    end
    check(weight === weight_written, "column holds the written words");
  endtask

  function automatic logic [15:0] random_word(input int ones);
    logic [15:0] word = '0;
    int placed = 0;
    while (placed < ones) begin
      int row = {$random(seed)} % 16;
      if (!word[row]) begin
        word[row] = 1'b1;
        placed++;
      end
    end
    return word;
  endfunction

  // One evaluation, started SAMPLE after a rising edge while idle. Also drives
  // START and WE during the evaluation when asked, which must be ignored.
  task automatic evaluate(input logic [15:0] x_word, input logic parked, input logic busy_inputs);
    int          count;
    logic [4:0]  expected_trial;
    logic [15:0] activation_bars;
    logic [15:0] weight_before;
    logic [4:0]  code_before;
    logic [4:0]  lower;
    count           = ones(weight_written & x_word);
    code_before     = CODE;
    activation_bars = ~x_word;
    weight_before   = weight;

    check(!BUSY, "idle before START");
    START = 1'b1;
    X     = ~x_word;
    after_fall(SAMPLE);
    X     = x_word;
    @(posedge CLK);
    evaluating = 1'b1;
    #(SAMPLE);
    START = busy_inputs;
    WE    = busy_inputs;
    WADDR = 4'd5;
    WD    = !weight_written[5];
    X     = $random(seed);

    // RESET
    check(BUSY && !DONE, "RESET busy");
    check(XB == 16'hffff, "RESET releases every plate at the rising edge");
    check(PRE == parked && RSTD == parked, "RESET high phase precharge");
    check(!CONN && CONNB && !CLKC && D == 5'b0, "RESET comparator off, DAC low");
    after_fall(SAMPLE);
    check(PRE && RSTD && !PREB && !RSTDB, "RESET low phase precharge");
    check(XB == 16'hffff, "RESET plates released");

    // COMPUTE
    after_rise(SAMPLE);
    check(BUSY && !PRE && !RSTD && PREB && RSTDB, "COMPUTE precharge open");
    check(XB == 16'hffff, "COMPUTE high phase plates still low");
    check(!CONN && D == 5'b0, "COMPUTE comparator off");
    after_fall(SAMPLE);
    check(XB == activation_bars, "COMPUTE drives the captured X");

    // BIT4 to BIT0
    for (int k = 4; k >= 0; k--) begin
      after_rise(SAMPLE);
      bit_index = k;
      expected_trial = 5'b0;
      for (int upper = 4; upper > k; upper--)
        expected_trial[upper] = decision[upper];
      expected_trial[k] = 1'b1;
      check(BUSY && CONN && !CONNB && !CLKC, $sformatf("BIT%0d comparator on", k));
      check(D == expected_trial, $sformatf("BIT%0d trial %b, D %b", k, expected_trial, D));
      check(XB == activation_bars && !PRE, $sformatf("BIT%0d plates hold", k));
      #2;
      lower = 5'((1 << (k + 1)) - 1);
      check((CODE & lower) == (code_before & lower) && (CODE & ~lower) == (expected_trial & ~lower),
            $sformatf("BIT%0d SAR latch closed in the high phase", k));
      after_fall(SAMPLE);
      check(CLKC, $sformatf("BIT%0d comparator clocked", k));
      check(D == expected_trial, $sformatf("BIT%0d trial held in the low phase", k));
    end

    // DONE
    after_rise(SAMPLE);
    START = 1'b0;
    WE    = 1'b0;
    evaluating = 1'b0;
    check(!BUSY && DONE, "DONE after seven busy cycles");
    check(!CONN && CONNB && !CLKC, "DONE comparator off");
    check(CODE == decision, $sformatf("CODE %0d from decisions %0d", CODE, decision));
    check(COUNT == count, $sformatf("COUNT %0d for count %0d (CODE %0d)", COUNT, count, CODE));
    if (!tie_random)
      check(CODE == (count == 16 ? 31 : 2 * count), $sformatf("CODE %0d for count %0d", CODE, count));
    else
      check(CODE == (count == 16 ? 31 : 2 * count) || CODE == 2 * count - 1,
            $sformatf("CODE %0d for count %0d with random ties", CODE, count));
    check(D == CODE && XB == 16'hffff && !PRE, "DONE holds the DAC and releases the plates");
    check(weight === weight_before, "column unchanged by WE while busy");
    check_known("in DONE");

    // idle hold
    after_rise(SAMPLE);
    check(!BUSY && DONE && CODE == decision && D == CODE && XB == 16'hffff,
          "idle holds the result with the plates released");
  endtask

  // Asserts RST_N for a given time, starting delay after a rising edge of a
  // running evaluation, and checks what must happen at once.
  task automatic reset_in_evaluation(input logic [15:0] x_word, input int cycles_in,
                                     input real delay, input real width);
    START = 1'b1;
    X     = x_word;
    @(posedge CLK);
    evaluating = 1'b1;
    #(SAMPLE);
    START = 1'b0;
    repeat (cycles_in) @(posedge CLK);
    #(delay);
    RST_N = 1'b0;
    evaluating = 1'b0;
    #2;
    check(XB == 16'hffff, "RST_N releases the plates at once");
    check(!BUSY && !DONE && !CONN && !CLKC && D == 5'b0 && CODE == 5'b0,
          "RST_N stops the conversion at once");
    check(!PRE && !RSTD && PREB && RSTDB, "RST_N leaves the precharge open");
    check_known("during RST_N");
    #(width - 2);
    RST_N = 1'b1;
  endtask

  // state sequence, seen from inside
`ifndef GATE_LEVEL
  logic [2:0] state_before;
  always @(posedge CLK) begin
    state_before = dut.state;
    #1;
    if (RST_N)
      check(ones(dut.state ^ state_before) <= 1,
            $sformatf("state %b to %b moves one bit", state_before, dut.state));
  end
`endif

  // test sequence
  logic [15:0] word;

  initial begin
    // power-up reset
    #0.5 RST_N = 1'b0;
    #1.5;
    check_known("at RST_N before any clock edge");
    after_rise(SAMPLE);
    check_known("during RST_N");
    check(!PRE && !BUSY && !DONE && XB == 16'hffff && WL == 16'h0000, "reset levels");
    after_fall(SAMPLE);
    RST_N = 1'b1;
    watching = 1'b1;
    after_rise(SAMPLE);
    check(PRE && RSTD, "precharge parked after RST_N");
    check(!DONE && !BUSY, "no DONE before the first evaluation");
    check_known("after RST_N");

    // writes
    write_rows(16'hffff, 16'hffff);
    check(PRE && !DONE, "precharge still parked after writes");

    // counts 0 to 16
    for (int count = 0; count <= 16; count++) begin
      evaluate(random_word(count), count == 0, 1'b0);
    end

    // complementary back-to-back writes on adjacent rows
    write_rows(16'hffff, 16'h5555);
    write_rows(16'hffff, 16'haaaa);
    write_rows(16'hffff, 16'ha5c3);
    evaluate(16'h0ff0, 1'b0, 1'b0);
    evaluate(16'hffff, 1'b0, 1'b0);
    evaluate(16'h0000, 1'b0, 1'b0);
    for (int trial = 0; trial < 4; trial++)
      evaluate($random(seed), 1'b0, 1'b0);

    // START and WE while busy
    evaluate(16'h00ff, 1'b0, 1'b1);
    check(!BUSY && DONE, "no restart from START held while busy");
    after_rise(SAMPLE);
    check(!BUSY, "still idle");

    // random decision at an equal level
    write_rows(16'hffff, 16'hffff);
    tie_random = 1'b1;
    for (int round = 0; round < 3; round++)
      for (int count = 0; count <= 16; count++)
        evaluate(random_word(count), 1'b0, 1'b0);
    tie_random = 1'b0;
    check(ties_kept > 0 && ties_dropped > 0, $sformatf("both tie outcomes seen (%0d kept, %0d dropped)",
                                                        ties_kept, ties_dropped));

    // short RST_N in the high phase of BIT2
    reset_in_evaluation(16'h0f0f, 4, 8.0, 3.0);
    check(!PRE && !RSTD, "precharge waits for the rising edge");
    @(posedge CLK);
    #(SAMPLE);
    check(PRE && RSTD && !PREB && !RSTDB, "precharge parked at the next rising edge");
    check(!DONE && !BUSY, "no DONE after RST_N");
    after_rise(SAMPLE);
    check(PRE && !DONE && XB == 16'hffff, "parked in idle");
    evaluate(random_word(9), 1'b1, 1'b0);

    // long RST_N from the low phase of BIT3
    after_rise(SAMPLE);
    START = 1'b1;
    X     = 16'h3c3c;
    @(posedge CLK);
    evaluating = 1'b1;
    #(SAMPLE);
    START = 1'b0;
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    #5;
    check(CLKC, "BIT3 comparator clocked");
    RST_N = 1'b0;
    evaluating = 1'b0;
    #2;
    check(!CLKC && !CONN && XB == 16'hffff && !BUSY, "RST_N in the low phase acts at once");
    check(!PRE, "precharge open while RST_N is low");
    repeat (2) @(posedge CLK);
    #(SAMPLE);
    check(!PRE && !DONE, "precharge stays open while RST_N is held");
    check_known("while RST_N is held");
    RST_N = 1'b1;
    check(!PRE, "precharge open until the rising edge after RST_N");
    after_rise(SAMPLE);
    check(PRE && RSTD, "precharge parked after a long RST_N");
    check(weight === weight_written, "weights survive RST_N");
    evaluate(random_word(16), 1'b1, 1'b0);
    evaluate(random_word(1), 1'b0, 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #200000;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
