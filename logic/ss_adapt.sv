module ss_adapt (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clear,
  input  logic         start,
  input  logic         run,
  input  logic         background,
  input  logic [6:0]   min_eye,
  input  logic [31:0]  data,
  input  logic [31:0]  err,
  input  logic [1:0]   data_last,
  input  logic [139:0] zero,
  input  logic [3:0]   settled,
  input  logic [3:0]   soon,
  output logic         write,
  output logic [4:0]   write_index,
  output logic [6:0]   write_level,
  output logic         done,
  output logic         fail,
  output logic [3:0]   cause,
  output logic [4:0]   index
);

  localparam int NWAY         = 4;
  localparam int NCMP         = 5;
  localparam int NSPEC        = 4;
  localparam int NFIRE        = 8;
  localparam int NUI          = 32;
  localparam int LEVEL_BITS   = 7;
  localparam int FRACTION     = 2;
  localparam int FINE_BITS    = LEVEL_BITS + FRACTION;
  localparam int START_STEP   = 8;
  localparam int FINE_UPDATES = 32;
  localparam int TOP          = 127;

  localparam logic [3:0] LEVEL_PAST_REACH = 4'd4;
  localparam logic [3:0] CODE_PAST_REACH  = 4'd5;
  localparam logic [3:0] NO_SIGNAL        = 4'd6;

  typedef enum logic [1:0] {
    IDLE,
    TRACK,
    FINAL,
    DONE
  } phase_t;

  // what a tracking way does when it is next served
  typedef enum logic [1:0] {
    SEEK,
    STEP,
    RESOLVE,
    STORE
  } task_t;

  // E tracks each way's levels in pairs: L(+1, a, b), then L(-1, a, b), for the
  // four S comparators k = 2 (a = -1) + (b = -1) in turn. The pair sets S(a, b).
  // E ends at its zero plus half the last pair's span, where h1 and h2 cancel.
  phase_t [NWAY-1:0]              phase_q;
  task_t [NWAY-1:0]               task_q;
  logic [NWAY-1:0][1:0]           pair_q;
  logic [NWAY-1:0]                lower_q;
  logic [NWAY-1:0][6:0]           level_q;
  logic [NWAY-1:0][3:0]           step_q;
  logic [NWAY-1:0]                up_q;
  logic [NWAY-1:0]                moved_q;
  logic [NWAY-1:0][4:0]           fine_q;
  logic [NWAY-1:0][11:0]          sum_q;
  logic [NWAY-1:0][FINE_BITS-1:0] upper_q;
  logic                           serve_q;
  logic [1:0]                     way_q;
  logic                           answer;
  logic                           fail_q;
  logic [3:0]                     cause_q;
  logic [4:0]                     index_q;

  logic [NUI+1:0]                 decided;
  logic [NWAY-1:0]                found;
  logic [NWAY-1:0]                up_found;
  logic [NWAY-1:0]                wants;
  logic                           serve;
  logic [1:0]                     way;

  logic                           tracking;
  logic                           seeking;
  logic                           stepping;
  logic                           resolving;
  logic                           storing;
  logic                           finishing;
  logic                           sweeping;

  logic [1:0]                     pair;
  logic                           lower;
  logic [6:0]                     zero_e;
  logic [6:0]                     zero_s;
  logic [6:0]                     upper_level;
  logic [8:0]                     mirror;
  logic [6:0]                     start_level;
  logic [3:0]                     step;
  logic [3:0]                     step_now;
  logic [7:0]                     level_next;
  logic                           past_reach;
  logic                           fine;
  logic                           last_fine;
  logic [11:0]                    sum_next;
  logic [FINE_BITS-1:0]           mean;
  logic [FINE_BITS-1:0]           lower_mean;
  logic [11:0]                    sum_served;
  logic [FINE_BITS:0]             span;

  logic signed [13:0]             trim_8;
  logic [13:0]                    trim_magnitude;
  logic [8:0]                     trim;
  logic signed [9:0]              code_level;
  logic                           code_past;
  logic                           no_signal;
  logic [6:0]                     final_e;

  // first firing of each way with its tracked pattern (d0, a, b), 1 for -1
  always_comb begin
    decided = {data, data_last};
    for (int w = 0; w < NWAY; w++) begin
      found[w]    = 1'b0;
      up_found[w] = 1'b0;
      for (int j = NFIRE - 1; j >= 0; j--) begin
        if ({~decided[w + NWAY*j + 2], ~decided[w + NWAY*j + 1], ~decided[w + NWAY*j]}
            == {lower_q[w], pair_q[w]}) begin
          found[w]    = 1'b1;
          up_found[w] = err[w + NWAY*j];
        end
      end
    end
  end

  // One way a word is chosen, in turn after the last one chosen, among those
  // with work that settle by the next word, and served in that word: a step only
  // if the word holds its pattern, and nothing if a write has since started a
  // load of its way.
  always_comb begin
    logic [1:0] candidate;
    for (int w = 0; w < NWAY; w++) begin
      case (phase_q[w])
        TRACK:   wants[w] = run && soon[w];
        FINAL:   wants[w] = soon[w];
        DONE:    wants[w] = run && background && soon[w];
        default: wants[w] = 1'b0;
      endcase
    end
    if (fail_q || clear || start)
      wants = '0;
    serve = |wants;
    way   = '0;
    for (int o = NWAY; o >= 1; o--) begin
      candidate = way_q + 2'(o);
      if (wants[candidate]) way = candidate;
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      serve_q <= 1'b0;
      way_q   <= '0;
    end else begin
      serve_q <= serve;
      way_q   <= way;
    end
  end

  // the served way, settled now
  assign tracking  = serve_q && phase_q[way_q] == TRACK && !fail_q && settled[way_q] && run;
  assign seeking   = tracking && task_q[way_q] == SEEK;
  assign stepping  = tracking && task_q[way_q] == STEP && found[way_q];
  assign answer    = up_found[way_q];
  assign resolving = tracking && task_q[way_q] == RESOLVE;
  assign storing   = tracking && task_q[way_q] == STORE;
  assign finishing = serve_q && phase_q[way_q] == FINAL && !fail_q && settled[way_q];
  assign sweeping  = serve_q && phase_q[way_q] == DONE && !fail_q && settled[way_q] && run && background;

  assign pair   = pair_q[way_q];
  assign lower  = lower_q[way_q];
  assign zero_e = zero[LEVEL_BITS * (NCMP * way_q + NSPEC) +: LEVEL_BITS];
  assign zero_s = zero[LEVEL_BITS * (NCMP * way_q + pair) +: LEVEL_BITS];

  // The first upper level starts where E stands, each later one at the upper
  // level before it, and a lower level at its upper one mirrored about E's zero.
  assign upper_level = 7'((upper_q[way_q] + FINE_BITS'(1 << (FRACTION - 1))) >> FRACTION);
  assign mirror      = {1'b0, zero_e, 1'b0} - {2'd0, upper_level};
  assign start_level = !lower ? (pair == 2'd0 ? level_q[way_q] : upper_level)
                     : mirror[8] ? 7'd0 : mirror[7] ? 7'(TOP) : mirror[6:0];

  // sign-sign step
  assign step       = step_q[way_q];
  assign step_now   = (moved_q[way_q] && (answer != up_q[way_q]) && (step != 4'd1)) ? (step >> 1) : step;
  assign level_next = answer ? {1'b0, level_q[way_q]} + {4'd0, step_now}
                               : {1'b0, level_q[way_q]} - {4'd0, step_now};
  assign past_reach = level_next[7];
  assign fine       = (step == 4'd1);
  assign last_fine  = fine && (fine_q[way_q] == 5'(FINE_UPDATES - 1));
  assign sum_next   = sum_q[way_q] + {5'd0, level_next[6:0]};

  // the mean of 32 steps in quarters, rounded; a lower level's waits in sum_q
  assign mean       = FINE_BITS'((sum_next + 12'd4) >> 3);
  assign sum_served = sum_q[way_q];
  assign lower_mean = sum_served[FINE_BITS-1:0];

  // T = (L(+1, a, b) + L(-1, a, b)) / 2 - zE in eighths, rounded to the nearest
  // level, a half away from zero, and S = zS + T
  always_comb begin
    trim_8         = $signed({5'd0, upper_q[way_q]}) + $signed({5'd0, lower_mean}) - $signed({4'd0, zero_e, 3'd0});
    trim_magnitude = trim_8[13] ? 14'(-trim_8) : 14'(trim_8);
    trim           = 9'((trim_magnitude + 14'd4) >> (FRACTION + 1));
    code_level     = trim_8[13] ? $signed({3'd0, zero_s}) - $signed({1'b0, trim})
                                : $signed({3'd0, zero_s}) + $signed({1'b0, trim});
    code_past      = (code_level < 0) || (code_level > TOP);
    no_signal      = (upper_q[way_q] < lower_mean) || (upper_q[way_q] - lower_mean < {min_eye, 2'd0});
    span           = {1'b0, upper_q[way_q]} - {1'b0, lower_mean};
    final_e        = zero_e + 7'((span + 10'd4) >> (FRACTION + 1));
  end

  always_ff @(posedge clk) begin
    if (!rst_n || clear || start) begin
      // E stands at its zero, where calibration left it
      for (int w = 0; w < NWAY; w++) begin
        phase_q[w] <= IDLE;
        if (rst_n && start)
          phase_q[w] <= TRACK;
        task_q[w]  <= SEEK;
        level_q[w] <= zero[LEVEL_BITS * (NCMP * w + NSPEC) +: LEVEL_BITS];
      end
      pair_q        <= '0;
      lower_q       <= '0;
      step_q        <= '0;
      up_q          <= '0;
      moved_q       <= '0;
      fine_q        <= '0;
      sum_q         <= '0;
      upper_q       <= '0;
      fail_q        <= 1'b0;
      cause_q       <= '0;
      index_q       <= '0;
    end else begin
      for (int w = 0; w < NWAY; w++) begin
        if (way_q == 2'(w)) begin
          if (seeking) begin
            task_q[w]  <= STEP;
            level_q[w] <= start_level;
            step_q[w]  <= 4'(START_STEP);
            moved_q[w] <= 1'b0;
            fine_q[w]  <= '0;
            sum_q[w]   <= '0;
          end else if (stepping && past_reach) begin
            fail_q  <= 1'b1;
            cause_q <= LEVEL_PAST_REACH;
            index_q <= 5'(w);
          end else if (stepping && last_fine) begin
            // E stays where it is; the upper level is kept, the lower one resolved
            if (!lower) begin
              task_q[w]  <= SEEK;
              lower_q[w] <= 1'b1;
              upper_q[w] <= mean;
            end else begin
              task_q[w] <= RESOLVE;
              sum_q[w]  <= 12'(mean);
            end
          end else if (stepping) begin
            level_q[w] <= level_next[6:0];
            step_q[w]  <= step_now;
            up_q[w]    <= answer;
            moved_q[w] <= 1'b1;
            if (fine) begin
              sum_q[w]  <= sum_next;
              fine_q[w] <= fine_q[w] + 5'd1;
            end
          end else if (resolving && no_signal) begin
            fail_q  <= 1'b1;
            cause_q <= NO_SIGNAL;
            index_q <= 5'(w);
          end else if (resolving && code_past) begin
            fail_q  <= 1'b1;
            cause_q <= CODE_PAST_REACH;
            index_q <= 5'(NCMP * w) + {3'd0, pair};
          end else if (resolving) begin
            // the S code waits in sum_q, E's final level in level_q after the last pair
            task_q[w] <= STORE;
            sum_q[w]  <= {5'd0, code_level[6:0]};
            if (pair == 2'(NSPEC - 1))
              level_q[w] <= final_e;
          end else if (storing) begin
            task_q[w]  <= SEEK;
            lower_q[w] <= 1'b0;
            pair_q[w]  <= pair + 2'd1;
            if (pair == 2'(NSPEC - 1))
              phase_q[w] <= FINAL;
          end else if (finishing) begin
            phase_q[w] <= DONE;
          end else if (sweeping) begin
            // a background sweep, from where E stands
            phase_q[w] <= TRACK;
            task_q[w]  <= SEEK;
            pair_q[w]  <= '0;
            lower_q[w] <= 1'b0;
          end
        end
      end
    end
  end

  // The code that the served way writes: E at a pattern's start or at its new
  // level after a step, an S code when its pair is resolved, and E's final level.
  always_comb begin
    write       = 1'b0;
    write_index = 5'(NCMP) * {3'd0, way_q} + 5'(NSPEC);
    write_level = level_next[6:0];
    if (seeking) begin
      write       = 1'b1;
      write_level = start_level;
    end else if (stepping) begin
      write = !past_reach && !last_fine;
    end else if (storing) begin
      write       = 1'b1;
      write_index = 5'(NCMP) * {3'd0, way_q} + {3'd0, pair};
      write_level = sum_served[6:0];
    end else if (finishing) begin
      write       = 1'b1;
      write_level = level_q[way_q];
    end
  end

  always_comb begin
    done = !fail_q;
    for (int w = 0; w < NWAY; w++)
      done = done && (phase_q[w] == DONE);
  end

  assign fail  = fail_q;
  assign cause = cause_q;
  assign index = index_q;

endmodule
