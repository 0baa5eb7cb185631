`timescale 1ns / 1ps

module dinqa_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic [15:0] X,
  input  logic        WE,
  input  logic [3:0]  WADDR,
  input  logic        WD,
  input  logic        DEC,
  output logic [15:0] WL,
  output logic [15:0] XB,
  output logic        BL,
  output logic        BLB,
  output logic        PRE,
  output logic        PREB,
  output logic [3:0]  DS,
  output logic        DSX,
  output logic [3:0]  DM,
  output logic        FASTB,
  output logic        RSTD,
  output logic        RSTDB,
  output logic        CONN,
  output logic        CONNB,
  output logic        CLKC,
  output logic [4:0]  CODE,
  output logic [4:0]  COUNT,
  output logic        DONE,
  output logic        BUSY
);

  // gray-coded states
  localparam logic [2:0] STATE_RESET   = 3'b000;
  localparam logic [2:0] STATE_COMPUTE = 3'b001;
  localparam logic [2:0] STATE_BIT4    = 3'b011;
  localparam logic [2:0] STATE_BIT3    = 3'b010;
  localparam logic [2:0] STATE_BIT2    = 3'b110;
  localparam logic [2:0] STATE_BIT1    = 3'b111;
  localparam logic [2:0] STATE_BIT0    = 3'b101;
  localparam logic [2:0] STATE_DONE    = 3'b100;

  logic [2:0] state;
  logic [2:0] state_next;
  logic       in_reset;
  logic       in_done;
  logic [4:0] trial;
  logic [4:0] reached;

  // sequencer, the only register clocked in every cycle
  always_comb
    case (state)
      STATE_DONE:    state_next = START ? STATE_RESET : STATE_DONE;
      STATE_RESET:   state_next = STATE_COMPUTE;
      STATE_COMPUTE: state_next = STATE_BIT4;
      STATE_BIT4:    state_next = STATE_BIT3;
      STATE_BIT3:    state_next = STATE_BIT2;
      STATE_BIT2:    state_next = STATE_BIT1;
      STATE_BIT1:    state_next = STATE_BIT0;
      default:       state_next = STATE_DONE;
    endcase

  // The top bit is stored inverted, so every state flop resets low and maps
  // to dfrtp_1 rather than dfstp_1. The flop and the decodes that abc finds
  // around it then draw less from VDDD.
  logic [2:0] state_stored;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      state_stored <= 3'b000;
    else
      state_stored <= state_next ^ 3'b100;

  assign state = state_stored ^ 3'b100;

  // state decodes
  assign in_reset = state == STATE_RESET;
  assign in_done  = state == STATE_DONE;
  assign BUSY     = !in_done;

  assign trial[4] = state == STATE_BIT4;
  assign trial[3] = state == STATE_BIT3;
  assign trial[2] = state == STATE_BIT2;
  assign trial[1] = state == STATE_BIT1;
  assign trial[0] = state == STATE_BIT0;

  // bit k is reached from BITk through DONE
  assign reached[4] = state[2] | state[1];
  assign reached[3] = state[2] | (state[1] & !state[0]);
  assign reached[2] = state[2];
  assign reached[1] = state[2] & (state[0] | !state[1]);
  assign reached[0] = state[2] & !state[1];

  // activation
  // The latch holds through DONE, so a low activation in DONE means that no
  // evaluation has ended since RST_N. DONE and the parked precharge use this.
  // The plates are released at the DONE edge, not at RESET: the X latches are
  // open in the low half before START, and held plates would follow them.
  logic activation_latch;
  logic activation;
  logic [15:0] x_latch;

  always_latch
    if (!RST_N)
      activation_latch = 1'b0;
    else if (!CLK && (in_reset || state == STATE_COMPUTE))
      activation_latch = !in_reset;

  assign activation = activation_latch && !in_reset && !in_done;

  always_latch
    if (!RST_N)
      x_latch = '0;
    else if (!CLK && in_done && START)
      x_latch = X;

  assign XB = ~(x_latch & {16{activation}});

  // successive approximation
  logic [4:0] sar;
  logic [5:0] rounded;

  // Each SAR latch is open for its whole trial and closes as the state leaves
  // it, a flop delay after the rising edge, so DEC gets that much longer to
  // settle after a tie. In the trial's high phase it takes the previous bit's
  // decision, which nothing reads until the next state.
  for (genvar k = 0; k < 5; k++) begin : bits
    logic open;
    assign open = trial[k];

    always_latch
      if (!RST_N)
        sar[k] = 1'b0;
      else if (open)
        sar[k] = DEC;
  end

  // DAC charge and release
  // The split half rises in the low half of COMPUTE, while the comparator is
  // still off both lines, so its charge goes onto VDAC alone and is shared
  // with the comparator's input only when CONN closes at BIT4; that takes
  // about 0.2 pJ less from VDDA than raising it with CONN closed. The DAC
  // keeps its last trial through the high half of DONE and lets go in the low
  // half, when FASTB is already high, so its plates fall slowly and VDAC floats
  // near 0 V however long DONE lasts.
  logic converting;

  always_latch
    if (!RST_N)
      converting = 1'b0;
    else if (!CLK && (state == STATE_COMPUTE || in_done))
      converting = !in_done;

  dinqa_ctrl_dac dac (
    .reached (reached[3:0]),
    .holding (converting),
    .sar     (sar[4:1]),
    .split   (DS),
    .spare   (DSX),
    .main    (DM)
  );

  assign CODE    = sar;
  assign rounded = {1'b0, sar} + 6'd1;
  assign COUNT   = rounded[5:1];
  assign DONE    = in_done && activation_latch;

  // comparator
  assign CONN  = state[1] | (state[2] & state[0]);
  assign CONNB = !CONN;

  // DAC release
  // A split group lowered in a conversion falls fast while FASTB is low. RST_N
  // raises FASTB through one gate, ahead of the SAR latches' reset path to DS,
  // so the plates then fall slowly as at RESET.
  assign FASTB = !(CONN && RST_N);
  assign CLKC  = CONN && !CLK;

  // clock gate for the write port and the parked flag
  logic write_q;
  logic parked;
  logic gate_enable;
  logic gate_open;
  logic gated_clock;

  assign gate_enable = (WE && !BUSY) || write_q
                    || (in_done && !activation_latch && !parked) || (in_reset && parked);

  always_latch
    if (!CLK)
      gate_open = gate_enable;

  assign gated_clock = CLK && gate_open;

  // precharge
  // Parked is held clear while RST_N is low, so that every output is known
  // without a clock, and is set at the first rising edge after RST_N rises.
  // It falls at the end of the next RESET.
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)
      parked <= 1'b0;
    else
      parked <= in_done && !activation_latch;

  assign PRE   = (in_reset && !CLK) || parked;
  assign PREB  = !PRE;
  assign RSTD  = PRE;
  assign RSTDB = !PRE;

  // write port
  logic [3:0] address_q;
  logic       data_q;
  logic       word_enable;
  logic       bit_line;

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)
      write_q <= 1'b0;
    else
      write_q <= WE && !BUSY;

  // The address and data registers have no reset. Cleared by RST_N during a
  // write, the address would pass through other rows while the word line is
  // still enabled. Nothing reads them while write_q is low.
  always_ff @(posedge gated_clock) begin
    address_q <= WADDR;
    data_q    <= WD;
  end

  // The word line and the bit-line latches take the gated clock, which is
  // open in the high half after every cycle with write_q high, so they act as
  // on CLK while CLK itself drives one gate less in every cycle.
  assign word_enable = write_q && !gated_clock;

  dinqa_ctrl_rows rows (
    .enable  (word_enable),
    .address (address_q),
    .lines   (WL)
  );

  // Each bit line has a latch of its own. The cell being written holds its
  // side of the pair near ground through the access device until it flips,
  // so BLB must not be derived from the BL pin: the low line does the write.
  // Both lines are low under RST_N, when no word line can open.
  logic bit_line_b;

  always_latch
    if (!RST_N)
      bit_line = 1'b0;
    else if (!gated_clock && write_q)
      bit_line = data_q;

  always_latch
    if (!RST_N)
      bit_line_b = 1'b0;
    else if (!gated_clock && write_q)
      bit_line_b = !data_q;

  assign BL  = bit_line;
  assign BLB = bit_line_b;

endmodule

// DAC drive
// The split half (DS and DSX, 16 units) is the trial of BIT4. A decision of
// one on bit k + 1 then raises main unit group k (DM), a decision of zero
// lowers split group k (DS), so each later trial moves one group only and
// VDAC steps by exactly the next trial's weight either way.
// Kept as its own module so that abc maps each bit to one OR-AND cell. The
// kept term holds steady while a state bit moves, so DS does not pulse low
// at the edge that follows a decision of one, and holding moves only in a
// low half, when the state is steady.
(* keep_hierarchy *)
module dinqa_ctrl_dac (
  input  logic [3:0] reached,
  input  logic       holding,
  input  logic [4:1] sar,
  output logic [3:0] split,
  output logic       spare,
  output logic [3:0] main
);

  assign split = {4{holding}} & (~reached | sar);
  assign spare = holding;
  assign main  = reached & {4{holding}} & sar;

endmodule

// word line decoder
// Kept apart so that the clock reaches the decoder through the one gate of
// word_enable. Folded into the predecoders, it would toggle four cells in
// every cycle of a write.
(* keep_hierarchy *)
module dinqa_ctrl_rows (
  input  logic        enable,
  input  logic [3:0]  address,
  output logic [15:0] lines
);

  for (genvar row = 0; row < 16; row++) begin : rows
    assign lines[row] = enable && address == row;
  end

endmodule
