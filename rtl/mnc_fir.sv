// Correction FIR, time-shared over the five clk periods of a sample
//
// x_c = sum over k and m of a_km s_k[n+P-m], then x = clip(floor(x_c) + 32,
// 0, 63), with each coefficient cut to FIR_FRAC fractional bits. We read 50
// accumulators at every clk edge as the words rotate past the read points,
// so the five edges of one clk40 period see every coefficient once. The s
// taps are those that the engine holds during that period, and the code is
// ready a period later, at the edge that starts PH1, one clk period clear of
// the clk40 edge that takes it.
module mnc_fir #(
  parameter int BLOCKS = 27,
  parameter int TAPS = 9,
  parameter int WIDTH = 26,
  parameter int COEF_WIDTH = 14,
  parameter int COEF_FRAC = 10,
  parameter int FIR_FRAC = 10,
  parameter int LANE_WORDS = 25,
  localparam int LANES = (BLOCKS * TAPS + LANE_WORDS - 1) / LANE_WORDS,
  localparam int READS = LANES * LANE_WORDS / 5
) (
  input  logic                     clk,
  input  logic                     clk40,
  input  logic                     rst_n,
  input  logic [READS*WIDTH-1:0]   words_read,
  input  logic [4:0]               rot,
  input  logic [TAPS*BLOCKS-1:0]   s_on,
  input  logic [TAPS*BLOCKS-1:0]   s_neg,
  output logic [5:0]               x_fir
);

  localparam int COUNT = BLOCKS * TAPS;
  localparam int TERM_WIDTH = COEF_WIDTH - (COEF_FRAC - FIR_FRAC);
  localparam int TERMS = READS * 5;
  localparam int SUM_WIDTH = TERM_WIDTH + $clog2(TERMS) + 1;
  localparam int SHARE_ROWS = 4;

  // Terms enter with their sign bit flipped, which makes them unsigned, and
  // the offset this adds to every term, read or not, comes off once at the end.
  localparam logic [SUM_WIDTH-1:0] OFFSET = SUM_WIDTH'(TERMS) << (TERM_WIDTH - 1);

  // clk40 seen from clk
  // Sampled on the falling edge, half a period from the rising clk edge that
  // clk40 follows. The rising edge that starts PH0 restarts the sum, the one
  // that starts PH1 takes the code.
  logic clk40_mid;
  logic clk40_seen;
  logic clk40_seen_last;
  logic restart;
  logic take_code;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      clk40_mid <= 1'b0;
    else
      clk40_mid <= clk40;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clk40_seen      <= 1'b0;
      clk40_seen_last <= 1'b0;
    end else begin
      clk40_seen      <= clk40_mid;
      clk40_seen_last <= clk40_seen;
    end
  end

  assign restart   = ~clk40_mid & clk40_seen;
  assign take_code = ~clk40_seen & clk40_seen_last;

  // s of the word that each read point will hold after the next edge
  // Read j of lane L is its position 5j.
  logic [4:0]       next_turn;
  logic [READS-1:0] next_on;
  logic [READS-1:0] next_neg;
  logic [READS-1:0] term_on;
  logic [READS-1:0] term_neg;

  assign next_turn = (rot == 5'(LANE_WORDS - 1)) ? 5'd0 : rot + 5'd1;

  for (genvar read = 0; read < READS; read++) begin : g_read
    localparam int LANE = read / (LANE_WORDS / 5);
    localparam int POSITION = 5 * (read % (LANE_WORDS / 5));
    logic [LANE_WORDS-1:0] turn_on;
    logic [LANE_WORDS-1:0] turn_neg;

    for (genvar turn = 0; turn < LANE_WORDS; turn++) begin : g_turn
      localparam int INDEX = LANE * LANE_WORDS + (POSITION + turn) % LANE_WORDS;
      if (INDEX < COUNT) begin : g_tap
        assign turn_on[turn]  = s_on[(INDEX % TAPS) * BLOCKS + INDEX / TAPS];
        assign turn_neg[turn] = s_neg[(INDEX % TAPS) * BLOCKS + INDEX / TAPS];
      end else begin : g_spare
        assign turn_on[turn]  = 1'b0;
        assign turn_neg[turn] = 1'b0;
      end
    end

    assign next_on[read]  = turn_on[next_turn];
    assign next_neg[read] = turn_neg[next_turn];
  end

  // carry-save reduction
  // Full adders take the rows in threes until at most target rows are left.
  // Every carry row has a free LSB, and the unit bits fill those in order,
  // so counting them costs no adders of its own. The result holds the rows
  // and, above them, the unit bits that found no slot.
  localparam int RESULT_WIDTH = READS * SUM_WIDTH + READS;

  function automatic logic [RESULT_WIDTH-1:0] reduce(logic [READS*SUM_WIDTH-1:0] rows, int count,
                                                     int target, logic [READS-1:0] ones);
    logic [SUM_WIDTH-1:0] row [READS];
    logic [SUM_WIDTH-1:0] a;
    logic [SUM_WIDTH-1:0] b;
    logic [SUM_WIDTH-1:0] c;
    logic [SUM_WIDTH-1:0] carry;
    logic [READS-1:0]     left;
    int groups;
    int slot;

    for (int i = 0; i < count; i++)
      row[i] = rows[i*SUM_WIDTH +: SUM_WIDTH];

    // in place, since a layer writes no row it has yet to read
    slot = 0;
    while (count > target) begin
      groups = count / 3;
      for (int g = 0; g < groups; g++) begin
        a = row[3*g];
        b = row[3*g + 1];
        c = row[3*g + 2];
        carry = (a & b) | (a & c) | (b & c);
        row[2*g] = a ^ b ^ c;
        row[2*g + 1] = {carry[SUM_WIDTH-2:0], (slot < READS) ? ones[slot < READS ? slot : 0] : 1'b0};
        slot++;
      end
      for (int p = 3 * groups; p < count; p++)
        row[p - groups] = row[p];
      count = count - groups;
    end

    left = '0;
    for (int i = 0; slot + i < READS; i++)
      left[i] = ones[slot + i];
    rows = '0;
    for (int i = 0; i < count; i++)
      rows[i*SUM_WIDTH +: SUM_WIDTH] = row[i];
    return {left, rows};
  endfunction

  // terms of the read words
  // A term is the word for s = +1, its one's complement for s = -1 (the
  // missing one goes in as a unit bit) and zero for s = 0, so each bit picks
  // one of two per-term levels. Terms enter with their sign bit flipped,
  // which makes them unsigned.
  function automatic logic [RESULT_WIDTH-1:0] share_of(logic [READS*WIDTH-1:0] words,
                                                       logic [READS-1:0] on, logic [READS-1:0] neg);
    logic [READS*SUM_WIDTH-1:0] rows;
    logic [TERM_WIDTH-1:0]      coef;
    logic [TERM_WIDTH-1:0]      term;
    logic                       level_one;
    logic                       level_zero;
    for (int read = 0; read < READS; read++) begin
      coef = words[(read + 1) * WIDTH - 1 -: TERM_WIDTH];
      level_one  = on[read] & ~neg[read];
      level_zero = on[read] & neg[read];
      for (int b = 0; b < TERM_WIDTH; b++)
        term[b] = coef[b] ? level_one : level_zero;
      term[TERM_WIDTH-1] = ~term[TERM_WIDTH-1];
      rows[read * SUM_WIDTH +: SUM_WIDTH] = SUM_WIDTH'(term);
    end
    return reduce(rows, READS, SHARE_ROWS, on & neg);
  endfunction

  // one share per clk edge, and the running sum of five, in carry-save form
  localparam int ROW_BITS = READS * SUM_WIDTH;

  logic [SHARE_ROWS*SUM_WIDTH-1:0]      share;
  logic [READS-1:0]                     share_ones;
  logic [2*SUM_WIDTH-1:0]               running;
  logic signed [SUM_WIDTH-1:0]          total;
  logic signed [SUM_WIDTH-FIR_FRAC-1:0] whole;

  assign whole = total[SUM_WIDTH-1:FIR_FRAC];

  always_ff @(posedge clk or negedge rst_n) begin
    logic [RESULT_WIDTH-1:0] share_result;
    logic [RESULT_WIDTH-1:0] running_result;

    if (!rst_n) begin
      term_on    <= '0;
      term_neg   <= '0;
      share      <= '0;
      share_ones <= '0;
      running    <= '0;
      total      <= '0;
      x_fir      <= 6'd32;
    end else begin
      share_result = share_of(words_read, term_on, term_neg);
      running_result = reduce(ROW_BITS'({restart ? {2*SUM_WIDTH{1'b0}} : running, share}),
                              SHARE_ROWS + 2, 2, share_ones);

      term_on    <= next_on;
      term_neg   <= next_neg;
      share      <= share_result[SHARE_ROWS*SUM_WIDTH-1:0];
      share_ones <= share_result[ROW_BITS +: READS];
      running    <= running_result[2*SUM_WIDTH-1:0];

      // sum, then floor, offset and clip
      if (restart)
        total <= running[SUM_WIDTH-1:0] + running[2*SUM_WIDTH-1:SUM_WIDTH] - OFFSET;
      if (take_code) begin
        if (whole < -32)
          x_fir <= 6'd0;
        else if (whole > 31)
          x_fir <= 6'd63;
        else
          x_fir <= 6'(whole + 32);
      end
    end
  end

endmodule
