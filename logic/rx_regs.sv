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
  output logic         restart,
  output logic         bg_adapt,
  output logic         code_override,
  output logic         auto_start,
  output logic [7:0]   wait_cycles,
  output logic [15:0]  timeout_cal,
  output logic [15:0]  timeout_adapt,
  output logic [15:0]  timeout_check,
  output logic [15:0]  check_words,
  output logic [6:0]   min_eye,
  output logic         clear_errors,
  output logic         clear_words,
  output logic [139:0] override_code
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

  localparam logic [7:0]  WAIT_RESET          = 8'd3;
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
  logic [7:0]                      wait_q;
  logic [15:0]                     timeout_cal_q;
  logic [15:0]                     timeout_adapt_q;
  logic [15:0]                     timeout_check_q;
  logic [15:0]                     check_words_q;
  logic [6:0]                      min_eye_q;
  logic [NCOMP-1:0][CODE_BITS-1:0] override_q;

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

  assign access = psel && penable;
  assign write  = access && pwrite;

  // address decode and read values
  always_comb begin
    code_offset = paddr - CODE_BASE;
    zero_offset = paddr - ZERO_BASE;
    code_index  = code_offset[6:2];
    zero_index  = zero_offset[6:2];
    code_hit    = (paddr >= CODE_BASE) && (code_offset < 8'(4 * NCOMP)) && (paddr[1:0] == 2'b00);
    zero_hit    = (paddr >= ZERO_BASE) && (zero_offset < 8'(4 * NCOMP)) && (paddr[1:0] == 2'b00);

    mapped = 1'b1;
    value  = '0;
    case (paddr)
      CTRL:          value = {28'd0, auto_start_q, code_override_q, bg_adapt_q, 1'b0};
      STATUS:        value = {25'd0, cal_en, prbs_lock, fail, trained, state};
      CAUSE:         value = {19'd0, index, 4'd0, cause};
      WAIT:          value = {24'd0, wait_q};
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
          value = {25'd0, zero[CODE_BITS*zero_index +: CODE_BITS]};
        else
          mapped = 1'b0;
      end
    endcase
  end

  assign prdata  = (access && !pwrite) ? value : '0;
  assign pready  = 1'b1;
  assign pslverr = access && !mapped;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bg_adapt_q      <= 1'b1;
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
      override_q      <= '0;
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
          WAIT:          wait_q          <= pwdata[7:0];
          TIMEOUT_CAL:   timeout_cal_q   <= pwdata[15:0];
          TIMEOUT_ADAPT: timeout_adapt_q <= pwdata[15:0];
          TIMEOUT_CHECK: timeout_check_q <= pwdata[15:0];
          CHECK_WORDS:   check_words_q   <= pwdata[15:0];
          MIN_EYE:       min_eye_q       <= pwdata[6:0];
          default:
            if (code_hit)
              override_q[code_index] <= pwdata[CODE_BITS-1:0];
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
  assign override_code = override_q;

endmodule
