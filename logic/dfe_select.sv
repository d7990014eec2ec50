module dfe_select (
  input  logic         clk,     // word clock
  input  logic         rst_n,   // active-low reset, asynchronous assert
  input  logic [159:0] s_in,    // s_in[5*u + k]: comparator k of UI u (u = 0 earliest)
  output logic [31:0]  data,    // data[u]: decision of UI u, one clock after s_in
  output logic [31:0]  err      // err[u]: error comparator of UI u, aligned with data
);

  localparam int NUI = 32;

  logic           d1_q;         // d[-1]: last decision of the previous word
  logic           d2_q;         // d[-2]
  logic [NUI-1:0] decision_d;
  logic [NUI-1:0] error_d;

  always_comb begin
    logic a, b;                 // previous decisions as bits (1 = +1, 0 = -1)
    logic [1:0] k;
    a = d1_q;
    b = d2_q;
    for (int u = 0; u < NUI; u++) begin
      k             = {~a, ~b};    // 2*(a == -1) + (b == -1)
      decision_d[u] = s_in[5*u + k];
      error_d[u]    = s_in[5*u + 4];
      b             = a;
      a             = decision_d[u];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= '0;
      err  <= '0;
      d1_q <= 1'b0;
      d2_q <= 1'b0;
    end else begin
      data <= decision_d;
      err  <= error_d;
      d1_q <= decision_d[NUI-1];
      d2_q <= decision_d[NUI-2];
    end
  end

endmodule
