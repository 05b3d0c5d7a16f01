// Ring sample capture, phase decoding and deserialiser
//
// The ring samples are taken on the falling clk edge, in the middle of the
// period in which the sampler holds them, registered on the rising edge and
// decoded to ring phases in the clk period after. clk40 is sampled the same
// way, and the five phases of one clk40 period (those of the samples the
// sampler took at the clk edges starting phases 0 to 4) are moved as a group
// into a holding register at the edge that starts the next PH1. The
// alignment comes from clk40 in every period, so it is the same after reset
// and after PD.
module mnc_capture #(
  parameter int STAGES = 15,
  parameter int SAMPLES = 5
) (
  input  logic                       clk,
  input  logic                       clk40,
  input  logic                       rst_n,
  input  logic [STAGES-1:0]          qa,
  input  logic [STAGES-1:0]          qb,
  output logic [SAMPLES*2*5-1:0]     group,
  output logic [SAMPLES*2*5-1:0]     idle_group
);

  logic [2*STAGES-1:0]         captured;
  logic [2*STAGES-1:0]         sample;
  logic [2*5-1:0]              phases;
  logic                        clk40_low;
  logic                        clk40_seen;
  logic                        clk40_seen_last;
  logic [(SAMPLES-1)*2*5-1:0]  shift;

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

  // phases of ring A (low five bits) and ring B
  mnc_phase #(.STAGES(STAGES)) u_phase_a (.bits(sample[STAGES-1:0]), .phase(phases[4:0]));
  mnc_phase #(.STAGES(STAGES)) u_phase_b (.bits(sample[2*STAGES-1:STAGES]), .phase(phases[9:5]));

  // Registers reset to the phase of an all-zero sample, as if the zero
  // samples of reset had been decoded.
  logic [4:0] idle_phase;

  mnc_phase #(.STAGES(STAGES)) u_phase_idle (.bits('0), .phase(idle_phase));

  assign idle_group = {2*SAMPLES{idle_phase}};

  // decode, shift and group
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample          <= '0;
      shift           <= idle_group[(SAMPLES-1)*2*5-1:0];
      clk40_seen      <= 1'b0;
      clk40_seen_last <= 1'b0;
      group           <= idle_group;
    end else begin
      sample          <= captured;
      shift           <= {phases, shift[(SAMPLES-1)*2*5-1:2*5]};
      clk40_seen      <= clk40_low;
      clk40_seen_last <= clk40_seen;
      if (!clk40_seen && clk40_seen_last)
        group <= {phases, shift};
    end
  end

endmodule
