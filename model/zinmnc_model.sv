// zinmnc loop model
//
// The MNC engine runs unchanged between real-number models of the analog
// blocks, clocked as the clock generator clocks it. A plan file lists segments
// of whole periods with their mode pins, data source and records. With
// TONE_SOURCE set, the tone benches' cosimulation wrapper and its data source
// drive the analog blocks instead.
`timescale 1ns / 1ps

module zinmnc_model #(
  parameter int TONE_SOURCE = 0
);

  localparam real PERIOD = 25.0e-9;
  localparam real FIRST_EDGE = 2.5e-9;
  localparam int  MID_CODE = 511;

  //--------------------------------------------------------------------
  // clock generator: five phases a period, clk40 high over PH2 and PH3

  logic   clk = 1'b0;
  logic   clk40 = 1'b0;
  int     phase = 4;
  longint period_count = -1;

  initial begin
    #2.5;
    forever begin
      phase = (phase + 1) % 5;
      if (phase == 0)
        period_count++;
      clk = 1'b1;
      if (phase == 2)
        #0.2 clk40 = 1'b1;
      else if (phase == 4)
        #0.2 clk40 = 1'b0;
      else
        #0.2;
      #2.3 clk = 1'b0;
      #2.5;
    end
  end

  function automatic real period_start(input longint index);
    return FIRST_EDGE + index * PERIOD;
  endfunction

  //--------------------------------------------------------------------
  // mode pins and data

  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        dem_en = 1'b0;
  logic        mnc_en = 1'b0;
  logic        cal_en = 1'b0;
  logic        adapt_en = 1'b0;
  logic [9:0]  d = 10'(MID_CODE);
  logic [27:0] c;
  logic [5:0]  x_engine;
  logic [5:0]  x_probe = 6'd32;
  logic        probe_on = 1'b0;
  logic        adc_off;
  logic [14:0] qa;
  logic [14:0] qb;
  logic signed [15:0] r;

  // sine source, one word a period, taken by the engine at the next clk40 edge
  real sine_amplitude = 455.9;
  real small_amplitude = 5.12;
  int  sine_bin = 17;
  int  sine_periods = 128;
  real source_amplitude = 0.0;

  always @(negedge clk40) begin
    d <= 10'($rtoi(511.5 + source_amplitude
                   * $sin(2.0 * 3.14159265358979 * sine_bin * ((period_count + 1) % sine_periods) / sine_periods)
                   + 0.5));
  end

  //--------------------------------------------------------------------
  // logic

  // The engine keeps its own parameters except the gains that a model build
  // sets for its run. In the tone build it stands idle with its clocks low,
  // and the wrapper's own engine runs the tone.
  logic [27:0] c_engine;
  logic [27:0] c_tone;
  logic [5:0]  x_main;
  logic [5:0]  x_tone;
  logic        adc_off_engine;
  logic        adc_off_tone;
  logic        engine_clk;
  logic        engine_clk40;

  assign engine_clk = (TONE_SOURCE == 0) & clk;
  assign engine_clk40 = (TONE_SOURCE == 0) & clk40;

  mnc_engine #(
`ifdef MODEL_CAL_SHIFT
    .CAL_SHIFT          (`MODEL_CAL_SHIFT),
`endif
`ifdef MODEL_CAL_COARSE_SHIFT
    .CAL_COARSE_SHIFT   (`MODEL_CAL_COARSE_SHIFT),
`endif
`ifdef MODEL_CAL_COARSE_SAMPLES
    .CAL_COARSE_SAMPLES (`MODEL_CAL_COARSE_SAMPLES),
`endif
`ifdef MODEL_ADAPT_SHIFT
    .ADAPT_SHIFT        (`MODEL_ADAPT_SHIFT),
`endif
    .COEF_FILE          ("")
  ) u_engine (
    .clk      (engine_clk),
    .clk40    (engine_clk40),
    .rst_n    (rst_n),
    .pd       (pd),
    .dem_en   (dem_en),
    .mnc_en   (mnc_en),
    .cal_en   (cal_en),
    .adapt_en (adapt_en),
    .d        (d),
    .qa       (qa),
    .qb       (qb),
    .c        (c_engine),
    .x        (x_main),
    .adc_off  (adc_off_engine),
    .r        (r)
  );

  if (TONE_SOURCE != 0) begin : g_tone
    zinmnc_cosim #(.TONE(1)) u_logic (
      .qb      (qb),
      .qa      (qa),
      .d       (d),
      .ctrl    ({adapt_en, cal_en, mnc_en, dem_en, pd, rst_n, clk40, clk}),
      .adc_off (adc_off_tone),
      .x       (x_tone),
      .c       (c_tone)
    );
  end else begin : g_main
    assign adc_off_tone = 1'b1;
    assign x_tone = 6'd32;
    assign c_tone = '0;
  end

  assign c = (TONE_SOURCE != 0) ? c_tone : c_engine;
  assign x_engine = (TONE_SOURCE != 0) ? x_tone : x_main;
  assign adc_off = (TONE_SOURCE != 0) ? adc_off_tone : adc_off_engine;

  task automatic write_parameters(input int file);
    $fwrite(file, "param P %0d\nparam Q %0d\nparam DEC_PHASE %0d\n", u_engine.P, u_engine.Q,
            u_engine.DEC_PHASE);
    $fwrite(file, "param CAL_SHIFT %0d\nparam CAL_COARSE_SHIFT %0d\nparam CAL_COARSE_SAMPLES %0d\n",
            u_engine.CAL_SHIFT, u_engine.CAL_COARSE_SHIFT, u_engine.CAL_COARSE_SAMPLES);
    $fwrite(file, "param ADAPT_SHIFT %0d\n", u_engine.ADAPT_SHIFT);
  endtask

  // a_km in correction DAC steps, one "k m value" line each
  task automatic dump_coefficients(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    for (int k = 0; k < 27; k++)
      for (int m = 0; m < 9; m++)
        $fwrite(file, "%0d %0d %.9e\n", k, m, $itor(u_engine.coefficient(k, m)) / 4194304.0);
    $fclose(file);
  endtask

  //--------------------------------------------------------------------
  // analog blocks

  zinmnc_analog u_analog (
    .clk     (clk),
    .c       (c),
    .x       (probe_on ? x_probe : x_engine),
    .adc_off (adc_off),
    .phase   (phase),
    .qa      (qa),
    .qb      (qb)
  );

  // The phase decoders must read the sampler bits as the ring position that
  // made them, so every position is checked once before the run.
  logic [14:0] check_bits;
  logic [4:0]  check_phase;

  mnc_phase u_check (.bits(check_bits), .phase(check_phase));

  task automatic check_ring_bits();
    for (int position = 0; position < 30; position++) begin
      check_bits = u_analog.ring_bits(position);
      #0.001;
      if (int'(check_phase) != position)
        $fatal(1, "ring position %0d decodes as %0d", position, check_phase);
    end
  endtask

  //--------------------------------------------------------------------
  // loop probe: a random x around mid code, logged with r

  int     probe_file = 0;
  int     probe_amplitude = 8;
  logic [30:0] probe_state = 31'h1D2C_3A4B;

  always @(posedge clk40) begin
    if (probe_on) begin
      probe_state <= {probe_state[29:0], probe_state[30] ^ probe_state[27]};
      x_probe <= probe_state[0] ? 6'(32 + probe_amplitude) : 6'(32 - probe_amplitude);
    end else begin
      x_probe <= 6'd32;
    end
  end

  always @(posedge clk40) begin
    #1;
    if (probe_file != 0)
      $fwrite(probe_file, "%0d %0d %0d\n", period_count, int'(x_probe) - 32, r);
  end

  //--------------------------------------------------------------------
  // segment statistics: r over the second half, s_k and clipped x over all

  string  out_folder = ".";
  int     summary;
  int     stats_on = 0;
  int     stats_half = 0;
  longint stats_periods;
  longint r_count;
  real    r_sum;
  real    r_square;
  real    r_absolute;
  longint s_count [27];
  longint x_clipped;

  task automatic clear_stats();
    stats_periods = 0;
    r_count = 0;
    r_sum = 0.0;
    r_square = 0.0;
    r_absolute = 0.0;
    for (int k = 0; k < 27; k++)
      s_count[k] = 0;
    x_clipped = 0;
  endtask

  always @(posedge clk40) begin
    logic [26:0] nonzero;
    #1;
    if (stats_on != 0) begin
      stats_periods++;
      if (stats_periods > stats_half) begin
        r_count++;
        r_sum += r;
        r_square += $itor(r) * $itor(r);
        r_absolute += (r < 0) ? -$itor(r) : $itor(r);
      end
      nonzero = u_engine.s_on_dem;
      for (int k = 0; k < 27; k++)
        s_count[k] += nonzero[k];
      if (x_engine == 6'd0 || x_engine == 6'd63)
        x_clipped++;
    end
  end

  task automatic write_stats(input string name);
    real mean;
    mean = r_sum / r_count;
    $fwrite(summary, "rstat %s %0d %.9e %.9e %.9e\n", name, r_count, mean,
            r_square / r_count - mean * mean, r_absolute / r_count);
    $fwrite(summary, "sk %s", name);
    for (int k = 0; k < 27; k++)
      $fwrite(summary, " %.6f", $itor(s_count[k]) / stats_periods);
    $fwrite(summary, "\n");
    $fwrite(summary, "xclip %s %0d %0d\n", name, x_clipped, stats_periods);
  endtask

  //--------------------------------------------------------------------
  // plan

  task automatic run_segment(input string name, input int periods, input int record,
                             input int probe, input int coef);
    string path;

    if (record > periods - 1)
      $fatal(1, "segment %s: a record of %0d periods needs %0d periods", name, record, record + 1);
    if (probe != 0) begin
      if (TONE_SOURCE != 0)
        $fatal(1, "segment %s: the tone build has no r to probe", name);
      path = {out_folder, "/", name, ".probe.txt"};
      probe_file = $fopen(path, "w");
      if (probe_file == 0)
        $fatal(1, "cannot write %s", path);
    end
    probe_on = (probe != 0);
    clear_stats();
    stats_half = periods / 2;
    stats_on = 1;

    for (int i = 0; i < periods; i++) begin
      @(posedge clk40);
      if (record > 0 && i == periods - record - 1) begin
        u_analog.open_record({out_folder, "/", name, ".vout.txt"}, {out_folder, "/", name, ".ideal.txt"},
                             period_start(period_count + 1), period_start(period_count + 1 + record));
        $fwrite(summary, "record %s %.12e %0d\n", name, period_start(period_count + 1), record);
      end
    end

    if (probe_file != 0) begin
      $fclose(probe_file);
      probe_file = 0;
    end
    probe_on = 1'b0;
    #2;
    stats_on = 0;
    write_stats(name);
    if (coef != 0)
      dump_coefficients({out_folder, "/", name, ".coef.txt"});
  endtask

  initial begin
    string params_path, plan_path, word, name, source;
    int    plan, count, points, line;
    int    periods, dem, mnc, cal, adapt, record, probe, coef;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("plan=%s", plan_path))
      $fatal(1, "no +plan=FILE");
    void'($value$plusargs("out=%s", out_folder));
    if (!$value$plusargs("points=%d", points))
      points = 40;
    void'($value$plusargs("sine_bin=%d", sine_bin));
    void'($value$plusargs("sine_periods=%d", sine_periods));
    void'($value$plusargs("sine_amplitude=%f", sine_amplitude));
    void'($value$plusargs("small_amplitude=%f", small_amplitude));
    void'($value$plusargs("probe_amplitude=%d", probe_amplitude));

    summary = $fopen({out_folder, "/model.txt"}, "w");
    if (summary == 0)
      $fatal(1, "cannot write %s/model.txt", out_folder);
    if (TONE_SOURCE == 0)
      write_parameters(summary);
    check_ring_bits();
    u_analog.start(params_path, points);

    plan = $fopen(plan_path, "r");
    if (plan == 0)
      $fatal(1, "cannot read plan %s", plan_path);

    // reset over the first periods, then the plan's segments
    repeat (4) @(posedge clk40);
    rst_n = 1'b1;
    line = 0;
    while (!$feof(plan)) begin
      count = $fscanf(plan, "%s", word);
      if (count != 1)
        break;
      line++;
      if (word != "segment")
        $fatal(1, "plan line %0d: %s is not a segment", line, word);
      count = $fscanf(plan, "%s %d %d %d %d %d %s %d %d %d\n", name, periods, dem, mnc, cal, adapt,
                      source, record, probe, coef);
      if (count != 10)
        $fatal(1, "plan line %0d: expected 10 fields after segment, read %0d", line, count);
      if (source != "sine" && source != "small" && source != "mid")
        $fatal(1, "plan line %0d: source %s is not sine, small or mid", line, source);
      dem_en = dem[0];
      mnc_en = mnc[0];
      cal_en = cal[0];
      adapt_en = adapt[0];
      source_amplitude = (source == "sine") ? sine_amplitude : ((source == "small") ? small_amplitude : 0.0);
      run_segment(name, periods, record, probe, coef);
      $fwrite(summary, "done %s %0d\n", name, period_count);
    end
    $fclose(plan);
    if (line == 0)
      $fatal(1, "plan %s holds no segment", plan_path);
    repeat (2) @(posedge clk40);
    if (u_analog.vout_file != 0)
      $fatal(1, "the plan ends inside a record");
    $fwrite(summary, "end %0d\n", period_count);
    $fclose(summary);
    $finish;
  end

endmodule
