module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic        resync,
  input  logic        clear_errors,
  input  logic        clear_words,
  output logic        lock,
  output logic        checked,
  output logic        word_error,
  output logic [31:0] errors,
  output logic [31:0] words
);

  localparam int          NUI         = 32;
  localparam int          ORDER       = 7;
  localparam int          LOCK_WORDS  = 2;
  localparam int          LOSS_ERRORS = 8;
  localparam int         ERROR_BITS  = 16;
  localparam int         WORD_BITS   = 24;       // 33 ms of words
  localparam int          GENERATED   = NUI + 2 * ORDER;

  logic [ORDER-1:0]     history_q;
  logic [ORDER-1:0]     state_q;
  logic                 lock_q;
  logic [1:0]           clean_q;
  logic                 checked_q;
  logic                 word_error_q;
  logic [ERROR_BITS-1:0] errors_q;
  logic [WORD_BITS-1:0]  words_q;

  logic [NUI+ORDER-1:0] received;
  logic [GENERATED-1:0] generated;
  logic [NUI-1:0]       miss;
  logic [NUI-1:0]       self_miss;
  logic [NUI-1:0]       expected;
  logic [5:0]           miss_count;
  logic                 self_clean;
  logic [ERROR_BITS:0]   errors_sum;

  // self-synchronising check
  assign received  = {data, history_q};
  assign self_miss = received[NUI+ORDER-1:ORDER] ^ received[NUI-1:0] ^ received[NUI:1];

  // generator, six bits a step
  always_comb begin
    generated = {{GENERATED-ORDER{1'b0}}, state_q};
    for (int n = 0; n < NUI; n += ORDER - 1)
      generated[n + ORDER +: ORDER - 1] = generated[n +: ORDER - 1] ^ generated[n + 1 +: ORDER - 1];
  end

  assign expected = generated[NUI+ORDER-1:ORDER];
  assign miss     = data ^ expected;

  // the misses counted as a tree of sums, five adders deep
  always_comb begin
    logic [2:0] count4  [8];
    logic [3:0] count8  [4];
    logic [4:0] count16 [2];
    for (int i = 0; i < 8; i++)
      count4[i] = 3'(miss[4*i]) + 3'(miss[4*i + 1]) + 3'(miss[4*i + 2]) + 3'(miss[4*i + 3]);
    for (int i = 0; i < 4; i++)
      count8[i] = 4'(count4[2*i]) + 4'(count4[2*i + 1]);
    for (int i = 0; i < 2; i++)
      count16[i] = 5'(count8[2*i]) + 5'(count8[2*i + 1]);
    miss_count = 6'(count16[0]) + 6'(count16[1]);
  end

  // An all-zero stream satisfies the recurrence, so a seed of seven zeros is
  // refused. A dead input would otherwise lock and count no errors.
  assign self_clean = (self_miss == '0) && (data[NUI-1:NUI-ORDER] != '0);

  assign errors_sum = {1'b0, errors_q} + (ERROR_BITS + 1)'(miss_count);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      history_q    <= '0;
      state_q      <= '0;
      lock_q       <= 1'b0;
      clean_q      <= '0;
      checked_q    <= 1'b0;
      word_error_q <= 1'b0;
      errors_q     <= '0;
      words_q      <= '0;
    end else begin
      history_q    <= data[NUI-1:NUI-ORDER];
      checked_q    <= 1'b0;
      word_error_q <= 1'b0;

      if (resync) begin
        lock_q  <= 1'b0;
        clean_q <= '0;
      end else if (!lock_q) begin
        // search for lock
        if (!self_clean) begin
          clean_q <= '0;
        end else if (clean_q == 2'(LOCK_WORDS - 1)) begin
          lock_q  <= 1'b1;
          clean_q <= '0;
          state_q <= data[NUI-1:NUI-ORDER];
        end else begin
          clean_q <= clean_q + 2'd1;
        end
      end else begin
        // locked check
        state_q      <= expected[NUI-1:NUI-ORDER];
        checked_q    <= 1'b1;
        word_error_q <= (miss_count != '0);
        if (miss_count >= 6'(LOSS_ERRORS))
          lock_q <= 1'b0;
        errors_q <= errors_sum[ERROR_BITS] ? '1 : errors_sum[ERROR_BITS-1:0];
        words_q  <= (words_q == '1) ? '1 : words_q + 1'b1;
      end

      if (clear_errors) errors_q <= '0;
      if (clear_words)  words_q  <= '0;
    end
  end

  assign lock       = lock_q;
  assign checked    = checked_q;
  assign word_error = word_error_q;
  assign errors     = {{(32 - ERROR_BITS){1'b0}}, errors_q};
  assign words      = {{(32 - WORD_BITS){1'b0}}, words_q};

endmodule
