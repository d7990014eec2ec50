module train_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        auto_start,
  input  logic        bg_adapt,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_adapt,
  input  logic [15:0] timeout_check,
  input  logic [15:0] check_words,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [3:0]  cal_cause,
  input  logic [4:0]  cal_index,
  input  logic        adapt_done,
  input  logic        adapt_fail,
  input  logic [3:0]  adapt_cause,
  input  logic [4:0]  adapt_index,
  input  logic        codes_settled,
  input  logic        prbs_lock,
  input  logic        prbs_checked,
  input  logic        prbs_word_error,
  output logic [2:0]  state,
  output logic        cal_en,
  output logic        trained,
  output logic        fail,
  output logic [3:0]  cause,
  output logic [4:0]  index,
  output logic [31:0] train_cycles,
  output logic        engine_clear,
  output logic        cal_start,
  output logic        adapt_start,
  output logic        adapt_run,
  output logic        adapt_background,
  output logic        adapt_owns_codes,
  output logic        prbs_resync
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] CAL     = 3'd1;
  localparam logic [2:0] ADAPT   = 3'd2;
  localparam logic [2:0] CHECK   = 3'd3;
  localparam logic [2:0] TRAINED = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  localparam logic [3:0] NONE          = 4'd0;
  localparam logic [3:0] NO_LOCK       = 4'd7;
  localparam logic [3:0] CHECK_ERRORS  = 4'd8;
  localparam logic [3:0] TIMEOUT_CAL   = 4'd9;
  localparam logic [3:0] TIMEOUT_ADAPT = 4'd10;

  localparam int          CYCLE_BITS = 20;       // 2 ms of words
  localparam logic [CYCLE_BITS-1:0] CYCLES_MAX = '1;

  logic [2:0]  state_q;
  logic [2:0]  state_d;
  logic [15:0] timer_q;
  logic [15:0] good_q;
  logic [3:0]  cause_q;
  logic [3:0]  cause_d;
  logic [4:0]  index_q;
  logic [4:0]  index_d;
  logic [CYCLE_BITS-1:0] cycles_q;
  logic        cal_en_q;
  logic        cal_start_q;
  logic        adapt_start_q;
  logic        owner_q;

  logic [15:0] timeout;
  logic        expired;
  logic        settling;

  always_comb begin
    case (state_q)
      CAL:     timeout = timeout_cal;
      ADAPT:   timeout = timeout_adapt;
      default: timeout = timeout_check;
    endcase
  end

  assign expired = ({1'b0, timer_q} + 17'd1) >= {1'b0, timeout};

  // The checker is held unlocked until the words carry decisions made after
  // the loads of the codes that ended ADAPT.
  assign settling = !codes_settled;

  // next state
  always_comb begin
    state_d = state_q;
    cause_d = cause_q;
    index_d = index_q;

    case (state_q)
      RESET: if (auto_start) state_d = CAL;

      CAL: begin
        if (cal_done && cal_fail) begin
          state_d = FAIL;
          cause_d = cal_cause;
          index_d = cal_index;
        end else if (cal_done) begin
          state_d = ADAPT;
        end else if (expired) begin
          state_d = FAIL;
          cause_d = TIMEOUT_CAL;
          index_d = '0;
        end
      end

      ADAPT: begin
        if (adapt_fail) begin
          state_d = FAIL;
          cause_d = adapt_cause;
          index_d = adapt_index;
        end else if (adapt_done) begin
          state_d = CHECK;
        end else if (expired) begin
          state_d = FAIL;
          cause_d = TIMEOUT_ADAPT;
          index_d = '0;
        end
      end

      CHECK: begin
        if (!settling && prbs_checked && prbs_word_error) begin
          state_d = FAIL;
          cause_d = CHECK_ERRORS;
          index_d = '0;
        end else if (!settling && prbs_lock && good_q >= check_words) begin
          state_d = TRAINED;
        end else if (expired) begin
          state_d = FAIL;
          cause_d = NO_LOCK;
          index_d = '0;
        end
      end

      TRAINED: if (adapt_fail) begin
        state_d = FAIL;
        cause_d = adapt_cause;
        index_d = adapt_index;
      end

      default: ;
    endcase

    if (restart) begin
      state_d = RESET;
      cause_d = NONE;
      index_d = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= RESET;
      timer_q       <= '0;
      good_q        <= '0;
      cause_q       <= NONE;
      index_q       <= '0;
      cycles_q      <= '0;
      cal_en_q      <= 1'b0;
      cal_start_q   <= 1'b0;
      adapt_start_q <= 1'b0;
      owner_q       <= 1'b0;
    end else begin
      state_q       <= state_d;
      cause_q       <= cause_d;
      index_q       <= index_d;
      cal_en_q      <= (state_d == CAL);
      cal_start_q   <= (state_d == CAL) && (state_q != CAL);
      adapt_start_q <= (state_d == ADAPT) && (state_q != ADAPT);

      if (state_d != state_q)
        timer_q <= '0;
      else if (timer_q != 16'hFFFF)
        timer_q <= timer_q + 16'd1;

      if (state_q != CHECK || settling)
        good_q <= '0;
      else if (prbs_checked && !prbs_word_error && good_q != 16'hFFFF)
        good_q <= good_q + 16'd1;

      if (state_d == RESET)
        owner_q <= 1'b0;
      else if (adapt_start_q)
        owner_q <= 1'b1;

      if (restart)
        cycles_q <= '0;
      else if (state_q != TRAINED && state_q != FAIL && cycles_q != CYCLES_MAX)
        cycles_q <= cycles_q + 1'b1;
    end
  end

  assign state            = state_q;
  assign cal_en           = cal_en_q;
  assign trained          = (state_q == TRAINED);
  assign fail             = (state_q == FAIL);
  assign cause            = cause_q;
  assign index            = index_q;
  assign train_cycles     = {{(32 - CYCLE_BITS){1'b0}}, cycles_q};
  assign engine_clear     = (state_q == RESET);
  assign cal_start        = cal_start_q;
  assign adapt_start      = adapt_start_q;
  assign adapt_run        = (state_q == ADAPT) || (state_q == TRAINED && bg_adapt);
  assign adapt_background = (state_q == TRAINED) && bg_adapt;
  assign adapt_owns_codes = owner_q;
  assign prbs_resync      = (state_q == CHECK) && settling;

endmodule
