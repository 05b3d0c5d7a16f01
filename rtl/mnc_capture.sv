// Ring sample capture and deserialiser
//
// The ring samples are taken on the falling clk edge, in the middle of the
// period in which the sampler holds them, and shifted in on the rising edge.
// clk40 is sampled the same way, and the five samples of one clk40 period
// (those the sampler took at the clk edges starting phases 0 to 4) are moved
// as a group into a holding register at the edge that starts the next phase
// 0. The alignment comes from clk40 in every period, so it is the same after
// reset and after PD.
module mnc_capture #(
  parameter int STAGES = 15,
  parameter int SAMPLES = 5
) (
  input  logic                                   clk,
  input  logic                                   clk40,
  input  logic                                   rst_n,
  input  logic [STAGES-1:0]                      qa,
  input  logic [STAGES-1:0]                      qb,
  output logic [SAMPLES*2*STAGES-1:0]            group
);

  logic [2*STAGES-1:0]    captured;
  logic                   clk40_low;
  logic                   clk40_seen;
  logic                   clk40_seen_last;
  logic [(SAMPLES-1)*2*STAGES-1:0] shift;

  // Falling edge on purpose: the sampler output and clk40 both move just
  // after a rising clk edge, so this keeps a half period of margin either way.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      captured  <= '0;
      clk40_low <= 1'b0;
    end else begin
      captured  <= {qb, qa};
      clk40_low <= clk40;
    end
  end

  // shift and group
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift           <= '0;
      clk40_seen      <= 1'b0;
      clk40_seen_last <= 1'b0;
      group           <= '0;
    end else begin
      shift           <= {captured, shift[(SAMPLES-1)*2*STAGES-1:2*STAGES]};
      clk40_seen      <= clk40_low;
      clk40_seen_last <= clk40_seen;
      if (clk40_seen && clk40_seen_last)
        group <= {captured, shift};
    end
  end

endmodule
