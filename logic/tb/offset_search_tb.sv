`timescale 1ps/1ps

module offset_search_tb;

  localparam time PERIOD = 2000;
  localparam int  NCOMP  = 20;
  localparam int  NFIRE  = 8;
  localparam int  CODES  = 128;
  localparam int  LIMIT  = 2000;

  logic         clk         = 1'b0;
  logic         rst_n       = 1'b1;
  logic         clear       = 1'b0;
  logic         start       = 1'b0;
  logic [7:0]   wait_cycles = 8'd0;
  logic [159:0] word        = '0;
  logic [139:0] code;
  logic [139:0] zero;
  logic         done;
  logic         fail;
  logic [3:0]   cause;
  logic [4:0]   index;

  offset_cal dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (clear),
    .start       (start),
    .wait_cycles (wait_cycles),
    .word        (word),
    .code        (code),
    .zero        (zero),
    .done        (done),
    .fail        (fail),
    .cause       (cause),
    .index       (index)
  );

  always #(PERIOD/2) clk = ~clk;

  // ones among the eight firings of comparator i at code + 64 = t, entry CODES*i + t
  logic [3:0] ones [NCOMP*CODES];
  string      table_path;
  int         wait_value;
  int         cycles;

  function automatic int code_value(input logic [6:0] value);
    return value[6] ? -int'(value[5:0]) : int'(value[5:0]);
  endfunction

  // Each comparator's word follows its present code at once, so a step may decide
  // on the first cycle after a code change.
  always @(code) begin : bank
    int shifted;
    for (int i = 0; i < NCOMP; i++) begin
      shifted = code_value(code[7*i +: 7]) + 64;
      for (int j = 0; j < NFIRE; j++)
        word[NCOMP*j + i] = (j < ones[CODES*i + shifted]);
    end
  end

  initial begin : run
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "no +table=PATH");
    if (!$value$plusargs("wait=%d", wait_value))
      wait_value = 0;
    for (int k = 0; k < NCOMP*CODES; k++)
      ones[k] = 4'bx;
    $readmemh(table_path, ones);
    for (int k = 0; k < NCOMP*CODES; k++)
      if ($isunknown(ones[k]) || ones[k] > NFIRE)
        $fatal(1, "table entry %0d is missing or more than %0d", k, NFIRE);

    wait_cycles = 8'(wait_value);
    #(PERIOD/4) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 1;
    while (!done && cycles < LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    if (!done)
      $fatal(1, "offset_cal did not finish in %0d cycles", LIMIT);

    for (int i = 0; i < NCOMP; i++)
      $display("zero%0d = %0d", i, code_value(zero[7*i +: 7]));
    $display("fail = %0d", fail);
    $display("cause = %0d", cause);
    $display("index = %0d", index);
    $display("cycles = %0d", cycles);
    $finish(0);
  end

endmodule
