`timescale 1ps/1ps

module ss_adapt_tb;

  localparam time PERIOD   = 2000;
  localparam int  WAY      = 2;
  localparam int  NWAY     = 4;
  localparam int  NCMP     = 5;
  localparam int  NSPEC    = 4;
  localparam int  NPATTERN = 8;
  localparam int  NUI      = 32;
  localparam int  LIMIT    = 20000;
  localparam int  REACH    = 63;
  localparam int  SWEEPS   = 2;

  logic        clk         = 1'b0;
  logic        rst_n       = 1'b1;
  logic        clear       = 1'b0;
  logic        start       = 1'b0;
  logic        run         = 1'b0;
  logic        background  = 1'b0;
  logic        finish      = 1'b0;
  logic [7:0]  wait_cycles = 8'd4;
  logic [6:0]  min_eye     = 7'd8;
  logic [31:0] data        = '0;
  logic [31:0] err         = '0;
  logic [1:0]  data_last   = '0;
  logic [27:0] zero_s      = '0;
  logic [6:0]  zero_e      = '0;
  logic [27:0] code_s;
  logic [6:0]  code_e;
  logic        levels_done;
  logic        done;
  logic        fail;
  logic [3:0]  cause;
  logic [4:0]  index;

  ss_adapt #(.WAY(WAY)) dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (clear),
    .start       (start),
    .run         (run),
    .background  (background),
    .finish      (finish),
    .wait_cycles (wait_cycles),
    .min_eye     (min_eye),
    .data        (data),
    .err         (err),
    .data_last   (data_last),
    .zero_s      (zero_s),
    .zero_e      (zero_e),
    .code_s      (code_s),
    .code_e      (code_e),
    .levels_done (levels_done),
    .done        (done),
    .fail        (fail),
    .cause       (cause),
    .index       (index)
  );

  always #(PERIOD/2) clk = ~clk;

  int          passes = 0;
  int          misses = 0;
  int unsigned rng = 32'h1357_9BDF;
  logic [6:0]  sender = 7'h4D;
  logic [1:0]  sent_last = '0;

  // levels d0*h0 + a*h1 + b*h2 and E's offset, in LSB
  real         h0 = 20.2;
  real         h1 = -4.25;
  real         h2 = 1.75;
  real         offset_e = -5.0;
  int          settle_words = 4;
  int          edge_count = 0;
  int          changed_at = 0;
  logic [6:0]  code_seen = '0;
  logic [31:0] word_data = '0;
  logic [31:0] word_err = '0;
  logic [1:0]  word_last = '0;
  int          highest_e;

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

  function automatic int code_value(input logic [6:0] value);
    return value[6] ? -int'(value[5:0]) : int'(value[5:0]);
  endfunction

  function automatic logic [6:0] to_code(input int value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  function automatic real sign(input logic value);
    return value ? 1.0 : -1.0;
  endfunction

  function automatic int floor_div(input int value, input int divisor);
    return (value >= 0) ? value / divisor : -((-value + divisor - 1) / divisor);
  endfunction

  // p = 4*(d0 == -1) + 2*(a == -1) + (b == -1)
  function automatic real level(input int p);
    return h0 * ((p & 4) != 0 ? -1.0 : 1.0) + h1 * ((p & 2) != 0 ? -1.0 : 1.0)
         + h2 * ((p & 1) != 0 ? -1.0 : 1.0);
  endfunction

  // Noiseless sign-sign tracking dithers between the two codes around the level,
  // so the mean of the fine updates lies halfway between them (in sixteenths).
  function automatic int expected_mean(input int p);
    return 16 * int'($floor(level(p) - offset_e)) + 8;
  endfunction

  function automatic int expected_speculative(input int k);
    return code_value(zero_s[7*k +: 7])
         + floor_div(expected_mean(k) + expected_mean(NSPEC + k) - 32 * code_value(zero_e) + 16, 32);
  endfunction

  function automatic int expected_error_code();
    int total;
    total = 0;
    for (int k = 0; k < NSPEC; k++)
      total += expected_mean(k);
    return floor_div(total + 32, 64);
  endfunction

  // deserialised word, then selected decisions
  always @(posedge clk) begin : link
    logic [31:0]         bits;
    logic [31:0]         decisions;
    logic [31:0]         other_ways;
    logic [33:0]         history;
    logic [NPATTERN-1:0] above;
    logic                unsettled;
    int                  p;
    edge_count++;
    if (code_e !== code_seen) begin
      code_seen  = code_e;
      changed_at = edge_count - 1;
    end
    unsettled = (edge_count - changed_at < settle_words);
    for (p = 0; p < NPATTERN; p++)
      above[p] = level(p) > offset_e + code_value(code_e);
    other_ways = next_random();

    for (int n = 0; n < NUI; n++) begin
      bits[n] = sender[6] ^ sender[5];
      sender  = {sender[5:0], bits[n]};
    end
    history = {bits, sent_last};
    for (int n = 0; n < NUI; n++) begin
      p = 4 * !history[n + 2] + 2 * !history[n + 1] + !history[n];
      decisions[n] = (n % NWAY == WAY) ? above[p] ^ unsettled : other_ways[n];
    end

    data      <= word_data;
    err       <= word_err;
    data_last <= word_last;
    word_data <= bits;
    word_err  <= decisions;
    word_last <= sent_last;
    sent_last <= bits[31:30];
  end

  always @(posedge clk)
    if (code_value(code_e) > highest_e)
      highest_e = code_value(code_e);

  task automatic adapt(input int settle);
    int cycles;
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear        = 1'b0;
    settle_words = settle;
    highest_e    = -REACH;
    start        = 1'b1;
    run          = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 0;
    while (!levels_done && !fail && cycles < LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    if (levels_done) begin
      finish = 1'b1;
      @(negedge clk);
      finish = 1'b0;
    end
    run = 1'b0;
    @(negedge clk);
  endtask

  function automatic bit codes_right();
    for (int k = 0; k < NSPEC; k++)
      if (code_value(code_s[7*k +: 7]) != expected_speculative(k))
        return 1'b0;
    return code_value(code_e) == expected_error_code();
  endfunction

  task automatic check_codes(input string label);
    for (int k = 0; k < NSPEC; k++)
      check(code_value(code_s[7*k +: 7]) == expected_speculative(k),
            $sformatf("%s: S%0d code %0d expected %0d", label, k,
                      code_value(code_s[7*k +: 7]), expected_speculative(k)));
    check(code_value(code_e) == expected_error_code(),
          $sformatf("%s: E code %0d expected %0d", label, code_value(code_e),
                    expected_error_code()));
  endtask

  task automatic check_cause(input string label, input int cause_code, input int cause_index);
    check(fail && cause == cause_code && index == cause_index,
          $sformatf("%s: fail %0d cause %0d index %0d, expected cause %0d index %0d",
                    label, fail, cause, index, cause_code, cause_index));
  endtask

  initial begin : run_cases
    int odd_up;
    int odd_down;
    int even;
    int twice_trim;
    int sweeps;
    int cycles;

    #(PERIOD/4) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    // known levels, T on halves of both signs and on whole codes
    zero_e = to_code(6);
    zero_s = {to_code(5), to_code(0), to_code(-2), to_code(3)};
    odd_up   = 0;
    odd_down = 0;
    even     = 0;
    for (int k = 0; k < NSPEC; k++) begin
      twice_trim = (expected_mean(k) + expected_mean(NSPEC + k) - 32 * code_value(zero_e)) / 16;
      if (twice_trim % 2 != 0 && twice_trim > 0) odd_up++;
      if (twice_trim % 2 != 0 && twice_trim < 0) odd_down++;
      if (twice_trim % 2 == 0) even++;
    end
    check(odd_up > 0 && odd_down > 0 && even > 0, "levels do not exercise the rounding of T");
    adapt(4);
    check(done && !fail, $sformatf("known levels: done %0d fail %0d cause %0d", done, fail, cause));
    check_codes("known levels");

    // background sweeps follow a moved level
    h0 = 22.8;
    run        = 1'b1;
    background = 1'b1;
    sweeps     = 0;
    cycles     = 0;
    while (sweeps < SWEEPS && cycles < LIMIT) begin
      @(negedge clk);
      cycles++;
      if (done) sweeps++;
    end
    background = 1'b0;
    run        = 1'b0;
    check(sweeps == SWEEPS, $sformatf("background: %0d sweeps", sweeps));
    check(done && !fail, "background: failed");
    check_codes("background");
    h0 = 20.2;

    // a level past the reach stops the sweep, no clamp
    h0 = 70.0;
    adapt(4);
    check_cause("level past reach", 4, WAY);
    check(highest_e == 62 && code_value(code_e) == 62,
          $sformatf("level past reach: E code %0d, highest %0d, expected 62", code_value(code_e),
                    highest_e));
    h0 = 20.2;

    // a speculative code past the reach
    zero_s = {to_code(62), to_code(60), to_code(-2), to_code(3)};
    adapt(4);
    check_cause("code past reach", 5, NCMP * WAY + 2);
    zero_s = {to_code(5), to_code(0), to_code(-2), to_code(3)};

    // an eye under MIN_EYE
    h0 = 1.2;
    h1 = 0.3;
    h2 = 0.1;
    adapt(4);
    check_cause("no signal", 6, WAY);
    h0 = -20.2;
    h1 = -4.25;
    h2 = 1.75;
    adapt(4);
    check_cause("inverted eye", 6, WAY);
    h0 = 20.2;
    h1 = -4.25;
    h2 = 1.75;

    // decisions taken inside the settling spoil the levels
    wait_cycles = 8'd3;
    adapt(4);
    check(fail || !codes_right(), "wait 3 with settling 4: trained as if settled");
    wait_cycles = 8'd4;
    adapt(4);
    check(done && !fail, "wait 4 with settling 4: failed");
    check_codes("wait 4 with settling 4");

    $display("pass = %0d", passes);
    $display("fail = %0d", misses);
    $finish(0);
  end

endmodule
