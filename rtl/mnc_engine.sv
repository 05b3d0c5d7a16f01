// MNC engine
//
// The input code goes through the segmented tree DEM, whose element bits c
// reach the main DAC P samples after the s_k sequences reach the correction
// FIR, so the FIR can act ahead of the main DAC. The ring samples arrive at
// 5 fs on clk, are grouped per clk40 period and decoded to the residue r5,
// and the decimation filter turns r5 into one r per sample. Everything else
// runs on clk40.
module mnc_engine #(
  parameter int P = 2,
  parameter int COEF_WIDTH = 16,
  parameter int COEF_FRAC = 10,
  parameter int FIR_FRAC = 10,
  parameter COEF_FILE = "",
  parameter int DEC_PHASE = 4,
  parameter int R_WIDTH = 16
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

  // resets and mode pins
  logic rst40_n;
  logic rst200_n;
  logic pd_sync;
  logic dem_en_sync;
  logic mnc_en_sync;
  logic cal_en_sync;
  logic adapt_en_sync;

  mnc_reset_sync u_reset40 (.clk(clk40), .rst_n(rst_n), .rst_sync_n(rst40_n));
  mnc_reset_sync u_reset200 (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst200_n));

  mnc_sync #(.WIDTH(5)) u_mode_sync (
    .clk      (clk40),
    .rst_n    (rst40_n),
    .async_in ({adapt_en, cal_en, mnc_en, dem_en, pd}),
    .sync_out ({adapt_en_sync, cal_en_sync, mnc_en_sync, dem_en_sync, pd_sync})
  );

  // The clocks stop during PD, so the raw pin is used as well to power down
  // the ADC and correction DAC without waiting for clk40.
  assign adc_off = pd | pd_sync | ~mnc_en_sync;

  // input code and DEM
  logic [9:0]        d_reg;
  logic [BLOCKS-1:0] random;
  logic [27:0]       c_dem;
  logic [BLOCKS-1:0] s_on_dem;
  logic [BLOCKS-1:0] s_neg_dem;

  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      d_reg <= '0;
    else
      d_reg <= d;
  end

  mnc_lfsr #(.BITS(BLOCKS)) u_lfsr (.clk(clk40), .rst_n(rst40_n), .random(random));

  mnc_dem u_dem (
    .d      (d_reg),
    .random (random),
    .dem_en (dem_en_sync),
    .c      (c_dem),
    .s_on   (s_on_dem),
    .s_neg  (s_neg_dem)
  );

  // s history for the FIR and the delayed main path. With the FIR output
  // registered once more, c needs P + 1 stages behind the DEM register.
  logic [TAPS*BLOCKS-1:0] s_on;
  logic [TAPS*BLOCKS-1:0] s_neg;
  logic [(P+2)*28-1:0]    c_pipe;

  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n) begin
      s_on   <= '0;
      s_neg  <= '0;
      c_pipe <= '0;
    end else begin
      s_on   <= {s_on[(TAPS-1)*BLOCKS-1:0], s_on_dem};
      s_neg  <= {s_neg[(TAPS-1)*BLOCKS-1:0], s_neg_dem};
      c_pipe <= {c_pipe[(P+1)*28-1:0], c_dem};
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

  // Correction FIR. The coefficients keep their reset values until the
  // correlators are fitted to the write port.
  logic [BLOCKS*TAPS*COEF_WIDTH-1:0]      coef;
  logic [5:0]                             x_fir;

  mnc_coef #(
    .BLOCKS    (BLOCKS),
    .TAPS      (TAPS),
    .WIDTH     (COEF_WIDTH),
    .COEF_FILE (COEF_FILE)
  ) u_coef (
    .clk         (clk40),
    .rst_n       (rst40_n),
    .write_en    (1'b0),
    .write_index ('0),
    .write_value ('0),
    .coef        (coef)
  );

  mnc_fir #(
    .BLOCKS     (BLOCKS),
    .TAPS       (TAPS),
    .COEF_WIDTH (COEF_WIDTH),
    .COEF_FRAC  (COEF_FRAC),
    .FIR_FRAC   (FIR_FRAC)
  ) u_fir (
    .s_on  (s_on),
    .s_neg (s_neg),
    .coef  (coef),
    .x     (x_fir)
  );

  // Mid code while the correction DAC is off, so its switches stay still.
  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      x <= 6'd32;
    else
      x <= adc_off ? 6'd32 : x_fir;
  end

  // ring samples to r
  logic [5*2*15-1:0] group;
  logic [5*2*15-1:0] group40;
  logic [5*6-1:0]    r5;

  mnc_capture u_capture (
    .clk   (clk),
    .clk40 (clk40),
    .rst_n (rst200_n),
    .qa    (qa),
    .qb    (qb),
    .group (group)
  );

  // The group register changes two clk periods before this edge.
  always_ff @(posedge clk40 or negedge rst40_n) begin
    if (!rst40_n)
      group40 <= '0;
    else
      group40 <= group;
  end

  mnc_residue u_residue (.clk(clk40), .rst_n(rst40_n), .group(group40), .r5(r5));

  mnc_decim #(.PHASE(DEC_PHASE), .R_WIDTH(R_WIDTH)) u_decim (
    .clk   (clk40),
    .rst_n (rst40_n),
    .r5    (r5),
    .r     (r)
  );

endmodule
