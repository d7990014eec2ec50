`timescale 1ps/1ps

module offset_search_tb;

  localparam time PERIOD = 2000;
  localparam int  NCOMP  = 20;
  localparam int  NFIRE  = 8;
  localparam int  LEVELS = 128;
  localparam int  STEPS  = 7;
  localparam int  LIMIT  = 10000;

  logic         clk        = 1'b0;
  logic         rst_n      = 1'b1;
  logic         clear      = 1'b0;
  logic         start      = 1'b0;
  logic [3:0]   wait_words = '0;
  logic [159:0] word       = '0;
  logic         write;
  logic [4:0]   write_index;
  logic [6:0]   write_level;
  logic [3:0]   idle;
  logic [3:0]   settled;
  logic [3:0]   soon;
  logic [139:0] dac_code;
  logic [3:0]   code_load;
  logic [139:0] zero;
  logic [19:0]  zero_valid;
  logic         done;
  logic         fail;
  logic [3:0]   cause;
  logic [4:0]   index;

  offset_cal engine (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (clear),
    .start       (start),
    .word        (word),
    .settled     (settled),
    .write       (write),
    .write_index (write_index),
    .write_level (write_level),
    .zero        (zero),
    .zero_valid  (zero_valid),
    .done        (done),
    .fail        (fail),
    .cause       (cause),
    .index       (index)
  );

  ref_codes codes (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (clear),
    .write       (write),
    .write_index (write_index),
    .write_level (write_level),
    .wait_words  (wait_words),
    .idle        (idle),
    .settled     (settled),
    .soon        (soon),
    .dac_code    (dac_code),
    .code_load   (code_load)
  );

  always #(PERIOD/2) clk = ~clk;

  // Ones among the eight firings of comparator i at level n, entry LEVELS*i + n.
  // A comparator's first six votes, those before its sixth write, read the
  // search table instead.
  logic [3:0] ones      [NCOMP*LEVELS];
  logic [3:0] searching [NCOMP*LEVELS];
  int         moves     [NCOMP];
  string      table_path;
  string      search_path;
  int         wait_value;
  int         words;

  function automatic int level_of(input logic [6:0] field);
    return field[6] ? 63 - int'(field[5:0]) : 64 + int'(field[5:0]);
  endfunction

  task automatic check_table(input string path, input bit search);
    logic [3:0] entry;
    for (int k = 0; k < NCOMP*LEVELS; k++) begin
      entry = search ? searching[k] : ones[k];
      if ($isunknown(entry) || entry > NFIRE)
        $fatal(1, "%s: entry %0d is missing or more than %0d", path, k, NFIRE);
    end
  endtask

  always @(posedge clk) begin
    if (start) begin
      for (int i = 0; i < NCOMP; i++)
        moves[i] = 0;
    end
    if (write === 1'b1)
      moves[write_index]++;
  end

  // each comparator's firings at the code it holds, from the middle of the word
  always @(negedge clk) begin : bank
    int entry;
    for (int i = 0; i < NCOMP; i++) begin
      entry = LEVELS*i + level_of(dac_code[7*i +: 7]);
      for (int j = 0; j < NFIRE; j++)
        word[NCOMP*j + i] <= (j < ((moves[i] < STEPS - 1) ? searching[entry] : ones[entry]));
    end
  end

  initial begin : run
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "no +table=PATH");
    if (!$value$plusargs("search=%s", search_path))
      search_path = table_path;
    if (!$value$plusargs("wait=%d", wait_value))
      wait_value = 0;
    for (int k = 0; k < NCOMP*LEVELS; k++) begin
      ones[k]      = 4'bx;
      searching[k] = 4'bx;
    end
    $readmemh(table_path, ones);
    $readmemh(search_path, searching);
    check_table(table_path, 1'b0);
    check_table(search_path, 1'b1);

    wait_words = 4'(wait_value);
    #(PERIOD/4) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    words = 1;
    while (!done && words < LIMIT) begin
      @(negedge clk);
      words++;
    end
    if (!done)
      $fatal(1, "offset_cal did not finish in %0d words", LIMIT);

    for (int i = 0; i < NCOMP; i++)
      $display("zero%0d = %0d", i, zero[7*i +: 7]);
    $display("valid = 0x%05h", zero_valid);
    $display("fail = %0d", fail);
    $display("cause = %0d", cause);
    $display("index = %0d", index);
    $display("words = %0d", words);
    $finish(0);
  end

endmodule
