`timescale 1ps/1ps

module ss_adapt_tb;

  localparam time PERIOD = 2000;
  localparam int  NWAY   = 4;
  localparam int  NCMP   = 5;
  localparam int  NSPEC  = 4;
  localparam int  NCOMP  = NWAY * NCMP;
  localparam int  NUI    = 32;
  localparam int  LIMIT  = 40000;
  localparam int  TOP    = 127;
  localparam int  QUIET  = 40;
  localparam real TWO_PI = 6.283185307179586;

  logic         clk        = 1'b0;
  logic         rst_n      = 1'b1;
  logic         clear      = 1'b0;
  logic         start      = 1'b0;
  logic         run        = 1'b0;
  logic         background = 1'b0;
  logic [6:0]   min_eye    = 7'd8;
  logic [31:0]  data       = '0;
  logic [31:0]  err        = '0;
  logic [1:0]   data_last  = '0;
  logic [139:0] zero       = '0;
  logic [3:0]   settled    = '1;
  logic [3:0]   soon       = '1;
  logic         write;
  logic [4:0]   write_index;
  logic [6:0]   write_level;
  logic         done;
  logic         fail;
  logic [3:0]   cause;
  logic [4:0]   index;

  ss_adapt dut (.*);

  always #(PERIOD/2) clk = ~clk;

  int          passes = 0;
  int          misses = 0;
  int unsigned rng = 32'h1357_9BDF;
  logic [6:0]  sender = 7'h4D;
  logic [1:0]  sent_last = '0;

  // Each way's E compares d0*h0 + a*h1 + b*h2 (levels) with its code less its true
  // zero, the level where its threshold meets a quiet input.
  real         h0 = 20.77;
  real         h1 = -5.0;
  real         h2 = 1.56;
  real         noise = 0.0;
  real         true_zero [NWAY] = '{60.04, 67.99, 64.01, 54.5};
  int          zero_e [NWAY] = '{60, 68, 64, 55};
  int          zero_s [NWAY][NSPEC] = '{'{70, 50, 66, 63}, '{64, 63, 40, 80},
                                        '{64, 45, 90, 62}, '{30, 100, 64, 63}};

  // the codes as written, and each way's words left to settle
  int          settle_words = 4;
  int          quiet [NWAY] = '{0, 0, 0, 0};
  int          code [NCOMP];

  // write log
  int          words = 0;
  int          write_count = 0;
  int          unsettled_writes = 0;
  int          stray_writes = 0;
  int          first_index [NWAY];
  int          first_word [NWAY];
  int          first_level [NWAY];
  int          sweeps [NWAY];
  int          final_word [NWAY];
  int          final_level [NWAY];
  int          restarts [NWAY];
  int          restarts_elsewhere [NWAY];
  bit          after_last_pair [NWAY];
  bit          after_final [NWAY];

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  function automatic int unsigned next_random();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction

  function automatic real gaussian();
    real u1;
    real u2;
    u1 = real'(next_random()) / 4294967296.0;
    u2 = real'(next_random()) / 4294967296.0;
    return $sqrt(-2.0 * $ln(1.0 - u1)) * $cos(TWO_PI * u2);
  endfunction

  function automatic real sign(input int negative);
    return negative != 0 ? -1.0 : 1.0;
  endfunction

  // S comparator k = 2 (a = -1) + (b = -1)
  function automatic real isi(input int k);
    return sign(k & 2) * h1 + sign(k & 1) * h2;
  endfunction

  function automatic real round_away(input real value);
    return value < 0.0 ? -$floor(-value + 0.5) : $floor(value + 0.5);
  endfunction

  // Without noise sign-sign steps of 1 dither between the two levels that
  // enclose the crossing, so a level's mean lies half a level under the upper one.
  function automatic real tracked(input int w, input real d0, input int k);
    return $ceil(d0 * h0 + isi(k) + true_zero[w]) - 0.5;
  endfunction

  function automatic real noiseless_trim(input int w, input int k);
    return (tracked(w, 1.0, k) + tracked(w, -1.0, k)) / 2.0 - real'(zero_e[w]);
  endfunction

  function automatic int expected_s(input int w, input int k);
    return zero_s[w][k] + int'(round_away(noiseless_trim(w, k)));
  endfunction

  // E ends at its zero plus half the span of the last pair
  function automatic int expected_e(input int w);
    return zero_e[w]
         + int'($floor((tracked(w, 1.0, NSPEC - 1) - tracked(w, -1.0, NSPEC - 1)) / 2.0 + 0.5));
  endfunction

  function automatic real target_s(input int w, input int k);
    return real'(zero_s[w][k]) + isi(k) + true_zero[w] - real'(zero_e[w]);
  endfunction

  function automatic real target_e(input int w);
    return h0 + real'(zero_e[w]);
  endfunction

  function automatic real distance(input int code_level, input real target);
    return real'(code_level) > target ? real'(code_level) - target : target - real'(code_level);
  endfunction

  always_comb begin
    for (int w = 0; w < NWAY; w++) begin
      for (int k = 0; k < NSPEC; k++)
        zero[7 * (NCMP * w + k) +: 7] = 7'(zero_s[w][k]);
      zero[7 * (NCMP * w + NSPEC) +: 7] = 7'(zero_e[w]);
    end
  end

  // the word's write, taken before the edge moves the datapath
  always @(posedge clk) begin : observe
    int w;
    int k;
    for (w = 0; w < NWAY; w++)
      if (quiet[w] > 0) quiet[w]--;
    if (write === 1'b1 && write_index < NCOMP && !$isunknown(write_level)) begin
      w = write_index / NCMP;
      k = write_index % NCMP;
      if (!settled[w]) unsettled_writes++;
      if (write_count < NWAY) begin
        first_index[write_count] = write_index;
        first_word[write_count]  = words;
        first_level[write_count] = write_level;
      end
      write_count++;

      // sweeps: E's final level follows S3, and a sweep from DONE starts at it
      if (k == NSPEC && after_last_pair[w]) begin
        sweeps[w]++;
        final_word[w]  = words;
        final_level[w] = write_level;
        after_final[w] = 1'b1;
      end else if (after_final[w]) begin
        if (k == NSPEC && write_level == final_level[w]) restarts[w]++;
        else restarts_elsewhere[w]++;
        after_final[w] = 1'b0;
      end
      after_last_pair[w] = (k == NSPEC - 1);

      code[write_index] = write_level;
      quiet[w]          = settle_words;
    end else if (write !== 1'b0) begin
      stray_writes++;
    end
    words++;
  end

  // The next word: PRBS7 data, and each way's E answers, random until the way has
  // settled, so that a step taken on an unsettled word spoils the levels.
  always @(negedge clk) begin : link
    logic [31:0] bits;
    logic [31:0] answers;
    logic [33:0] history;
    real         level;
    int          w;
    for (int n = 0; n < NUI; n++) begin
      bits[n] = sender[6] ^ sender[5];
      sender  = {sender[5:0], bits[n]};
    end
    history = {bits, sent_last};
    for (int n = 0; n < NUI; n++) begin
      w = n % NWAY;
      if (quiet[w] > 0) begin
        answers[n] = next_random() & 1;
      end else begin
        level = (history[n + 2] ? h0 : -h0) + (history[n + 1] ? h1 : -h1)
              + (history[n] ? h2 : -h2);
        if (noise > 0.0)
          level += noise * gaussian();
        answers[n] = level > real'(code[NCMP * w + NSPEC]) - true_zero[w];
      end
    end
    data      <= bits;
    err       <= answers;
    data_last <= sent_last;
    for (int v = 0; v < NWAY; v++) begin
      settled[v] <= (quiet[v] == 0);
      soon[v]    <= (quiet[v] <= 1);
    end
    sent_last = bits[31:30];
  end

  // calibration leaves every code at its zero, settled
  task automatic begin_training(input bit running);
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int w = 0; w < NWAY; w++) begin
      for (int k = 0; k < NSPEC; k++)
        code[NCMP * w + k] = zero_s[w][k];
      code[NCMP * w + NSPEC] = zero_e[w];
      quiet[w]               = 0;
      sweeps[w]              = 0;
      final_word[w]          = 0;
      restarts[w]            = 0;
      restarts_elsewhere[w]  = 0;
      after_last_pair[w]     = 1'b0;
      after_final[w]         = 1'b0;
    end
    write_count      = 0;
    unsettled_writes = 0;
    stray_writes     = 0;
    words            = 0;
    start            = 1'b1;
    run              = running;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_end(output int taken);
    taken = 0;
    while (!done && !fail && taken < LIMIT) begin
      @(negedge clk);
      taken++;
    end
  endtask

  task automatic train(output int taken);
    begin_training(1'b1);
    wait_end(taken);
  endtask

  task automatic check_clean(input string label);
    check(unsettled_writes == 0 && stray_writes == 0,
          $sformatf("%s: %0d writes for unsettled ways, %0d unknown or out of range", label,
                    unsettled_writes, stray_writes));
  endtask

  task automatic check_exact(input string label);
    for (int w = 0; w < NWAY; w++) begin
      for (int k = 0; k < NSPEC; k++)
        check(code[NCMP * w + k] == expected_s(w, k),
              $sformatf("%s: way %0d S%0d at %0d, expected %0d", label, w, k, code[NCMP * w + k],
                        expected_s(w, k)));
      check(code[NCMP * w + NSPEC] == expected_e(w),
            $sformatf("%s: way %0d E at %0d, expected %0d", label, w, code[NCMP * w + NSPEC],
                      expected_e(w)));
    end
  endtask

  task automatic check_near(input string label, input real tolerance);
    int far;
    far = 0;
    for (int w = 0; w < NWAY; w++) begin
      for (int k = 0; k < NSPEC; k++) begin
        if (distance(code[NCMP * w + k], target_s(w, k)) > tolerance) begin
          far++;
          $display("%s: way %0d S%0d at %0d, target %0.2f", label, w, k, code[NCMP * w + k],
                   target_s(w, k));
        end
      end
      if (distance(code[NCMP * w + NSPEC], target_e(w)) > tolerance) begin
        far++;
        $display("%s: way %0d E at %0d, target %0.2f", label, w, code[NCMP * w + NSPEC],
                 target_e(w));
      end
    end
    check(far == 0, $sformatf("%s: %0d codes more than %0.1f levels from their targets", label,
                              far, tolerance));
  endtask

  // a failure names its cause and index, and the datapath then holds
  task automatic check_failure(input string label, input int cause_code, input int cause_index);
    int written;
    check(fail && !done && cause == cause_code && index == cause_index,
          $sformatf("%s: fail %0d cause %0d index %0d, expected cause %0d index %0d", label, fail,
                    cause, index, cause_code, cause_index));
    written = write_count;
    repeat (QUIET) @(negedge clk);
    check(write_count == written && fail && cause == cause_code,
          $sformatf("%s: %0d writes after the failure", label, write_count - written));
  endtask

  initial begin : run_cases
    int taken;
    int written;
    logic [NWAY-1:0] served;
    int positive_whole;
    int negative_whole;
    int positive_half;
    int negative_half;
    int earliest;
    int latest;
    real trim;

    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // idle after reset
    run     = 1'b1;
    written = write_count;
    repeat (QUIET) @(negedge clk);
    check(write_count == written && !done && !fail, "wrote or finished without a start");
    run = 1'b0;

    // T on whole levels and on halves of both signs
    positive_whole = 0;
    negative_whole = 0;
    positive_half  = 0;
    negative_half  = 0;
    for (int w = 0; w < NWAY; w++) begin
      for (int k = 0; k < NSPEC; k++) begin
        trim = noiseless_trim(w, k);
        if (trim == $floor(trim)) begin
          if (trim > 0.0) positive_whole++;
          if (trim < 0.0) negative_whole++;
        end else if (trim - $floor(trim) == 0.5) begin
          if (trim > 0.0) positive_half++;
          else negative_half++;
        end
      end
    end
    check(positive_whole > 0 && negative_whole > 0 && positive_half > 0 && negative_half > 0,
          "levels do not exercise the rounding of T");

    // the four ways in turn on four words, each from E at its zero; nothing without run
    served = '0;
    begin_training(1'b0);
    repeat (QUIET) @(negedge clk);
    check(write_count == 0, $sformatf("%0d writes with run low", write_count));
    run = 1'b1;
    wait_end(taken);
    check(done && !fail, $sformatf("known levels: done %0d fail %0d cause %0d index %0d after %0d words",
                                   done, fail, cause, index, taken));
    for (int n = 0; n < NWAY; n++) begin
      served[first_index[n] / NCMP] = 1'b1;
      check(first_index[n] % NCMP == NSPEC && first_word[n] == first_word[0] + n
            && first_level[n] == zero_e[first_index[n] / NCMP],
            $sformatf("write %0d went to comparator %0d on word %0d at level %0d", n,
                      first_index[n], first_word[n], first_level[n]));
    end
    check(served == '1, $sformatf("the first four writes served ways %b", served));
    check_clean("known levels");
    check_exact("known levels");
    check_near("known levels", 1.0);

    // the 128-level line across -0 and +0, and halves away from zero
    check(code[3] == 67, $sformatf("-0 + 4 gave level %0d, expected 67", code[3]));
    check(code[10] == 60, $sformatf("+0 - 4 gave level %0d, expected 60", code[10]));
    check(code[2] == 73 && code[13] == 66, "a half of T above zero not rounded up");
    check(code[0] == 66 && code[6] == 56, "a half of T below zero not rounded down");
    check(code[17] == 70 && code[15] == 26, "a whole T not kept");

    // the ways interleave rather than train one after another
    earliest = final_word[0];
    latest   = final_word[0];
    for (int w = 1; w < NWAY; w++) begin
      if (final_word[w] < earliest) earliest = final_word[w];
      if (final_word[w] > latest)   latest   = final_word[w];
    end
    check(4 * earliest > 3 * latest,
          $sformatf("ways finished at words %0d to %0d, not in turn", earliest, latest));

    written = write_count;
    repeat (QUIET) @(negedge clk);
    check(write_count == written && done, "wrote after DONE without background");

    // background sweeps from DONE follow a moved channel
    background = 1'b1;
    run        = 1'b0;
    repeat (QUIET) @(negedge clk);
    check(write_count == written && done, "swept with run low");
    h0 = 21.93;
    h1 = -3.21;
    h2 = 2.48;
    for (int w = 0; w < NWAY; w++)
      sweeps[w] = 0;
    run   = 1'b1;
    taken = 0;
    while ((sweeps[0] < 2 || sweeps[1] < 2 || sweeps[2] < 2 || sweeps[3] < 2) && !fail
           && taken < LIMIT) begin
      @(negedge clk);
      taken++;
    end
    background = 1'b0;
    wait_end(taken);
    check(done && !fail, "background: did not settle at DONE");
    for (int w = 0; w < NWAY; w++)
      check(sweeps[w] >= 2 && restarts[w] >= 2 && restarts_elsewhere[w] == 0,
            $sformatf("background: way %0d swept %0d times, %0d from its final level, %0d elsewhere",
                      w, sweeps[w], restarts[w], restarts_elsewhere[w]));
    check_clean("background");
    check_exact("background");
    check_near("background", 1.0);
    run = 1'b0;
    h0  = 20.77;
    h1  = -5.0;
    h2  = 1.56;

    // noise, and ways that settle faster than four ways take turns
    noise        = 0.6;
    settle_words = 2;
    train(taken);
    check(done && !fail, $sformatf("noise: done %0d fail %0d cause %0d index %0d", done, fail,
                                   cause, index));
    check_clean("noise");
    check_near("noise", 1.0);
    noise        = 0.0;
    settle_words = 4;

    // E's level past the top, then past the bottom from a clamped start
    true_zero[3] = 112.4;
    zero_e[3]    = 112;
    train(taken);
    check_failure("level past the top", 4, 3);
    check(code[19] <= TOP && code[19] > TOP - 8,
          $sformatf("level past the top: E left at %0d", code[19]));
    true_zero[3] = 54.5;
    zero_e[3]    = 55;

    true_zero[1] = 12.4;
    zero_e[1]    = 12;
    train(taken);
    check_failure("level past the bottom", 4, 1);
    check(code[9] == 0, $sformatf("level past the bottom: E left at %0d", code[9]));
    true_zero[1] = 67.99;
    zero_e[1]    = 68;

    // an S code past either end of the line
    zero_s[1][2] = 124;
    train(taken);
    check_failure("code past the top", 5, NCMP * 1 + 2);
    check(code[7] == 124, $sformatf("code past the top: S written at %0d", code[7]));
    zero_s[1][2] = 40;

    zero_s[2][1] = 3;
    train(taken);
    check_failure("code past the bottom", 5, NCMP * 2 + 1);
    check(code[11] == 3, $sformatf("code past the bottom: S written at %0d", code[11]));
    zero_s[2][1] = 45;

    // an eye of 15 levels on way 2, 16 on the others
    h0 = 7.75;
    h1 = -2.0;
    h2 = 1.0;
    true_zero = '{60.5, 67.5, 63.1, 55.5};
    zero_e    = '{60, 68, 63, 55};
    min_eye   = 7'd16;
    train(taken);
    check_failure("eye under min_eye", 6, 2);
    min_eye = 7'd15;
    train(taken);
    check(done && !fail, $sformatf("eye at min_eye: fail %0d cause %0d index %0d", fail, cause,
                                   index));
    check_clean("eye at min_eye");
    check_exact("eye at min_eye");

    // an inverted eye
    h0 = -20.77;
    h1 = -5.0;
    h2 = 1.56;
    true_zero = '{60.04, 67.99, 64.01, 54.5};
    zero_e    = '{60, 68, 64, 55};
    min_eye   = 7'd8;
    train(taken);
    check(fail && cause == 6 && index < NWAY,
          $sformatf("inverted eye: fail %0d cause %0d index %0d", fail, cause, index));
    h0 = 20.77;

    // clear drops a failure and holds the datapath
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear   = 1'b0;
    run     = 1'b1;
    written = write_count;
    repeat (QUIET) @(negedge clk);
    check(!fail && !done && write_count == written, "clear left a failure or a running datapath");

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
