`timescale 1ps/1ps

module rx_logic_reset_tb;

  localparam time HALF_2G      = 250;
  localparam time HALF_500     = 1000;
  localparam time WAY_PERIOD   = 250;
  localparam time LINE_DELAY   = 20;
  localparam time RESET_START  = 100;
  localparam time RESET_END    = 5123;
  localparam time CLK500_START = 9000;
  localparam int  NWAY         = 4;
  localparam int  NCMP         = 5;
  localparam int  NCOMP        = NWAY * NCMP;
  localparam int  NOUT         = 140 + 4 + 1 + 32 + 32 + 1 + 1 + 1 + 1;
  localparam int  MIN_CYCLES   = 2000;
  localparam int  TRAIN_LIMIT  = 8000;
  localparam int  PREADY_LIMIT = 64;
  localparam int  RESET_WORDS  = 6;

  localparam real LSB_MV       = 3.35;
  localparam real H0_MV        = 75.0;
  localparam real H1_MV        = -15.0;
  localparam real H2_MV        = 5.0;
  localparam real OFFSET_MV    = 20.0;
  localparam real LIMIT_LSB    = 2.5;

  localparam logic [7:0] CTRL          = 8'h00;
  localparam logic [7:0] STATUS        = 8'h04;
  localparam logic [7:0] CAUSE         = 8'h08;
  localparam logic [7:0] PRBS_ERRORS   = 8'h24;
  localparam logic [7:0] PRBS_WORDS    = 8'h28;
  localparam logic [7:0] TRAIN_CYCLES  = 8'h2C;
  localparam logic [7:0] CODE_BASE     = 8'h40;
  localparam logic [7:0] ZERO_BASE     = 8'h90;
  localparam logic [7:0] UNMAPPED      = 8'h30;

  localparam logic [2:0] TRAINED = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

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
  logic [3:0]   code_load;
  logic         cal_en;
  logic [31:0]  data;
  logic [31:0]  prdata;
  logic         pready;
  logic         pslverr;
  logic         trained;
  logic         fail;

  rx_logic dut (
    .clk2g     (clk2g),
    .clk500    (clk500),
    .rst_n     (rst_n),
    .din       (din),
    .dac_code  (dac_code),
    .code_load (code_load),
    .cal_en    (cal_en),
    .data      (data),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .trained   (trained),
    .fail      (fail)
  );

  lines_t       lines = RANDOM;
  bit           checking = 1'b0;
  bit           released = 1'b0;
  int unsigned  rng = 32'h1234_5678;
  int unsigned  load_rng = 32'h0BAD_5EED;
  logic [6:0]   tx_state = 7'h5A;
  logic [1:0]   tx_last = 2'b00;
  real          offset_mv [NCOMP];
  real          threshold_mv [NCOMP];
  logic [139:0] latched;
  logic [3:0]   loading = '0;
  int           loads [NWAY] = '{0, 0, 0, 0};
  bit           reset_loaded [NWAY] = '{0, 0, 0, 0};
  int           early_changes = 0;
  int           held_checks = 0;
  int           held_wrong = 0;
  longint       unknown_outputs = 0;
  int           cycles = 0;
  int           edges = 0;
  int           passes = 0;
  int           misses = 0;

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

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  function automatic int unsigned next_random();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction

  function automatic int unsigned next_load_random();
    load_rng = load_rng ^ (load_rng << 13);
    load_rng = load_rng ^ (load_rng >> 17);
    load_rng = load_rng ^ (load_rng << 5);
    return load_rng;
  endfunction

  function automatic real uniform();
    return real'(next_random()) / 4294967296.0;
  endfunction

  // a field's level on the 128-level line, -63 at 0, -0 at 63, +0 at 64
  function automatic int level_of(input logic [6:0] field);
    return field[6] ? 63 - int'(field[5:0]) : 64 + int'(field[5:0]);
  endfunction

  // Each way's DACs retime its code_load on their own clock: their latches open
  // and shut a seeded one to three way periods after its edges, and hold their
  // codes, random at power up, through reset.
  for (genvar w = 0; w < NWAY; w++) begin : dac_load
    always @(code_load[w]) begin : retime
      time latency;
      latency = WAY_PERIOD * (1 + next_load_random() % 3);
      loading[w] <= #(latency) (code_load[w] === 1'b1);
    end

    always @(posedge loading[w])
      if (released) loads[w]++;

    always @(negedge loading[w])
      if (released) reset_loaded[w] = 1'b1;
  end

  always @(loading or dac_code)
    for (int i = 0; i < NCOMP; i++)
      if (loading[i / NCMP])
        latched[7*i +: 7] = dac_code[7*i +: 7];

  function automatic void place_thresholds();
    for (int i = 0; i < NCOMP; i++)
      threshold_mv[i] = offset_mv[i] + LSB_MV * (real'(level_of(latched[7*i +: 7])) - 63.5);
  endfunction

  always @(latched)
    place_thresholds();

  // a code changed before its way's reset load had acted
  always @(dac_code)
    if (released && rst_n === 1'b1)
      for (int w = 0; w < NWAY; w++)
        if (!reset_loaded[w] && dac_code[7*NCMP*w +: 7*NCMP] !== '0)
          early_changes++;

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
    outputs = {dac_code, code_load, cal_en, data, prdata, pready, pslverr, trained, fail};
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

  // every output at its reset value from the fall of rst_n, on every edge while it is low
  function automatic bit at_reset();
    return dac_code === '0 && code_load === '0 && cal_en === 1'b0 && data === '0
        && prdata === '0 && pready === 1'b1 && pslverr === 1'b0 && trained === 1'b0
        && fail === 1'b0;
  endfunction

  always @(negedge rst_n) begin
    #1;
    check(at_reset(), $sformatf("outputs 1 ps into reset: dac_code %035h code_load %b cal_en %b trained %b fail %b",
                                dac_code, code_load, cal_en, trained, fail));
  end

  always @(posedge clk2g or negedge clk2g) begin
    #1;
    if (rst_n === 1'b0) begin
      held_checks++;
      if (!at_reset()) held_wrong++;
    end
  end

  // apb, the access phase held until pready
  task automatic apb_access(input logic write, input logic [7:0] address, input logic [31:0] value,
                            output logic [31:0] read_value, output logic error);
    int waits;
    @(posedge clk500);
    #(HALF_2G);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = value;
    @(posedge clk500);
    #(HALF_2G);
    penable = 1'b1;
    #(HALF_500);
    waits = 0;
    while (pready !== 1'b1 && waits < PREADY_LIMIT) begin
      @(posedge clk500);
      #(HALF_500 + HALF_2G);
      waits++;
    end
    if (pready !== 1'b1)
      check(1'b0, $sformatf("pready low for %0d cycles at %02h", waits, address));
    read_value = prdata;
    error      = pslverr;
    @(posedge clk500);
    #(HALF_2G);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] value,
                           output logic error);
    logic [31:0] ignored;
    apb_access(1'b1, address, value, ignored, error);
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value,
                          output logic error);
    apb_access(1'b0, address, '0, value, error);
  endtask

  task automatic expect_write(input logic [7:0] address, input logic [31:0] value,
                              input string label);
    logic error;
    apb_write(address, value, error);
    check(error === 1'b0, $sformatf("%s: pslverr on the write of %02h", label, address));
  endtask

  task automatic show(input string label, input logic [7:0] address, output logic [31:0] value);
    logic error;
    apb_read(address, value, error);
    $display("%s = 0x%08h", label, value);
    check(error === 1'b0, $sformatf("%s: pslverr on the read of %02h", label, address));
  endtask

  task automatic wait_training(input string label);
    int waited;
    waited = 0;
    while (trained !== 1'b1 && fail !== 1'b1 && waited < TRAIN_LIMIT) begin
      @(posedge clk500);
      waited++;
    end
    check(trained === 1'b1, $sformatf("%s: not TRAINED after %0d cycles, fail %b", label, waited,
                                      fail));
  endtask

  // rst_n falls and rises away from every clock edge
  task automatic hold_reset();
    @(posedge clk500);
    #(HALF_2G + 37);
    rst_n = 1'b0;
    repeat (RESET_WORDS) @(posedge clk500);
    #(HALF_2G + 11);
    rst_n = 1'b1;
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

  // E and the loads are checked only where adaptation has stopped at DONE
  task automatic check_bank(input string label, input bit stopped);
    real speculative;
    real error_comparator;
    speculative = threshold_error(1'b0);
    $display("%s_speculative_error_lsb = %0.2f", label, speculative);
    check(speculative <= LIMIT_LSB,
          $sformatf("%s: S thresholds %0.2f LSB from their targets", label, speculative));
    if (stopped) begin
      error_comparator = threshold_error(1'b1);
      $display("%s_error_comparator_error_lsb = %0.2f", label, error_comparator);
      check(error_comparator <= LIMIT_LSB,
            $sformatf("%s: E thresholds %0.2f LSB from their targets", label, error_comparator));
      check(latched === dac_code, $sformatf("%s: the DACs hold codes that were not loaded", label));
    end
  endtask

  initial begin : run
    logic [31:0] value;
    logic        error;
    logic [6:0]  field;
    int          loads_before [NWAY];

    for (int i = 0; i < NCOMP; i++) begin
      offset_mv[i] = OFFSET_MV * (2.0 * uniform() - 1.0);
      field        = 7'(next_random());
      latched[7*i +: 7] = field[5:0] == '0 ? field | 7'd9 : field;
    end
    place_thresholds();

    // reset held before clk500 runs
    #(RESET_START) rst_n = 1'b0;
    #(RESET_END - RESET_START) rst_n = 1'b1;
    checking = 1'b1;
    released = 1'b1;

    // power up, random lines, apb idle
    repeat (600) @(posedge clk500);
    for (int w = 0; w < NWAY; w++)
      check(loads[w] >= 1 && reset_loaded[w], $sformatf("way %0d took no load after reset", w));
    check(early_changes == 0, $sformatf("%0d code changes before their way's reset load",
                                        early_changes));
    show("random_status", STATUS, value);
    check(value[2:0] == FAIL, $sformatf("random lines: status %02h, expected FAIL", value));
    show("random_cause", CAUSE, value);
    check(value[3:0] >= 1 && value[3:0] <= 3,
          $sformatf("random lines: cause %03h, expected calibration's", value));
    show("random_code3", CODE_BASE + 8'd12, value);
    show("random_zero7", ZERO_BASE + 8'd28, value);
    apb_read(UNMAPPED, value, error);
    $display("unmapped_pslverr = %0d", error);
    check(error === 1'b1 && value === '0, "unmapped read: no pslverr");

    // all-zero decisions, search out of reach
    lines = SILENT;
    expect_write(CTRL, 32'h9, "silent restart");
    repeat (300) @(posedge clk500);
    show("silent_status", STATUS, value);
    check(value[2:0] == FAIL && value[3] == 1'b0 && fail === 1'b1,
          $sformatf("silent lines: status %02h, expected FAIL", value));
    show("silent_cause", CAUSE, value);
    check(value == 32'h001, $sformatf("silent lines: cause %03h, expected ZERO_OUT_OF_REACH of comparator 0",
                                      value));

    // the behavioural bank through the whole sequence
    lines = BANK;
    for (int w = 0; w < NWAY; w++)
      loads_before[w] = loads[w];
    expect_write(CTRL, 32'h9, "bank restart");
    repeat (2) @(posedge clk500);
    wait_training("bank");
    show("bank_status", STATUS, value);
    show("bank_cause", CAUSE, value);
    show("bank_train_cycles", TRAIN_CYCLES, value);
    $display("bank_trained = %0d", trained === 1'b1);
    check_bank("bank", 1'b1);
    for (int w = 0; w < NWAY; w++)
      check(loads[w] > loads_before[w] + 10, $sformatf("bank: way %0d took %0d loads", w,
                                                 loads[w] - loads_before[w]));

    // background adaptation, the link free of errors
    expect_write(PRBS_ERRORS, 32'h0, "background");
    expect_write(PRBS_WORDS, 32'h0, "background");
    expect_write(CTRL, 32'hA, "background");
    repeat (1500) @(posedge clk500);
    show("background_status", STATUS, value);
    check(value[2:0] == TRAINED && trained === 1'b1,
          $sformatf("background: status %02h, expected TRAINED", value));
    show("background_prbs_errors", PRBS_ERRORS, value);
    check(value == 0, $sformatf("background: %0d PRBS errors", value));
    show("background_prbs_words", PRBS_WORDS, value);
    check(value > 1000, $sformatf("background: %0d PRBS words", value));
    check_bank("background", 1'b0);

    // an override goes out through the load
    apb_write(CODE_BASE, 32'h45, error);
    check(error === 1'b1, "a code written without code_override");
    expect_write(CTRL, 32'hC, "override");
    expect_write(CODE_BASE, 32'h45, "override");
    repeat (20) @(posedge clk500);
    show("override_code0", CODE_BASE, value);
    check(value == 32'h45 && latched[6:0] === 7'h45,
          $sformatf("override: code 0 reads %02h, DAC holds %02h, expected 45", value, latched[6:0]));
    expect_write(CTRL, 32'h8, "override off");
    repeat (50) @(posedge clk500);

    // reset with the clocks running, from TRAINED
    check(trained === 1'b1 && dac_code !== '0, "not TRAINED, or codes at +0, before the reset");
    hold_reset();
    for (int w = 0; w < NWAY; w++)
      reset_loaded[w] = 1'b0;
    repeat (2) @(posedge clk500);
    wait_training("after reset");
    check(early_changes == 0, $sformatf("%0d code changes before their way's reset load",
                                        early_changes));
    check_bank("after_reset", 1'b1);

    if (cycles < MIN_CYCLES)
      repeat (MIN_CYCLES - cycles) @(posedge clk500);

    check(held_checks > 0 && held_wrong == 0,
          $sformatf("outputs off their reset values on %0d of %0d edges in reset", held_wrong,
                    held_checks));

    $display("reset_test_misses = %0d", misses);
    $display("reset_test_edges = %0d", edges);
    $display("reset_test_cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
