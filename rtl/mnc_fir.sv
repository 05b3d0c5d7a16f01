// Correction FIR and its 6-bit code
//
// x_c = sum over k and m of a_km s_k[n+P-m], then x = clip(floor(x_c) + 32,
// 0, 63). Entry m * BLOCKS + k of s_on and s_neg is s_k[n+P-m]. Each
// coefficient is cut to FIR_FRAC fractional bits before the sum. A term with
// s = -1 is added as its one's complement, and the missing ones are added
// once as a count at the end.
module mnc_fir #(
  parameter int BLOCKS = 27,
  parameter int TAPS = 9,
  parameter int COEF_WIDTH = 16,
  parameter int COEF_FRAC = 10,
  parameter int FIR_FRAC = 10
) (
  input  logic [TAPS*BLOCKS-1:0]             s_on,
  input  logic [TAPS*BLOCKS-1:0]             s_neg,
  input  logic [BLOCKS*TAPS*COEF_WIDTH-1:0]  coef,
  output logic [5:0]                         x
);

  localparam int TERM_WIDTH = COEF_WIDTH - (COEF_FRAC - FIR_FRAC);
  localparam int SUM_WIDTH = TERM_WIDTH + $clog2(BLOCKS * TAPS) + 1;
  localparam int INT_WIDTH = SUM_WIDTH - FIR_FRAC;

  logic signed [SUM_WIDTH-1:0] sum;
  logic signed [INT_WIDTH-1:0] whole;

  always_comb begin
    logic signed [TERM_WIDTH-1:0] term;
    logic on;
    logic neg;
    logic [$clog2(BLOCKS * TAPS + 1)-1:0] negatives;

    sum = '0;
    negatives = '0;
    for (int k = 0; k < BLOCKS; k++) begin
      for (int m = 0; m < TAPS; m++) begin
        on = s_on[m * BLOCKS + k];
        neg = s_neg[m * BLOCKS + k];
        term = coef[(k * TAPS + m + 1) * COEF_WIDTH - 1 -: TERM_WIDTH];
        term = (term ^ {TERM_WIDTH{neg}}) & {TERM_WIDTH{on}};
        sum = sum + SUM_WIDTH'(term);
        negatives = negatives + 1'(on & neg);
      end
    end
    sum = sum + SUM_WIDTH'(negatives);

    // floor, offset and clip
    whole = sum >>> FIR_FRAC;
    if (whole < -32)
      x = 6'd0;
    else if (whole > 31)
      x = 6'd63;
    else
      x = 6'(whole + 32);
  end

endmodule
