`timescale 1ps/1ps

module offset_cal_tb;

  localparam time PERIOD     = 2000;
  localparam int  NWAY       = 4;
  localparam int  NCMP       = 5;
  localparam int  NCOMP      = NWAY * NCMP;
  localparam int  NFIRE      = 8;
  localparam int  LEVELS     = 128;
  localparam int  PLUS_ZERO  = 64;
  localparam int  STEPS      = 7;
  localparam int  MAJORITY   = 5;
  localparam int  PAIR_WORDS = 4;
  localparam int  QUIET_STEP = 4;
  localparam int  DISSENT    = 1;
  localparam int  SHIFTS     = 2;
  localparam int  PAIR_TALLY = PAIR_WORDS * NFIRE;
  localparam int  LIMIT      = 10000;
  localparam int  NEVER      = 1000;

  localparam int  PASSED              = 0;
  localparam int  ZERO_OUT_OF_REACH   = 1;
  localparam int  INPUT_NOT_QUIET     = 2;
  localparam int  INPUT_NOT_QUIET_WAY = 3;
  localparam int  BANK_INDEX          = 31;

  logic         clk     = 1'b0;
  logic         rst_n   = 1'b1;
  logic         clear   = 1'b0;
  logic         start   = 1'b0;
  logic [159:0] word    = '0;
  logic [3:0]   settled = '1;
  logic         write;
  logic [4:0]   write_index;
  logic [6:0]   write_level;
  logic [139:0] zero;
  logic [19:0]  zero_valid;
  logic         done;
  logic         fail;
  logic [3:0]   cause;
  logic [4:0]   index;

  offset_cal dut (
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

  always #(PERIOD/2) clk = ~clk;

  int passes = 0;
  int misses = 0;

  // Comparator i decides 1 below level crossing[i] and 0 from it on, except for
  // dissent[i][n] of its eight firings at level n, which decide the other way.
  // Where lie[i][n] is set, all eight decide the other way for the search's first
  // six votes, those taken before its sixth write, as noise might.
  int crossing [NCOMP];
  int dissent  [NCOMP][LEVELS];
  bit lie      [NCOMP][LEVELS];
  int want     [NCOMP];
  int settle   [NWAY];
  bit early    = 1'b0;

  int level [NCOMP];
  int moves [NCOMP];
  int age   [NWAY];
  int words = 0;
  int unsettled_writes;
  int late_writes;
  int written_index [$];
  int written_level [$];

  int planned_index [$];
  int planned_level [$];
  int planned_cause;
  int planned_comparator;
  int planned_done;
  bit planned_valid [NCOMP];
  int vote_word;
  int last_move [NWAY];
  bit switched;
  int done_word;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  // The engine's write lands on the code the edge it is taken, and its way then
  // takes settle[w] words to settle. Until a word before it settles, the way's
  // firings are all inverted, so that a vote taken before `settled` misleads
  // the search. Start and clear load every way at +0.
  always @(posedge clk) begin : bank
    logic [159:0] next;
    bit           honest;
    int           w;
    words++;
    for (int v = 0; v < NWAY; v++)
      if (age[v] < NEVER)
        age[v]++;
    if (start || clear) begin
      for (int i = 0; i < NCOMP; i++) begin
        level[i] = PLUS_ZERO;
        moves[i] = 0;
      end
      for (int v = 0; v < NWAY; v++)
        age[v] = 0;
    end
    if (write === 1'b1) begin
      w = write_index / NCMP;
      if (settled[w] !== 1'b1)
        unsettled_writes++;
      if (done)
        late_writes++;
      written_index.push_back(write_index);
      written_level.push_back(write_level);
      level[write_index] = write_level;
      moves[write_index]++;
      age[w] = 0;
    end
    for (int i = 0; i < NCOMP; i++) begin
      w = i / NCMP;
      for (int j = 0; j < NFIRE; j++) begin
        honest = (level[i] < crossing[i]) ^ ((j + words) % NFIRE < dissent[i][level[i]])
               ^ (moves[i] < STEPS - 1 && lie[i][level[i]]);
        next[NCOMP*j + i] = honest ^ (age[w] < settle[w] - 1);
      end
    end
    for (int v = 0; v < NWAY; v++) begin
      settled[v] <= (age[v] >= settle[v] - (early ? 1 : 0));
    end
    word <= next;
  end

  // the engine's walk, planned from the same decisions

  function automatic int ones(input int i, input int at, input bit searching);
    int count;
    count = (at < crossing[i]) ? NFIRE - dissent[i][at] : dissent[i][at];
    if (searching && lie[i][at])
      count = NFIRE - count;
    return count;
  endfunction

  // A vote comes on the first word its way is settled, and never on the word
  // after a comparator's last write (or the start).
  task automatic take_vote(input int i);
    int earliest;
    earliest  = last_move[i / NCMP] + 1 + settle[i / NCMP];
    vote_word = vote_word + 1 + (switched ? 1 : 0);
    if (earliest > vote_word)
      vote_word = earliest;
    switched = 1'b0;
  endtask

  task automatic move(input int i, input int at);
    planned_index.push_back(i);
    planned_level.push_back(at);
    last_move[i / NCMP] = vote_word;
  endtask

  task automatic count(input int i, input int at, output int tally);
    tally = 0;
    for (int k = 0; k < PAIR_WORDS; k++) begin
      take_vote(i);
      tally += ones(i, at, 1'b0);
    end
  endtask

  task automatic refuse(input int i, input int why);
    planned_cause      = why;
    planned_comparator = i;
    planned_done       = vote_word + 1;
  endtask

  // the comparators a way at a time in turn: w0k0, w1k0, w2k0, w3k0, w0k1 and on
  task automatic plan();
    int i;
    int base;
    int step;
    int trial;
    int low;
    int tally_low;
    int tally_high;
    int shifts;
    int nearest;
    planned_index.delete();
    planned_level.delete();
    planned_cause      = PASSED;
    planned_comparator = 0;
    vote_word          = -1;
    switched           = 1'b1;
    for (int v = 0; v < NWAY; v++)
      last_move[v] = -1;
    for (int k = 0; k < NCOMP; k++)
      planned_valid[k] = 1'b0;

    for (int turn = 0; turn < NCOMP; turn++) begin
      i = NCMP * (turn % NWAY) + turn / NWAY;

      // bisection from +0: base holds the levels decided 1 so far
      base = 0;
      for (int s = 0; s < STEPS; s++) begin
        step  = PLUS_ZERO >> s;
        trial = base + step;
        take_vote(i);
        if (ones(i, trial, s < STEPS - 1) >= MAJORITY)
          base += step;
        if (s < STEPS - 1)
          move(i, base + step / 2);
      end
      if (base + 1 < 2 || base + 1 > LEVELS - 1) begin
        refuse(i, ZERO_OUT_OF_REACH);
        return;
      end

      // the pair about the crossing, from the last trial, moved at most twice
      low = base;
      if (trial == low) begin
        count(i, low, tally_low);
        move(i, low + 1);
        count(i, low + 1, tally_high);
      end else begin
        count(i, low + 1, tally_high);
        move(i, low);
        count(i, low, tally_low);
      end
      shifts = 0;
      while (shifts < SHIFTS) begin
        if (2 * tally_high > PAIR_TALLY && 2 * tally_low >= PAIR_TALLY && low < LEVELS - 2) begin
          low++;
          tally_low = tally_high;
          move(i, low + 1);
          count(i, low + 1, tally_high);
        end else if (2 * tally_low < PAIR_TALLY && 2 * tally_high <= PAIR_TALLY && low > 0) begin
          low--;
          tally_high = tally_low;
          move(i, low);
          count(i, low, tally_low);
        end else begin
          break;
        end
        shifts++;
      end
      nearest = (tally_low + tally_high < PAIR_TALLY) ? low : low + 1;
      if (nearest < QUIET_STEP || nearest > LEVELS - 1 - QUIET_STEP) begin
        refuse(i, ZERO_OUT_OF_REACH);
        return;
      end

      // quiet either side, then the zero written back
      move(i, nearest + QUIET_STEP);
      take_vote(i);
      if (ones(i, nearest + QUIET_STEP, 1'b0) > DISSENT) begin
        refuse(i, INPUT_NOT_QUIET);
        return;
      end
      move(i, nearest - QUIET_STEP);
      take_vote(i);
      if (ones(i, nearest - QUIET_STEP, 1'b0) < NFIRE - DISSENT) begin
        refuse(i, INPUT_NOT_QUIET);
        return;
      end
      move(i, nearest);
      planned_valid[i] = 1'b1;
      switched = 1'b1;
    end

    // then the bank check, a way a word
    planned_done = vote_word + 1 + NWAY;
  endtask

  // running the engine

  task automatic calibrate();
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    start = 1'b1;
    unsettled_writes = 0;
    late_writes      = 0;
    written_index.delete();
    written_level.delete();
    @(negedge clk);
    start     = 1'b0;
    done_word = 0;
    while (!done && done_word < LIMIT) begin
      @(negedge clk);
      done_word++;
    end
    repeat (8) @(negedge clk);
  endtask

  function automatic int zero_level(input int i);
    return int'(zero[7*i +: 7]);
  endfunction

  task automatic check_run(input string label, input int want_cause, input int want_index, input bit zeros_known);
    int wrong;
    int first;
    plan();
    if (want_cause == INPUT_NOT_QUIET_WAY && want_index < NWAY)
      planned_done = vote_word + 2 + want_index;
    calibrate();

    check(done && fail == (want_cause != PASSED) && cause == want_cause
          && (want_cause == PASSED || index == want_index)
          && (planned_cause == want_cause || (planned_cause == PASSED && want_cause == INPUT_NOT_QUIET_WAY))
          && (planned_cause == PASSED || planned_comparator == want_index),
          $sformatf("%s: done %0d fail %0d cause %0d index %0d, expected cause %0d index %0d (plan %0d %0d)",
                    label, done, fail, cause, index, want_cause, want_index, planned_cause, planned_comparator));

    // zeros valid for the comparators passed, and known where the test gives them
    wrong = 0;
    for (int i = 0; i < NCOMP; i++)
      if (zero_valid[i] !== planned_valid[i])
        wrong++;
    check(wrong == 0, $sformatf("%s: zero_valid %h off the comparators passed in %0d places", label, zero_valid,
                                wrong));

    if (zeros_known) begin
      wrong = 0;
      for (int i = 0; i < NCOMP; i++) begin
        if (zero_level(i) != want[i]) begin
          wrong++;
          $display("%s: comparator %0d zero level %0d, expected %0d", label, i, zero_level(i), want[i]);
        end
      end
      check(wrong == 0, $sformatf("%s: %0d zero levels wrong", label, wrong));
    end

    // one write a move, of the comparator being searched, and none after the end
    wrong = 0;
    first = -1;
    for (int k = 0; k < written_index.size() || k < planned_index.size(); k++) begin
      if (k >= written_index.size() || k >= planned_index.size() || written_index[k] != planned_index[k]
          || written_level[k] != planned_level[k]) begin
        wrong++;
        if (first < 0)
          first = k;
      end
    end
    if (first >= 0)
      $display("%s: write %0d is comparator %0d level %0d, planned comparator %0d level %0d", label, first,
               (first < written_index.size()) ? written_index[first] : -1,
               (first < written_level.size()) ? written_level[first] : -1,
               (first < planned_index.size()) ? planned_index[first] : -1,
               (first < planned_level.size()) ? planned_level[first] : -1);
    check(wrong == 0 && late_writes == 0 && unsettled_writes == 0,
          $sformatf("%s: %0d writes of %0d off the plan of %0d, %0d after done, %0d to an unsettled way", label,
                    wrong, written_index.size(), planned_index.size(), late_writes, unsettled_writes));

    check(done_word == planned_done,
          $sformatf("%s: done in word %0d, planned %0d", label, done_word, planned_done));
  endtask

  // bank set-up

  task automatic clean_bank();
    for (int i = 0; i < NCOMP; i++) begin
      for (int n = 0; n < LEVELS; n++) begin
        dissent[i][n] = 0;
        lie[i][n]     = 1'b0;
      end
    end
  endtask

  task automatic spread_bank();
    crossing = '{4, 123, 63, 64, 62,
                 40, 96, 65, 80, 39,
                 62, 100, 20, 110, 28,
                 5, 122, 64, 66, 63};
    clean_bank();
    for (int i = 0; i < NCOMP; i++)
      want[i] = crossing[i];
  endtask

  // the way's five crossings about sum / 5, the remainder on its middle one
  task automatic way_sum(input int w, input int sum);
    for (int k = 0; k < NCMP; k++)
      crossing[NCMP*w + k] = sum / NCMP + k - 2;
    crossing[NCMP*w + 2] += sum % NCMP;
    for (int k = 0; k < NCMP; k++)
      want[NCMP*w + k] = crossing[NCMP*w + k];
  endtask

  task automatic bank_sums(input int w0, input int w1, input int w2, input int w3);
    clean_bank();
    way_sum(0, w0);
    way_sum(1, w1);
    way_sum(2, w2);
    way_sum(3, w3);
  endtask

  initial begin : run
    int wrong;
    int first_level;

    for (int v = 0; v < NWAY; v++)
      age[v] = NEVER;
    #(PERIOD/4) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    // zero levels over the whole line, ways settling unevenly
    spread_bank();
    settle = '{2, 3, 5, 8};
    check_run("spread", PASSED, 0, 1'b1);

    // each comparator's first vote at +0, its first write the next trial
    wrong = 0;
    for (int i = 0; i < NCOMP; i++) begin
      first_level = -1;
      for (int k = written_index.size() - 1; k >= 0; k--)
        if (written_index[k] == i)
          first_level = written_level[k];
      if (first_level != ((crossing[i] > PLUS_ZERO) ? 96 : 32)) begin
        wrong++;
        $display("comparator %0d: first write to level %0d", i, first_level);
      end
    end
    check(wrong == 0, $sformatf("spread: %0d comparators not voting first at +0", wrong));

    settle = '{9, 1, 4, 2};
    check_run("spread, other settling", PASSED, 0, 1'b1);

    // lo and hi tallies: 20 + 8 keeps lo, 20 + 12 ties and keeps hi, 32 + 4 keeps
    // hi, 28 + 0 keeps lo across -0 and +0, 32 + 16 keeps hi; one dissent at the
    // quiet levels passes
    bank_sums(320, 320, 320, 320);
    crossing[0] = 50;
    crossing[1] = 70;
    crossing[2] = 63;
    crossing[3] = 64;
    crossing[4] = 65;
    crossing[5] = 30;
    crossing[6] = 74;
    dissent[0][49] = 3;
    dissent[0][50] = 2;
    dissent[1][69] = 3;
    dissent[1][70] = 3;
    dissent[2][63] = 1;
    dissent[3][63] = 1;
    dissent[4][65] = 4;
    dissent[5][34] = 1;
    dissent[5][26] = 1;
    for (int i = 0; i < 7; i++)
      want[i] = crossing[i];
    want[0] = 49;
    want[3] = 63;
    settle = '{3, 2, 4, 2};
    check_run("tallies", PASSED, 0, 1'b1);

    // a search misled in its first six votes, its pair moved once or twice, and
    // a third move not taken
    spread_bank();
    settle = '{2, 3, 4, 2};
    crossing[5]  = 70;
    lie[5][70]   = 1'b1;
    crossing[6]  = 70;
    lie[6][72]   = 1'b1;
    crossing[7]  = 69;
    lie[7][72]   = 1'b1;
    crossing[8]  = 69;
    lie[8][68]   = 1'b1;
    crossing[9]  = 70;
    lie[9][68]   = 1'b1;
    crossing[10] = 71;
    lie[10][68]  = 1'b1;
    for (int i = 5; i <= 10; i++)
      want[i] = crossing[i];
    want[7]  = 70;
    want[10] = 70;
    check_run("pair moved", PASSED, 0, 1'b1);

    // ends of reach; a later comparator of lower index out of reach as well
    // (w2k3 comes in turn 14, w0k4 in turn 16)
    spread_bank();
    crossing[13] = LEVELS;
    crossing[4]  = 0;
    check_run("never turns", ZERO_OUT_OF_REACH, 13, 1'b0);
    spread_bank();
    crossing[15] = 0;
    crossing[1]  = LEVELS;
    check_run("always 0", ZERO_OUT_OF_REACH, 15, 1'b0);
    spread_bank();
    crossing[6] = 3;
    check_run("zero at level 3", ZERO_OUT_OF_REACH, 6, 1'b0);
    spread_bank();
    crossing[17] = 124;
    check_run("zero at level 124", ZERO_OUT_OF_REACH, 17, 1'b0);

    // loud comparators, w3k1 in turn 7 ahead of w1k3 in turn 13
    spread_bank();
    dissent[7][65 + QUIET_STEP] = 2;
    check_run("two ones above", INPUT_NOT_QUIET, 7, 1'b0);
    spread_bank();
    dissent[16][122 - QUIET_STEP] = 2;
    dissent[8][80 + QUIET_STEP]   = 2;
    check_run("two zeros below", INPUT_NOT_QUIET, 16, 1'b0);

    // way means 9 and 8 levels off the bank's, either side
    bank_sums(305, 305, 365, 305);
    check_run("way 2 nine above", INPUT_NOT_QUIET_WAY, 2, 1'b1);
    bank_sums(307, 307, 360, 306);
    check_run("way 2 eight above", PASSED, 0, 1'b1);
    bank_sums(335, 275, 335, 335);
    check_run("way 1 nine below", INPUT_NOT_QUIET_WAY, 1, 1'b1);
    bank_sums(333, 280, 333, 334);
    check_run("way 1 eight below", PASSED, 0, 1'b1);
    bank_sums(320, 275, 320, 365);
    check_run("ways 1 and 3 nine off", INPUT_NOT_QUIET_WAY, 1, 1'b1);

    // bank means 7 and 6 levels off 63.5, either side
    bank_sums(352, 353, 352, 353);
    check_run("bank 7 above", INPUT_NOT_QUIET_WAY, BANK_INDEX, 1'b1);
    bank_sums(347, 348, 347, 348);
    check_run("bank 6 above", PASSED, 0, 1'b1);
    bank_sums(282, 283, 282, 283);
    check_run("bank 7 below", INPUT_NOT_QUIET_WAY, BANK_INDEX, 1'b1);
    bank_sums(287, 288, 287, 288);
    check_run("bank 6 below", PASSED, 0, 1'b1);

    // settled raised a word early lets misleading decisions through
    spread_bank();
    settle = '{2, 3, 5, 8};
    early  = 1'b1;
    calibrate();
    early = 1'b0;
    wrong = 0;
    for (int i = 0; i < NCOMP; i++)
      if (zero_level(i) != want[i])
        wrong++;
    check(done && (fail || wrong > 0), $sformatf("settled early: fail %0d and %0d zero levels wrong", fail, wrong));

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
