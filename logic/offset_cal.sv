module offset_cal (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clear,
  input  logic         start,
  input  logic [159:0] word,
  input  logic [3:0]   settled,
  output logic         write,
  output logic [4:0]   write_index,
  output logic [6:0]   write_level,
  output logic [139:0] zero,
  output logic [19:0]  zero_valid,
  output logic         done,
  output logic         fail,
  output logic [3:0]   cause,
  output logic [4:0]   index
);

  localparam int NWAY       = 4;
  localparam int NCMP       = 5;
  localparam int NCOMP      = NWAY * NCMP;
  localparam int NFIRE      = 8;
  localparam int LEVEL_BITS = 7;
  localparam int STEPS      = 7;
  localparam int MAJORITY   = 5;
  localparam int DISSENT    = 1;
  localparam int QUIET_STEP = 4;
  localparam int PAIR_WORDS = 4;
  localparam int HALF_TALLY = PAIR_WORDS * NFIRE / 2;
  localparam int SHIFTS     = 2;
  localparam int TOP        = 127;
  localparam int MIDDLE_X2  = 127;      // twice the level midway between -0 and +0
  localparam int WAY_SPREAD = 8;
  localparam int BANK_SPREAD = 6;

  localparam logic [3:0] ZERO_OUT_OF_REACH   = 4'd1;
  localparam logic [3:0] INPUT_NOT_QUIET     = 4'd2;
  localparam logic [3:0] INPUT_NOT_QUIET_WAY = 4'd3;
  localparam logic [4:0] BANK_INDEX          = 5'd31;

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    COUNT_LOW,
    COUNT_HIGH,
    QUIET_HIGH,
    QUIET_LOW,
    BANK,
    DONE
  } phase_t;

  phase_t                            phase_q;
  logic [4:0]                        turn_q;
  logic [4:0]                        comparator;
  logic [1:0]                        way_q;
  logic [2:0]                        step_q;
  logic [6:0]                        trial_q;
  logic [6:0]                        low_q;
  logic [5:0]                        tally_low_q;
  logic [5:0]                        tally_high_q;
  logic                              have_other_q;
  logic [1:0]                        shifts_q;
  logic [6:0]                        nearest_q;
  logic [1:0]                        taken_q;
  logic [NFIRE-1:0]                  fired_q;
  logic                              switched_q;
  logic [NCOMP-1:0][LEVEL_BITS-1:0]  zero_q;
  logic [NWAY-1:0][9:0]              way_sum_q;
  logic [NCOMP-1:0]                  valid_q;
  logic                              fail_q;
  logic [3:0]                        cause_q;
  logic [4:0]                        index_q;

  logic                              ready;
  logic [3:0]                        ones;
  logic                              vote;
  logic [6:0]                        decided;
  logic [7:0]                        upper;
  logic                              last_step;
  logic                              last_word;
  logic                              last_comparator;
  logic [5:0]                        tally;
  logic                              pair_counted;
  logic [5:0]                        tally_low;
  logic [5:0]                        tally_high;
  logic                              shift_up;
  logic                              shift_down;
  logic [6:0]                        nearest;
  logic                              nearest_out;
  logic                              loud;
  logic                              move;
  logic [6:0]                        move_level;
  logic [11:0]                       bank_sum;
  logic                              way_off;
  logic                              bank_off;

  // the present comparator's eight firings, a word after the word register
  always_ff @(posedge clk) begin
    for (int j = 0; j < NFIRE; j++)
      fired_q[j] <= word[NCOMP * j + comparator];
  end

  always_comb begin
    ones = '0;
    for (int j = 0; j < NFIRE; j++)
      ones = ones + {3'd0, fired_q[j]};
  end

  // A firing says 1 when the input lies above the threshold at the trial level.
  // The search keeps a level whose threshold lies under the input, and ends on
  // the lowest level above it (upper). fired_q follows the comparator a word late.
  assign ready           = settled[way_q] && !switched_q;

  // The comparators are taken a way at a time in turn, w0k0, w1k0, w2k0, w3k0,
  // w0k1 and on, so that each one's search overlaps the load of the last one's zero.
  assign comparator      = 5'(NCMP) * {3'd0, turn_q[1:0]} + {2'd0, turn_q[4:2]};
  assign vote            = (ones >= 4'(MAJORITY));
  assign decided         = vote ? trial_q : (trial_q & ~(7'd64 >> step_q));
  assign upper           = {1'b0, decided} + 8'd1;
  assign last_step       = (step_q == 3'(STEPS - 1));
  assign last_word       = (taken_q == 2'(PAIR_WORDS - 1));
  assign last_comparator = (turn_q == 5'(NCOMP - 1));

  // Four words of ones at each level of the pair about the crossing. Noise can
  // leave the search's last step a level off, so a pair whose upper level still
  // reads mostly 1, or whose lower level mostly 0, moves a level that way, at
  // most twice. The ones at the two levels then fall short of half their
  // decisions when the crossing lies nearer the lower one.
  assign tally        = ((phase_q == COUNT_LOW) ? tally_low_q : tally_high_q) + {2'd0, ones};
  assign pair_counted = last_word && have_other_q;
  assign tally_low    = (phase_q == COUNT_LOW) ? tally : tally_low_q;
  assign tally_high   = (phase_q == COUNT_HIGH) ? tally : tally_high_q;
  assign shift_up     = (tally_high > 6'(HALF_TALLY)) && (tally_low >= 6'(HALF_TALLY))
                     && shifts_q != 2'(SHIFTS) && low_q < 7'(TOP - 1);
  assign shift_down   = (tally_low < 6'(HALF_TALLY)) && (tally_high <= 6'(HALF_TALLY))
                     && shifts_q != 2'(SHIFTS) && low_q != 7'd0;
  assign nearest      = low_q + {6'd0, ({1'b0, tally_low} + {1'b0, tally_high} >= 7'(2 * HALF_TALLY))};
  assign nearest_out  = (nearest < 7'(QUIET_STEP)) || (nearest > 7'(TOP - QUIET_STEP));
  assign loud         = (phase_q == QUIET_HIGH) ? (ones > 4'(DISSENT)) : (ones < 4'(NFIRE - DISSENT));

  // bank check, a way a word: each way's mean zero within 8 levels of the bank's,
  // the bank's within 6 of the middle
  always_comb begin
    logic signed [13:0] gap;
    bank_sum = '0;
    for (int w = 0; w < NWAY; w++)
      bank_sum = bank_sum + {2'd0, way_sum_q[w]};
    gap      = $signed({2'd0, way_sum_q[way_q], 2'd0}) - $signed({2'd0, bank_sum});
    way_off  = (gap > NCOMP * WAY_SPREAD) || (gap < -(NCOMP * WAY_SPREAD));
    gap      = $signed({1'b0, bank_sum, 1'b0}) - NCOMP * MIDDLE_X2;
    bank_off = (gap > 2 * NCOMP * BANK_SPREAD) || (gap < -(2 * NCOMP * BANK_SPREAD));
  end

  // Each move writes the present comparator's code: its next trial, or its zero
  // when the comparator is done. The first trial of each comparator, +0, is the
  // code that RESET loaded, so the search takes its first vote without a move.
  always_comb begin
    move       = 1'b0;
    move_level = trial_q;
    if (!(clear || start) && ready) begin
      case (phase_q)
        SEARCH: begin
          if (!last_step) begin
            move       = 1'b1;
            move_level = decided | (7'd32 >> step_q);
          end
        end
        COUNT_LOW, COUNT_HIGH: begin
          if (last_word && !pair_counted) begin
            move       = 1'b1;
            move_level = (phase_q == COUNT_LOW) ? low_q + 7'd1 : low_q;
          end else if (pair_counted && shift_up) begin
            move       = 1'b1;
            move_level = low_q + 7'd2;
          end else if (pair_counted && shift_down) begin
            move       = 1'b1;
            move_level = low_q - 7'd1;
          end else if (pair_counted && !nearest_out) begin
            move       = 1'b1;
            move_level = nearest + 7'(QUIET_STEP);
          end
        end
        QUIET_HIGH: begin
          move       = !loud;
          move_level = nearest_q - 7'(QUIET_STEP);
        end
        QUIET_LOW: begin
          move       = !loud;
          move_level = nearest_q;
        end
        default: ;
      endcase
    end
  end

  // sequence
  always_ff @(posedge clk) begin
    if (!rst_n || clear || start) begin
      phase_q      <= IDLE;
      if (rst_n && start)
        phase_q    <= SEARCH;
      turn_q       <= '0;
      way_q        <= '0;
      step_q       <= '0;
      trial_q      <= 7'd64;
      low_q        <= 7'd64;
      tally_low_q  <= '0;
      tally_high_q <= '0;
      have_other_q <= 1'b0;
      shifts_q     <= '0;
      nearest_q    <= 7'd64;
      taken_q      <= '0;
      way_sum_q    <= '0;
      valid_q      <= '0;
      fail_q       <= 1'b0;
      cause_q      <= '0;
      index_q      <= '0;
    end else begin
      if (move)
        trial_q <= move_level;

      case (phase_q)
        SEARCH: if (ready) begin
          if (!last_step) begin
            step_q <= step_q + 3'd1;
          end else if (upper < 8'd2 || upper > 8'(TOP)) begin
            fail_q  <= 1'b1;
            cause_q <= ZERO_OUT_OF_REACH;
            index_q <= comparator;
            phase_q <= DONE;
          end else begin
            // the pair's counts start where the search stands
            low_q        <= upper[6:0] - 7'd1;
            tally_low_q  <= '0;
            tally_high_q <= '0;
            have_other_q <= 1'b0;
            shifts_q     <= '0;
            taken_q      <= '0;
            phase_q      <= COUNT_HIGH;
            if (vote)
              phase_q    <= COUNT_LOW;
          end
        end

        COUNT_LOW, COUNT_HIGH: if (ready) begin
          taken_q <= taken_q + 2'd1;
          if (phase_q == COUNT_LOW)
            tally_low_q <= tally;
          else
            tally_high_q <= tally;

          if (last_word && !pair_counted) begin
            have_other_q <= 1'b1;
            phase_q      <= COUNT_LOW;
            if (phase_q == COUNT_LOW)
              phase_q    <= COUNT_HIGH;
          end else if (pair_counted && shift_up) begin
            low_q        <= low_q + 7'd1;
            tally_low_q  <= tally_high;
            tally_high_q <= '0;
            have_other_q <= 1'b1;
            shifts_q     <= shifts_q + 2'd1;
            phase_q      <= COUNT_HIGH;
          end else if (pair_counted && shift_down) begin
            low_q        <= low_q - 7'd1;
            tally_low_q  <= '0;
            tally_high_q <= tally_low;
            have_other_q <= 1'b1;
            shifts_q     <= shifts_q + 2'd1;
            phase_q      <= COUNT_LOW;
          end else if (pair_counted) begin
            nearest_q <= nearest;
            if (nearest_out) begin
              fail_q  <= 1'b1;
              cause_q <= ZERO_OUT_OF_REACH;
              index_q <= comparator;
              phase_q <= DONE;
            end else begin
              phase_q <= QUIET_HIGH;
            end
          end
        end

        QUIET_HIGH, QUIET_LOW: if (ready) begin
          if (loud) begin
            fail_q  <= 1'b1;
            cause_q <= INPUT_NOT_QUIET;
            index_q <= comparator;
            phase_q <= DONE;
          end else if (phase_q == QUIET_HIGH) begin
            phase_q <= QUIET_LOW;
          end else begin
            // the comparator back at its zero, then the next one from +0
            for (int w = 0; w < NWAY; w++)
              if (way_q == 2'(w))
                way_sum_q[w] <= way_sum_q[w] + {3'd0, nearest_q};
            for (int i = 0; i < NCOMP; i++)
              if (comparator == 5'(i))
                valid_q[i] <= 1'b1;
            trial_q              <= 7'd64;
            step_q               <= '0;
            if (last_comparator) begin
              way_q   <= '0;
              phase_q <= BANK;
            end else begin
              turn_q <= turn_q + 5'd1;
              way_q  <= way_q + 2'd1;
              phase_q      <= SEARCH;
            end
          end
        end

        BANK: begin
          if (way_off) begin
            fail_q  <= 1'b1;
            cause_q <= INPUT_NOT_QUIET_WAY;
            index_q <= {3'd0, way_q};
            phase_q <= DONE;
          end else if (way_q != 2'(NWAY - 1)) begin
            way_q <= way_q + 2'd1;
          end else begin
            if (bank_off) begin
              fail_q  <= 1'b1;
              cause_q <= INPUT_NOT_QUIET_WAY;
              index_q <= BANK_INDEX;
            end
            phase_q <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

  // Zero codes have no reset: each is written when its comparator passes, and
  // is valid from then on.
  always_ff @(posedge clk) begin
    for (int i = 0; i < NCOMP; i++)
      if (phase_q == QUIET_LOW && ready && !loud && comparator == 5'(i))
        zero_q[i] <= nearest_q;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) switched_q <= 1'b1;
    else        switched_q <= clear || start || (phase_q == QUIET_LOW && ready);
  end

  assign write       = move;
  assign write_index = comparator;
  assign write_level = move_level;

  always_comb begin
    for (int i = 0; i < NCOMP; i++)
      zero[LEVEL_BITS*i +: LEVEL_BITS] = zero_q[i];
  end

  assign zero_valid = valid_q;
  assign done       = (phase_q == DONE);
  assign fail  = fail_q;
  assign cause = cause_q;
  assign index = index_q;

endmodule
