module rx_logic (
  input  logic         clk2g,
  input  logic         clk500,
  input  logic         rst_n,
  input  logic [39:0]  din,
  output logic [139:0] dac_code,
  output logic [3:0]   code_load,
  output logic         cal_en,
  output logic [31:0]  data,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  output logic         trained,
  output logic         fail
);

  logic [1:0]   sync500_q;
  logic         rst500_n;

  logic [159:0] word;
  logic [31:0]  decisions;
  logic [31:0]  err;
  logic [1:0]   data_last_q;

  logic         prbs_lock;
  logic         prbs_checked;
  logic         prbs_word_error;
  logic [31:0]  prbs_errors;
  logic [31:0]  prbs_words;

  logic [139:0] zero;
  logic [19:0]  zero_valid;
  logic [3:0]   codes_idle;
  logic [3:0]   codes_settled;
  logic [3:0]   engine_settled;
  logic [3:0]   codes_soon;
  logic [3:0]   engine_soon;
  logic         code_write;
  logic [4:0]   code_write_index;
  logic [6:0]   code_write_level;

  logic         cal_write;
  logic [4:0]   cal_write_index;
  logic [6:0]   cal_write_level;
  logic         cal_done;
  logic         cal_fail;
  logic [3:0]   cal_cause;
  logic [4:0]   cal_index;

  logic         adapt_write;
  logic [4:0]   adapt_write_index;
  logic [6:0]   adapt_write_level;
  logic         adapt_done;
  logic         adapt_fail;
  logic [3:0]   adapt_cause;
  logic [4:0]   adapt_index;

  logic [2:0]   state;
  logic [3:0]   cause;
  logic [4:0]   index;
  logic [31:0]  train_cycles;
  logic         engine_clear;
  logic         cal_start;
  logic         adapt_start;
  logic         adapt_run;
  logic         adapt_background;
  logic         adapt_owns_codes;
  logic         prbs_resync;

  logic         restart;
  logic         bg_adapt;
  logic         code_override;
  logic         auto_start;
  logic [3:0]   wait_cycles;
  logic [15:0]  timeout_cal;
  logic [15:0]  timeout_adapt;
  logic [15:0]  timeout_check;
  logic [15:0]  check_words;
  logic [6:0]   min_eye;
  logic         clear_errors;
  logic         clear_words;
  logic         override_write;
  logic [4:0]   override_index;
  logic [6:0]   override_level;

  // reset release; the clk2g registers hold no state that needs one
  always_ff @(posedge clk500 or negedge rst_n) begin
    if (!rst_n) sync500_q <= 2'b00;
    else        sync500_q <= {sync500_q[0], 1'b1};
  end

  assign rst500_n = sync500_q[1];

  // data path
  rx_deser deser (
    .clk2g    (clk2g),
    .clk500   (clk500),
    .din      (din),
    .word     (word)
  );

  dfe_select select (
    .clk   (clk500),
    .rst_n (rst500_n),
    .s_in  (word),
    .data  (decisions),
    .err   (err)
  );

  always_ff @(posedge clk500 or negedge rst500_n) begin
    if (!rst500_n) data_last_q <= 2'b00;
    else           data_last_q <= decisions[31:30];
  end

  assign data = decisions;

  prbs7 prbs (
    .clk          (clk500),
    .rst_n        (rst500_n),
    .data         (decisions),
    .resync       (prbs_resync),
    .clear_errors (clear_errors),
    .clear_words  (clear_words),
    .lock         (prbs_lock),
    .checked      (prbs_checked),
    .word_error   (prbs_word_error),
    .errors       (prbs_errors),
    .words        (prbs_words)
  );

  // training
  offset_cal cal (
    .clk         (clk500),
    .rst_n       (rst500_n),
    .clear       (engine_clear),
    .start       (cal_start),
    .word        (word),
    .settled     (engine_settled),
    .write       (cal_write),
    .write_index (cal_write_index),
    .write_level (cal_write_level),
    .zero        (zero),
    .zero_valid  (zero_valid),
    .done        (cal_done),
    .fail        (cal_fail),
    .cause       (cal_cause),
    .index       (cal_index)
  );

  ss_adapt adapt (
    .clk         (clk500),
    .rst_n       (rst500_n),
    .clear       (engine_clear),
    .start       (adapt_start),
    .run         (adapt_run),
    .background  (adapt_background),
    .min_eye     (min_eye),
    .data        (decisions),
    .err         (err),
    .data_last   (data_last_q),
    .zero        (zero),
    .settled     (engine_settled),
    .soon        (engine_soon),
    .write       (adapt_write),
    .write_index (adapt_write_index),
    .write_level (adapt_write_level),
    .done        (adapt_done),
    .fail        (adapt_fail),
    .cause       (adapt_cause),
    .index       (adapt_index)
  );

  train_seq sequencer (
    .clk               (clk500),
    .rst_n             (rst500_n),
    .restart           (restart),
    .auto_start        (auto_start),
    .bg_adapt          (bg_adapt),
    .timeout_cal       (timeout_cal),
    .timeout_adapt     (timeout_adapt),
    .timeout_check     (timeout_check),
    .check_words       (check_words),
    .cal_done          (cal_done),
    .cal_fail          (cal_fail),
    .cal_cause         (cal_cause),
    .cal_index         (cal_index),
    .adapt_done        (adapt_done),
    .adapt_fail        (adapt_fail),
    .adapt_cause       (adapt_cause),
    .adapt_index       (adapt_index),
    .codes_settled     (&codes_settled),
    .prbs_lock         (prbs_lock),
    .prbs_checked      (prbs_checked),
    .prbs_word_error   (prbs_word_error),
    .state             (state),
    .cal_en            (cal_en),
    .trained           (trained),
    .fail              (fail),
    .cause             (cause),
    .index             (index),
    .train_cycles      (train_cycles),
    .engine_clear      (engine_clear),
    .cal_start         (cal_start),
    .adapt_start       (adapt_start),
    .adapt_run         (adapt_run),
    .adapt_background  (adapt_background),
    .adapt_owns_codes  (adapt_owns_codes),
    .prbs_resync       (prbs_resync)
  );

  // One code written a word, by its owner: the register port while the codes are
  // overridden, which holds the engines, else the engine that trains.
  always_comb begin
    if (code_override) begin
      code_write       = override_write;
      code_write_index = override_index;
      code_write_level = override_level;
    end else if (adapt_owns_codes) begin
      code_write       = adapt_write;
      code_write_index = adapt_write_index;
      code_write_level = adapt_write_level;
    end else begin
      code_write       = cal_write;
      code_write_index = cal_write_index;
      code_write_level = cal_write_level;
    end
  end

  assign engine_settled = code_override ? '0 : codes_settled;
  assign engine_soon    = code_override ? '0 : codes_soon;

  ref_codes codes (
    .clk         (clk500),
    .rst_n       (rst500_n),
    .clear       (restart),
    .write       (code_write),
    .write_index (code_write_index),
    .write_level (code_write_level),
    .wait_words  (wait_cycles),
    .idle        (codes_idle),
    .settled     (codes_settled),
    .soon        (codes_soon),
    .dac_code    (dac_code),
    .code_load   (code_load)
  );

  // registers
  rx_regs regs (
    .clk           (clk500),
    .rst_n         (rst500_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .state         (state),
    .trained       (trained),
    .fail          (fail),
    .prbs_lock     (prbs_lock),
    .cal_en        (cal_en),
    .cause         (cause),
    .index         (index),
    .prbs_errors   (prbs_errors),
    .prbs_words    (prbs_words),
    .train_cycles  (train_cycles),
    .dac_code      (dac_code),
    .zero          (zero),
    .zero_valid    (zero_valid),
    .codes_idle    (codes_idle),
    .restart       (restart),
    .bg_adapt      (bg_adapt),
    .code_override (code_override),
    .auto_start    (auto_start),
    .wait_cycles   (wait_cycles),
    .timeout_cal   (timeout_cal),
    .timeout_adapt (timeout_adapt),
    .timeout_check (timeout_check),
    .check_words   (check_words),
    .min_eye       (min_eye),
    .clear_errors  (clear_errors),
    .clear_words      (clear_words),
    .code_write       (override_write),
    .code_write_index (override_index),
    .code_write_level (override_level)
  );

endmodule
