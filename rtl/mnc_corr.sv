// Correlator steps for the coefficient accumulators
//
// An accumulator takes s_k[n+P-Q-m] * r[n], scaled by the mode's gain
// 2^-SHIFT in x steps per r count, as it passes its lane head, which is on
// one sample in five. Both signs of the scaled r are formed once for all
// lanes and rounded to the accumulator LSB with one shared random number,
// which keeps every rounding unbiased. Everything is registered one clk edge
// ahead of the head that uses it, so the update path is only the adder.
module mnc_corr #(
  parameter int BLOCKS = 27,
  parameter int TAPS = 9,
  parameter int WIDTH = 26,
  parameter int LSB_SHIFT = 22,
  parameter int R_WIDTH = 16,
  parameter int COARSE_SHIFT = 14,
  parameter int FINE_SHIFT = 21,
  parameter int ADAPT_SHIFT = 36,
  parameter int LANE_WORDS = 25,
  localparam int LANES = (BLOCKS * TAPS + LANE_WORDS - 1) / LANE_WORDS
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic [1:0]                 mode,
  input  logic                       pd,
  input  logic signed [R_WIDTH-1:0]  r,
  input  logic [TAPS*BLOCKS-1:0]     s_on,
  input  logic [TAPS*BLOCKS-1:0]     s_neg,
  input  logic [4:0]                 rot,
  output logic [LANES-1:0]           update_on,
  output logic [LANES-1:0]           update_neg,
  output logic signed [WIDTH-1:0]    inc_pos,
  output logic signed [WIDTH-1:0]    inc_neg
);

  localparam int COUNT = BLOCKS * TAPS;
  localparam int MODE_OFF = 0;
  localparam int MODE_COARSE = 1;
  localparam int MODE_FINE = 2;
  localparam int MODE_ADAPT = 3;

  function automatic int max3(int a, int b, int c);
    int m = (a > b) ? a : b;
    return (m > c) ? m : c;
  endfunction

  function automatic int min3(int a, int b, int c);
    int m = (a < b) ? a : b;
    return (m < c) ? m : c;
  endfunction

  // The scaled r is held with ROUND_BITS below the accumulator LSB.
  localparam int ROUND_BITS = (max3(COARSE_SHIFT, FINE_SHIFT, ADAPT_SHIFT) > LSB_SHIFT) ?
                              max3(COARSE_SHIFT, FINE_SHIFT, ADAPT_SHIFT) - LSB_SHIFT : 0;
  localparam int MAX_LEFT = ROUND_BITS + LSB_SHIFT - min3(COARSE_SHIFT, FINE_SHIFT, ADAPT_SHIFT);
  localparam int SCALED_WIDTH = R_WIDTH + MAX_LEFT + 2;

  // The largest step, 2^(R_WIDTH - 1 + LSB_SHIFT - SHIFT) LSBs, must stay
  // within half the accumulator range, so steps need no clamp.
  if (min3(COARSE_SHIFT, FINE_SHIFT, ADAPT_SHIFT) < LSB_SHIFT + R_WIDTH + 1 - WIDTH)
    $error("mnc_corr: a gain shift is too small for the accumulator width");

  // rounding bits, fresh at every clk edge
  logic [(ROUND_BITS > 0 ? ROUND_BITS : 1)-1:0] dither;

  if (ROUND_BITS > 0) begin : g_dither
    mnc_lfsr #(.BITS(ROUND_BITS), .SEED(31'h5D3A_0C71)) u_lfsr (
      .clk         (clk),
      .rst_n       (rst_n),
      .random      (dither),
      .random_next ()
    );
  end else begin : g_no_dither
    assign dither = 1'b0;
  end

  // scaled r, both signs, rounded to the LSB
  logic signed [SCALED_WIDTH-1:0] scaled;
  logic signed [WIDTH-1:0]        inc_pos_next;
  logic signed [WIDTH-1:0]        inc_neg_next;

  always_comb begin
    logic signed [SCALED_WIDTH-1:0] wide_r;
    logic signed [SCALED_WIDTH-1:0] noise;

    wide_r = SCALED_WIDTH'(r);
    case (mode)
      2'(MODE_COARSE): scaled = wide_r <<< (ROUND_BITS + LSB_SHIFT - COARSE_SHIFT);
      2'(MODE_FINE):   scaled = wide_r <<< (ROUND_BITS + LSB_SHIFT - FINE_SHIFT);
      2'(MODE_ADAPT):  scaled = wide_r <<< (ROUND_BITS + LSB_SHIFT - ADAPT_SHIFT);
      default:         scaled = '0;
    endcase

    noise = (ROUND_BITS > 0) ? SCALED_WIDTH'({1'b0, dither}) : '0;
    inc_pos_next = WIDTH'((scaled + noise) >>> ROUND_BITS);
    inc_neg_next = WIDTH'((noise - scaled) >>> ROUND_BITS);
  end

  // s of the word that each lane head will hold after the next edge
  logic [4:0]       next_turn;
  logic [LANES-1:0] next_on;
  logic [LANES-1:0] next_neg;

  assign next_turn = (rot == 5'(LANE_WORDS - 1)) ? 5'd0 : rot + 5'd1;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    logic [LANE_WORDS-1:0] turn_on;
    logic [LANE_WORDS-1:0] turn_neg;

    for (genvar turn = 0; turn < LANE_WORDS; turn++) begin : g_turn
      localparam int INDEX = lane * LANE_WORDS + turn;
      if (INDEX < COUNT) begin : g_tap
        assign turn_on[turn]  = s_on[(INDEX % TAPS) * BLOCKS + INDEX / TAPS];
        assign turn_neg[turn] = s_neg[(INDEX % TAPS) * BLOCKS + INDEX / TAPS];
      end else begin : g_spare
        assign turn_on[turn]  = 1'b0;
        assign turn_neg[turn] = 1'b0;
      end
    end

    assign next_on[lane]  = turn_on[next_turn];
    assign next_neg[lane] = turn_neg[next_turn];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      update_on  <= '0;
      update_neg <= '0;
      inc_pos    <= '0;
      inc_neg    <= '0;
    end else begin
      // The raw PD pin stops new updates at once, since the clocks may
      // stop before the synchronised mode sees it.
      update_on  <= (mode != 2'(MODE_OFF) && !pd) ? next_on : '0;
      update_neg <= next_neg;
      inc_pos    <= inc_pos_next;
      inc_neg    <= inc_neg_next;
    end
  end

endmodule
