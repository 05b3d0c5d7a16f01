// Decimation filter from 5 fs to fs
//
// A 33-tap linear-phase low-pass at 5 fs, kept only at the output phase
// PHASE of each clk40 period (0 puts the newest tap on the first sample of
// the group, 4 on the last). The taps are a least-squares fit with the pass
// band up to 0.42 fs and stop bands of +-0.42 fs around fs and 2 fs,
// rounded to integers (DC gain 257, at least 25 dB down from 0.58 fs).
module mnc_decim #(
  parameter int SAMPLES = 5,
  parameter int PHASE = 4,
  parameter int R_WIDTH = 16
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic [SAMPLES*6-1:0]         r5,
  output logic signed [R_WIDTH-1:0]    r
);

  localparam int TAPS = 33;
  localparam int HALF = TAPS / 2;
  localparam int GROUPS = (TAPS + 2 * SAMPLES - 2) / SAMPLES;
  localparam int HISTORY = GROUPS * SAMPLES;

  // taps 0 to 16, tap 32 - j equals tap j
  function automatic int tap(int j);
    case (j)
      0, 1:   tap = j + 1;
      2:      tap = 3;
      3, 4:   tap = 4;
      5:      tap = 1;
      6:      tap = -2;
      7:      tap = -6;
      8:      tap = -8;
      9:      tap = -9;
      10:     tap = -5;
      11:     tap = 2;
      12:     tap = 13;
      13:     tap = 25;
      14:     tap = 36;
      15:     tap = 44;
      default: tap = 47;
    endcase
  endfunction

  // history, index 0 is the newest fine sample
  logic [(HISTORY-SAMPLES)*6-1:0] older;
  logic [HISTORY*6-1:0]           history;
  logic signed [R_WIDTH-1:0]       r_next;

  always_comb begin
    for (int i = 0; i < SAMPLES; i++)
      history[i*6 +: 6] = r5[(SAMPLES-1-i)*6 +: 6];
    history[HISTORY*6-1:SAMPLES*6] = older;
  end

  // symmetric taps share one product
  always_comb begin
    logic signed [6:0] pair;
    int newest;

    newest = SAMPLES - 1 - PHASE;
    r_next = R_WIDTH'(tap(HALF)) * R_WIDTH'($signed(history[(newest + HALF)*6 +: 6]));
    for (int j = 0; j < HALF; j++) begin
      pair = 7'($signed(history[(newest + j)*6 +: 6]))
           + 7'($signed(history[(newest + TAPS - 1 - j)*6 +: 6]));
      r_next = r_next + R_WIDTH'(tap(j)) * R_WIDTH'(pair);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      older <= '0;
      r     <= '0;
    end else begin
      older <= history[(HISTORY-SAMPLES)*6-1:0];
      r     <= r_next;
    end
  end

endmodule
