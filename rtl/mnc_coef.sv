// Coefficient accumulators
//
// The 243 accumulators sit in ten lanes of 25 words that rotate by one word
// at every clk edge. The FIR reads every fifth position of each lane, which
// over the five edges of a sample is every word once. Updates enter at the
// head and ripple up the word in four slices, one at each of the next four
// moves, and a saturated word is clamped at the fifth, so a word is whole
// again before it reaches the first read point behind the head. Each word
// passes its lane head, and takes one update, every fifth sample.
module mnc_coef #(
  parameter int BLOCKS = 27,
  parameter int TAPS = 9,
  parameter int WIDTH = 26,
  parameter int COEF_WIDTH = 14,
  parameter COEF_FILE = "",
  parameter int LANE_WORDS = 25,
  localparam int LANES = (BLOCKS * TAPS + LANE_WORDS - 1) / LANE_WORDS,
  localparam int READS = LANES * LANE_WORDS / 5
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic [LANES-1:0]         update_on,
  input  logic [LANES-1:0]         update_neg,
  input  logic signed [WIDTH-1:0]  inc_pos,
  input  logic signed [WIDTH-1:0]  inc_neg,
  output logic [READS*WIDTH-1:0]   words_read,
  output logic [4:0]               rot
);

  localparam int COUNT = BLOCKS * TAPS;
  localparam int SLICES = 4;
  localparam int SLICE = (WIDTH + SLICES - 1) / SLICES;
  localparam int LOW_BITS = WIDTH - COEF_WIDTH;

  if (LANE_WORDS % 5 != 0 || LANE_WORDS < 5 || LANE_WORDS > 30)
    $error("mnc_coef: LANE_WORDS must be a multiple of 5 from 5 to 30");
  if (SLICE * (SLICES - 1) >= WIDTH)
    $error("mnc_coef: WIDTH is too small for %0d slices", SLICES);

  // The file holds 16-bit words, clamped here to the coefficient's range and
  // put in its top COEF_WIDTH bits. The bits below start at zero.
  localparam int FILE_WIDTH = 16;

  logic [FILE_WIDTH-1:0] reset_value [COUNT];

  initial begin
    for (int i = 0; i < COUNT; i++)
      reset_value[i] = '0;
    if (COEF_FILE != "")
      $readmemh(COEF_FILE, reset_value);
  end

  function automatic logic [WIDTH-1:0] start_value(int index);
    logic signed [FILE_WIDTH-1:0] word;
    logic signed [COEF_WIDTH-1:0] coef;
    if (index >= COUNT)
      return '0;
    word = reset_value[index];
    if (word > FILE_WIDTH'(2 ** (COEF_WIDTH - 1) - 1))
      coef = {1'b0, {(COEF_WIDTH-1){1'b1}}};
    else if (word < -FILE_WIDTH'(2 ** (COEF_WIDTH - 1)))
      coef = {1'b1, {(COEF_WIDTH-1){1'b0}}};
    else
      coef = COEF_WIDTH'(word);
    return {coef, {LOW_BITS{1'b0}}};
  endfunction

  // rotation count, the word index at the heads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rot <= '0;
    else
      rot <= (rot == 5'(LANE_WORDS - 1)) ? 5'd0 : rot + 5'd1;
  end

  // Each slice of an update needs the step that the head took. The shared
  // steps are kept for three more edges in entries 1 to 3, and each lane
  // keeps its own choice of step and the carry between slices.
  logic signed [WIDTH-1:0] pos_delayed [SLICES];
  logic signed [WIDTH-1:0] neg_delayed [SLICES];
  logic [SLICES-1:0]       lane_on [LANES];
  logic [SLICES-1:0]       lane_neg [LANES];
  logic [SLICES-1:0]       lane_carry [LANES];
  logic [LANES-1:0]        overflow;
  logic [LANES-1:0]        overflow_low;

  // Word p of lane L sits in store[L * LANE_WORDS + p], p = 0 is the head.
  // Read j of lane L is its position 5j.
  logic [WIDTH-1:0] store [LANES*LANE_WORDS];

  for (genvar read = 0; read < READS; read++) begin : g_read
    assign words_read[read * WIDTH +: WIDTH] = store[5 * read];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    logic [WIDTH-1:0] moving [SLICES+1];
    logic [SLICES-1:0] step_on;
    logic [SLICES-1:0] step_neg;
    logic [SLICES-1:0] carry;
    logic [SLICES-1:0] carry_out;
    logic [WIDTH-1:0]  step;
    logic              carry_in;
    logic              bit_sum;
    logic              sign_before;
    logic              step_sign;
    int                base;

    if (!rst_n) begin
      for (int j = 1; j < SLICES; j++) begin
        pos_delayed[j] <= '0;
        neg_delayed[j] <= '0;
      end
      for (int i = 0; i < LANES * LANE_WORDS; i++)
        store[i] <= start_value(i);
      for (int lane = 0; lane < LANES; lane++) begin
        lane_on[lane]    <= '0;
        lane_neg[lane]   <= '0;
        lane_carry[lane] <= '0;
      end
      overflow     <= '0;
      overflow_low <= '0;
    end else begin
      pos_delayed[1] <= inc_pos;
      neg_delayed[1] <= inc_neg;
      for (int j = 2; j < SLICES; j++) begin
        pos_delayed[j] <= pos_delayed[j-1];
        neg_delayed[j] <= neg_delayed[j-1];
      end

      for (int lane = 0; lane < LANES; lane++) begin
        base = lane * LANE_WORDS;

        // slice j goes to the word leaving position LANE_WORDS - j (the head for j = 0)
        step_on  = {lane_on[lane][SLICES-1:1], update_on[lane]};
        step_neg = {lane_neg[lane][SLICES-1:1], update_neg[lane]};
        carry    = {lane_carry[lane][SLICES-1:1], 1'b0};
        moving[0] = store[base];
        for (int j = 1; j <= SLICES; j++)
          moving[j] = store[base + LANE_WORDS - j];

        for (int j = 0; j < SLICES; j++) begin
          step = ((j == 0 ? inc_pos : pos_delayed[j]) & {WIDTH{step_on[j] & ~step_neg[j]}}) |
                 ((j == 0 ? inc_neg : neg_delayed[j]) & {WIDTH{step_on[j] & step_neg[j]}});
          if (j == SLICES - 1) begin
            sign_before = moving[j][WIDTH-1];
            step_sign   = step[WIDTH-1];
          end

          // ripple carry, written out so that it maps to full adders
          carry_in = carry[j];
          for (int b = 0; b < SLICE; b++) begin
            if (j * SLICE + b < WIDTH) begin
              bit_sum = moving[j][j*SLICE + b] ^ step[j*SLICE + b] ^ carry_in;
              carry_in = (moving[j][j*SLICE + b] & step[j*SLICE + b]) |
                         (moving[j][j*SLICE + b] & carry_in) | (step[j*SLICE + b] & carry_in);
              moving[j][j*SLICE + b] = bit_sum;
            end
          end
          carry_out[(j + 1) % SLICES] = carry_in;
        end
        lane_on[lane]    <= {step_on[SLICES-2:0], 1'b0};
        lane_neg[lane]   <= {step_neg[SLICES-2:0], 1'b0};
        lane_carry[lane] <= {carry_out[SLICES-1:1], 1'b0};

        // saturate one move later, never wrap
        overflow[lane]     <= (sign_before == step_sign) && (moving[SLICES-1][WIDTH-1] != sign_before);
        overflow_low[lane] <= sign_before;
        if (overflow[lane])
          moving[SLICES] = overflow_low[lane] ? {1'b1, {(WIDTH-1){1'b0}}} : {1'b0, {(WIDTH-1){1'b1}}};

        // rotate
        for (int p = 0; p < LANE_WORDS - 1; p++)
          store[base + p] <= store[base + p + 1];
        store[base + LANE_WORDS - 1] <= moving[0];
        for (int j = 1; j <= SLICES; j++)
          store[base + LANE_WORDS - j - 1] <= moving[j];
      end
    end
  end

  // a_km for benches, in accumulator LSBs. Read it when no update is in
  // flight, since the upper slices land on the four moves after the head.
  function automatic logic signed [WIDTH-1:0] coefficient(int index);
    return store[(index / LANE_WORDS) * LANE_WORDS + (index % LANE_WORDS - int'(rot) + LANE_WORDS) % LANE_WORDS];
  endfunction

endmodule
