// Ring phase from one set of sampler bits
//
// y_i = b_i ^ (i mod 2) turns the ring state into a thermometer code whose
// ones grow from stage 0 in the first half period and shrink from stage 0 in
// the second, so k = popcount(y) gives the phase as k or 30 - k. A bubble
// moves the result by one step at most.
module mnc_phase #(
  parameter int STAGES = 15
) (
  input  logic [STAGES-1:0] bits,
  output logic [4:0]        phase
);

  localparam int STEPS = 2 * STAGES;

  always_comb begin
    logic [STAGES-1:0] y;
    logic [4:0]        ones;

    for (int i = 0; i < STAGES; i++)
      y[i] = bits[i] ^ 1'(i % 2);
    ones = '0;
    for (int i = 0; i < STAGES; i++)
      ones = ones + 5'(y[i]);

    if (y[0])
      phase = ones;
    else
      phase = (ones == 0) ? 5'd0 : 5'(STEPS) - ones;
  end

endmodule
