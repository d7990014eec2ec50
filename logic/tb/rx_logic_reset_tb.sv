`timescale 1ps/1ps

module rx_logic_reset_tb;

  localparam time HALF_2G      = 250;
  localparam time HALF_500     = 1000;
  localparam time LINE_DELAY   = 20;
  localparam time RESET_START  = 100;
  localparam time RESET_END    = 5123;
  localparam time CLK500_START = 9000;
  localparam int  NWAY         = 4;
  localparam int  NCMP         = 5;
  localparam int  NCOMP        = NWAY * NCMP;
  localparam int  NOUT         = 140 + 1 + 32 + 32 + 1 + 1 + 1 + 1;
  localparam int  MIN_CYCLES   = 2000;
  localparam int  TRAIN_LIMIT  = 8000;

  localparam real LSB_MV       = 3.35;
  localparam real H0_MV        = 75.0;
  localparam real H1_MV        = -15.0;
  localparam real H2_MV        = 5.0;
  localparam real OFFSET_MV    = 20.0;

  localparam logic [7:0] CTRL          = 8'h00;
  localparam logic [7:0] STATUS        = 8'h04;
  localparam logic [7:0] CAUSE         = 8'h08;
  localparam logic [7:0] PRBS_ERRORS   = 8'h24;
  localparam logic [7:0] PRBS_WORDS    = 8'h28;
  localparam logic [7:0] TRAIN_CYCLES  = 8'h2C;
  localparam logic [7:0] CODE_BASE     = 8'h40;
  localparam logic [7:0] ZERO_BASE     = 8'h90;
  localparam logic [7:0] UNMAPPED      = 8'h30;

  typedef enum {RANDOM, SILENT, BANK} lines_t;

  logic         clk2g   = 1'b0;
  logic         clk500  = 1'b0;
  logic         rst_n   = 1'b1;
  logic [39:0]  din     = '0;
  logic         psel    = 1'b0;
  logic         penable = 1'b0;
  logic         pwrite  = 1'b0;
  logic [7:0]   paddr   = '0;
  logic [31:0]  pwdata  = '0;
  logic [139:0] dac_code;
  logic         cal_en;
  logic [31:0]  data;
  logic [31:0]  prdata;
  logic         pready;
  logic         pslverr;
  logic         trained;
  logic         fail;

  rx_logic dut (
    .clk2g    (clk2g),
    .clk500   (clk500),
    .rst_n    (rst_n),
    .din      (din),
    .dac_code (dac_code),
    .cal_en   (cal_en),
    .data     (data),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .trained  (trained),
    .fail     (fail)
  );

  lines_t      lines = RANDOM;
  bit          checking = 1'b0;
  int unsigned rng = 32'h1234_5678;
  logic [6:0]  tx_state = 7'h5A;
  logic [1:0]  tx_last = 2'b00;
  real         offset_mv [NCOMP];
  real         threshold_mv [NCOMP];
  longint      unknown_outputs = 0;
  int          cycles = 0;
  int          edges = 0;

  // clk500 rising edges on clk2g falling edges
  always #(HALF_2G) clk2g = ~clk2g;

  initial begin
    #(CLK500_START);
    forever begin
      clk500 = 1'b1;
      #(HALF_500);
      clk500 = 1'b0;
      #(HALF_500);
    end
  end

  initial begin
    #(RESET_START) rst_n = 1'b0;
    #(RESET_END - RESET_START) rst_n = 1'b1;
    checking = 1'b1;
  end

  function automatic int unsigned next_random();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction

  function automatic real uniform();
    return real'(next_random()) / 4294967296.0;
  endfunction

  function automatic real code_value(input int i);
    logic [6:0] code;
    code = dac_code[7*i +: 7];
    return code[6] ? -real'(code[5:0]) : real'(code[5:0]);
  endfunction

  always @(dac_code)
    for (int i = 0; i < NCOMP; i++)
      threshold_mv[i] = offset_mv[i] + LSB_MV * code_value(i);

  // four UIs of the bank, one per way, onto the a or b lines
  task automatic fire(input int line);
    logic        bit_now;
    real         level;
    logic [31:0] random_bits;
    logic [39:0] lines_next;
    lines_next  = din;
    random_bits = next_random();
    for (int w = 0; w < NWAY; w++) begin
      bit_now  = tx_state[6] ^ tx_state[5];
      tx_state = {tx_state[5:0], bit_now};
      level    = (bit_now ? H0_MV : -H0_MV) + (tx_last[0] ? H1_MV : -H1_MV)
               + (tx_last[1] ? H2_MV : -H2_MV);
      tx_last  = {tx_last[0], bit_now};
      if (cal_en === 1'b1)
        level = 0.0;
      for (int k = 0; k < NCMP; k++) begin
        if (lines == BANK)
          lines_next[2*(NCMP*w + k) + line] = (level > threshold_mv[NCMP*w + k]);
        else
          lines_next[2*(NCMP*w + k) + line] = (lines == RANDOM) && random_bits[NCMP*w + k];
      end
    end
    din = lines_next;
  endtask

  // a lines change half a period before the rising edge, b lines before the falling
  always @(negedge clk2g) begin
    #(LINE_DELAY);
    fire(0);
  end

  always @(posedge clk2g) begin
    #(LINE_DELAY);
    fire(1);
  end

  // unknown outputs on every edge of both clocks
  function automatic int unknown_bits();
    logic [NOUT-1:0] outputs;
    int count;
    outputs = {dac_code, cal_en, data, prdata, pready, pslverr, trained, fail};
    count = 0;
    if ($isunknown(outputs))
      count = $countbits(outputs, 1'bx, 1'bz);
    return count;
  endfunction

  always @(posedge clk2g or negedge clk2g or posedge clk500 or negedge clk500) begin
    #1;
    if (checking) begin
      unknown_outputs += unknown_bits();
      edges++;
    end
  end

  always @(posedge clk500)
    if (checking) cycles++;

  // apb
  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(posedge clk500);
    #(HALF_2G);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = value;
    @(posedge clk500);
    #(HALF_2G);
    penable = 1'b1;
    @(posedge clk500);
    #(HALF_2G);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value,
                          output logic error);
    @(posedge clk500);
    #(HALF_2G);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge clk500);
    #(HALF_2G);
    penable = 1'b1;
    #(HALF_500);
    value = prdata;
    error = pslverr;
    @(posedge clk500);
    #(HALF_2G);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic show(input string label, input logic [7:0] address);
    logic [31:0] value;
    logic        error;
    apb_read(address, value, error);
    $display("%s = 0x%08h", label, value);
    if (error) $display("%s_pslverr = 1", label);
  endtask

  // worst threshold error in LSB
  function automatic real threshold_error(input bit error_comparator);
    real worst;
    real target;
    real error;
    worst = 0.0;
    for (int w = 0; w < NWAY; w++) begin
      for (int k = 0; k < NCMP; k++) begin
        if ((k == NCMP - 1) != error_comparator)
          continue;
        if (error_comparator)
          target = H0_MV;
        else
          target = H1_MV * ((k & 2) != 0 ? -1.0 : 1.0) + H2_MV * ((k & 1) != 0 ? -1.0 : 1.0);
        error = (threshold_mv[NCMP*w + k] - target) / LSB_MV;
        if (error < 0.0)
          error = -error;
        if (error > worst)
          worst = error;
      end
    end
    return worst;
  endfunction

  initial begin : run
    logic [31:0] value;
    logic        error;
    int          waited;

    for (int i = 0; i < NCOMP; i++)
      offset_mv[i] = OFFSET_MV * (2.0 * uniform() - 1.0);

    // power up, random lines, apb idle
    wait (checking);
    repeat (600) @(posedge clk500);
    show("random_status", STATUS);
    show("random_cause", CAUSE);
    show("random_code3", CODE_BASE + 8'd12);
    show("random_zero7", ZERO_BASE + 8'd28);
    apb_read(UNMAPPED, value, error);
    $display("unmapped_pslverr = %0d", error);

    // all-zero decisions, search out of reach
    lines = SILENT;
    apb_write(CTRL, 32'h9);
    repeat (300) @(posedge clk500);
    show("silent_status", STATUS);
    show("silent_cause", CAUSE);

    // the behavioural bank through the whole sequence
    lines = BANK;
    apb_write(CTRL, 32'h9);
    repeat (2) @(posedge clk500);
    waited = 0;
    while (trained !== 1'b1 && fail !== 1'b1 && waited < TRAIN_LIMIT) begin
      @(posedge clk500);
      waited++;
    end
    show("bank_status", STATUS);
    show("bank_cause", CAUSE);
    show("bank_train_cycles", TRAIN_CYCLES);
    $display("bank_trained = %0d", trained === 1'b1);
    $display("speculative_error_lsb = %0.2f", threshold_error(1'b0));
    $display("error_comparator_error_lsb = %0.2f", threshold_error(1'b1));

    // background adaptation, then the override
    apb_write(PRBS_ERRORS, 32'h0);
    apb_write(PRBS_WORDS, 32'h0);
    apb_write(CTRL, 32'hA);
    repeat (1500) @(posedge clk500);
    show("background_status", STATUS);
    show("background_prbs_errors", PRBS_ERRORS);
    show("background_prbs_words", PRBS_WORDS);
    $display("background_speculative_error_lsb = %0.2f", threshold_error(1'b0));

    apb_write(CODE_BASE, 32'h45);
    apb_write(CTRL, 32'hC);
    repeat (50) @(posedge clk500);
    show("override_code0", CODE_BASE);
    apb_write(CTRL, 32'h8);
    repeat (50) @(posedge clk500);

    if (cycles < MIN_CYCLES)
      repeat (MIN_CYCLES - cycles) @(posedge clk500);

    $display("reset_test_edges = %0d", edges);
    $display("reset_test_cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
