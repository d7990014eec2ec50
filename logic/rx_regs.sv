module rx_regs (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  input  logic [2:0]   state,
  input  logic         trained,
  input  logic         fail,
  input  logic         prbs_lock,
  input  logic         cal_en,
  input  logic [3:0]   cause,
  input  logic [4:0]   index,
  input  logic [31:0]  prbs_errors,
  input  logic [31:0]  prbs_words,
  input  logic [31:0]  train_cycles,
  input  logic [139:0] dac_code,
  input  logic [139:0] zero,
  input  logic [19:0]  zero_valid,
  input  logic [3:0]   codes_idle,
  output logic         restart,
  output logic         bg_adapt,
  output logic         code_override,
  output logic         auto_start,
  output logic [3:0]   wait_cycles,
  output logic [15:0]  timeout_cal,
  output logic [15:0]  timeout_adapt,
  output logic [15:0]  timeout_check,
  output logic [15:0]  check_words,
  output logic [6:0]   min_eye,
  output logic         clear_errors,
  output logic         clear_words,
  output logic         code_write,
  output logic [4:0]   code_write_index,
  output logic [6:0]   code_write_level
);

  localparam int NCOMP     = 20;
  localparam int CODE_BITS = 7;

  localparam logic [7:0] CTRL          = 8'h00;
  localparam logic [7:0] STATUS        = 8'h04;
  localparam logic [7:0] CAUSE         = 8'h08;
  localparam logic [7:0] WAIT          = 8'h0C;
  localparam logic [7:0] TIMEOUT_CAL   = 8'h10;
  localparam logic [7:0] TIMEOUT_ADAPT = 8'h14;
  localparam logic [7:0] TIMEOUT_CHECK = 8'h18;
  localparam logic [7:0] CHECK_WORDS   = 8'h1C;
  localparam logic [7:0] MIN_EYE       = 8'h20;
  localparam logic [7:0] PRBS_ERRORS   = 8'h24;
  localparam logic [7:0] PRBS_WORDS    = 8'h28;
  localparam logic [7:0] TRAIN_CYCLES  = 8'h2C;
  localparam logic [7:0] CODE_BASE     = 8'h40;
  localparam logic [7:0] ZERO_BASE     = 8'h90;

  localparam logic [3:0]  WAIT_RESET          = 4'd0;
  localparam logic [15:0] TIMEOUT_CAL_RESET   = 16'd4096;
  localparam logic [15:0] TIMEOUT_ADAPT_RESET = 16'd65535;
  localparam logic [15:0] TIMEOUT_CHECK_RESET = 16'd4096;
  localparam logic [15:0] CHECK_WORDS_RESET   = 16'd64;
  localparam logic [6:0]  MIN_EYE_RESET       = 7'd8;

  logic                            bg_adapt_q;
  logic                            code_override_q;
  logic                            auto_start_q;
  logic                            restart_q;
  logic                            clear_errors_q;
  logic                            clear_words_q;
  logic [3:0]                      wait_q;
  logic [15:0]                     timeout_cal_q;
  logic [15:0]                     timeout_adapt_q;
  logic [15:0]                     timeout_check_q;
  logic [15:0]                     check_words_q;
  logic [6:0]                      min_eye_q;

  logic                            access;
  logic                            write;
  logic                            mapped;
  logic [31:0]                     value;
  logic                            code_hit;
  logic                            zero_hit;
  logic [7:0]                      code_offset;
  logic [7:0]                      zero_offset;
  logic [4:0]                      code_index;
  logic [4:0]                      zero_index;
  logic [1:0]                      code_way;
  logic                            code_wait;
  logic [CODE_BITS-1:0]            zero_field;

  assign access = psel && penable;
  assign write  = access && pwrite && pready;

  // address decode and read values
  always_comb begin
    code_offset = paddr - CODE_BASE;
    zero_offset = paddr - ZERO_BASE;
    code_index  = code_offset[6:2];
    zero_index  = zero_offset[6:2];
    code_hit    = (paddr >= CODE_BASE) && (code_offset < 8'(4 * NCOMP)) && (paddr[1:0] == 2'b00);
    zero_hit    = (paddr >= ZERO_BASE) && (zero_offset < 8'(4 * NCOMP)) && (paddr[1:0] == 2'b00);
    code_way    = (code_index >= 5'd15) ? 2'd3 : (code_index >= 5'd10) ? 2'd2 : (code_index >= 5'd5) ? 2'd1 : 2'd0;

    // zero codes are held as levels, read as the DAC's fields
    // read as +0 until calibration has passed the comparator
    zero_field  = zero[CODE_BITS*zero_index +: CODE_BITS];
    zero_field  = zero_field[6] ? {1'b0, zero_field[5:0]} : {1'b1, ~zero_field[5:0]};
    if (!zero_valid[zero_index])
      zero_field = '0;

    mapped = 1'b1;
    value  = '0;
    case (paddr)
      CTRL:          value = {28'd0, auto_start_q, code_override_q, bg_adapt_q, 1'b0};
      STATUS:        value = {25'd0, cal_en, prbs_lock, fail, trained, state};
      CAUSE:         value = {19'd0, index, 4'd0, cause};
      WAIT:          value = {28'd0, wait_q};
      TIMEOUT_CAL:   value = {16'd0, timeout_cal_q};
      TIMEOUT_ADAPT: value = {16'd0, timeout_adapt_q};
      TIMEOUT_CHECK: value = {16'd0, timeout_check_q};
      CHECK_WORDS:   value = {16'd0, check_words_q};
      MIN_EYE:       value = {25'd0, min_eye_q};
      PRBS_ERRORS:   value = prbs_errors;
      PRBS_WORDS:    value = prbs_words;
      TRAIN_CYCLES:  value = train_cycles;
      default: begin
        if (code_hit)
          value = {25'd0, dac_code[CODE_BITS*code_index +: CODE_BITS]};
        else if (zero_hit)
          value = {25'd0, zero_field};
        else
          mapped = 1'b0;
      end
    endcase
  end

  // An override of a code waits, with pready low, until its way has finished
  // its last load; a code is written only with code_override set.
  assign code_wait = access && pwrite && code_hit && code_override_q && !codes_idle[code_way];
  assign prdata    = (access && !pwrite) ? value : '0;
  assign pready    = !code_wait;
  assign pslverr   = access && pready && (!mapped || (pwrite && code_hit && !code_override_q));

  assign code_write       = write && code_hit && code_override_q;
  assign code_write_index = code_index;
  assign code_write_level = pwdata[6] ? {1'b0, ~pwdata[5:0]} : {1'b1, pwdata[5:0]};

  // writes
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      bg_adapt_q      <= 1'b0;
      code_override_q <= 1'b0;
      auto_start_q    <= 1'b1;
      restart_q       <= 1'b0;
      clear_errors_q  <= 1'b0;
      clear_words_q   <= 1'b0;
      wait_q          <= WAIT_RESET;
      timeout_cal_q   <= TIMEOUT_CAL_RESET;
      timeout_adapt_q <= TIMEOUT_ADAPT_RESET;
      timeout_check_q <= TIMEOUT_CHECK_RESET;
      check_words_q   <= CHECK_WORDS_RESET;
      min_eye_q       <= MIN_EYE_RESET;
    end else begin
      restart_q      <= write && (paddr == CTRL) && pwdata[0];
      clear_errors_q <= write && (paddr == PRBS_ERRORS);
      clear_words_q  <= write && (paddr == PRBS_WORDS);

      if (write) begin
        case (paddr)
          CTRL: begin
            bg_adapt_q      <= pwdata[1];
            code_override_q <= pwdata[2];
            auto_start_q    <= pwdata[3];
          end
          WAIT:          wait_q          <= pwdata[3:0];
          TIMEOUT_CAL:   timeout_cal_q   <= pwdata[15:0];
          TIMEOUT_ADAPT: timeout_adapt_q <= pwdata[15:0];
          TIMEOUT_CHECK: timeout_check_q <= pwdata[15:0];
          CHECK_WORDS:   check_words_q   <= pwdata[15:0];
          MIN_EYE:       min_eye_q       <= pwdata[6:0];
          default: ;
        endcase
      end
    end
  end

  assign restart       = restart_q;
  assign bg_adapt      = bg_adapt_q;
  assign code_override = code_override_q;
  assign auto_start    = auto_start_q;
  assign wait_cycles   = wait_q;
  assign timeout_cal   = timeout_cal_q;
  assign timeout_adapt = timeout_adapt_q;
  assign timeout_check = timeout_check_q;
  assign check_words   = check_words_q;
  assign min_eye       = min_eye_q;
  assign clear_errors  = clear_errors_q;
  assign clear_words   = clear_words_q;

endmodule
