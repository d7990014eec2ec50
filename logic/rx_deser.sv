module rx_deser (
  input  logic         clk2g,
  input  logic         clk500,
  input  logic         rst2g_n,
  input  logic         rst500_n,
  input  logic [39:0]  din,
  output logic [159:0] word
);

  localparam int NCOMP     = 20;
  localparam int NSLOT     = 4;
  localparam int SLOT_BITS = 2 * NCOMP;

  logic [NCOMP-1:0]           line_a;
  logic [NCOMP-1:0]           line_b;
  logic [NCOMP-1:0]           rise_q;
  logic [NCOMP-1:0]           fall_q;
  logic                       toggle_q;
  logic                       toggle_seen_q;
  logic [1:0]                 slot_q;
  logic [1:0]                 slot_now;
  logic [NSLOT*SLOT_BITS-1:0] slots_q;
  logic [NSLOT*SLOT_BITS-1:0] word_q;

  for (genvar i = 0; i < NCOMP; i++) begin : line
    assign line_a[i] = din[2*i];
    assign line_b[i] = din[2*i + 1];
  end

  // latch line capture
  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) rise_q <= '0;
    else          rise_q <= line_a;
  end

  always_ff @(negedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) fall_q <= '0;
    else          fall_q <= line_b;
  end

  // word phase
  always_ff @(posedge clk500 or negedge rst500_n) begin
    if (!rst500_n) toggle_q <= 1'b0;
    else           toggle_q <= ~toggle_q;
  end

  // The toggle reaches clk2g 250 ps after the clk500 edge. The path is timed,
  // not synchronised, since both clocks come from one source in a fixed phase.
  assign slot_now = (toggle_q != toggle_seen_q) ? 2'd0 : slot_q;

  // one clk2g period of eight UIs per slot
  always_ff @(posedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) begin
      toggle_seen_q <= 1'b0;
      slot_q        <= 2'd0;
      slots_q       <= '0;
    end else begin
      toggle_seen_q <= toggle_q;
      slot_q        <= slot_now + 2'd1;
      for (int m = 0; m < NSLOT; m++)
        if (slot_now == 2'(m))
          slots_q[SLOT_BITS*m +: SLOT_BITS] <= {fall_q, rise_q};
    end
  end

  // The word taken at a clk500 edge starts with the rising-edge capture 2250 ps
  // earlier and ends with the falling-edge capture 500 ps earlier.
  always_ff @(posedge clk500 or negedge rst500_n) begin
    if (!rst500_n) word_q <= '0;
    else           word_q <= slots_q;
  end

  assign word = word_q;

endmodule
