`timescale 1ps/1ps

module ref_codes_tb;

  localparam time PERIOD = 2000;
  localparam int  NWAY   = 4;
  localparam int  NCMP   = 5;
  localparam int  NCOMP  = NWAY * NCMP;
  localparam int  LEVELS = 128;

  logic         clk         = 1'b0;
  logic         rst_n       = 1'b0;
  logic         clear       = 1'b0;
  logic         write       = 1'b0;
  logic [4:0]   write_index = '0;
  logic [6:0]   write_level = '0;
  logic [3:0]   wait_words  = '0;
  logic [3:0]   idle;
  logic [3:0]   settled;
  logic [3:0]   soon;
  logic [139:0] dac_code;
  logic [3:0]   code_load;

  ref_codes dut (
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

  int           passes = 0;
  int           misses = 0;
  logic [139:0] first_code;

  // the load sequence expected of each way, and a write to slip in on the way
  int           pending [NWAY];
  int           walk_end;
  int           slip_word;
  int           slip_index;
  int           slip_level;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  // -63 at level 0, -0 at 63, +0 at 64, +63 at 127
  function automatic logic [6:0] field_of(input int level);
    if (level >= 64)
      return 7'(level - 64);
    return 7'(64 + (63 - level));
  endfunction

  function automatic logic [6:0] field(input int i);
    return dac_code[7*i +: 7];
  endfunction

  function automatic int fields_at(input logic [6:0] value);
    int count;
    count = 0;
    for (int i = 0; i < NCOMP; i++)
      if (field(i) === value)
        count++;
    return count;
  endfunction

  function automatic int later(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  // inputs change at falling edges, and outputs are read there
  task automatic put(input int comparator, input int level);
    @(negedge clk);
    write       = 1'b1;
    write_index = 5'(comparator);
    write_level = 7'(level);
  endtask

  task automatic rest(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_idle();
    int words;
    words = 0;
    while (idle !== 4'b1111 && words < 100) begin
      @(negedge clk);
      words++;
    end
    if (idle !== 4'b1111)
      check(1'b0, $sformatf("ways idle %b after 100 words", idle));
  endtask

  task automatic written(input int word_of_way0, input int word_of_way1, input int word_of_way2,
                         input int word_of_way3);
    pending[0] = word_of_way0;
    pending[1] = word_of_way1;
    pending[2] = word_of_way2;
    pending[3] = word_of_way3;
    walk_end   = 0;
    slip_word  = 0;
  endtask

  // Words n = 1, 2 and on after the word that wrote, cleared or released the
  // reset. A way pending in word p (p = 1 after a write) raises code_load in word
  // p + 1 alone, and is idle from word p + 3, soon from p + 4 + wait and settled
  // from p + 5 + wait, none of them before word walk_end. A way with p = 0 was
  // written a word earlier, and one with p < 0 is left alone. Releases write,
  // clear and rst_n in word 1.
  task automatic follow(input int wait_value, input string label);
    int   wrong;
    int   last;
    int   p;
    logic want_load;
    logic want_idle;
    logic want_soon;
    logic want_settled;
    wrong = 0;
    last  = walk_end;
    for (int w = 0; w < NWAY; w++)
      last = later(last, pending[w] + 6 + wait_value);
    for (int n = 1; n <= last; n++) begin
      @(negedge clk);
      write = 1'b0;
      clear = 1'b0;
      rst_n = 1'b1;
      if (n == slip_word) begin
        write       = 1'b1;
        write_index = 5'(slip_index);
        write_level = 7'(slip_level);
      end
      if (n == 1)
        first_code = dac_code;
      for (int w = 0; w < NWAY; w++) begin
        p            = pending[w];
        want_load    = p >= 0 && n == p + 1;
        want_idle    = n >= walk_end && (p < 0 || n >= p + 3);
        want_soon    = n >= walk_end && (p < 0 || n >= p + 4 + wait_value);
        want_settled = n >= walk_end && (p < 0 || n >= p + 5 + wait_value);
        if (code_load[w] !== want_load || idle[w] !== want_idle || soon[w] !== want_soon
            || settled[w] !== want_settled) begin
          wrong++;
          if (wrong == 1)
            $display("%s: way %0d word %0d code_load %b idle %b soon %b settled %b, expected %b %b %b %b", label,
                     w, n, code_load[w], idle[w], soon[w], settled[w], want_load, want_idle, want_soon,
                     want_settled);
        end
      end
    end
    check(wrong == 0, $sformatf("%s: %0d way-words off the load sequence", label, wrong));
  endtask

  // A clear writes +0 to comparator k in word k + 2 and loads each way after its
  // last; the fields were away from +0 before it.
  task automatic walk(input int wait_value, input string label);
    int wrong;
    for (int w = 0; w < NWAY; w++)
      pending[w] = NCMP * w + NCMP + 1;
    walk_end = NCOMP + 1;
    wrong    = 0;
    fork
      follow(wait_value, label);
      for (int n = 1; n <= NCOMP + 2; n++) begin
        @(negedge clk);
        #1;
        for (int k = 0; k < NCOMP; k++)
          if ((field(k) === 7'h00) != (n >= k + 2))
            wrong++;
      end
    join
    check(wrong == 0, $sformatf("%s: %0d field-words off the walk of +0", label, wrong));
  endtask

  task automatic fill(input int offset);
    for (int k = 0; k < NCOMP; k++) begin
      wait_idle();
      put(k, 100 - k + offset);
      @(negedge clk);
      write = 1'b0;
    end
    wait_idle();
  endtask

  initial begin : run
    logic [139:0] previous;
    int           wrong;
    int           wrong_way;
    int           way;
    int           comparator;
    int           words;
    int           named [4];
    logic [6:0]   named_field [4];

    // power up in reset, every way loaded on release
    rest(3);
    written(1, 1, 1, 1);
    follow(0, "reset at power up");
    check(fields_at(7'h00) == NCOMP, "reset at power up: a field is not +0");

    // one write, waits of 0 and 2
    put(7, 100);
    written(-1, 1, -1, -1);
    follow(0, "write to way 1, wait 0");
    check(first_code[7*7 +: 7] == 7'h24 && fields_at(7'h00) == NCOMP - 1,
          $sformatf("write to way 1: field %h in the first word, %0d fields at +0", first_code[7*7 +: 7],
                    fields_at(7'h00)));
    wait_words = 4'd2;
    rest(2);
    put(12, 20);
    written(-1, -1, 1, -1);
    follow(2, "write to way 2, wait 2");

    // a second write to a way once it is idle loads it again
    put(8, 64);
    words = 0;
    do begin
      @(negedge clk);
      write = 1'b0;
      words++;
    end while (idle[1] !== 1'b1 && words < 10);
    check(words == 4, $sformatf("way 1 idle in word %0d after its write, expected 4", words));
    write       = 1'b1;
    write_index = 5'd9;
    write_level = 7'd63;
    written(-1, 1, -1, -1);
    follow(2, "second write to way 1 once idle");
    check(field(8) == 7'h00 && field(9) == 7'h40 && field(7) == 7'h24,
          $sformatf("second write to way 1: fields %h %h %h", field(7), field(8), field(9)));

    // two ways written a word apart
    put(3, 0);
    put(17, 127);
    written(0, -1, -1, 1);
    follow(2, "ways 0 and 3 a word apart");
    wait_words = 4'd0;
    rest(4);

    // no comparator past 19
    previous = dac_code;
    put(20, 5);
    put(31, 90);
    written(-1, -1, -1, -1);
    follow(0, "writes to 20 and 31");
    check(dac_code === previous, "writes to 20 and 31 changed a field");

    // every level, each to one comparator, the others unchanged and its way alone loading
    wrong     = 0;
    wrong_way = 0;
    for (int level = 0; level < LEVELS; level++) begin
      comparator = (level * 7) % NCOMP;
      way        = comparator / NCMP;
      wait_idle();
      previous = dac_code;
      put(comparator, level);
      @(negedge clk);
      write = 1'b0;
      previous[7*comparator +: 7] = field_of(level);
      if (dac_code !== previous) begin
        wrong++;
        if (wrong == 1)
          $display("level %0d to comparator %0d: field %h, expected %h", level, comparator, field(comparator),
                   field_of(level));
      end
      if (idle !== ~(4'b0001 << way)) begin
        wrong_way++;
        if (wrong_way == 1)
          $display("comparator %0d: idle %b after its write", comparator, idle);
      end
    end
    check(wrong == 0, $sformatf("level to field: %0d of %0d levels wrong", wrong, LEVELS));
    check(wrong_way == 0, $sformatf("way of a comparator: %0d of %0d writes loaded other ways", wrong_way, LEVELS));

    named       = '{63, 64, 0, 127};
    named_field = '{7'h40, 7'h00, 7'h7F, 7'h3F};
    for (int k = 0; k < 4; k++) begin
      wait_idle();
      put(1, named[k]);
      @(negedge clk);
      write = 1'b0;
      check(field(1) === named_field[k],
            $sformatf("level %0d: field %h, expected %h", named[k], field(1), named_field[k]));
    end

    // clear, at waits of 0 and 2
    fill(0);
    @(negedge clk);
    clear = 1'b1;
    walk(0, "clear");
    fill(3);
    wait_words = 4'd2;
    @(negedge clk);
    clear = 1'b1;
    walk(2, "clear, wait 2");
    wait_words = 4'd0;

    // a write while the clear walks is dropped
    fill(5);
    @(negedge clk);
    clear      = 1'b1;
    slip_word  = 10;
    slip_index = 2;
    slip_level = 3;
    walk(0, "clear with a write on the way");
    slip_word  = 0;
    check(dac_code === '0, $sformatf("a write on the clear's way: field 2 at %h", field(2)));

    // reset while a way loads: fields and code_load at once, the rest on edges
    fill(7);
    put(16, 33);
    @(negedge clk);
    write = 1'b0;
    @(negedge clk);
    check(code_load === 4'b1000, $sformatf("code_load %b before the reset", code_load));
    #(PERIOD/4);
    rst_n = 1'b0;
    #1;
    check(code_load === 4'b0000 && dac_code === '0,
          $sformatf("reset: code_load %b, %0d fields at +0 at once", code_load, fields_at(7'h00)));
    wrong = 0;
    repeat (3) begin
      @(negedge clk);
      if (code_load !== 4'b0000 || idle !== 4'b0000 || soon !== 4'b0000 || settled !== 4'b0000)
        wrong++;
    end
    check(wrong == 0, $sformatf("reset: %0d words with code_load, idle, soon or settled up", wrong));
    written(1, 1, 1, 1);
    follow(0, "reset release");

    // a reset stops a clear's walk
    fill(9);
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    rest(4);
    rst_n = 1'b0;
    rest(2);
    written(1, 1, 1, 1);
    follow(0, "reset on the clear's way");
    check(dac_code === '0, "reset on the clear's way: a field is not +0");

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
