`timescale 1ns / 1ps

module dinqa_ctrl_tb;

  localparam real PERIOD  = 20.0;
  localparam real SAMPLE  = 4.0;
  localparam real SKEW    = 4.0;
  localparam real GLITCH  = 3.0;
  localparam int  OUTPUTS = 53;
  localparam int  ROUNDS  = 400;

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
  wire [3:0]  DS;
  wire        DSX;
  wire [3:0]  DM;
  wire        RSTD;
  wire        RSTDB;
  wire        CONN;
  wire        CONNB;
  wire        FASTB;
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
    .DS    (DS),
    .DSX   (DSX),
    .DM    (DM),
    .RSTD  (RSTD),
    .RSTDB (RSTDB),
    .CONN  (CONN),
    .CONNB (CONNB),
    .FASTB (FASTB),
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

  wire [OUTPUTS-1:0] watched = {WL, XB, DS, DSX, DM, BL, BLB, PRE, PREB, RSTD, RSTDB,
                                CONN, CONNB, CLKC, DONE, BUSY, FASTB};

  function automatic string output_name(input int index);
    string names [12] = '{"FASTB", "BUSY", "DONE", "CLKC", "CONNB", "CONN", "RSTDB",
                          "RSTD", "PREB", "PRE", "BLB", "BL"};
    if (index >= 37) return $sformatf("WL[%0d]", index - 37);
    if (index >= 21) return $sformatf("XB[%0d]", index - 21);
    if (index >= 17) return $sformatf("DS[%0d]", index - 17);
    if (index == 16) return "DSX";
    if (index >= 12) return $sformatf("DM[%0d]", index - 12);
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

  // Only Icarus can see an unknown output: Verilator has two states.
  task automatic check_known(input string where);
`ifndef VERILATOR
    check((^{watched, CODE, COUNT}) !== 1'bx, {"outputs known ", where});
`endif
  endtask

  // DAC drive and level
  wire [8:0] drive = {DS, DSX, DM};

  localparam logic [8:0] SPLIT_HALF = 9'b1111_1_0000;
  localparam logic [8:0] SPLIT_BITS = 9'b1111_0_0000;
  localparam logic [8:0] MAIN_BITS  = 9'b0000_0_1111;

  function automatic logic [8:0] split_group(input int k);
    return 9'b1 << (k + 5);
  endfunction

  function automatic logic [8:0] main_group(input int k);
    return 9'b1 << k;
  endfunction

  function automatic int units(input logic [8:0] groups);
    int total = 0;
    for (int k = 0; k < 4; k++) begin
      if (groups[k + 5] === 1'b1) total += 1 << k;
      if (groups[k] === 1'b1) total += 1 << k;
    end
    if (groups[4] === 1'b1) total += 1;
    return total;
  endfunction

  // Level of the trial of bit k with the bits above it decided. In DONE
  // (k = -1) bit 0 has no group, so the level is the upper bits and the spare.
  function automatic int trial_level(input logic [4:0] decided, input int k);
    int level = k >= 0 ? 1 << k : 1;
    for (int upper = 4; upper > k && upper > 0; upper--)
      if (decided[upper] === 1'b1) level += 1 << upper;
    return level;
  endfunction

  // DONE and idle hold the drive of the last trial
  function automatic logic [8:0] done_drive(input logic [4:0] code);
    return {code[4:1], 1'b1, code[4:1]};
  endfunction

  // clock and reset edges
  realtime last_rise = -100.0;
  realtime last_fall = -100.0;
  realtime last_reset = -100.0;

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
  // The line sits at 2n units for a count of n. DEC starts each decision at
  // the wrong level and settles 1 ns to 7 ns later, and takes a random level
  // in the high phase, so a SAR latch that opens outside its window is caught.
  logic [4:0] decision;
  int         bit_index = 4;
  logic       tie_random = 1'b0;
  int         ties_kept = 0;
  int         ties_dropped = 0;
  integer     seed = 1234;

  always @(posedge CLKC) begin : comparator
    int   line;
    int   level;
    logic keep;
    real  settle;
    line   = 2 * ones(weight & ~XB);
    level  = units(drive);
    settle = 1.0 + ({$random(seed)} % 61) / 10.0;
    if (line > level)
      keep = 1'b1;
    else if (line == level && tie_random) begin
      keep = $random(seed);
      if (keep) ties_kept++;
      else ties_dropped++;
    end else
      keep = line == level;
    DEC = !keep;
    #(settle) DEC = keep;
    decision[bit_index] = keep;
  end

  always @(posedge CLK) begin
    #5 DEC = $random(seed);
  end

  // glitch watch
  // In the kit's gate-level models only flops and latches carry a unit delay,
  // so a combinational hazard shows here only where it passes through one.
  // A pulse cut short by RST_N is not a glitch.
  realtime changed_at [OUTPUTS];

  initial
    for (int index = 0; index < OUTPUTS; index++)
      changed_at[index] = -100.0;

  logic watching = 1'b0;

  for (genvar index = 0; index < OUTPUTS; index++) begin : watch
    always @(watched[index]) begin
      if (watching && RST_N && last_reset < changed_at[index]
          && $realtime - changed_at[index] > 0.0 && $realtime - changed_at[index] < GLITCH) begin
        failed++;
        $display("%8.1f ns  FAIL  pulse of %.1f ns on %s", $realtime,
                 $realtime - changed_at[index], output_name(index));
      end
      changed_at[index] = $realtime;
    end
  end

  // DAC watch
  // A group moves only just after a rising edge, but for the split half, which
  // rises just after the falling edge in COMPUTE, and the release of every
  // group just after the falling edge in DONE. Any other step lowers one split
  // group or raises one main group. A change undone within 0.1 ns is a pulse.
  logic [8:0] drive_before = '0;

  always @(drive) begin : dac_watch
    logic [8:0] previous;
    logic [8:0] rising;
    logic [8:0] falling;
    logic       one_step;
    #0.1;
    previous     = drive_before;
    drive_before = drive;
    rising       = drive & ~previous;
    falling      = ~drive & previous;
    one_step     = (falling == '0 && ones(rising) == 1 && (rising & MAIN_BITS) != '0)
                || (rising == '0 && ones(falling) == 1 && (falling & SPLIT_BITS) != '0);
    if (watching && RST_N && drive == previous)
      check(1'b0, $sformatf("DAC %b pulses for an instant", drive));
    else if (watching && RST_N) begin
      if (drive == '0)
        check(!CLK && !BUSY && $realtime - last_fall < SKEW,
              $sformatf("DAC %b released just after the falling edge in DONE", previous));
      else if (previous == '0)
        check(!CLK && BUSY && !CONN && $realtime - last_fall < SKEW,
              $sformatf("DAC %b raised just after the falling edge in COMPUTE", drive));
      else
        check(CLK && $realtime - last_rise < SKEW,
              $sformatf("DAC %b to %b just after a rising edge", previous, drive));
      check(drive == '0 || (previous == '0 && drive == SPLIT_HALF) || one_step,
            $sformatf("DAC %b to %b lowers a split group or raises a main group", previous, drive));
    end
  end

  // write timing watch
  logic [15:0] word_lines_before = '0;
  logic        write_cycle = 1'b0;
  logic        evaluating = 1'b0;

  always @(WL) begin : word_line_watch
    logic [15:0] rising;
    logic [15:0] falling;
    #0.1;
    rising  = WL & ~word_lines_before;
    falling = ~WL & word_lines_before;
    word_lines_before = WL;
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

  // state sequence, seen from inside
`ifndef GATE_LEVEL
  logic [2:0] state_before;
  always @(posedge CLK) begin : state_watch
    realtime edge_at;
    edge_at      = $realtime;
    state_before = dut.state;
    #1;
    if (RST_N && last_reset < edge_at)
      check(ones(dut.state ^ state_before) <= 1,
            $sformatf("state %b to %b moves one bit", state_before, dut.state));
  end
`endif

  // stimulus helpers
  task automatic after_rise(input real delay);
    @(posedge CLK);
    #(delay);
  endtask

  task automatic after_fall(input real delay);
    @(negedge CLK);
    #(delay);
  endtask

  // what the user has seen since RST_N
  logic       result_valid = 1'b0;
  logic [4:0] result_code = '0;
  int         seen [17];
  int         resets = 0;

  initial
    for (int count = 0; count <= 16; count++)
      seen[count] = 0;

  task automatic assert_reset();
    last_reset   = $realtime;
    RST_N        = 1'b0;
    evaluating   = 1'b0;
    write_cycle  = 1'b0;
    result_valid = 1'b0;
    resets++;
  endtask

  // In the low half of every idle cycle, DONE included, the DAC is released
  always @(negedge CLK) begin
    #SAMPLE;
    if (!BUSY)
      check(drive == '0, $sformatf("idle low half: DAC %b released", drive));
  end

  // Idle, DONE or not. Before the first result since RST_N the precharge is
  // parked. The DAC keeps the last trial only in the high half of DONE.
  task automatic check_idle(input string where, input logic holding = 1'b0);
    check(!BUSY && DONE == result_valid, {where, ": idle, DONE only with a result"});
    check(XB == 16'hffff && WL == 16'h0000, {where, ": plates released, word lines low"});
    check(!CONN && CONNB && !CLKC, {where, ": comparator off"});
    check(PRE == !result_valid && RSTD == PRE && PREB == !PRE && RSTDB == !PRE,
          {where, ": precharge parked only before the first result"});
    if (result_valid) begin
      check(CODE == result_code, $sformatf("%s: CODE %0d holds %0d", where, CODE, result_code));
      if (holding) begin
        check(drive == done_drive(result_code),
              $sformatf("%s: DAC %b holds the last trial of CODE %0d", where, drive, result_code));
        check(units(drive) == (result_code | 5'd1),
              $sformatf("%s: DAC level %0d units for CODE %0d", where, units(drive), result_code));
      end else
        check(drive == '0, $sformatf("%s: DAC %b released", where, drive));
    end else
      check(CODE == 5'd0 && COUNT == 5'd0 && drive == '0,
            $sformatf("%s: CODE %0d and DAC %b cleared", where, CODE, drive));
    check_known(where);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) begin
      after_rise(SAMPLE);
      check_idle("idle");
    end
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

  // One evaluation, started SAMPLE after a rising edge while idle, and left
  // SAMPLE after the rising edge of DONE, so that a following call runs back
  // to back. Also drives START and WE during the evaluation when asked, which
  // must be ignored.
  task automatic evaluate(input logic [15:0] x_word, input logic busy_inputs);
    int          count;
    int          level;
    logic        parked;
    logic [4:0]  expected_trial;
    logic [15:0] activation_bars;
    logic [15:0] weight_before;
    logic [4:0]  code_before;
    logic [4:0]  lower;
    logic [8:0]  held;
    logic [8:0]  trial_drive;
    logic [8:0]  moved;
    count           = ones(weight_written & x_word);
    code_before     = CODE;
    activation_bars = ~x_word;
    weight_before   = weight;
    parked          = !result_valid;
    seen[count]++;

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
    check(!CONN && CONNB && !CLKC, "RESET comparator off");
    check(drive == '0, $sformatf("RESET lowers every DAC group (%b)", drive));
    after_fall(SAMPLE);
    check(PRE && RSTD && !PREB && !RSTDB, "RESET low phase precharge");
    check(XB == 16'hffff, "RESET plates released");

    // COMPUTE
    after_rise(SAMPLE);
    check(BUSY && !PRE && !RSTD && PREB && RSTDB, "COMPUTE precharge open");
    check(XB == 16'hffff, "COMPUTE high phase plates still low");
    check(!CONN && drive == '0, "COMPUTE comparator off, DAC low");
    after_fall(SAMPLE);
    check(XB == activation_bars, "COMPUTE drives the captured X");
    check(!CONN && drive == SPLIT_HALF, $sformatf("COMPUTE low half raises the split half alone (%b)", drive));
    held = drive;

    // BIT4 to BIT0
    for (int k = 4; k >= 0; k--) begin
      after_rise(SAMPLE);
      bit_index   = k;
      trial_drive = drive;
      moved       = drive ^ held;
      level       = trial_level(decision, k);
      check(BUSY && CONN && !CONNB && !CLKC, $sformatf("BIT%0d comparator on", k));
      check(units(drive) == level,
            $sformatf("BIT%0d DAC level %0d units, trial %0d", k, units(drive), level));
      if (k == 4)
        check(held == SPLIT_HALF && drive == SPLIT_HALF, $sformatf("BIT4 moves no DAC group (%b)", drive));
      else if (decision[k + 1])
        check(moved == main_group(k) && drive[k],
              $sformatf("BIT%0d raises DM[%0d] alone after a kept bit (%b to %b)", k, k, held, drive));
      else
        check(moved == split_group(k) && !drive[k + 5],
              $sformatf("BIT%0d lowers DS[%0d] alone after a rejected bit (%b to %b)", k, k, held, drive));
      check(XB == activation_bars && !PRE, $sformatf("BIT%0d plates hold", k));
      #2;
      expected_trial = 5'b0;
      for (int upper = 4; upper > k; upper--)
        expected_trial[upper] = decision[upper];
      expected_trial[k] = 1'b1;
      // the trial's own latch is open for the whole trial, the lower ones still closed
      lower = 5'((1 << k) - 1);
      check((CODE & lower) == (code_before & lower) && CODE[k] == DEC
            && (CODE >> (k + 1)) == (expected_trial >> (k + 1)),
            $sformatf("BIT%0d SAR latch open in the high phase, the lower ones closed", k));
      after_fall(SAMPLE);
      check(CLKC, $sformatf("BIT%0d comparator clocked", k));
      check(drive == trial_drive, $sformatf("BIT%0d trial held in the low phase", k));
      held = drive;
    end

    // DONE
    after_rise(SAMPLE);
    START = 1'b0;
    WE    = 1'b0;
    evaluating = 1'b0;
    check(drive == held, $sformatf("DONE moves no DAC group (%b to %b)", held, drive));
    check(units(drive) == trial_level(decision, -1),
          $sformatf("DONE DAC level %0d units, CODE %0d", units(drive), decision));
    check(CODE == decision, $sformatf("CODE %0d from decisions %0d", CODE, decision));
    check(COUNT == count, $sformatf("COUNT %0d for count %0d (CODE %0d)", COUNT, count, CODE));
    if (!tie_random)
      check(CODE == (count == 16 ? 31 : 2 * count), $sformatf("CODE %0d for count %0d", CODE, count));
    else
      check(CODE == (count == 16 ? 31 : 2 * count) || CODE == 2 * count - 1,
            $sformatf("CODE %0d for count %0d with random ties", CODE, count));
    check(weight === weight_before, "column unchanged by WE while busy");
    result_valid = 1'b1;
    result_code  = decision;
    check_idle("DONE", 1'b1);
  endtask

  task automatic check_reset_at_once();
    check(XB == 16'hffff, "RST_N releases the plates at once");
    check(!BUSY && !DONE && !CONN && !CLKC && CODE == 5'b0 && COUNT == 5'b0,
          "RST_N stops the conversion at once");
    check(drive == '0, $sformatf("RST_N releases every DAC group (%b)", drive));
    check(!PRE && !RSTD && PREB && RSTDB, "RST_N leaves the precharge open");
    check(WL == 16'h0000 && !BL && !BLB, "RST_N closes the write port");
    check_known("during RST_N");
  endtask

  // Releases RST_N and comes back SAMPLE after a rising edge. PRE parks only
  // at the first rising edge after the release.
  task automatic release_reset();
    realtime since_rise;
    RST_N = 1'b1;
    since_rise = $realtime - last_rise;
    check(!PRE && !RSTD, "precharge waits for the rising edge after RST_N");
    if (CLK && since_rise < SAMPLE) begin
      #(SAMPLE - since_rise);
      check(!PRE && !BUSY && !DONE && XB == 16'hffff && drive == '0, "reset levels after RST_N");
    end else begin
      after_rise(SAMPLE);
      check_idle("after RST_N");
    end
  endtask

  // RST_N from assert_at after the rising edge just passed to release_at
  // after the rising edge hold cycles later
  task automatic pulse_reset(input real assert_at, input int hold, input real release_at);
    #(assert_at);
    assert_reset();
    #2;
    check_reset_at_once();
    if (hold == 0)
      #(release_at - assert_at - 2.0);
    else begin
      repeat (hold) @(posedge CLK);
      #(release_at);
    end
    release_reset();
  endtask

  // RST_N in cycle cycles_in of an evaluation (0 is RESET, 7 is DONE)
  task automatic reset_in_evaluation(input logic [15:0] x_word, input int cycles_in,
                                     input real assert_at, input int hold, input real release_at);
    check(!BUSY, "idle before START");
    START = 1'b1;
    X     = x_word;
    @(posedge CLK);
    evaluating = 1'b1;
    START <= 1'b0;
    X     <= $random(seed);
    repeat (cycles_in) @(posedge CLK);
    pulse_reset(assert_at, hold, release_at);
  endtask

  // RST_N in the low phase of a write: the word line falls at once, and only
  // the row being written may lose its weight, which is then written again.
  task automatic reset_in_write(input int row, input logic value, input real assert_at,
                                input int hold, input real release_at);
    logic [15:0] others;
    others = ~(16'h0001 << row);
    WE    = 1'b1;
    WADDR = row;
    WD    = value;
    after_rise(SAMPLE);
    WE    = 1'b0;
    write_cycle = 1'b1;
    after_fall(assert_at);
    check(WL == 16'h0001 << row, "word line high before RST_N");
    assert_reset();
    #2;
    check_reset_at_once();
    check((weight & others) === (weight_written & others), "RST_N in a write disturbs no other row");
    weight_written[row] = weight[row];
    repeat (hold) @(posedge CLK);
    #(release_at);
    release_reset();
    write_rows(16'h0001 << row, {16{value}});
  endtask

  // Random times of RST_N, a quarter off the nanosecond grid so that no
  // edge of RST_N meets a clock edge, and never within a nanosecond of a
  // rising edge. In a write it falls in the low phase (assert_at counts from
  // the falling edge there).
  task automatic random_reset_timing(input logic in_write, output real assert_at,
                                     output int hold, output real release_at);
    assert_at  = in_write ? 0.75 + ({$random(seed)} % 16) / 2.0 : 1.25 + ({$random(seed)} % 34) / 2.0;
    hold       = {$random(seed)} % 4;
    release_at = 1.25 + ({$random(seed)} % 36) / 2.0;
    if (hold == 0 && (in_write || assert_at > 16.0))
      hold = 1;
    if (hold == 0 && release_at < assert_at + 2.5)
      release_at = assert_at + 2.5;
  endtask

  // test sequence
  logic [15:0] word;
  real         assert_at;
  real         release_at;
  int          hold;

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // power-up reset
    #0.5;
    assert_reset();
    #1.5;
    check_known("at RST_N before any clock edge");
    check_reset_at_once();
    after_rise(SAMPLE);
    check_reset_at_once();
    after_fall(SAMPLE);
    RST_N = 1'b1;
    watching = 1'b1;
    after_rise(SAMPLE);
    check(PRE && RSTD, "precharge parked after RST_N");
    check_idle("after RST_N");

    // writes
    write_rows(16'hffff, 16'hffff);
    check(PRE && !DONE, "precharge still parked after writes");

    // counts 0 to 16
    for (int count = 0; count <= 16; count++) begin
      evaluate(random_word(count), 1'b0);
      idle(1);
    end

    // complementary back-to-back writes on adjacent rows
    write_rows(16'hffff, 16'h5555);
    write_rows(16'hffff, 16'haaaa);
    write_rows(16'hffff, 16'ha5c3);
    evaluate(16'h0ff0, 1'b0);
    evaluate(16'hffff, 1'b0);
    evaluate(16'h0000, 1'b0);
    for (int trial = 0; trial < 4; trial++)
      evaluate($random(seed), 1'b0);

    // START and WE while busy
    evaluate(16'h00ff, 1'b1);
    check(!BUSY && DONE, "no restart from START held while busy");
    idle(1);

    // random decision at an equal level
    write_rows(16'hffff, 16'hffff);
    tie_random = 1'b1;
    for (int round = 0; round < 3; round++)
      for (int count = 0; count <= 16; count++)
        evaluate(random_word(count), 1'b0);
    idle(1);

    // short RST_N in the high phase of BIT2
    reset_in_evaluation(16'h0f0f, 4, 8.0, 0, 11.0);
    evaluate(random_word(9), 1'b0);
    idle(1);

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
    assert_reset();
    #2;
    check(!CLKC && !CONN && XB == 16'hffff && !BUSY, "RST_N in the low phase acts at once");
    check_reset_at_once();
    repeat (2) @(posedge CLK);
    #(SAMPLE);
    check(!PRE && !DONE, "precharge stays open while RST_N is held");
    check_known("while RST_N is held");
    RST_N = 1'b1;
    check(!PRE, "precharge open until the rising edge after RST_N");
    after_rise(SAMPLE);
    check(PRE && RSTD, "precharge parked after a long RST_N");
    check(weight === weight_written, "weights survive RST_N");
    check_idle("after a long RST_N");
    evaluate(random_word(16), 1'b0);
    evaluate(random_word(1), 1'b0);

    // START at the first rising edge after RST_N
    reset_in_evaluation(16'hffff, 2, 3.0, 1, 2.0);
    evaluate(random_word(5), 1'b0);

    // random weights, activations, writes and RST_N
    write_rows(16'hffff, $random(seed));
    for (int round = 0; round < ROUNDS; round++) begin
      case ({$random(seed)} % 16)
        0:
          evaluate(random_word({$random(seed)} % 17), 1'b1);
        1, 2, 3, 4, 5, 6, 7:
          evaluate(random_word({$random(seed)} % 17), 1'b0);
        8, 9:
          idle(1 + {$random(seed)} % 2);
        10:
          write_rows($random(seed), $random(seed));
        11:
          write_rows(16'hffff, {$random(seed)} % 2 ? 16'hffff : $random(seed) | $random(seed));
        12, 13: begin
          random_reset_timing(1'b0, assert_at, hold, release_at);
          reset_in_evaluation($random(seed), {$random(seed)} % 9, assert_at, hold, release_at);
        end
        14: begin
          random_reset_timing(1'b1, assert_at, hold, release_at);
          reset_in_write({$random(seed)} % 16, $random(seed), assert_at, hold, release_at);
        end
        default: begin
          random_reset_timing(1'b0, assert_at, hold, release_at);
          @(posedge CLK);
          pulse_reset(assert_at, hold, release_at);
        end
      endcase
    end
    idle(1);

    // coverage
    for (int count = 0; count <= 16; count++)
      check(seen[count] > 1, $sformatf("count %0d evaluated more than once (%0d)", count, seen[count]));
    check(ties_kept > 0 && ties_dropped > 0, $sformatf("both tie outcomes seen (%0d kept, %0d dropped)",
                                                        ties_kept, ties_dropped));
    check(resets > 20, $sformatf("RST_N asserted more than 20 times (%0d)", resets));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #1000000;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
