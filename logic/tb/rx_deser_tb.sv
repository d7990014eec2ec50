`timescale 1ps/1ps

module rx_deser_tb;

  localparam time HALF_2G     = 250;
  localparam time HALF_500    = 1000;
  localparam time LINE_DELAY  = 20;
  localparam int  NWAY        = 4;
  localparam int  NCMP        = 5;
  localparam int  NUI         = 32;
  localparam int  SETTLE      = 4;
  localparam int  WORDS       = 40;

  logic         clk2g  = 1'b0;
  logic         clk500 = 1'b0;
  logic [39:0]  din    = '0;
  logic [159:0] word;

  rx_deser dut (
    .clk2g  (clk2g),
    .clk500 (clk500),
    .din    (din),
    .word   (word)
  );

  int passes = 0;
  int misses = 0;
  int period = 0;
  int late   = 6;
  int skew   = 0;
  bit swap_lines;
  bit wrong_edge;

  // comparator k of UI n decides a fixed pseudo-random bit
  function automatic logic decision(input int n, input int k);
    int unsigned hash;
    hash = (n * NCMP + k + 1) * 32'h9E37_79B1;
    return hash[17];
  endfunction

  always #(HALF_2G) clk2g = ~clk2g;

  // clk500 starts late, its rising edges `skew` ps from falling edges of clk2g
  initial begin
    void'($value$plusargs("late=%d", late));
    void'($value$plusargs("skew=%d", skew));
    swap_lines = $test$plusargs("swap_lines");
    wrong_edge = $test$plusargs("wrong_edge");
    #(2 * int'(HALF_2G) * late + skew);
    forever begin
      clk500 = 1'b1;
      #(HALF_500);
      clk500 = 1'b0;
      #(HALF_500);
    end
  end

  always @(posedge clk2g) period++;

  // period p carries UIs 8p..8p+3 on the a lines and 8p+4..8p+7 on the b lines
  task automatic drive(input bit b_lines, input int first_ui);
    int line;
    line = b_lines ^ swap_lines;
    for (int w = 0; w < NWAY; w++)
      for (int k = 0; k < NCMP; k++)
        din[2*(NCMP*w + k) + line] = decision(first_ui + w, k);
  endtask

  always @(negedge clk2g) begin
    #(LINE_DELAY);
    if (!wrong_edge) drive(1'b0, 8 * (period + 1));
  end

  always @(posedge clk2g) begin
    #(LINE_DELAY);
    if (wrong_edge) drive(1'b0, 8 * period);
    drive(1'b1, 8 * period + 4);
  end

  // The word taken at the clk500 edge nominally on clk2g's falling edge in period
  // r holds periods r-4 to r-1. The period is counted from that nominal edge and
  // not from the live count, so that a word taken a period off is wrong.
  initial begin : run
    int checked;
    int first_ui;
    int wrong;
    longint nominal;
    checked = 0;
    repeat (SETTLE) @(posedge clk500);
    while (checked < WORDS) begin
      @(posedge clk500);
      nominal  = longint'($time) - skew;
      first_ui = 8 * (int'(nominal / (2 * HALF_2G)) - 4);
      #1;
      wrong = 0;
      for (int u = 0; u < NUI; u++)
        for (int k = 0; k < NCMP; k++)
          if (word[NCMP*u + k] !== decision(first_ui + u, k))
            wrong++;
      if (wrong == 0) begin
        passes++;
      end else begin
        misses++;
        if (misses <= 3)
          $display("miss: word from UI %0d has %0d wrong bits", first_ui, wrong);
      end
      checked++;
    end
    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
