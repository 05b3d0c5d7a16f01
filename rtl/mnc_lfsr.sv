// Random bits from a 31-bit LFSR
//
// The LFSR (x^31 + x^28 + 1) is stepped BITS times in every clock, so every
// output bit is fresh at each edge.
module mnc_lfsr #(
  parameter int BITS = 27,
  parameter logic [30:0] SEED = 31'h2B5C_91E7
) (
  input  logic            clk,
  input  logic            rst_n,
  output logic [BITS-1:0] random,
  output logic [BITS-1:0] random_next
);

  logic [30:0] state;
  logic [30:0] state_next;

  always_comb begin
    logic feedback;
    state_next = state;
    for (int i = 0; i < BITS; i++) begin
      feedback       = state_next[30] ^ state_next[27];
      state_next     = {state_next[29:0], feedback};
      random_next[i] = feedback;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= SEED;
      random <= '0;
    end else begin
      state  <= state_next;
      random <= random_next;
    end
  end

endmodule
