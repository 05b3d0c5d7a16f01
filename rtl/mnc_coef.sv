// Correction FIR coefficients
//
// Entry k * TAPS + m holds a_km. The reset values come from COEF_FILE (one
// hex word per line in that order, read by $readmemh), or are zero when
// COEF_FILE is empty. Only rst_n clears them, so they are kept through PD.
module mnc_coef #(
  parameter int BLOCKS = 27,
  parameter int TAPS = 9,
  parameter int WIDTH = 16,
  parameter COEF_FILE = ""
) (
  input  logic                               clk,
  input  logic                               rst_n,
  input  logic                               write_en,
  input  logic [$clog2(BLOCKS*TAPS)-1:0]     write_index,
  input  logic [WIDTH-1:0]                   write_value,
  output logic [BLOCKS*TAPS*WIDTH-1:0]       coef
);

  localparam int COUNT = BLOCKS * TAPS;

  logic [WIDTH-1:0] reset_value [COUNT];

  initial begin
    for (int i = 0; i < COUNT; i++)
      reset_value[i] = '0;
    if (COEF_FILE != "")
      $readmemh(COEF_FILE, reset_value);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < COUNT; i++)
        coef[i * WIDTH +: WIDTH] <= reset_value[i];
    end else if (write_en) begin
      coef[write_index * WIDTH +: WIDTH] <= write_value;
    end
  end

endmodule
