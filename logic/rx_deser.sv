module rx_deser (
  input  logic         clk2g,
  input  logic         clk500,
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
  logic [NSLOT*SLOT_BITS-1:0] slots_q;
  logic [NSLOT*SLOT_BITS-1:0] word_q;

  for (genvar i = 0; i < NCOMP; i++) begin : line
    assign line_a[i] = din[2*i];
    assign line_b[i] = din[2*i + 1];
  end

  // Latch lines, slots and word have no reset: each takes new lines every period,
  // and plain flops need no inverter at their outputs. The falling-edge register
  // maps to the library's falling-edge flop, with no inverter in its clock.
  always_ff @(posedge clk2g) rise_q <= line_a;
  always_ff @(negedge clk2g) fall_q <= line_b;

  // The captures shift along four slots on every rising edge of clk2g. clk500's
  // rising edge falls half a clk2g period after one of them, and may stand 50 ps
  // either side of clk2g's falling edge (its budget at the pins), so the word it
  // takes is always the last four captures: the word phase comes from clk2g's
  // edges alone, and no slot is chosen by a sample of clk500.
  always_ff @(posedge clk2g) slots_q <= {fall_q, rise_q, slots_q[NSLOT*SLOT_BITS-1:SLOT_BITS]};

  // The word taken at a clk500 edge starts with the rising-edge capture 2250 ps
  // earlier and ends with the falling-edge capture 500 ps earlier.
  always_ff @(posedge clk500) word_q <= slots_q;

  assign word = word_q;

endmodule
