`timescale 1ps/1ps

module prbs7_tb;

  localparam time PERIOD      = 2000;
  localparam int  GARBLED     = 2000;
  localparam int  FLAT        = 100;

  logic        clk          = 1'b0;
  logic        rst_n        = 1'b1;
  logic [31:0] data         = '0;
  logic        resync       = 1'b0;
  logic        clear_errors = 1'b0;
  logic        clear_words  = 1'b0;
  logic        lock;
  logic        checked;
  logic        word_error;
  logic [31:0] errors;
  logic [31:0] words;

  prbs7 dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .data         (data),
    .resync       (resync),
    .clear_errors (clear_errors),
    .clear_words  (clear_words),
    .lock         (lock),
    .checked      (checked),
    .word_error   (word_error),
    .errors       (errors),
    .words        (words)
  );

  always #(PERIOD/2) clk = ~clk;

  int          passes = 0;
  int          misses = 0;
  logic [6:0]  sender = 7'h3B;
  int unsigned rng = 32'hC0FF_EE11;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  function automatic logic [31:0] prbs_word();
    logic [31:0] bits;
    for (int n = 0; n < 32; n++) begin
      bits[n] = sender[6] ^ sender[5];
      sender  = {sender[5:0], bits[n]};
    end
    return bits;
  endfunction

  function automatic logic [31:0] random_word();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction

  task automatic send(input logic [31:0] value);
    @(negedge clk);
    data = value;
    @(posedge clk);
    #1;
  endtask

  initial begin : run
    logic [31:0] errors_before;
    logic [31:0] words_before;
    bit          locked;

    #(PERIOD/4) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    // lock after two error-free words
    send(prbs_word());
    check(lock == 1'b0, "locked after one word");
    send(prbs_word());
    send(prbs_word());
    check(lock == 1'b1, "no lock after three words");
    repeat (20) send(prbs_word());
    check(errors == 0, "errors on a clean stream");
    check(words == 20, $sformatf("words %0d after 20 locked words", words));

    // one planted error counts once
    errors_before = errors;
    send(prbs_word() ^ 32'h0001_0000);
    check(errors == errors_before + 1, $sformatf("single error counted %0d", errors - errors_before));
    check(checked && word_error, "single error not flagged");
    check(lock == 1'b1, "lock lost on a single error");
    send(prbs_word());
    check(checked && !word_error, "clean word flagged");

    // seven errors keep the lock, eight lose it
    errors_before = errors;
    send(prbs_word() ^ 32'h8102_4083);
    check(errors == errors_before + 7, $sformatf("seven errors counted %0d", errors - errors_before));
    check(lock == 1'b1, "lock lost on seven errors");
    errors_before = errors;
    send(prbs_word() ^ 32'h0000_FF00);
    check(errors == errors_before + 8, $sformatf("eight errors counted %0d", errors - errors_before));
    check(lock == 1'b0, "lock kept on eight errors");

    // unlocked words are not counted
    words_before = words;
    send(prbs_word());
    check(words == words_before, "word counted without lock");
    send(prbs_word());
    check(lock == 1'b1, "no relock after two clean words");

    // resync drops the lock
    @(negedge clk);
    resync = 1'b1;
    send(prbs_word());
    resync = 1'b0;
    check(lock == 1'b0, "lock kept through resync");

    // counters clear on request
    @(negedge clk);
    clear_errors = 1'b1;
    clear_words  = 1'b1;
    send(prbs_word());
    clear_errors = 1'b0;
    clear_words  = 1'b0;
    check(errors == 0 && words == 0, "counters not cleared");

    // garbled, all-zero and all-one streams never lock
    locked = 1'b0;
    for (int i = 0; i < GARBLED; i++) begin
      send(random_word());
      locked |= lock;
    end
    check(!locked, "garbled stream locked");

    locked = 1'b0;
    for (int i = 0; i < FLAT; i++) begin
      send('0);
      locked |= lock;
    end
    check(!locked, "all-zero stream locked");

    locked = 1'b0;
    for (int i = 0; i < FLAT; i++) begin
      send('1);
      locked |= lock;
    end
    check(!locked, "all-one stream locked");

    // the counters saturate, errors at 16 bits and words at 24
    repeat (3) send(prbs_word());
    check(lock == 1'b1, "no lock ahead of the saturation case");
    force dut.errors_q = 16'hFFF0;
    force dut.words_q  = 24'hFF_FFFF;
    #1;
    release dut.errors_q;
    release dut.words_q;
    send(~prbs_word());
    check(errors == 32'h0000_FFFF, $sformatf("errors did not saturate: %08h", errors));
    check(words == 32'h00FF_FFFF, $sformatf("words did not saturate: %08h", words));

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
