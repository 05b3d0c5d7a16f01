// Self-checking testbench of the MNC engine, run from the project root
`timescale 1ns / 1ps

module mnc_engine_tb;

  localparam COEF_FILE = "tests/cases/rtl_coef.hex";
  localparam int P = 2;
  localparam int BLOCKS = 27;
  localparam int TAPS = 9;
  localparam int DECIM_GAIN = 257;

  integer failures = 0;
  integer unknown_outputs = 0;

  // clocks of the engine benches, made further down
  logic clk = 1'b0;
  logic clk40 = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // weight of element i
  function automatic int weight(int i);
    return (i < 12) ? (1 << (i / 2)) : 64;
  endfunction

  function automatic int code_sum(logic [27:0] c);
    int n = 0;
    for (int i = 0; i < 28; i++)
      n += c[i] * weight(i);
    return n;
  endfunction

  // ring state at a phase of 0..29 stage delays
  function automatic logic [14:0] ring_bits(int phase);
    logic [14:0] y;
    for (int i = 0; i < 15; i++)
      y[i] = (phase <= 15) ? (i < phase) : (i >= phase - 15);
    for (int i = 0; i < 15; i++)
      y[i] = y[i] ^ (i % 2);
    return y;
  endfunction

  function automatic int mod30(int value);
    return ((value % 30) + 30) % 30;
  endfunction

  //--------------------------------------------------------------------
  // DEM alone

  logic [9:0]        dem_d;
  logic [26:0]       dem_random;
  logic              dem_enable;
  logic [27:0]       dem_c;
  logic [26:0]       dem_on;
  logic [26:0]       dem_neg;

  mnc_dem u_dem (
    .d      (dem_d),
    .random (dem_random),
    .dem_en (dem_enable),
    .c      (dem_c),
    .s_on   (dem_on),
    .s_neg  (dem_neg)
  );

  // Rebuild every block's input from the element bits, then check the split
  // was legal and that s marks exactly the blocks with a free choice.
  task automatic check_dem_outputs(input int n);
    int node [1:31];
    int expected_on [27];
    int expected_up [27];
    int sixty_fours;
    int segment;
    int take;
    int legal;

    if (code_sum(dem_c) != n)
      fail($sformatf("DEM sum %0d for n = %0d", code_sum(dem_c), n));

    // pair blocks
    for (int i = 0; i < 6; i++) begin
      expected_on[i] = (dem_c[2*i] != dem_c[2*i+1]);
      expected_up[i] = dem_c[2*i];
    end

    // tree nodes
    for (int i = 0; i < 16; i++)
      node[16 + i] = dem_c[12 + i];
    for (int j = 15; j >= 1; j--) begin
      node[j] = node[2*j] + node[2*j+1];
      expected_on[11 + j] = node[j] % 2;
      expected_up[11 + j] = node[2*j] > node[2*j+1];
      if (node[2*j] - node[2*j+1] > 1 || node[2*j+1] - node[2*j] > 1)
        fail($sformatf("tree node %0d split %0d/%0d", j, node[2*j], node[2*j+1]));
    end

    // top block
    sixty_fours = node[1];
    segment = n - 64 * sixty_fours;
    if (segment < 0 || segment > 126)
      fail($sformatf("LSB segment %0d for n = %0d", segment, n));
    legal = 0;
    for (int h = 0; h <= 16; h++)
      if (n - 64 * h >= 0 && n - 64 * h <= 126)
        legal++;
    expected_on[11] = (legal == 2);
    expected_up[11] = (legal == 2) && (n - 64 * (sixty_fours + 1) < 0 || sixty_fours == 16);

    // segmenting blocks, 32 pair first
    for (int i = 5; i >= 1; i--) begin
      take = dem_c[2*i] + dem_c[2*i+1];
      legal = 0;
      for (int t = 0; t <= 2; t++)
        if (segment - t * (1 << i) >= 0 && segment - t * (1 << i) <= 2 * ((1 << i) - 1))
          legal++;
      expected_on[5 + i] = (legal == 2);
      expected_up[5 + i] = (legal == 2) &&
        !(take < 2 && segment - (take + 1) * (1 << i) >= 0 &&
          segment - (take + 1) * (1 << i) <= 2 * ((1 << i) - 1));
      segment -= take * (1 << i);
      if (segment < 0 || segment > 2 * ((1 << i) - 1))
        fail($sformatf("segment below the %0d pair is %0d", 1 << i, segment));
    end
    if (segment != dem_c[0] + dem_c[1])
      fail("the 1 pair does not take the rest");

    // s against the free choices
    for (int k = 0; k < BLOCKS; k++) begin
      if (dem_neg[k] && !dem_on[k])
        fail($sformatf("s_%0d negative while zero", k));
      if (dem_on[k] != expected_on[k])
        fail($sformatf("s_%0d nonzero = %0d, free choice = %0d (n = %0d)",
                       k, dem_on[k], expected_on[k], n));
      else if (dem_on[k] && (!dem_neg[k]) != expected_up[k])
        fail($sformatf("s_%0d sign does not match the split (n = %0d)", k, n));
    end
  endtask

  task automatic test_dem;
    int plus [27];
    int minus [27];
    logic [27:0] fixed_c;
    logic [26:0] fixed_on;
    logic [26:0] fixed_neg;

    for (int k = 0; k < BLOCKS; k++) begin
      plus[k] = 0;
      minus[k] = 0;
    end

    // every code with random choices
    dem_enable = 1'b1;
    for (int d = 0; d < 1024; d++) begin
      for (int trial = 0; trial < 8; trial++) begin
        dem_d = d;
        dem_random = $urandom;
        #1;
        check_dem_outputs(d + 63);
        for (int k = 0; k < BLOCKS; k++) begin
          plus[k] += dem_on[k] & ~dem_neg[k];
          minus[k] += dem_on[k] & dem_neg[k];
        end
      end
    end
    for (int k = 0; k < BLOCKS; k++)
      if (plus[k] == 0 || minus[k] == 0)
        fail($sformatf("s_%0d never took both signs", k));

    // DEM off: the same map whatever the random bits
    dem_enable = 1'b0;
    for (int d = 0; d < 1024; d++) begin
      dem_d = d;
      dem_random = '0;
      #1;
      check_dem_outputs(d + 63);
      fixed_c = dem_c;
      fixed_on = dem_on;
      fixed_neg = dem_neg;
      if (dem_neg != 0)
        fail($sformatf("DEM off gives s = -1 at d = %0d", d));
      for (int trial = 0; trial < 4; trial++) begin
        dem_random = $urandom;
        #1;
        if (dem_c !== fixed_c || dem_on !== fixed_on || dem_neg !== fixed_neg)
          fail($sformatf("DEM off depends on the random bits at d = %0d", d));
      end
    end
  endtask

  //--------------------------------------------------------------------
  // FIR alone
  //
  // The bench plays the accumulators: it rotates 250 words past 50 read
  // points as mnc_coef does, and holds the s taps for one clk40 period. The
  // code of the taps held in one period is ready for the clk40 edge after
  // the next one.

  localparam int LANE_WORDS = 25;
  localparam int READS = 50;
  localparam int ACC_WIDTH = 26;
  localparam int COEF_WIDTH = 14;

  logic [TAPS*BLOCKS-1:0]       fir_on = '0;
  logic [TAPS*BLOCKS-1:0]       fir_neg = '0;
  logic [READS*ACC_WIDTH-1:0]   fir_words;
  logic [4:0]                   fir_rot = '0;
  logic                         fir_rst_n = 1'b0;
  logic [5:0]                   fir_x;
  int                           fir_value [250];

  mnc_fir #(.WIDTH(ACC_WIDTH), .COEF_WIDTH(COEF_WIDTH)) u_fir (
    .clk        (clk),
    .clk40      (clk40),
    .rst_n      (fir_rst_n),
    .words_read (fir_words),
    .rot        (fir_rot),
    .s_on       (fir_on),
    .s_neg      (fir_neg),
    .x_fir      (fir_x)
  );

  always @(posedge clk)
    fir_rot <= (fir_rot == LANE_WORDS - 1) ? 5'd0 : fir_rot + 5'd1;

  always_comb begin
    for (int read = 0; read < READS; read++)
      fir_words[read * ACC_WIDTH +: ACC_WIDTH] =
        {COEF_WIDTH'(fir_value[(read / 5) * LANE_WORDS + (5 * (read % 5) + fir_rot) % LANE_WORDS]),
         {(ACC_WIDTH - COEF_WIDTH){1'b0}}};
  end

  function automatic int fir_code(longint sum);
    longint whole;
    whole = (sum >= 0) ? sum / 1024 : -((-sum + 1023) / 1024);
    if (whole < -32)
      return 0;
    if (whole > 31)
      return 63;
    return whole + 32;
  endfunction

  // One trial holds its coefficients for three clk40 periods and its taps
  // for the middle one, which is the one checked.
  task automatic fir_trial(input longint sum, input string label);
    @(posedge clk40);
    @(posedge clk40);
    @(posedge clk40);
    #1;
    if (fir_x !== fir_code(sum))
      fail($sformatf("FIR %s: x = %0d, direct sum %0d gives %0d", label, fir_x, sum, fir_code(sum)));
  endtask

  task automatic test_fir;
    longint sum;
    int value;
    int range_bits;

    repeat (3) @(posedge clk40);
    fir_rst_n = 1'b1;
    for (int i = 0; i < 250; i++)
      fir_value[i] = 0;

    for (int trial = 0; trial < 150; trial++) begin
      range_bits = (trial % 3 == 0) ? COEF_WIDTH : (trial % 3 == 1) ? 11 : 8;
      @(posedge clk40);
      #1;
      sum = 0;
      for (int k = 0; k < BLOCKS; k++) begin
        for (int m = 0; m < TAPS; m++) begin
          value = $signed($urandom) >>> (32 - range_bits);
          fir_value[k*TAPS + m] = value;
          fir_on[m*BLOCKS + k] = $urandom % 4 != 0;
          fir_neg[m*BLOCKS + k] = $urandom % 2;
          if (fir_on[m*BLOCKS + k])
            sum += fir_neg[m*BLOCKS + k] ? -value : value;
        end
      end
      fir_trial(sum, "random");
    end

    // either side of the 31 to 32 step
    for (int target = -3; target <= 3; target++) begin
      @(posedge clk40);
      #1;
      for (int i = 0; i < 250; i++)
        fir_value[i] = 0;
      fir_on = '0;
      fir_neg = '0;
      fir_value[0] = target;
      fir_on[0] = 1'b1;
      fir_trial(target, $sformatf("at x_c = %0d/1024", target));
    end
  endtask

  //--------------------------------------------------------------------
  // phase decoder and residue alone

  logic [14:0] phase_bits;
  logic [4:0]  phase_out;

  mnc_phase u_phase (.bits(phase_bits), .phase(phase_out));

  task automatic test_phase;
    int error;

    for (int phase = 0; phase < 30; phase++) begin
      phase_bits = ring_bits(phase);
      #1;
      if (phase_out !== phase)
        fail($sformatf("phase %0d decoded as %0d", phase, phase_out));
    end

    // one bubble inside a run moves the result by one step at most
    for (int phase = 0; phase < 30; phase++) begin
      for (int stage = 1; stage < 15; stage++) begin
        phase_bits = ring_bits(phase);
        phase_bits[stage] = ~phase_bits[stage];
        #1;
        error = mod30(phase_out - phase);
        if (error != 1 && error != 29)
          fail($sformatf("bubble at stage %0d, phase %0d decoded as %0d", stage, phase, phase_out));
      end
    end
  endtask

  logic        residue_clk = 1'b0;
  logic        residue_rst_n = 1'b0;
  logic [49:0] residue_group;
  logic [29:0] residue_r5;

  mnc_residue u_residue (
    .clk   (residue_clk),
    .rst_n (residue_rst_n),
    .phase (residue_group),
    .r5    (residue_r5)
  );

  // Ring A ahead of ring B must give a positive r5, and the reverse a
  // negative one, because this order sets the loop sign.
  task automatic test_residue;
    int phase_a = 7;
    int phase_b = 22;
    int step_a;
    int step_b;

    residue_group = '0;
    #1 residue_rst_n = 1'b1;
    for (int period = 0; period < 40; period++) begin
      for (int k = 0; k < 5; k++) begin
        step_a = (period < 20) ? 6 + (period + k) % 19 : 9;
        step_b = (period < 20) ? 9 : 6 + (period + 2 * k) % 19;
        phase_a = mod30(phase_a + step_a);
        phase_b = mod30(phase_b + step_b);
        residue_group[(2*k)*5 +: 5] = 5'(phase_a);
        residue_group[(2*k+1)*5 +: 5] = 5'(phase_b);
      end
      #1 residue_clk = 1'b1;
      #1 residue_clk = 1'b0;
      if (period > 0) begin
        for (int k = 0; k < 5; k++) begin
          step_a = (period < 20) ? 6 + (period + k) % 19 : 9;
          step_b = (period < 20) ? 9 : 6 + (period + 2 * k) % 19;
          if ($signed(residue_r5[k*6 +: 6]) != step_a - step_b)
            fail($sformatf("r5 = %0d for dA = %0d, dB = %0d",
                           $signed(residue_r5[k*6 +: 6]), step_a, step_b));
        end
      end
    end
  endtask

  //--------------------------------------------------------------------
  // whole engine with clocks and ring models

  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        dem_en = 1'b1;
  logic        mnc_en = 1'b0;
  logic        cal_en = 1'b0;
  logic        adapt_en = 1'b0;
  logic [9:0]  d = 'x;
  logic [14:0] qa = 'x;
  logic [14:0] qb = 'x;
  logic [27:0] c;
  logic [5:0]  x;
  logic        adc_off;
  logic signed [15:0] r;

  mnc_engine #(.P(P), .COEF_FILE(COEF_FILE)) dut (
    .clk      (clk),
    .clk40    (clk40),
    .rst_n    (rst_n),
    .pd       (pd),
    .dem_en   (dem_en),
    .mnc_en   (mnc_en),
    .cal_en   (cal_en),
    .adapt_en (adapt_en),
    .d        (d),
    .qa       (qa),
    .qb       (qb),
    .c        (c),
    .x        (x),
    .adc_off  (adc_off),
    .r        (r)
  );

  // clock generator model: five 5 ns phases, clk40 high in phases 2 and 3
  logic clocks_on = 1'b1;
  int   phase_index = 4;
  int   period_index = 0;

  initial begin
    #2.5;
    forever begin
      if (clocks_on) begin
        phase_index = (phase_index + 1) % 5;
        if (phase_index == 0)
          period_index++;
        clk = 1'b1;
        if (phase_index == 2)
          #0.2 clk40 = 1'b1;
        else if (phase_index == 4)
          #0.2 clk40 = 1'b0;
        else
          #0.2;
        #2.3 clk = 1'b0;
        #2.5;
      end else begin
        clk40 = 1'b0;
        #5;
      end
    end
  end

  // ring models and sampler, outputs moving 0.3 ns after the clk edge
  real frequency_a = 100.0e6;
  real frequency_b = 80.0e6;
  real ring_phase_a = 3.0;
  real ring_phase_b = 11.0;
  logic [14:0] sampled_a [0:4];
  logic [14:0] sampled_b [0:4];
  int          phase_a_at [0:4];
  int          phase_b_at [0:4];
  logic [49:0] last_group;
  int   last_group_period = -1;
  logic sampler_on = 1'b0;

  always @(posedge clk) begin
    if (sampler_on) begin
      ring_phase_a = ring_phase_a + 30.0 * frequency_a * 5.0e-9;
      ring_phase_b = ring_phase_b + 30.0 * frequency_b * 5.0e-9;
      while (ring_phase_a >= 30.0) ring_phase_a = ring_phase_a - 30.0;
      while (ring_phase_b >= 30.0) ring_phase_b = ring_phase_b - 30.0;
      phase_a_at[phase_index] = $rtoi(ring_phase_a);
      phase_b_at[phase_index] = $rtoi(ring_phase_b);
      sampled_a[phase_index] = ring_bits(phase_a_at[phase_index]);
      sampled_b[phase_index] = ring_bits(phase_b_at[phase_index]);
      if (phase_index == 4) begin
        for (int k = 0; k < 5; k++)
          last_group[(2*k)*5 +: 10] = {5'(phase_b_at[k]), 5'(phase_a_at[k])};
        last_group_period = period_index;
      end
      #0.3;
      qa = sampled_a[phase_index];
      qb = sampled_b[phase_index];
    end
  end

  // unknown outputs from the first clk40 edge with reset asserted
  logic watch_unknown = 1'b0;

  always @(negedge clk) begin
    if (watch_unknown && ($isunknown(c) || $isunknown(x) || $isunknown(adc_off) || $isunknown(r)))
      unknown_outputs++;
  end

  // reference of the c and x outputs, one entry per clk40 edge
  logic [15:0] coef_file [0:BLOCKS*TAPS-1];
  logic [27:0] c_history [0:1023];
  logic [26:0] on_history [0:1023];
  logic [26:0] neg_history [0:1023];
  int          d_history [0:1023];
  logic        mnc_history [0:1023];
  int          edge_count = 0;
  logic        check_path = 1'b0;

  function automatic int expected_x(int edge_number);
    longint sum = 0;
    int s;
    for (int k = 0; k < BLOCKS; k++)
      for (int m = 0; m < TAPS; m++) begin
        s = on_history[(edge_number - 1 - m) % 1024][k] ?
            (neg_history[(edge_number - 1 - m) % 1024][k] ? -1 : 1) : 0;
        sum += s * $signed(coef_file[k*TAPS + m]);
      end
    return fir_code(sum);
  endfunction

  always @(posedge clk40) begin
    c_history[edge_count % 1024] = dut.c_dem;
    on_history[edge_count % 1024] = dut.s_on_dem;
    neg_history[edge_count % 1024] = dut.s_neg_dem;
    d_history[edge_count % 1024] = dut.d_reg;
    mnc_history[edge_count % 1024] = mnc_en;
    edge_count++;
    #4;
    if (check_path) begin
      // mnc_en passes two flops
      if (adc_off !== (pd | ~mnc_history[(edge_count - 2) % 1024]))
        fail("adc_off does not follow pd and mnc_en");
      if (~mnc_history[(edge_count - 3) % 1024] && x !== 6'd32)
        fail("x is not mid code with the ADC off");
      if (mnc_history[(edge_count - 3) % 1024] && x !== expected_x(edge_count - 1))
        fail($sformatf("x = %0d, expected %0d", x, expected_x(edge_count - 1)));
    end
  end

  // c leaves on the falling edge, half a period after the last rising one
  always @(negedge clk40) begin
    #2;
    if (check_path) begin
      if (c !== c_history[(edge_count - 1 - P - 1) % 1024])
        fail("c is not the DEM output delayed P + 1 edges");
      if (code_sum(c) != d_history[(edge_count - 1 - P - 1) % 1024] + 63)
        fail($sformatf("c sums to %0d for d = %0d", code_sum(c),
                       d_history[(edge_count - 1 - P - 1) % 1024]));
    end
  end

  // the group read at a clk40 edge is the five phases of the last period
  logic check_group = 1'b0;

  always @(posedge clk40) begin
    #1;
    if (check_group && dut.group40 !== last_group)
      fail($sformatf("ring samples grouped out of step in period %0d", period_index));
  end

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk40);
  endtask

  task automatic check_r(input real expected, input int count, input string label);
    real total = 0.0;
    repeat (count) begin
      @(posedge clk40);
      #3;
      total += r;
    end
    total = total / count;
    if (total < expected - 0.005 * (expected < 0 ? -expected : expected) - 1.0 ||
        total > expected + 0.005 * (expected < 0 ? -expected : expected) + 1.0)
      fail($sformatf("%s: mean r = %0.1f, expected %0.1f", label, total, expected));
  endtask

  task automatic test_engine;
    // reset with unknown inputs
    #0.5 rst_n = 1'b0;
    #0.5 watch_unknown = 1'b1;
    wait_edges(4);
    d = 10'd500;
    sampler_on = 1'b1;
    wait_edges(2);
    rst_n = 1'b1;
    wait_edges(12);

    // data path, MNC off then on
    check_path = 1'b1;
    repeat (60) begin
      @(negedge clk40);
      d = $urandom;
    end
    mnc_en = 1'b1;
    wait_edges(3);
    repeat (300) begin
      @(negedge clk40);
      d = $urandom;
    end

    // DEM off gives a fixed map
    dem_en = 1'b0;
    wait_edges(3);
    begin
      logic [27:0] first_c;
      d = 10'd700;
      wait_edges(P + 4);
      #4 first_c = c;
      repeat (20) begin
        @(posedge clk40);
        #4;
        if (c !== first_c)
          fail("c changes with DEM off and a fixed code");
      end
    end
    dem_en = 1'b1;
    wait_edges(3);

    // grouping and r with ring A faster, then B faster
    check_group = 1'b1;
    frequency_a = 100.0e6;
    frequency_b = 80.0e6;
    wait_edges(12);
    check_r(3.0 * DECIM_GAIN, 50, "A at 100 MHz, B at 80 MHz");
    frequency_a = 80.0e6;
    frequency_b = 120.0e6;
    wait_edges(12);
    check_r(-6.0 * DECIM_GAIN, 50, "A at 80 MHz, B at 120 MHz");
    frequency_a = 123.4e6;
    frequency_b = 91.7e6;
    wait_edges(12);
    check_r(30.0 * 5.0e-9 * (123.4e6 - 91.7e6) * DECIM_GAIN, 400, "A at 123.4 MHz, B at 91.7 MHz");

    // PD: every clock stops low, adc_off at once, clocks back at another phase
    check_group = 1'b0;
    check_path = 1'b0;
    @(negedge clk40);
    pd = 1'b1;
    #1;
    if (adc_off !== 1'b1)
      fail("adc_off is not at once high in PD");
    @(posedge clk);
    #3 clocks_on = 1'b0;
    #203.7;
    phase_index = 2;
    clocks_on = 1'b1;
    pd = 1'b0;
    wait_edges(4);
    check_group = 1'b1;
    check_path = 1'b1;
    check_r(30.0 * 5.0e-9 * (123.4e6 - 91.7e6) * DECIM_GAIN, 200, "after PD");

    // reset again in the middle of a run
    check_group = 1'b0;
    check_path = 1'b0;
    #7.1 rst_n = 1'b0;
    wait_edges(3);
    #3.3 rst_n = 1'b1;
    mnc_en = 1'b0;
    wait_edges(12);
    check_group = 1'b1;
    check_path = 1'b1;
    mnc_en = 1'b1;
    repeat (100) begin
      @(negedge clk40);
      d = $urandom;
    end
    check_r(30.0 * 5.0e-9 * (123.4e6 - 91.7e6) * DECIM_GAIN, 200, "after a second reset");
  endtask

  //--------------------------------------------------------------------
  // correlators, on a clock of their own with r forced by the bench
  //
  // For cal, r comes from a real-number plant: the output error is the sum
  // of d_k s_k on the main DAC's samples plus the correction x - 32, in x
  // steps, and r follows it PLANT_DELAY samples later with gain -PLANT_GAIN
  // (r falls when the output rises). Its h_c has one tap, so Q = PLANT_DELAY,
  // and a_kP must settle at -d_k with every other tap at zero. For sat, r is
  // +-SAT_R times one s_k at the tap that it correlates with, which must
  // drive that accumulator to its rail.

  localparam int PLANT_DELAY = 3;
  localparam int PLANT_GAIN = 64;
  localparam int GAIN_SHIFT = 13;
  localparam int HOLDOFF = 16;
  localparam int SAT_R = 8192;
  localparam int SAT_BLOCK = 13;
  localparam int SAT_TAP = 4;
  localparam int LSB_SHIFT = 22;
  localparam int ACC_MAX = 2 ** (ACC_WIDTH - 1) - 1;
  localparam int ACC_MIN = -(2 ** (ACC_WIDTH - 1));
  localparam int SAT_STEP = SAT_R * 2 ** (LSB_SHIFT - GAIN_SHIFT);
  localparam real ACC_LSB = 1.0 / 2.0 ** LSB_SHIFT;

  // clock generator model, stopped for PD
  logic clk_b = 1'b0;
  logic clk40_b = 1'b0;
  logic clocks_b_on = 1'b1;
  int   phase_b = 4;

  initial begin
    #1.3;
    forever begin
      if (clocks_b_on) begin
        phase_b = (phase_b + 1) % 5;
        clk_b = 1'b1;
        if (phase_b == 2)
          #0.2 clk40_b = 1'b1;
        else if (phase_b == 4)
          #0.2 clk40_b = 1'b0;
        else
          #0.2;
        #2.3 clk_b = 1'b0;
        #2.5;
      end else begin
        clk40_b = 1'b0;
        phase_b = 4;
        #5;
      end
    end
  end

  // the two engines
  logic        b_rst_n = 1'b1;
  logic        cal_pd = 1'b0;
  logic        cal_dem = 1'b1;
  logic        cal_mnc = 1'b0;
  logic        cal_cal = 1'b0;
  logic        sat_mnc = 1'b0;
  logic        sat_cal = 1'b0;
  logic [27:0] cal_c;
  logic [5:0]  cal_x;
  logic        cal_adc_off;
  logic signed [15:0] cal_r;
  logic [27:0] sat_c;
  logic [5:0]  sat_x;
  logic        sat_adc_off;
  logic signed [15:0] sat_r;

  mnc_engine #(
    .P(P), .Q(PLANT_DELAY), .CAL_SHIFT(GAIN_SHIFT), .CAL_COARSE_SAMPLES(0),
    .ADAPT_SHIFT(GAIN_SHIFT + 2), .UPDATE_DELAY(HOLDOFF)
  ) cal (
    .clk(clk_b), .clk40(clk40_b), .rst_n(b_rst_n), .pd(cal_pd), .dem_en(cal_dem),
    .mnc_en(cal_mnc), .cal_en(cal_cal), .adapt_en(1'b0), .d(10'd0), .qa(15'd0), .qb(15'd0),
    .c(cal_c), .x(cal_x), .adc_off(cal_adc_off), .r(cal_r)
  );

  // sat stops with its clocks once its case is done, to save run time
  logic sat_clocks = 1'b1;

  mnc_engine #(
    .P(P), .Q(PLANT_DELAY), .CAL_SHIFT(GAIN_SHIFT), .CAL_COARSE_SAMPLES(0),
    .ADAPT_SHIFT(GAIN_SHIFT), .UPDATE_DELAY(4)
  ) sat (
    .clk(clk_b & sat_clocks), .clk40(clk40_b & sat_clocks), .rst_n(b_rst_n), .pd(1'b0), .dem_en(1'b1),
    .mnc_en(sat_mnc), .cal_en(sat_cal), .adapt_en(1'b0), .d(10'd0), .qa(15'd0), .qb(15'd0),
    .c(sat_c), .x(sat_x), .adc_off(sat_adc_off), .r(sat_r)
  );

  // Every word is whole when it reaches its lane head, so the bench reads
  // each a_km there, once in five samples.
  int cal_seen [BLOCKS*TAPS];
  int sat_seen [BLOCKS*TAPS];
  int cal_changes = 0;
  int sat_visits_at_max = 0;
  int sat_visits_at_min = 0;
  logic watch_heads = 1'b0;

  always @(posedge clk_b) begin
    int index;
    int value;
    if (watch_heads) begin
      for (int lane = 0; lane < 10; lane++) begin
        index = lane * LANE_WORDS + cal.u_coef.rot;
        if (index < BLOCKS * TAPS) begin
          value = $signed(cal.u_coef.store[lane * LANE_WORDS]);
          if (value != cal_seen[index])
            cal_changes++;
          cal_seen[index] = value;

          // a step is one update or a clamp at a rail, never a wrap
          value = $signed(sat.u_coef.store[lane * LANE_WORDS]);
          if (!sat_clocks)
            value = sat_seen[index];
          if (value - sat_seen[index] > SAT_STEP || sat_seen[index] - value > SAT_STEP)
            fail($sformatf("a_%0d_%0d of sat went from %0d to %0d", index / TAPS, index % TAPS,
                           sat_seen[index], value));
          if (index == SAT_BLOCK * TAPS + SAT_TAP) begin
            sat_visits_at_max += (value == ACC_MAX);
            sat_visits_at_min += (value == ACC_MIN);
          end
          sat_seen[index] = value;
        end
      end
    end
  end

  // plant of cal and drive of sat, 1 ns after each clk40 edge
  real  block_error [BLOCKS];
  real  output_error [0:1023];
  logic [26:0] plant_on [0:1023];
  logic [26:0] plant_neg [0:1023];
  int   plant_count = 0;
  real  error_power = 0.0;
  int   error_samples = 0;
  int   toggle_last = 0;
  logic check_toggle = 1'b0;
  logic sat_up = 1'b1;

  function automatic int block_sign(logic [26:0] on, logic [26:0] neg, int k);
    return on[k] ? (neg[k] ? -1 : 1) : 0;
  endfunction

  always @(posedge clk40_b) begin
    int n;
    real error;
    int sum;
    #1;
    n = plant_count;
    plant_on[n % 1024] = cal.s_on_dem;
    plant_neg[n % 1024] = cal.s_neg_dem;
    error = $itor(int'(cal_x) - 32);
    if (n >= P + 2)
      for (int k = 0; k < BLOCKS; k++)
        error += block_error[k] * block_sign(plant_on[(n - P - 2) % 1024], plant_neg[(n - P - 2) % 1024], k);
    output_error[n % 1024] = error;
    error_power += error * error;
    error_samples++;
    if (n >= PLANT_DELAY)
      force cal.r = 16'($rtoi(-PLANT_GAIN * output_error[(n - PLANT_DELAY) % 1024] +
                              (output_error[(n - PLANT_DELAY) % 1024] > 0 ? -0.5 : 0.5)));
    else
      force cal.r = 16'd0;
    plant_count++;

    // the toggle between D = 411 and 412 (n = 474 and 475)
    sum = code_sum(cal_c);
    if (check_toggle && (sum < 474 || sum > 475 || sum == toggle_last))
      fail($sformatf("calibration toggle gives a code sum of %0d after %0d", sum, toggle_last));
    toggle_last = sum;

    n = (PLANT_DELAY + 2 + SAT_TAP) * BLOCKS + SAT_BLOCK;
    if (sat.s_on[n])
      force sat.r = 16'((sat.s_neg[n] ^ !sat_up) ? -SAT_R : SAT_R);
    else
      force sat.r = 16'd0;
  end

  task automatic wait_b(input int count);
    repeat (count) @(posedge clk40_b);
  endtask

  task automatic start_error_power;
    error_power = 0.0;
    error_samples = 0;
  endtask

  function automatic real mean_error_power;
    return error_power / error_samples;
  endfunction

  // sat: up to the top rail, then down to the bottom one
  task automatic test_saturation;
    sat_mnc = 1'b1;
    sat_cal = 1'b1;
    wait_b(300);
    if (sat_seen[SAT_BLOCK*TAPS + SAT_TAP] != ACC_MAX || sat_visits_at_max < 20)
      fail($sformatf("a_%0d_%0d of sat ends at %0d, held %0d visits at the top rail",
                     SAT_BLOCK, SAT_TAP, sat_seen[SAT_BLOCK*TAPS + SAT_TAP], sat_visits_at_max));
    sat_up = 1'b0;
    wait_b(300);
    if (sat_seen[SAT_BLOCK*TAPS + SAT_TAP] != ACC_MIN || sat_visits_at_min < 20)
      fail($sformatf("a_%0d_%0d of sat ends at %0d, held %0d visits at the bottom rail",
                     SAT_BLOCK, SAT_TAP, sat_seen[SAT_BLOCK*TAPS + SAT_TAP], sat_visits_at_min));
    @(negedge clk40_b);
    sat_clocks = 1'b0;
  endtask

  // The loop gain per update is PLANT_GAIN / 2^GAIN_SHIFT = 1/128. With 243
  // taps sharing one output and r some samples behind, twice that already
  // grows without bound, while this settles the slowest blocks (s nonzero in
  // 18% of samples) in a few thousand samples. The output error keeps the
  // floor of x, whose power is near 1/3.
  task automatic test_convergence;
    real power_before;
    real coefficient;
    real expected;
    int held;

    cal_mnc = 1'b1;
    cal_cal = 1'b1;
    wait_b(12);
    check_toggle = 1'b1;
    wait_b(HOLDOFF);
    start_error_power();
    wait_b(200);
    power_before = mean_error_power();
    wait_b(2800);
    start_error_power();
    wait_b(300);
    if (mean_error_power() > 0.25 * power_before)
      fail($sformatf("output error power %0.3f after convergence, %0.3f before",
                     mean_error_power(), power_before));
    for (int k = 0; k < BLOCKS; k++) begin
      for (int m = 0; m < TAPS; m++) begin
        coefficient = cal_seen[k*TAPS + m] * ACC_LSB;
        expected = (m == P) ? -block_error[k] : 0.0;
        if (coefficient - expected > 0.3 || expected - coefficient > 0.3)
          fail($sformatf("a_%0d_%0d = %0.3f after convergence, expected %0.3f", k, m, coefficient, expected));
      end
    end

    // held with DEM_EN low, then with MNC_EN low
    cal_dem = 1'b0;
    wait_b(12);
    held = cal_changes;
    wait_b(150);
    if (cal_changes != held)
      fail($sformatf("%0d coefficient changes with DEM_EN low", cal_changes - held));
    cal_dem = 1'b1;
    wait_b(HOLDOFF + 40);
    if (cal_changes == held)
      fail("no update after DEM_EN returns");
    check_toggle = 1'b0;
    cal_mnc = 1'b0;
    wait_b(12);
    held = cal_changes;
    wait_b(150);
    if (cal_changes != held)
      fail($sformatf("%0d coefficient changes with MNC_EN low", cal_changes - held));
    cal_mnc = 1'b1;
    wait_b(HOLDOFF + 40);

    // PD: clocks stop, and updates wait HOLDOFF samples after they return
    @(negedge clk40_b);
    cal_pd = 1'b1;
    @(posedge clk_b);
    #3 clocks_b_on = 1'b0;
    #307.3;
    cal_pd = 1'b0;
    clocks_b_on = 1'b1;
    wait_b(6);
    held = cal_changes;
    wait_b(HOLDOFF - 2);
    if (cal_changes != held)
      fail($sformatf("%0d coefficient changes within the update delay after PD", cal_changes - held));
    wait_b(40);
    if (cal_changes == held)
      fail("no update after PD");
  endtask

  task automatic test_correlators;
    for (int k = 0; k < BLOCKS; k++)
      block_error[k] = ((k * 7) % 9 - 4) * 0.25;
    for (int i = 0; i < BLOCKS * TAPS; i++) begin
      cal_seen[i] = 0;
      sat_seen[i] = 0;
    end

    #0.7 b_rst_n = 1'b0;
    wait_b(4);
    b_rst_n = 1'b1;
    wait_b(4);
    watch_heads = 1'b1;
    fork
      test_saturation();
      test_convergence();
    join
    watch_heads = 1'b0;
  endtask

  //--------------------------------------------------------------------

  initial begin
    $readmemh(COEF_FILE, coef_file);
    if ($isunknown(coef_file[BLOCKS*TAPS-1]))
      $fatal(1, "cannot read %s", COEF_FILE);
    fork
      begin
        test_dem();
        test_fir();
        test_phase();
        test_residue();
      end
      test_engine();
      test_correlators();
    join
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // A run that hangs must not print figures.
  initial begin
    #200us;
    $fatal(1, "mnc_engine_tb did not finish");
  end

endmodule
