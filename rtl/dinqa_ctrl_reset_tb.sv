`timescale 1ns / 1ps

module dinqa_ctrl_reset_tb;

  localparam int OUTPUTS = 63;

  // Every input but START and WE is left unknown. One copy holds CLK low
  // through RST_N, the other holds it high, and neither sees a clock edge
  // until RST_N has risen again.
  logic        RST_N;
  logic        clock_low  = 1'b0;
  logic        clock_high = 1'b1;
  logic [15:0] X;
  logic [3:0]  WADDR;
  logic        WD;
  logic        DEC;

  wire [OUTPUTS-1:0] outputs_low;
  wire [OUTPUTS-1:0] outputs_high;

  dinqa_ctrl low (
    .CLK   (clock_low),
    .RST_N (RST_N),
    .START (1'b0),
    .X     (X),
    .WE    (1'b0),
    .WADDR (WADDR),
    .WD    (WD),
    .DEC   (DEC),
    .WL    (outputs_low[61:46]),
    .XB    (outputs_low[45:30]),
    .BL    (outputs_low[29]),
    .BLB   (outputs_low[28]),
    .PRE   (outputs_low[27]),
    .PREB  (outputs_low[26]),
    .DS    (outputs_low[25:22]),
    .DSX   (outputs_low[21]),
    .DM    (outputs_low[20:17]),
    .RSTD  (outputs_low[16]),
    .RSTDB (outputs_low[15]),
    .CONN  (outputs_low[14]),
    .CONNB (outputs_low[13]),
    .FASTB (outputs_low[62]),
    .CLKC  (outputs_low[12]),
    .CODE  (outputs_low[11:7]),
    .COUNT (outputs_low[6:2]),
    .DONE  (outputs_low[1]),
    .BUSY  (outputs_low[0])
  );

  dinqa_ctrl high (
    .CLK   (clock_high),
    .RST_N (RST_N),
    .START (1'b0),
    .X     (X),
    .WE    (1'b0),
    .WADDR (WADDR),
    .WD    (WD),
    .DEC   (DEC),
    .WL    (outputs_high[61:46]),
    .XB    (outputs_high[45:30]),
    .BL    (outputs_high[29]),
    .BLB   (outputs_high[28]),
    .PRE   (outputs_high[27]),
    .PREB  (outputs_high[26]),
    .DS    (outputs_high[25:22]),
    .DSX   (outputs_high[21]),
    .DM    (outputs_high[20:17]),
    .RSTD  (outputs_high[16]),
    .RSTDB (outputs_high[15]),
    .CONN  (outputs_high[14]),
    .CONNB (outputs_high[13]),
    .FASTB (outputs_high[62]),
    .CLKC  (outputs_high[12]),
    .CODE  (outputs_high[11:7]),
    .COUNT (outputs_high[6:2]),
    .DONE  (outputs_high[1]),
    .BUSY  (outputs_high[0])
  );

  function automatic string output_name(input int index);
    string names [8] = '{"BUSY", "DONE", "CLKC", "CONNB", "CONN", "RSTDB", "RSTD", "PREB"};
    if (index == 62) return "FASTB";
    if (index >= 46) return $sformatf("WL[%0d]", index - 46);
    if (index >= 30) return $sformatf("XB[%0d]", index - 30);
    if (index == 29) return "BL";
    if (index == 28) return "BLB";
    if (index == 27) return "PRE";
    if (index == 26) return "PREB";
    if (index >= 22) return $sformatf("DS[%0d]", index - 22);
    if (index == 21) return "DSX";
    if (index >= 17) return $sformatf("DM[%0d]", index - 17);
    if (index == 16) return "RSTD";
    if (index == 15) return "RSTDB";
    if (index == 14) return "CONN";
    if (index == 13) return "CONNB";
    if (index == 12) return "CLKC";
    if (index >= 7) return $sformatf("CODE[%0d]", index - 7);
    if (index >= 2) return $sformatf("COUNT[%0d]", index - 2);
    return index == 1 ? "DONE" : "BUSY";
  endfunction

  int unknowns = 0;
  int samples = 0;

  task automatic sample(input string where);
    for (int index = 0; index < OUTPUTS; index++) begin
      if (outputs_low[index] !== 1'b0 && outputs_low[index] !== 1'b1) begin
        unknowns++;
        $display("%8.1f ns  UNKNOWN  %s, CLK low at RST_N, %s", $realtime, output_name(index), where);
      end
      if (outputs_high[index] !== 1'b0 && outputs_high[index] !== 1'b1) begin
        unknowns++;
        $display("%8.1f ns  UNKNOWN  %s, CLK high at RST_N, %s", $realtime, output_name(index), where);
      end
    end
    samples++;
  endtask

  initial begin
    #1 RST_N = 1'b0;
    #4 sample("RST_N asserted");
    #3 RST_N = 1'b1;
    #1 sample("RST_N released");

    // both clocks toggle every 10 ns from 10 ns on
    for (int edge_index = 0; edge_index < 4; edge_index++) begin
      #1;
      clock_low  = !clock_low;
      clock_high = !clock_high;
      #4 sample($sformatf("after clock edge %0d", edge_index + 1));
      #5;
    end

    $display("%0d samples, %0d unknown outputs", samples, unknowns);
    $finish;
  end

endmodule
