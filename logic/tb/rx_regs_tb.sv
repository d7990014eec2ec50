`timescale 1ps/1ps

module rx_regs_tb;

  localparam time PERIOD     = 2000;
  localparam int  NCOMP      = 20;
  localparam int  NCMP       = 5;
  localparam int  WAIT_LIMIT = 64;
  localparam int  BUSY_WORDS = 7;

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

  // +63, -0, +0 and -63
  localparam logic [27:0] END_FIELDS = {7'h7F, 7'h00, 7'h40, 7'h3F};
  localparam logic [27:0] END_LEVELS = {7'd0, 7'd64, 7'd63, 7'd127};

  localparam int                      NUNMAPPED = 8;
  localparam logic [8*NUNMAPPED-1:0] UNMAPPED  =
    {8'h30, 8'h34, 8'h3C, 8'hE0, 8'hFC, 8'h01, 8'h42, 8'h93};

  logic         clk          = 1'b0;
  logic         rst_n        = 1'b1;
  logic         psel         = 1'b0;
  logic         penable      = 1'b0;
  logic         pwrite       = 1'b0;
  logic [7:0]   paddr        = '0;
  logic [31:0]  pwdata       = '0;
  logic [31:0]  prdata;
  logic         pready;
  logic         pslverr;
  logic [2:0]   state        = '0;
  logic         trained      = 1'b0;
  logic         fail         = 1'b0;
  logic         prbs_lock    = 1'b0;
  logic         cal_en       = 1'b0;
  logic [3:0]   cause        = '0;
  logic [4:0]   index        = '0;
  logic [31:0]  prbs_errors  = '0;
  logic [31:0]  prbs_words   = '0;
  logic [31:0]  train_cycles = '0;
  logic [139:0] dac_code     = '0;
  logic [139:0] zero         = {NCOMP{7'd64}};
  logic [3:0]   codes_idle   = '1;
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
  logic         code_write;
  logic [4:0]   code_write_index;
  logic [6:0]   code_write_level;

  rx_regs dut (
    .clk           (clk),
    .rst_n         (rst_n),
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
    .code_write       (code_write),
    .code_write_index (code_write_index),
    .code_write_level (code_write_level)
  );

  always #(PERIOD/2) clk = ~clk;

  int passes = 0;
  int misses = 0;
  int restarts = 0;
  int error_clears = 0;
  int word_clears = 0;
  int code_writes = 0;
  int written_index = 0;
  int written_level = 0;
  bit idle_clean = 1'b1;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passes++;
    end else begin
      misses++;
      $display("miss: %s", what);
    end
  endtask

  always @(posedge clk) begin
    restarts     += restart;
    error_clears += clear_errors;
    word_clears  += clear_words;
    if (code_write === 1'b1) begin
      code_writes++;
      written_index = code_write_index;
      written_level = code_write_level;
    end else if (code_write !== 1'b0) begin
      idle_clean = 1'b0;
    end
    if (!(psel && penable && !pwrite) && prdata !== '0) idle_clean = 1'b0;
    if (!(psel && penable) && pready !== 1'b1) idle_clean = 1'b0;
  end

  // the level of a code on the 128-level line, -63 at 0, -0 at 63, +0 at 64
  function automatic int level_of(input logic [6:0] field);
    return field[6] ? 63 - int'(field[5:0]) : 64 + int'(field[5:0]);
  endfunction

  function automatic logic [6:0] field_of(input int level);
    return level >= 64 ? {1'b0, 6'(level - 64)} : {1'b1, 6'(63 - level)};
  endfunction

  // the access phase lasts until pready
  task automatic apb_write(input logic [7:0] address, input logic [31:0] value,
                           output logic error, output int waits);
    @(negedge clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = value;
    @(negedge clk);
    penable = 1'b1;
    #(PERIOD/4);
    waits = 0;
    while (pready !== 1'b1 && waits < WAIT_LIMIT) begin
      @(negedge clk);
      #(PERIOD/4);
      waits++;
    end
    error = pslverr;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] value,
                          output logic error);
    @(negedge clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge clk);
    penable = 1'b1;
    #(PERIOD/4);
    value = prdata;
    error = pslverr;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [31:0] expected,
                             input string label);
    logic [31:0] value;
    logic        error;
    apb_read(address, value, error);
    check(value === expected && !error,
          $sformatf("%s at %02h: read %08h pslverr %0d, expected %08h", label, address, value,
                    error, expected));
  endtask

  task automatic expect_write(input logic [7:0] address, input logic [31:0] value,
                              input string label);
    logic error;
    int   waits;
    apb_write(address, value, error, waits);
    check(!error && waits == 0, $sformatf("%s at %02h: pslverr %0d after %0d waits on write",
                                          label, address, error, waits));
  endtask

  // a way loading for a count of words from the access phase of a write begun with it
  task automatic hold_busy(input int way, input int words);
    codes_idle[way] = 1'b0;
    repeat (2 + words) @(negedge clk);
    codes_idle[way] = 1'b1;
  endtask

  initial begin : run
    logic [31:0] value;
    logic        error;
    int          waits;
    int          writes;
    logic [6:0]  field;

    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // reset values
    expect_read(CTRL, 32'h8, "reset");
    expect_read(STATUS, 32'h0, "reset");
    expect_read(CAUSE, 32'h0, "reset");
    expect_read(WAIT, 32'd0, "reset");
    expect_read(TIMEOUT_CAL, 32'd4096, "reset");
    expect_read(TIMEOUT_ADAPT, 32'd65535, "reset");
    expect_read(TIMEOUT_CHECK, 32'd4096, "reset");
    expect_read(CHECK_WORDS, 32'd64, "reset");
    expect_read(MIN_EYE, 32'd8, "reset");
    expect_read(PRBS_ERRORS, 32'h0, "reset");
    expect_read(PRBS_WORDS, 32'h0, "reset");
    expect_read(TRAIN_CYCLES, 32'h0, "reset");
    for (int i = 0; i < NCOMP; i++) begin
      expect_read(CODE_BASE + 8'(4*i), 32'h0, "reset");
      expect_read(ZERO_BASE + 8'(4*i), 32'h0, "reset");
    end
    check(auto_start && !bg_adapt && !code_override && wait_cycles == 0
          && timeout_cal == 4096 && timeout_adapt == 65535 && timeout_check == 4096
          && check_words == 64 && min_eye == 8 && code_writes == 0,
          "control outputs at reset");

    // read and write, with the field widths
    expect_write(WAIT, 32'hFFFF_FFFF, "all ones");
    expect_read(WAIT, 32'hF, "all ones");
    expect_write(TIMEOUT_CAL, 32'hFFFF_FFFF, "all ones");
    expect_read(TIMEOUT_CAL, 32'hFFFF, "all ones");
    expect_write(MIN_EYE, 32'hFFFF_FFFF, "all ones");
    expect_read(MIN_EYE, 32'h7F, "all ones");
    expect_write(CTRL, 32'hFFFF_FFF6, "all ones");
    expect_read(CTRL, 32'h6, "all ones");
    check(bg_adapt && code_override && !auto_start, "CTRL fields to outputs");

    expect_write(WAIT, 32'd9, "value");
    expect_write(TIMEOUT_CAL, 32'd1234, "value");
    expect_write(TIMEOUT_ADAPT, 32'd2345, "value");
    expect_write(TIMEOUT_CHECK, 32'd3456, "value");
    expect_write(CHECK_WORDS, 32'd77, "value");
    expect_write(MIN_EYE, 32'd11, "value");
    expect_read(WAIT, 32'd9, "value");
    expect_read(TIMEOUT_ADAPT, 32'd2345, "value");
    expect_read(TIMEOUT_CHECK, 32'd3456, "value");
    expect_read(CHECK_WORDS, 32'd77, "value");
    check(wait_cycles == 9 && timeout_cal == 1234 && timeout_adapt == 2345
          && timeout_check == 3456 && check_words == 77 && min_eye == 11,
          "register values to outputs");

    // restart is a single pulse and reads 0
    expect_write(CTRL, 32'h9, "restart");
    expect_read(CTRL, 32'h8, "restart");
    check(restarts == 1, $sformatf("%0d restart pulses", restarts));

    // status, cause and counters at their fields
    state        = 3'd5;
    fail         = 1'b1;
    prbs_lock    = 1'b1;
    cal_en       = 1'b1;
    cause        = 4'd9;
    index        = 5'd31;
    prbs_errors  = 32'hDEAD_0001;
    prbs_words   = 32'h0BAD_F00D;
    train_cycles = 32'h1234_5678;
    expect_read(STATUS, 32'h75, "status");
    trained = 1'b1;
    state   = 3'd4;
    fail    = 1'b0;
    expect_read(STATUS, 32'h6C, "status");
    expect_read(CAUSE, 32'h1F09, "cause");
    expect_read(PRBS_ERRORS, 32'hDEAD_0001, "counter");
    expect_read(PRBS_WORDS, 32'h0BAD_F00D, "counter");
    expect_read(TRAIN_CYCLES, 32'h1234_5678, "counter");

    // counters clear on a write
    expect_write(PRBS_ERRORS, 32'h0, "clear");
    @(negedge clk);
    check(error_clears == 1 && word_clears == 0, "PRBS_ERRORS write clears errors only");
    expect_write(PRBS_WORDS, 32'h0, "clear");
    @(negedge clk);
    check(error_clears == 1 && word_clears == 1, "PRBS_WORDS write clears words only");

    // read-only registers ignore writes
    expect_write(STATUS, 32'hFFFF_FFFF, "read only");
    expect_write(CAUSE, 32'hFFFF_FFFF, "read only");
    expect_write(TRAIN_CYCLES, 32'hFFFF_FFFF, "read only");
    expect_write(ZERO_BASE, 32'hFFFF_FFFF, "read only");
    check(wait_cycles == 9 && code_writes == 0 && restarts == 1, "read-only write took effect");

    // codes read as driven, zeros as the fields of their levels
    for (int i = 0; i < NCOMP; i++) begin
      dac_code[7*i +: 7] = 7'(5*i + 3);
      zero[7*i +: 7]     = 7'(6*i + 5);
    end
    for (int i = 0; i < NCOMP; i++) begin
      expect_read(CODE_BASE + 8'(4*i), {25'd0, 7'(5*i + 3)}, "code");
      expect_read(ZERO_BASE + 8'(4*i), {25'd0, field_of(6*i + 5)}, "zero");
    end
    zero[7*3 +: 7] = 7'd63;
    expect_read(ZERO_BASE + 8'd12, 32'h40, "zero at -0");
    zero[7*3 +: 7] = 7'd64;
    expect_read(ZERO_BASE + 8'd12, 32'h00, "zero at +0");

    // a code write without code_override is refused
    expect_write(CTRL, 32'h8, "override off");
    for (int i = 0; i < NCOMP; i += 7) begin
      apb_write(CODE_BASE + 8'(4*i), 32'h05, error, waits);
      check(error && waits == 0 && code_writes == 0,
            $sformatf("code %0d written without override: pslverr %0d, %0d waits, %0d writes", i,
                      error, waits, code_writes));
    end
    codes_idle = 4'b0000;
    apb_write(CODE_BASE + 8'd4, 32'h05, error, waits);
    check(error && waits == 0 && code_writes == 0, "a refused write waited for its way");
    codes_idle = 4'b1111;

    // with code_override, one code_write a code at its level
    expect_write(CTRL, 32'hC, "override on");
    for (int i = 0; i < NCOMP; i++) begin
      field  = 7'(37*i + 11);
      writes = code_writes;
      expect_write(CODE_BASE + 8'(4*i), {25'h1FF_FFFF, field}, "code");
      check(code_writes == writes + 1 && written_index == i && written_level == level_of(field),
            $sformatf("code %0d field %02h: %0d writes, index %0d level %0d, expected level %0d", i,
                      field, code_writes - writes, written_index, written_level, level_of(field)));
    end
    for (int i = 0; i < 4; i++) begin
      writes = code_writes;
      expect_write(CODE_BASE + 8'd8, {25'd0, END_FIELDS[7*i +: 7]}, "line end");
      check(code_writes == writes + 1 && written_level == END_LEVELS[7*i +: 7],
            $sformatf("field %02h went out at level %0d, expected %0d", END_FIELDS[7*i +: 7],
                      written_level, END_LEVELS[7*i +: 7]));
    end
    expect_read(CODE_BASE + 8'd8, 32'd13, "code after a write");

    // a write to a loading way waits with pready low, others pass at once
    writes = code_writes;
    fork
      hold_busy(2, BUSY_WORDS);
      apb_write(CODE_BASE + 8'(4*12), 32'h45, error, waits);
    join
    check(!error && waits == BUSY_WORDS && code_writes == writes + 1 && written_index == 12
          && written_level == 58,
          $sformatf("write to a loading way: pslverr %0d, %0d waits, %0d writes, index %0d level %0d",
                    error, waits, code_writes - writes, written_index, written_level));
    codes_idle = 4'b1011;
    writes     = code_writes;
    apb_write(CODE_BASE + 8'(4*NCMP*3), 32'h02, error, waits);
    check(!error && waits == 0 && code_writes == writes + 1 && written_index == 15,
          "a write to way 3 waited on way 2's load");
    apb_write(CODE_BASE + 8'(4*(NCMP*2 - 1)), 32'h02, error, waits);
    check(!error && waits == 0 && code_writes == writes + 2 && written_index == 9,
          "a write to way 1 waited on way 2's load");
    apb_read(CODE_BASE + 8'(4*NCMP*2), value, error);
    check(!error && value == 32'd53, "a read of a loading way's code did not pass");
    for (int i = NCMP*2; i < NCMP*3; i += 4) begin
      writes = code_writes;
      fork
        hold_busy(2, 3);
        apb_write(CODE_BASE + 8'(4*i), 32'h01, error, waits);
      join
      check(!error && waits == 3 && code_writes == writes + 1 && written_index == i,
            $sformatf("code %0d of way 2 went out after %0d waits, %0d writes", i, waits,
                      code_writes - writes));
    end
    codes_idle = 4'b1111;

    // unmapped addresses
    writes = code_writes;
    for (int a = 0; a < NUNMAPPED; a++) begin
      logic [7:0] address;
      address = UNMAPPED[8*a +: 8];
      apb_read(address, value, error);
      check(error && value == 0, $sformatf("read of %02h: pslverr %0d data %08h", address, error,
                                            value));
      apb_write(address, 32'h0000_0055, error, waits);
      check(error, $sformatf("write of %02h: no pslverr", address));
    end
    check(code_writes == writes, "a misaligned write reached a code");

    // a synchronous reset
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    check(!code_override && !bg_adapt && auto_start && wait_cycles == 0 && min_eye == 8,
          "registers not reset");

    check(idle_clean, "prdata not 0 outside a read, pready low outside an access, or code_write unknown");

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
