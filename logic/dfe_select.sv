module dfe_select (
  input  logic         clk,     // word clock
  input  logic         rst_n,   // active-low reset, asynchronous assert
  input  logic [159:0] s_in,    // s_in[5*u + k]: comparator k of UI u (u = 0 earliest)
  output logic [31:0]  data,    // data[u]: decision of UI u, one clock after s_in
  output logic [31:0]  err      // err[u]: error comparator of UI u, aligned with data
);

  localparam int NUI    = 32;
  localparam int HALF   = NUI / 2;

  logic           d1_q;         // d[-1]: last decision of the previous word
  logic           d2_q;         // d[-2]
  logic [NUI-1:0] decision_d;
  logic [NUI-1:0] error_d;

  // The decisions of a run of UIs, given the two before it (a = d[-1], b = d[-2];
  // 1 = +1, 0 = -1): each UI takes the comparator that its two previous
  // decisions choose.
  function automatic logic [HALF-1:0] chain(input logic [5*HALF-1:0] s, input logic a0, input logic b0);
    logic a, b;
    logic [1:0] k;
    a = a0;
    b = b0;
    for (int u = 0; u < HALF; u++) begin
      k        = {~a, ~b};   // 2*(a == -1) + (b == -1)
      chain[u] = s[5*u + k];
      b        = a;
      a        = chain[u];
    end
  endfunction

  // The first half of the word runs from the previous word's last two decisions.
  // The second is decided for all four states it can start from, side by side,
  // and the first half's last two pick one, so that the chain through a word is
  // sixteen UIs and a selection long.
  always_comb begin
    logic [HALF-1:0] option [4];
    decision_d[HALF-1:0] = chain(s_in[5*HALF-1:0], d1_q, d2_q);
    for (int st = 0; st < 4; st++)
      option[st] = chain(s_in[5*NUI-1:5*HALF], st[1], st[0]);
    decision_d[NUI-1:HALF] = option[{decision_d[HALF-1], decision_d[HALF-2]}];
    for (int u = 0; u < NUI; u++)
      error_d[u] = s_in[5*u + 4];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= '0;
      d1_q <= 1'b0;
      d2_q <= 1'b0;
    end else begin
      data <= decision_d;
      d1_q <= decision_d[NUI-1];
      d2_q <= decision_d[NUI-2];
    end
  end

  // err leaves only for the engines, which read it after reset
  always_ff @(posedge clk) err <= error_d;

endmodule
