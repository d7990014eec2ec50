`timescale 1ps/1ps

module rx_logic_bench;

  localparam time HALF_2G    = 250;
  localparam int  HALF_PS    = 250;
  localparam time LINE_DELAY = 20;
  localparam int  NSLOT      = 8;
  localparam int  SLOT_BITS  = 40;

  logic         clk2g        = 1'b1;
  logic         clk500       = 1'b0;
  logic         clk500_early = 1'b0;
  logic         clk500_run   = 1'b0;
  logic [1:0]   clk500_phase = 2'd0;
  int           clk500_skew  = 0;
  logic [1:0]   fall_count   = 2'd0;
  logic [2:0]   slot         = 3'd0;

  // the latch lines of one clk500 cycle, slot 0 first, written by the bench
  logic [NSLOT*SLOT_BITS-1:0] lines = '0;

  logic         rst_n   = 1'b1;
  logic [39:0]  din;
  logic         psel    = 1'b0;
  logic         penable = 1'b0;
  logic         pwrite  = 1'b0;
  logic [7:0]   paddr   = '0;
  logic [31:0]  pwdata  = '0;

  logic [139:0] dac_code;
  logic [3:0]   code_load;
  logic         cal_en;
  logic [31:0]  data;
  logic [31:0]  prdata;
  logic         pready;
  logic         pslverr;
  logic         trained;
  logic         fail;

  // clocks and latch lines
  // clk500's edges are decided at the clk2g rising edge before the falling edge
  // that they stand on, and reach the logic clk500_skew ps from that falling edge.
  // Slot 0 starts on the clk2g falling edge that carries the clk500 rising edge.
  always begin
    #LINE_DELAY;
    din = lines[SLOT_BITS*slot +: SLOT_BITS];
    #(HALF_2G - LINE_DELAY);
    clk2g = 1'b0;
    slot = (fall_count == clk500_phase) ? 3'd0 : slot + 3'd1;
    fall_count = fall_count + 2'd1;
    #LINE_DELAY;
    din = lines[SLOT_BITS*slot +: SLOT_BITS];
    #(HALF_2G - LINE_DELAY);
    clk2g = 1'b1;
    slot = slot + 3'd1;
    if (!clk500_run)
      clk500_early = 1'b0;
    else if (fall_count == clk500_phase)
      clk500_early = 1'b1;
    else if (fall_count == clk500_phase + 2'd2)
      clk500_early = 1'b0;
  end

  // the delay in signed ps: an early clk500 (a negative skew) must not wrap
  always @(clk500_early)
    clk500 <= #(HALF_PS + clk500_skew) clk500_early;

  rx_logic dut (
    .clk2g    (clk2g),
    .clk500   (clk500),
    .rst_n    (rst_n),
    .din      (din),
    .dac_code  (dac_code),
    .code_load (code_load),
    .cal_en   (cal_en),
    .data     (data),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .trained  (trained),
    .fail     (fail)
  );

endmodule
