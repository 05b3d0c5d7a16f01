// MNC engine
//
// The input code goes through the segmented tree DEM, whose element bits c
// reach the main DAC P samples after the s_k sequences reach the correction
// FIR, so the FIR can act ahead of the main DAC. The ring samples arrive at
// 5 fs on clk, are grouped per clk40 period and decoded to the residue r5,
// and the decimation filter turns r5 into one r per sample. The correlators
// fold s_k * r into the FIR coefficients, and they and the FIR share the
// five clk edges of each sample; everything else runs on clk40.
module mnc_engine #(
  parameter int P = 2,
  parameter int Q = 7,
  parameter int COEF_WIDTH = 14,
  parameter int COEF_FRAC = 10,
  parameter int FIR_FRAC = 10,
  parameter COEF_FILE = "",
  parameter int DEC_PHASE = 4,
  parameter int R_WIDTH = 16,
  parameter int ACC_WIDTH = 26,
  parameter int CAL_SHIFT = 21,
  parameter int CAL_COARSE_SHIFT = 14,
  parameter int CAL_COARSE_SAMPLES = 1048576,
  parameter int ADAPT_SHIFT = 36,
  parameter int UPDATE_DELAY = 64
) (
  input  logic                      clk,
  input  logic                      clk40,
  input  logic                      rst_n,
  input  logic                      pd,
  input  logic                      dem_en,
  input  logic                      mnc_en,
  input  logic                      cal_en,
  input  logic                      adapt_en,
  input  logic [9:0]                d,
  input  logic [14:0]               qa,
  input  logic [14:0]               qb,
  output logic [27:0]               c,
  output logic [5:0]                x,
  output logic                      adc_off,
  output logic signed [R_WIDTH-1:0] r
);

  localparam int BLOCKS = 27;
  localparam int TAPS = 9;
  localparam int LANE_WORDS = 25;
  localparam int LANES = (BLOCKS * TAPS + LANE_WORDS - 1) / LANE_WORDS;
  localparam int READS = LANES * LANE_WORDS / 5;
  localparam int HISTORY = Q + 2 + TAPS;

  // resets and mode pins
  logic rst40_n;
  logic rst200_n;
  logic run40_n;
  logic pd_sync;
  logic dem_en_sync;
  logic mnc_en_sync;
  logic cal_en_sync;
  logic adapt_en_sync;
  logic dem_en_next;
  logic [4:0] mode_next;

  mnc_reset_sync u_reset40 (.clk(clk40), .rst_n(rst_n), .rst_sync_n(rst40_n));
  mnc_reset_sync u_reset200 (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst200_n));

  // The clocks may stop before clk40 sees PD, so PD clears the update mode
  // and delay through a reset synchroniser of its own.
  mnc_reset_sync u_run40 (.clk(clk40), .rst_n(rst_n & ~pd), .rst_sync_n(run40_n));

  mnc_sync #(.WIDTH(5)) u_mode_sync (
    .clk       (clk40),
    .rst_n     (rst40_n),
    .async_in  ({adapt_en, cal_en, mnc_en, dem_en, pd}),
    .sync_out  ({adapt_en_sync, cal_en_sync, mnc_en_sync, dem_en_sync, pd_sync}),
    .sync_next (mode_next)
  );

  assign dem_en_next = mode_next[1];

  // The clocks stop during PD, so the raw pin is used as well to power down
  // the ADC and correction DAC without waiting for clk40.
  assign adc_off = pd | pd_sync | ~mnc_en_sync;

  // input code and calibration toggle
  // The toggle runs between D = 411 and 412 (n = 474 and 475). Of all pairs of
  // adjacent codes it keeps the least busy switching blocks busiest: every s_k
  // is nonzero in at least 18% of samples (under 2% for some near mid-scale),
  // and the one-step swing keeps the ADC input small.
  localparam logic [9:0] TOGGLE_LOW = 10'd411;

  logic [9:0]        d_reg;
  logic [9:0]        code_next;
  logic              toggle_high;
  logic [BLOCKS-1:0] random;
  logic [BLOCKS-1:0] random_next;

  assign code_next = cal_en_sync ? TOGGLE_LOW + 10'(toggle_high) : d;

  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n) begin
      d_reg       <= '0;
      toggle_high <= 1'b0;
    end else begin
      d_reg       <= code_next;
      toggle_high <= ~toggle_high;
    end
  end

  mnc_lfsr #(.BITS(BLOCKS)) u_lfsr (
    .clk         (clk40),
    .rst_n       (rst40_n),
    .random      (random),
    .random_next (random_next)
  );

  // DEM
  // It works on the values that d_reg, random and dem_en_sync take at the
  // next edge and is registered there, so its outputs hold exactly when a
  // DEM behind d_reg would settle, but the FIR reads a register. The reset
  // values are those of code 0 with the DEM off.
  logic [27:0]       c_dem;
  logic [BLOCKS-1:0] s_on_dem;
  logic [BLOCKS-1:0] s_neg_dem;
  logic [27:0]       c_dem_next;
  logic [BLOCKS-1:0] s_on_dem_next;
  logic [BLOCKS-1:0] s_neg_dem_next;
  logic [27:0]       c_dem_reset;
  logic [BLOCKS-1:0] s_on_dem_reset;
  logic [BLOCKS-1:0] s_neg_dem_reset;

  mnc_dem u_dem (
    .d      (code_next),
    .random (random_next),
    .dem_en (dem_en_next),
    .c      (c_dem_next),
    .s_on   (s_on_dem_next),
    .s_neg  (s_neg_dem_next)
  );

  mnc_dem u_dem_reset (
    .d      (10'd0),
    .random ({BLOCKS{1'b0}}),
    .dem_en (1'b0),
    .c      (c_dem_reset),
    .s_on   (s_on_dem_reset),
    .s_neg  (s_neg_dem_reset)
  );

  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n) begin
      c_dem     <= c_dem_reset;
      s_on_dem  <= s_on_dem_reset;
      s_neg_dem <= s_neg_dem_reset;
    end else begin
      c_dem     <= c_dem_next;
      s_on_dem  <= s_on_dem_next;
      s_neg_dem <= s_neg_dem_next;
    end
  end

  // s history and the delayed main path
  // Entry j of the history holds s of the sample j edges older than the DEM
  // register. The FIR reads entries 0 to TAPS-1 and the correlators entries
  // Q+2 to Q+TAPS+1, both for the clk40 period that follows. With the FIR
  // output registered once more, c needs P + 1 stages behind the DEM register.
  logic [(HISTORY-1)*BLOCKS-1:0] older_on;
  logic [(HISTORY-1)*BLOCKS-1:0] older_neg;
  logic [HISTORY*BLOCKS-1:0]     s_on;
  logic [HISTORY*BLOCKS-1:0]     s_neg;
  logic [(P+2)*28-1:0]           c_pipe;

  assign s_on  = {older_on, s_on_dem};
  assign s_neg = {older_neg, s_neg_dem};

  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n) begin
      older_on  <= '0;
      older_neg <= '0;
      c_pipe    <= '0;
    end else begin
      older_on  <= s_on[(HISTORY-1)*BLOCKS-1:0];
      older_neg <= s_neg[(HISTORY-1)*BLOCKS-1:0];
      c_pipe    <= {c_pipe[(P+1)*28-1:0], c_dem};
    end
  end

  // The element bits leave on the falling clk40 edge, at the start of PH4. Latch A
  // evaluates in PH1, so a bit then changes 10 ns after it closes and 10 ns before
  // it opens again. Launched on the rising edge, a bit changed as PH1 fell and could
  // overwrite latch A through its still-open tail at ss_cold.
  always_ff @(negedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      c <= '0;
    else
      c <= c_pipe[(P+1)*28 +: 28];
  end

  // update mode
  // Updates need DEM and MNC on, CAL_EN or ADAPT_EN, and UPDATE_DELAY samples
  // of that (and of clocks after PD) for the ADC and r to settle.
  localparam int MODE_OFF = 0;
  localparam int MODE_COARSE = 1;
  localparam int MODE_FINE = 2;
  localparam int MODE_ADAPT = 3;
  localparam int DELAY_BITS = $clog2(UPDATE_DELAY + 2);
  localparam int COARSE_BITS = $clog2(CAL_COARSE_SAMPLES + 2);

  logic                   can_update;
  logic [DELAY_BITS-1:0]  wait_count;
  logic [COARSE_BITS-1:0] coarse_count;
  logic                   ready;
  logic [1:0]             update_mode;

  assign can_update = dem_en_sync & mnc_en_sync & (cal_en_sync | adapt_en_sync) & ~pd_sync;
  assign ready      = can_update && wait_count == DELAY_BITS'(UPDATE_DELAY);

  always_ff @(posedge clk40 or negedge run40_n) begin
    if (!run40_n) begin
      wait_count  <= '0;
      update_mode <= 2'(MODE_OFF);
    end else begin
      if (!can_update)
        wait_count <= '0;
      else if (!ready)
        wait_count <= wait_count + 1'b1;

      if (!ready)
        update_mode <= 2'(MODE_OFF);
      else if (!cal_en_sync)
        update_mode <= 2'(MODE_ADAPT);
      else if (coarse_count != COARSE_BITS'(CAL_COARSE_SAMPLES))
        update_mode <= 2'(MODE_COARSE);
      else
        update_mode <= 2'(MODE_FINE);
    end
  end

  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      coarse_count <= '0;
    else if (!cal_en_sync)
      coarse_count <= '0;
    else if (ready && coarse_count != COARSE_BITS'(CAL_COARSE_SAMPLES))
      coarse_count <= coarse_count + 1'b1;
  end

  // correlators, accumulators and FIR
  // The accumulator LSB (2^-22 x step, 2^-24 D_avg) is set by the variance
  // that stochastic rounding leaves, about d E|r| / (2 h_c[Q]) per
  // coefficient whatever the gain. r gives about 4.2 counts per D_avg (a ring
  // step difference of 0.0164 per code times the decimator's gain of 257), so
  // a -1 dBFS sine has E|r| near 1,200 counts, and with h_c[Q] near 0.8
  // counts per x step the 243 coefficients, s nonzero half the time, leave
  // about 4,900 d D_avg^2 in band for d in x steps. A d of 2^-22 keeps that
  // near 0.001 D_avg^2.
  logic [READS*ACC_WIDTH-1:0]  words_read;
  logic [4:0]                  rot;
  logic [LANES-1:0]            update_on;
  logic [LANES-1:0]            update_neg;
  logic signed [ACC_WIDTH-1:0] inc_pos;
  logic signed [ACC_WIDTH-1:0] inc_neg;
  logic [5:0]                  x_fir;

  mnc_coef #(
    .BLOCKS     (BLOCKS),
    .TAPS       (TAPS),
    .WIDTH      (ACC_WIDTH),
    .COEF_WIDTH (COEF_WIDTH),
    .COEF_FILE  (COEF_FILE),
    .LANE_WORDS (LANE_WORDS)
  ) u_coef (
    .clk        (clk),
    .rst_n      (rst200_n),
    .update_on  (update_on),
    .update_neg (update_neg),
    .inc_pos    (inc_pos),
    .inc_neg    (inc_neg),
    .words_read (words_read),
    .rot        (rot)
  );

  mnc_corr #(
    .BLOCKS       (BLOCKS),
    .TAPS         (TAPS),
    .WIDTH        (ACC_WIDTH),
    .LSB_SHIFT    (COEF_FRAC + ACC_WIDTH - COEF_WIDTH),
    .R_WIDTH      (R_WIDTH),
    .COARSE_SHIFT (CAL_COARSE_SHIFT),
    .FINE_SHIFT   (CAL_SHIFT),
    .ADAPT_SHIFT  (ADAPT_SHIFT),
    .LANE_WORDS   (LANE_WORDS)
  ) u_corr (
    .clk        (clk),
    .rst_n      (rst200_n),
    .mode       (update_mode),
    .pd         (pd),
    .r          (r),
    .s_on       (s_on[(Q+2)*BLOCKS +: TAPS*BLOCKS]),
    .s_neg      (s_neg[(Q+2)*BLOCKS +: TAPS*BLOCKS]),
    .rot        (rot),
    .update_on  (update_on),
    .update_neg (update_neg),
    .inc_pos    (inc_pos),
    .inc_neg    (inc_neg)
  );

  mnc_fir #(
    .BLOCKS     (BLOCKS),
    .TAPS       (TAPS),
    .WIDTH      (ACC_WIDTH),
    .COEF_WIDTH (COEF_WIDTH),
    .COEF_FRAC  (COEF_FRAC),
    .FIR_FRAC   (FIR_FRAC),
    .LANE_WORDS (LANE_WORDS)
  ) u_fir (
    .clk    (clk),
    .clk40  (clk40),
    .rst_n  (rst200_n),
    .words_read (words_read),
    .rot    (rot),
    .s_on   (s_on[TAPS*BLOCKS-1:0]),
    .s_neg  (s_neg[TAPS*BLOCKS-1:0]),
    .x_fir  (x_fir)
  );

  // Mid code while the correction DAC is off, so its switches stay still.
  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      x <= 6'd32;
    else
      x <= adc_off ? 6'd32 : x_fir;
  end

  // ring samples to r
  logic [5*2*5-1:0] group;
  logic [5*2*5-1:0] idle_group;
  logic [5*2*5-1:0] group40;
  logic [5*6-1:0]    r5;

  mnc_capture u_capture (
    .clk   (clk),
    .clk40 (clk40),
    .rst_n (rst200_n),
    .qa    (qa),
    .qb         (qb),
    .group      (group),
    .idle_group (idle_group)
  );

  // The group register changes one clk period before this edge.
  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      group40 <= idle_group;
    else
      group40 <= group;
  end

  mnc_residue u_residue (.clk(clk40), .rst_n(rst40_n), .phase(group40), .r5(r5));

  mnc_decim #(.PHASE(DEC_PHASE), .R_WIDTH(R_WIDTH)) u_decim (
    .clk   (clk40),
    .rst_n (rst40_n),
    .r5    (r5),
    .r     (r)
  );

  // a_km for benches, in accumulator LSBs (2^-(COEF_FRAC + ACC_WIDTH - COEF_WIDTH) x steps)
  function automatic logic signed [ACC_WIDTH-1:0] coefficient(int k, int m);
    return u_coef.coefficient(k * TAPS + m);
  endfunction

endmodule
