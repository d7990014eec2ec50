module ref_codes (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clear,
  input  logic         write,
  input  logic [4:0]   write_index,
  input  logic [6:0]   write_level,
  input  logic [3:0]   wait_words,
  output logic [3:0]   idle,
  output logic [3:0]   settled,
  output logic [3:0]   soon,
  output logic [139:0] dac_code,
  output logic [3:0]   code_load
);

  localparam int NWAY      = 4;
  localparam int NCMP      = 5;
  localparam int NCOMP     = NWAY * NCMP;
  localparam int CODE_BITS = 7;
  localparam int AGE_BITS  = 5;

  // A decision reaches the engines two words after the word it was made in
  // (word register, then dfe_select or the engine's own register), so a word
  // counts from the third word after code_load's fall.
  localparam int PIPELINE = 3;

  typedef enum logic [1:0] {
    IDLE,
    PENDING,
    LOADING,
    HOLDING
  } load_t;

  logic [NCOMP-1:0][CODE_BITS-1:0] field_q;
  load_t [NWAY-1:0]                load_q;
  logic [NWAY-1:0][AGE_BITS-1:0]   age_q;
  logic [NWAY-1:0]                 code_load_q;
  logic [2:0]                      write_way;
  logic                            walking_q;
  logic [4:0]                      walk_q;
  logic                            store;
  logic [4:0]                      store_index;
  logic [6:0]                      store_level;

  // Codes are written as levels along the DAC's 128 (-63 at 0, -0 at 63, +0 at
  // 64, +63 at 127) and held as the DAC's sign-magnitude fields.
  function automatic logic [CODE_BITS-1:0] to_field(input logic [6:0] level);
    return level[6] ? {1'b0, level[5:0]} : {1'b1, ~level[5:0]};
  endfunction

  function automatic logic [2:0] way_of(input logic [4:0] index);
    return (index >= 5'd15) ? 3'd3 : (index >= 5'd10) ? 3'd2 : (index >= 5'd5) ? 3'd1 : 3'd0;
  endfunction

  // A clear walks +0 through the 20 codes, a code a word, in place of the
  // engines' writes; each way loads after its last.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      walking_q <= 1'b0;
      walk_q    <= '0;
    end else if (clear) begin
      walking_q <= 1'b1;
      walk_q    <= '0;
    end else if (walking_q) begin
      walking_q <= (walk_q != 5'(NCOMP - 1));
      walk_q    <= walk_q + 5'd1;
    end
  end

  assign store       = walking_q || (write && !clear && write_index < 5'(NCOMP));
  assign store_index = walking_q ? walk_q : write_index;
  assign store_level = walking_q ? 7'd64 : write_level;
  assign write_way   = way_of(store_index);

  // codes, +0 at once while rst_n is low
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      field_q <= '0;
    else
      for (int i = 0; i < NCOMP; i++)
        if (store && store_index == 5'(i))
          field_q[i] <= to_field(store_level);
  end

  // Each way's load: its codes change on a word, code_load rises a word later for
  // one word, and the codes hold for a word after it falls. A reset loads every
  // way.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      load_q <= {NWAY{PENDING}};
      age_q  <= '0;
    end else begin
      for (int w = 0; w < NWAY; w++) begin
        if (store && write_way == 3'(w)) begin
          load_q[w] <= PENDING;
          age_q[w]  <= '0;
        end else begin
          case (load_q[w])
            PENDING: load_q[w] <= LOADING;
            LOADING: load_q[w] <= HOLDING;
            HOLDING: load_q[w] <= IDLE;
            default: ;
          endcase
          if (load_q[w] == LOADING)
            age_q[w] <= '0;
          else if (load_q[w] != PENDING && age_q[w] != '1)
            age_q[w] <= age_q[w] + 1'b1;
        end
      end
    end
  end

  // code_load is low at once while rst_n is
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_load_q <= '0;
    end else begin
      for (int w = 0; w < NWAY; w++)
        code_load_q[w] <= (load_q[w] == PENDING) && !(store && write_way == 3'(w));
    end
  end

  always_comb begin
    for (int w = 0; w < NWAY; w++) begin
      idle[w]    = (load_q[w] == IDLE) && !walking_q;
      settled[w] = (load_q[w] == IDLE || load_q[w] == HOLDING) && !walking_q
                && ({1'b0, age_q[w]} >= 6'(PIPELINE) + {2'd0, wait_words});
      soon[w]    = (load_q[w] == IDLE || load_q[w] == HOLDING) && !walking_q
                && ({1'b0, age_q[w]} >= 6'(PIPELINE - 1) + {2'd0, wait_words});
    end
  end

  assign dac_code   = field_q;
  assign code_load  = code_load_q;

endmodule
