// Unrolled two-tap DFE decision selection for one 32-UI word.
//
// Each UI has four speculative comparators S(a,b), with a = d[n-1] and
// b = d[n-2] (+1 for a 1 bit, -1 for a 0 bit), plus an error comparator E.
// Comparator index k within the 5-bit UI group:
//   k = 2*(a == -1) + (b == -1)   -> 0: S(+,+), 1: S(+,-), 2: S(-,+), 3: S(-,-)
//   k = 4                         -> E
// The decision of UI u selects among its speculative comparators using the
// two previous decisions; the first two UIs of a word use the last two
// decisions of the previous word, held in registers. The selection is a
// 32-stage serial 4:1 mux chain within one word clock.

module dfe_select (
  input  logic         clk,     // word clock
  input  logic         rst_n,   // active-low reset, asynchronous assert
  input  logic [159:0] s_in,    // s_in[5*u + k]: comparator k of UI u (u = 0 earliest)
  output logic [31:0]  data,    // data[u]: decision of UI u, one clock after s_in
  output logic [31:0]  err      // err[u]: error comparator of UI u, aligned with data
);

  localparam int NUI = 32;

  logic        d1_q;            // d[-1]: last decision of the previous word
  logic        d2_q;            // d[-2]: second-to-last decision of the previous word
  logic [NUI-1:0] d_c;          // decisions of the current word
  logic [NUI-1:0] e_c;          // error comparator bits of the current word

  always_comb begin
    logic a, b;                 // previous decisions as bits (1 = +1, 0 = -1)
    logic [1:0] k;
    a = d1_q;
    b = d2_q;
    for (int u = 0; u < NUI; u++) begin
      k      = {~a, ~b};
      d_c[u] = s_in[5*u + k];
      e_c[u] = s_in[5*u + 4];
      b      = a;
      a      = d_c[u];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= '0;
      err  <= '0;
      d1_q <= 1'b0;
      d2_q <= 1'b0;
    end else begin
      data <= d_c;
      err  <= e_c;
      d1_q <= d_c[NUI-1];
      d2_q <= d_c[NUI-2];
    end
  end

endmodule
