// MNC engine as one d_cosim instance for ngspice
//
// The Icarus shim of d_cosim garbles ports wider than 32 bits, so the
// 48-bit input and 35-bit output are split into ports of at most 32 bits.
// The shim lists the ports in declaration order, each from its MSB, so the
// instance's node lists read din47 .. din0 and dout34 .. dout0 as if each
// were one vector.
`timescale 1ns / 1ps

module zinmnc_cosim #(
  parameter COEF_FILE = "",
  parameter TONE = 0
) (
  input  wire [14:0] qb,    // din[47:33]
  input  wire [14:0] qa,    // din[32:18]
  input  wire [9:0]  d,     // din[17:8]
  input  wire [7:0]  ctrl,  // din[7:0]
  output wire        adc_off, // dout[34]
  output wire [5:0]  x,     // dout[33:28]
  output wire [27:0] c      // dout[27:0]
);

  wire signed [15:0] r;

  // data source for the tone benches
  // With TONE set, a 17/128 fs sine at -1 dBFS replaces the D pins. It is clocked by clk40
  // as a system's source would be, so the engine takes each word one period after it is set.
  reg [9:0] tone [0:127];
  reg [9:0] tone_d = 10'd512;
  reg [6:0] tone_index = 7'd0;

  initial begin : fill
    integer n;
    for (n = 0; n < 128; n = n + 1)
      tone[n] = $rtoi(511.5 + 455.9 * $sin(2.0 * 3.14159265358979 * 17.0 * n / 128.0) + 0.5);
  end

  always @(posedge ctrl[1]) begin
    tone_d <= tone[tone_index];
    tone_index <= tone_index + 7'd1;
  end

  // segment shift
  // A segment of a split record plays the tone shift samples ahead of a single run, read from
  // tone_start.txt in the run folder. Its LFSR is stepped shift samples ahead once, between two
  // clk40 edges after reset, so the DEM makes the single run's choices at every sample. The
  // shift taken is written back to tone_shift.txt for the runner to check.
  integer tone_shift = 0;

  initial begin : shift
    integer file;
    integer count;
    integer step;
    if (TONE) begin
      file = $fopen("tone_start.txt", "r");
      if (file != 0) begin
        count = $fscanf(file, "%d", tone_shift);
        $fclose(file);
        if (count != 1 || tone_shift < 0) begin
          $display("zinmnc_cosim: tone_start.txt holds no sample count");
          $finish;
        end
        tone_index = tone_shift[6:0];
        wait (u_engine.rst40_n === 1'b0);
        wait (u_engine.rst40_n === 1'b1);
        @(negedge ctrl[1]);
        for (step = 0; step < 27 * tone_shift; step = step + 1)
          u_engine.u_lfsr.state = {u_engine.u_lfsr.state[29:0],
                                   u_engine.u_lfsr.state[30] ^ u_engine.u_lfsr.state[27]};
        file = $fopen("tone_shift.txt", "w");
        $fdisplay(file, "%0d %h", tone_shift, u_engine.u_lfsr.state);
        $fclose(file);
      end
    end
  end

  wire [9:0] d_engine = TONE ? tone_d : d;

  mnc_engine #(.COEF_FILE(COEF_FILE)) u_engine (
    .clk      (ctrl[0]),
    .clk40    (ctrl[1]),
    .rst_n    (ctrl[2]),
    .pd       (ctrl[3]),
    .dem_en   (ctrl[4]),
    .mnc_en   (ctrl[5]),
    .cal_en   (ctrl[6]),
    .adapt_en (ctrl[7]),
    .d        (d_engine),
    .qa       (qa),
    .qb       (qb),
    .c        (c),
    .x        (x),
    .adc_off  (adc_off),
    .r        (r)
  );

  // decimated r for the bench scripts, one line per clk40
  integer r_file;

  initial begin
    r_file = $fopen("r.txt", "w");
    if (r_file == 0)
      $display("zinmnc_cosim: cannot open r.txt");
  end

  always @(posedge ctrl[1]) begin
    if (r_file != 0) begin
      $fdisplay(r_file, "%0d", r);
      $fflush(r_file);
    end
  end

endmodule
