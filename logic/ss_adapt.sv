module ss_adapt #(
  parameter int WAY = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        run,
  input  logic        background,
  input  logic        finish,
  input  logic [7:0]  wait_cycles,
  input  logic [6:0]  min_eye,
  input  logic [31:0] data,
  input  logic [31:0] err,
  input  logic [1:0]  data_last,
  input  logic [27:0] zero_s,
  input  logic [6:0]  zero_e,
  output logic [27:0] code_s,
  output logic [6:0]  code_e,
  output logic        levels_done,
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause,
  output logic [4:0]  index
);

  localparam int NWAY         = 4;
  localparam int NCMP         = 5;
  localparam int NSPEC        = 4;
  localparam int NPATTERN     = 8;
  localparam int NFIRE        = 8;
  localparam int NUI          = 32;
  localparam int CODE_BITS    = 7;
  localparam int START_STEP   = 8;
  localparam int FINE_UPDATES = 16;
  localparam int FINE_BITS    = $clog2(FINE_UPDATES);
  localparam int REACH        = 63;

  localparam logic [3:0] LEVEL_PAST_REACH = 4'd4;
  localparam logic [3:0] CODE_PAST_REACH  = 4'd5;
  localparam logic [3:0] NO_SIGNAL        = 4'd6;

  typedef enum logic [1:0] {
    IDLE,
    TRACK,
    LEVELS_DONE,
    DONE
  } phase_t;

  phase_t                          phase_q;
  logic                            background_q;
  logic [2:0]                      pattern_q;
  logic [NPATTERN-1:0][7:0]        level_q;
  logic [NPATTERN-1:0][3:0]        remainder_q;
  logic [3:0]                      step_q;
  logic                            up_q;
  logic                            moved_q;
  logic [3:0]                      fine_q;
  logic [11:0]                     sum_q;
  logic [8:0]                      age_q;
  logic [NSPEC-1:0][CODE_BITS-1:0] code_s_q;
  logic [7:0]                      final_e_q;
  logic                            final_q;
  logic                            fail_q;
  logic [3:0]                      cause_q;
  logic [4:0]                      index_q;

  logic [NUI+1:0]                  decided;
  logic                            found;
  logic                            up;
  logic                            ready;
  logic                            update;
  logic [7:0]                      level_now;
  logic [3:0]                      step_now;
  logic [7:0]                      level_next;
  logic                            past_reach;
  logic                            fine;
  logic                            last_fine;
  logic [11:0]                     sum_next;
  logic [11:0]                     rounded_sum;
  logic [7:0]                      mean;
  logic [3:0]                      remainder;
  logic                            level_write;
  logic [7:0]                      level_value;
  logic [3:0]                      remainder_value;
  logic                            finishing;
  logic                            sweeping;

  logic [NSPEC-1:0][CODE_BITS-1:0] code_s_next;
  logic [NSPEC-1:0]                code_past;
  logic [1:0]                      code_past_first;
  logic [7:0]                      final_e_next;
  logic                            no_signal;

  function automatic logic [7:0] to_value(input logic [CODE_BITS-1:0] code);
    return code[6] ? -{2'b00, code[5:0]} : {2'b00, code[5:0]};
  endfunction

  function automatic logic [CODE_BITS-1:0] to_code(input logic [9:0] value);
    logic [9:0] magnitude;
    magnitude = value[9] ? -value : value;
    return {value[9], magnitude[5:0]};
  endfunction

  // first firing with the tracked pattern
  always_comb begin
    decided = {data, data_last};
    found   = 1'b0;
    up      = 1'b0;
    for (int j = NFIRE - 1; j >= 0; j--) begin
      if ({~decided[WAY + NWAY*j + 2], ~decided[WAY + NWAY*j + 1], ~decided[WAY + NWAY*j]}
          == pattern_q) begin
        found = 1'b1;
        up    = err[WAY + NWAY*j];
      end
    end
  end

  // sign-sign step
  assign level_now  = level_q[pattern_q];
  assign step_now   = (moved_q && (up != up_q) && (step_q != 4'd1)) ? (step_q >> 1) : step_q;
  assign level_next = up ? level_now + {4'd0, step_now} : level_now - {4'd0, step_now};
  assign past_reach = ($signed(level_next) > REACH) || ($signed(level_next) < -REACH);
  assign fine       = (step_q == 4'd1);
  assign last_fine  = fine && (fine_q == 4'(FINE_UPDATES - 1));
  assign sum_next   = sum_q + 12'($signed(level_next));

  // rounded mean and its remainder in sixteenths, -8..7
  assign rounded_sum = sum_next + 12'(FINE_UPDATES / 2);
  assign mean        = 8'($signed(rounded_sum) >>> FINE_BITS);
  assign remainder   = {~rounded_sum[3], rounded_sum[2:0]};

  assign ready           = (age_q > {1'b0, wait_cycles});
  assign update          = (phase_q == TRACK) && run && ready && found;
  assign level_write     = update && !past_reach;
  assign level_value     = last_fine ? mean : level_next;
  assign remainder_value = last_fine ? remainder : '0;
  assign finishing       = (phase_q == LEVELS_DONE) && (finish || (background_q && run));
  assign sweeping        = (phase_q == DONE) && background && run && !fail_q;

  // Codes from the eight levels, each the unrounded mean in sixteenths, so that
  // T and E's code take one rounding each.
  always_comb begin
    logic signed [13:0] zero_e_fine;
    logic signed [13:0] high_fine;
    logic signed [13:0] low_fine;
    logic signed [13:0] sum_high_fine;
    logic signed [9:0]  trim;
    logic signed [9:0]  code_value;
    logic signed [9:0]  sum_high;
    logic signed [9:0]  sum_low;
    zero_e_fine   = $signed(to_value(zero_e)) <<< FINE_BITS;
    sum_high_fine = '0;
    sum_high      = '0;
    sum_low       = '0;
    for (int k = 0; k < NSPEC; k++) begin
      high_fine      = ($signed(level_q[k]) <<< FINE_BITS) + $signed(remainder_q[k]);
      low_fine       = ($signed(level_q[NSPEC + k]) <<< FINE_BITS) + $signed(remainder_q[NSPEC + k]);
      trim           = 10'((high_fine + low_fine - 2 * zero_e_fine + FINE_UPDATES) >>> (FINE_BITS + 1));
      code_value     = $signed(to_value(zero_s[CODE_BITS*k +: CODE_BITS])) + trim;
      code_past[k]   = (code_value > REACH) || (code_value < -REACH);
      code_s_next[k] = to_code(code_value);
      sum_high_fine  = sum_high_fine + high_fine;
      sum_high       = sum_high + $signed(level_q[k]);
      sum_low        = sum_low + $signed(level_q[NSPEC + k]);
    end
    final_e_next = 8'((sum_high_fine + 2 * FINE_UPDATES) >>> (FINE_BITS + 2));
    no_signal    = (sum_high - sum_low < NSPEC * int'(min_eye));
    code_past_first = '0;
    for (int k = NSPEC - 1; k >= 0; k--)
      if (code_past[k]) code_past_first = 2'(k);
  end

  // levels
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level_q     <= '0;
      remainder_q <= '0;
    end else begin
      for (int p = 0; p < NPATTERN; p++) begin
        if (clear) begin
          level_q[p]     <= '0;
          remainder_q[p] <= '0;
        end else if (start) begin
          level_q[p]     <= to_value(zero_e);
          remainder_q[p] <= '0;
        end else if (level_write && pattern_q == 3'(p)) begin
          level_q[p]     <= level_value;
          remainder_q[p] <= remainder_value;
        end
      end
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q      <= IDLE;
      background_q <= 1'b0;
      pattern_q    <= '0;
      step_q       <= '0;
      up_q         <= 1'b0;
      moved_q      <= 1'b0;
      fine_q       <= '0;
      sum_q        <= '0;
      age_q        <= '0;
      code_s_q     <= '0;
      final_e_q    <= '0;
      final_q      <= 1'b0;
      fail_q       <= 1'b0;
      cause_q      <= '0;
      index_q      <= '0;
    end else if (clear || start) begin
      if (start) phase_q <= TRACK;
      else       phase_q <= IDLE;
      background_q <= 1'b0;
      pattern_q    <= '0;
      step_q       <= 4'(START_STEP);
      up_q         <= 1'b0;
      moved_q      <= 1'b0;
      fine_q       <= '0;
      sum_q        <= '0;
      age_q        <= '0;
      code_s_q     <= start ? zero_s : '0;
      final_e_q    <= '0;
      final_q      <= 1'b0;
      fail_q       <= 1'b0;
      cause_q      <= '0;
      index_q      <= '0;
    end else begin
      if (age_q != 9'h1FF)
        age_q <= age_q + 9'd1;

      if (update) begin
        age_q <= '0;
        if (past_reach) begin
          fail_q  <= 1'b1;
          cause_q <= LEVEL_PAST_REACH;
          index_q <= 5'(WAY);
          phase_q <= DONE;
        end else if (last_fine) begin
          // rounded mean, then the next pattern
          step_q  <= background_q ? 4'd1 : 4'(START_STEP);
          moved_q <= 1'b0;
          fine_q  <= '0;
          sum_q   <= '0;
          if (pattern_q == 3'(NPATTERN - 1))
            phase_q <= LEVELS_DONE;
          else
            pattern_q <= pattern_q + 3'd1;
        end else begin
          step_q  <= step_now;
          up_q    <= up;
          moved_q <= 1'b1;
          if (fine) begin
            sum_q  <= sum_next;
            fine_q <= fine_q + 4'd1;
          end
        end
      end

      if (finishing) begin
        age_q   <= '0;
        phase_q <= DONE;
        if (no_signal) begin
          fail_q  <= 1'b1;
          cause_q <= NO_SIGNAL;
          index_q <= 5'(WAY);
        end else if (|code_past) begin
          fail_q  <= 1'b1;
          cause_q <= CODE_PAST_REACH;
          index_q <= 5'(NCMP * WAY) + {3'd0, code_past_first};
        end else begin
          code_s_q  <= code_s_next;
          final_e_q <= final_e_next;
          final_q   <= 1'b1;
        end
      end

      // Background sweeps start from the levels found so far, with a step of one.
      if (sweeping) begin
        phase_q      <= TRACK;
        background_q <= 1'b1;
        pattern_q    <= '0;
        step_q       <= 4'd1;
        moved_q      <= 1'b0;
        fine_q       <= '0;
        sum_q        <= '0;
        age_q        <= '0;
        final_q      <= 1'b0;
      end
    end
  end

  assign code_s      = code_s_q;
  assign code_e      = to_code(10'($signed(final_q ? final_e_q : level_now)));
  assign levels_done = (phase_q == LEVELS_DONE);
  assign done        = (phase_q == DONE) && !fail_q;
  assign fail        = fail_q;
  assign cause       = cause_q;
  assign index       = index_q;

endmodule
