// Ring phase differences and the fine-rate residue r5
//
// Each ring's phase is first-differenced mod 30 across the five samples of
// a group and the last sample of the group before. Phase 2k of the group is
// ring A in sample k and phase 2k+1 ring B. Ring A is fed from OUTP,
// so r5 = dA - dB falls when the output rises. This is the one place where
// the loop sign is set.
module mnc_residue #(
  parameter int STAGES = 15,
  parameter int SAMPLES = 5
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [SAMPLES*2*5-1:0]        phase,
  output logic [SAMPLES*6-1:0]          r5
);

  localparam int STEPS = 2 * STAGES;

  logic [2*5-1:0]         last_phase;
  logic [SAMPLES*6-1:0]   r5_next;

  always_comb begin
    logic [4:0] previous_a;
    logic [4:0] previous_b;
    logic [5:0] step_a;
    logic [5:0] step_b;

    previous_a = last_phase[0 +: 5];
    previous_b = last_phase[5 +: 5];
    for (int k = 0; k < SAMPLES; k++) begin
      step_a = {1'b0, phase[(2*k)*5 +: 5]} - {1'b0, previous_a};
      step_b = {1'b0, phase[(2*k+1)*5 +: 5]} - {1'b0, previous_b};
      if (step_a[5])
        step_a = step_a + 6'(STEPS);
      if (step_b[5])
        step_b = step_b + 6'(STEPS);
      r5_next[k*6 +: 6] = step_a - step_b;
      previous_a = phase[(2*k)*5 +: 5];
      previous_b = phase[(2*k+1)*5 +: 5];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_phase <= '0;
      r5         <= '0;
    end else begin
      last_phase <= phase[(SAMPLES-1)*2*5 +: 2*5];
      r5         <= r5_next;
    end
  end

endmodule
