`timescale 1ps/1ps

module train_seq_tb;

  localparam time PERIOD = 2000;

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] CAL     = 3'd1;
  localparam logic [2:0] ADAPT   = 3'd2;
  localparam logic [2:0] CHECK   = 3'd3;
  localparam logic [2:0] TRAINED = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  logic        clk               = 1'b0;
  logic        rst_n             = 1'b1;
  logic        restart           = 1'b0;
  logic        auto_start        = 1'b1;
  logic        bg_adapt          = 1'b0;
  logic [15:0] timeout_cal       = 16'd4096;
  logic [15:0] timeout_adapt     = 16'd65535;
  logic [15:0] timeout_check     = 16'd4096;
  logic [15:0] check_words       = 16'd5;
  logic        cal_done          = 1'b0;
  logic        cal_fail          = 1'b0;
  logic [3:0]  cal_cause         = '0;
  logic [4:0]  cal_index         = '0;
  logic        adapt_done        = 1'b0;
  logic        adapt_fail        = 1'b0;
  logic [3:0]  adapt_cause       = '0;
  logic [4:0]  adapt_index       = '0;
  logic        codes_settled     = 1'b1;
  logic        prbs_lock         = 1'b0;
  logic        prbs_checked      = 1'b0;
  logic        prbs_word_error   = 1'b0;
  logic [2:0]  state;
  logic        cal_en;
  logic        trained;
  logic        fail;
  logic [3:0]  cause;
  logic [4:0]  index;
  logic [31:0] train_cycles;
  logic        engine_clear;
  logic        cal_start;
  logic        adapt_start;
  logic        adapt_run;
  logic        adapt_background;
  logic        adapt_owns_codes;
  logic        prbs_resync;

  train_seq dut (.*);

  always #(PERIOD/2) clk = ~clk;

  int passes = 0;
  int misses = 0;
  int cal_starts = 0;
  int adapt_starts = 0;
  int resync_cycles = 0;
  int check_cycles = 0;

  always @(posedge clk) begin
    cal_starts    += cal_start;
    adapt_starts  += adapt_start;
    resync_cycles += prbs_resync;
    check_cycles  += (state == CHECK);
  end

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // cycles until the state changes, at most limit
  task automatic dwell(output int count, input int limit);
    logic [2:0] entered;
    entered = state;
    count   = 0;
    while (state == entered && count < limit) begin
      @(negedge clk);
      count++;
    end
  endtask

  task automatic do_restart();
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
  endtask

  task automatic expect_fail(input string label, input int cause_code, input int cause_index);
    check(state == FAIL && fail && !trained && cause == cause_code && index == cause_index,
          $sformatf("%s: state %0d cause %0d index %0d, expected FAIL cause %0d index %0d",
                    label, state, cause, index, cause_code, cause_index));
  endtask

  task automatic clear_engines();
    cal_done          = 1'b0;
    cal_fail          = 1'b0;
    adapt_done        = 1'b0;
    adapt_fail        = 1'b0;
    codes_settled     = 1'b1;
    prbs_lock         = 1'b0;
    prbs_checked      = 1'b0;
    prbs_word_error   = 1'b0;
  endtask

  initial begin : run
    int   count;
    logic [31:0] frozen;

    #(PERIOD/4) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    // the whole sequence
    cycles(2);
    check(state == CAL && cal_en && cal_starts == 1 && !engine_clear, "no start into CAL");
    cycles(5);
    cal_done = 1'b1;
    cycles(2);
    cal_done = 1'b0;
    check(state == ADAPT && !cal_en && adapt_run && adapt_starts == 1, "no ADAPT after CAL");
    check(adapt_owns_codes, "codes not handed to adaptation");
    cycles(3);
    check(state == ADAPT && resync_cycles == 0, "left ADAPT without adapt_done");

    // the last codes of ADAPT still loading
    adapt_done    = 1'b1;
    codes_settled = 1'b0;
    cycles(1);
    check(state == CHECK && !adapt_run, "no CHECK after ADAPT");
    prbs_lock       = 1'b1;
    prbs_checked    = 1'b1;
    prbs_word_error = 1'b1;
    cycles(6);
    check(state == CHECK, "an error inside the settling counted");
    codes_settled   = 1'b1;
    prbs_word_error = 1'b0;
    dwell(count, 100);
    prbs_checked = 1'b0;
    check(state == TRAINED && trained && !fail, "not TRAINED");
    check(resync_cycles == 6, $sformatf("checker held %0d cycles while the codes settled", resync_cycles));
    check(check_cycles == 6 + 5 + 1, $sformatf("CHECK lasted %0d cycles", check_cycles));
    frozen = train_cycles;
    cycles(5);
    check(train_cycles == frozen && frozen > 0, "TRAIN_CYCLES did not stop at TRAINED");
    bg_adapt = 1'b1;
    cycles(1);
    check(adapt_run && adapt_background, "no background adaptation in TRAINED");
    adapt_fail  = 1'b1;
    adapt_cause = 4'd4;
    adapt_index = 5'd3;
    cycles(2);
    expect_fail("background failure", 4, 3);
    check(!adapt_run && !adapt_background, "adaptation runs in FAIL");
    bg_adapt = 1'b0;
    clear_engines();

    // restart clears and starts again
    do_restart();
    check(state == RESET && engine_clear && cause == 0 && train_cycles == 0, "restart not clean");
    cycles(1);
    check(state == CAL && cal_start, "no CAL after restart");

    // calibration's own cause
    cal_done  = 1'b1;
    cal_fail  = 1'b1;
    cal_cause = 4'd2;
    cal_index = 5'd17;
    cycles(2);
    expect_fail("calibration cause", 2, 17);
    check(adapt_starts == 1, "adaptation started after a failed calibration");
    clear_engines();

    // time-outs, each after its register's count of cycles
    timeout_cal = 16'd10;
    do_restart();
    cycles(1);
    dwell(count, 100);
    expect_fail("calibration time-out", 9, 0);
    check(count == 10, $sformatf("CAL timed out after %0d cycles", count));

    timeout_adapt = 16'd20;
    do_restart();
    cycles(1);
    cal_done = 1'b1;
    cycles(2);
    cal_done = 1'b0;
    dwell(count, 100);
    expect_fail("adaptation time-out", 10, 0);
    check(count == 19, $sformatf("ADAPT timed out %0d cycles after the first check", count));
    clear_engines();

    // adaptation's own cause
    do_restart();
    cycles(1);
    cal_done = 1'b1;
    cycles(2);
    cal_done    = 1'b0;
    adapt_fail  = 1'b1;
    adapt_cause = 4'd5;
    adapt_index = 5'd12;
    cycles(2);
    expect_fail("adaptation cause", 5, 12);
    clear_engines();

    // a load inside CHECK starts the count of good words again
    do_restart();
    cycles(1);
    cal_done = 1'b1;
    cycles(2);
    cal_done     = 1'b0;
    adapt_done   = 1'b1;
    prbs_lock    = 1'b1;
    prbs_checked = 1'b1;
    cycles(1);
    check(state == CHECK, "no CHECK for the reload case");
    cycles(3);
    codes_settled = 1'b0;
    cycles(1);
    codes_settled = 1'b1;
    dwell(count, 100);
    check(state == TRAINED && count == 5 + 1,
          $sformatf("TRAINED %0d cycles after the codes settled again", count));
    clear_engines();

    // CHECK without lock, and with an error
    timeout_check = 16'd30;
    do_restart();
    cycles(1);
    cal_done = 1'b1;
    cycles(2);
    cal_done   = 1'b0;
    adapt_done = 1'b1;
    cycles(2);
    check(state == CHECK, "no CHECK for the time-out case");
    dwell(count, 100);
    expect_fail("no lock", 7, 0);
    check(count == 29, $sformatf("CHECK timed out %0d cycles after the first check", count));
    clear_engines();

    do_restart();
    cycles(1);
    cal_done = 1'b1;
    cycles(2);
    cal_done   = 1'b0;
    adapt_done = 1'b1;
    cycles(10);
    prbs_lock       = 1'b1;
    prbs_checked    = 1'b1;
    prbs_word_error = 1'b1;
    cycles(2);
    expect_fail("check errors", 8, 0);
    clear_engines();

    // auto_start off holds RESET
    auto_start = 1'b0;
    do_restart();
    cycles(5);
    check(state == RESET && engine_clear, "left RESET with auto_start off");
    auto_start = 1'b1;
    cycles(2);
    check(state == CAL, "no CAL once auto_start is set");

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
