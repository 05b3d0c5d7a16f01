// Analog part of the zinmnc loop model
//
// The main array and the correction DAC sink their sources' currents from two
// output nodes, each a load resistor to VDDA with its node capacitance, solved
// exactly between current edges. Each ring's phase integrates its frequency at
// the differential output and is sampled into 15 bits on every rising clk edge.
// An ideal shadow of the main array runs beside it, so the output less the
// shadow is the mismatch error.
`timescale 1ns / 1ps

module zinmnc_analog (
  input  logic        clk,
  input  logic [27:0] c,
  input  logic [5:0]  x,
  input  logic        adc_off,
  input  int          phase,
  output logic [14:0] qa,
  output logic [14:0] qb
);

  localparam int ELEMENTS = 28;
  localparam int PHASES = 5;
  localparam int STAGES = 15;
  localparam real CLK_PERIOD = 5.0e-9;
  localparam real FIRST_EDGE = 2.5e-9;
  localparam int MAX_EVENTS = 512;
  localparam int MAX_RING_POINTS = 256;

  // block parameters
  real vdda;
  int  weight [ELEMENTS];
  real source [ELEMENTS][4];
  real delay [ELEMENTS][2];
  real reset_delay [ELEMENTS][2];
  real load [2];
  real cap [2];
  real corr_level [64];
  int  ring_points;
  real ring_vdiff [MAX_RING_POINTS];
  real ring_a [MAX_RING_POINTS];
  real ring_b [MAX_RING_POINTS];
  real ideal_unit;
  real ideal_load;
  real ideal_cap;

  int params_file;
  int params_line;

  function automatic real read_value(input string expected);
    string name;
    real   value;
    int    count;
    count = $fscanf(params_file, "%s %f\n", name, value);
    params_line++;
    if (count != 2 || name != expected)
      $fatal(1, "model parameters, line %0d: expected %s, found %s", params_line, expected, name);
    return value;
  endfunction

  task automatic load_params(input string path);
    real total;
    int  units;

    params_file = $fopen(path, "r");
    if (params_file == 0)
      $fatal(1, "cannot read model parameters %s", path);
    params_line = 0;
    vdda = read_value("vdda_v");
    for (int e = 0; e < ELEMENTS; e++) begin
      weight[e] = int'(read_value($sformatf("weight_%0d", e)));
      source[e][0] = read_value($sformatf("source_%0d_a1", e));
      source[e][1] = read_value($sformatf("source_%0d_a2", e));
      source[e][2] = read_value($sformatf("source_%0d_b1", e));
      source[e][3] = read_value($sformatf("source_%0d_b2", e));
      delay[e][0] = read_value($sformatf("delay_%0d_a", e));
      delay[e][1] = read_value($sformatf("delay_%0d_b", e));
      reset_delay[e][0] = read_value($sformatf("reset_delay_%0d_a", e));
      reset_delay[e][1] = read_value($sformatf("reset_delay_%0d_b", e));
    end
    load[0] = read_value("load_p_ohm");
    load[1] = read_value("load_n_ohm");
    cap[0] = read_value("cap_p_f");
    cap[1] = read_value("cap_n_f");
    for (int code = 0; code < 64; code++)
      corr_level[code] = read_value($sformatf("corr_level_%0d", code));
    ring_points = int'(read_value("ring_points"));
    if (ring_points < 2 || ring_points > MAX_RING_POINTS)
      $fatal(1, "model parameters: %0d ring points", ring_points);
    for (int i = 0; i < ring_points; i++) begin
      ring_vdiff[i] = read_value($sformatf("ring_vdiff_%0d", i));
      ring_a[i] = read_value($sformatf("ring_a_%0d", i));
      ring_b[i] = read_value($sformatf("ring_b_%0d", i));
    end
    void'(read_value("end"));
    $fclose(params_file);

    // the shadow's unit and load
    total = 0.0;
    units = 0;
    for (int e = 0; e < ELEMENTS; e++) begin
      for (int s = 0; s < 4; s++)
        total += source[e][s];
      units += 4 * weight[e];
    end
    ideal_unit = total / units;
    ideal_load = (load[0] + load[1]) / 2.0;
    ideal_cap = (cap[0] + cap[1]) / 2.0;
  endtask

  //--------------------------------------------------------------------
  // sub-DAC steering

  // Reset puts source 1 on OUTP and source 2 on OUTN. The data phase puts both
  // on OUTN for a one and both on OUTP for a zero.
  function automatic void steer(input int state, input real first, input real second,
                                output real sink_p, output real sink_n);
    case (state)
      0: begin sink_p = first + second; sink_n = 0.0; end
      1: begin sink_p = 0.0; sink_n = first + second; end
      default: begin sink_p = first; sink_n = second; end
    endcase
  endfunction

  localparam int RESET = 2;

  // state of each sub-DAC (A, B) and of the correction DAC in the phase now running
  int  state [ELEMENTS][2];
  logic [27:0] latch_a;
  int  corr_state;
  logic [5:0] corr_code;
  logic corr_off;

  //--------------------------------------------------------------------
  // pending current edges

  // Edges wait in time order from `first_event`.
  real event_time [MAX_EVENTS];
  real event_p [MAX_EVENTS];
  real event_n [MAX_EVENTS];
  int  first_event;
  int  events;

  task automatic add_event(input real at, input real dp, input real dn);
    int i;
    if (first_event > 0) begin
      for (int j = first_event; j < events; j++) begin
        event_time[j - first_event] = event_time[j];
        event_p[j - first_event] = event_p[j];
        event_n[j - first_event] = event_n[j];
      end
      events -= first_event;
      first_event = 0;
    end
    if (events == MAX_EVENTS)
      $fatal(1, "model event queue full");
    i = events;
    while (i > 0 && event_time[i - 1] > at) begin
      event_time[i] = event_time[i - 1];
      event_p[i] = event_p[i - 1];
      event_n[i] = event_n[i - 1];
      i--;
    end
    event_time[i] = at;
    event_p[i] = dp;
    event_n[i] = dn;
    events++;
  endtask

  real ideal_step_p;
  real ideal_step_n;

  // sub-DACs (2 * element + half) in order of data delay
  int  by_delay [2 * ELEMENTS];

  task automatic sort_by_delay();
    int j, held;
    for (int i = 0; i < 2 * ELEMENTS; i++) begin
      held = i;
      j = i;
      while (j > 0 && delay[by_delay[j - 1] / 2][by_delay[j - 1] % 2] > delay[held / 2][held % 2]) begin
        by_delay[j] = by_delay[j - 1];
        j--;
      end
      by_delay[j] = held;
    end
  endtask

  // Moves one sub-DAC from its old state to a new one at the phase edge plus
  // its own delay into that state, and adds the shadow's move to the edge's sum.
  task automatic move(input int element, input int half, input int old_state,
                      input int new_state, input real phase_edge);
    real old_p, old_n, new_p, new_n;
    real nominal;

    if (old_state == new_state)
      return;
    steer(old_state, source[element][2 * half], source[element][2 * half + 1], old_p, old_n);
    steer(new_state, source[element][2 * half], source[element][2 * half + 1], new_p, new_n);
    add_event(phase_edge + ((new_state == RESET) ? reset_delay[element][half] : delay[element][half]),
              new_p - old_p, new_n - old_n);
    nominal = weight[element] * ideal_unit;
    steer(old_state, nominal, nominal, old_p, old_n);
    steer(new_state, nominal, nominal, new_p, new_n);
    ideal_step_p += new_p - old_p;
    ideal_step_n += new_n - old_n;
  endtask

  // correction DAC: data-phase level split evenly between the two sides
  function automatic real corr_sink(input int state, input logic [5:0] code, input logic off,
                                    input int side);
    if (off || state == RESET)
      return 0.0;
    return (side == 0) ? corr_level[code] / 2.0 : -corr_level[code] / 2.0;
  endfunction

  //--------------------------------------------------------------------
  // output nodes

  real solved_time;
  real v [2];
  real sink [2];
  real ideal_time;
  real ideal_v [2];
  real ideal_sink [2];

  // One node over a stretch of constant sink current: the exponential settling
  // towards VDDA less the load's drop, and the node voltage's time integral.
  task automatic settle(inout real node, input real current, input real resistance,
                        input real capacitance, input real span, output real integral);
    real drive, tau, decay;
    drive = vdda - resistance * current;
    tau = resistance * capacitance;
    decay = $exp(-span / tau);
    integral = drive * span + (node - drive) * tau * (1.0 - decay);
    node = drive + (node - drive) * decay;
  endtask

  //--------------------------------------------------------------------
  // V/I and rings

  real ring_phase_a;
  real ring_phase_b;

  // frequency against vdiff, end segments extended
  function automatic real ring_frequency(input int ring, input real vdiff);
    int  i;
    real slope;
    i = 0;
    while (i < ring_points - 2 && vdiff > ring_vdiff[i + 1])
      i++;
    if (ring == 0) begin
      slope = (ring_a[i + 1] - ring_a[i]) / (ring_vdiff[i + 1] - ring_vdiff[i]);
      return ring_a[i] + slope * (vdiff - ring_vdiff[i]);
    end
    slope = (ring_b[i + 1] - ring_b[i]) / (ring_vdiff[i + 1] - ring_vdiff[i]);
    return ring_b[i] + slope * (vdiff - ring_vdiff[i]);
  endfunction

  // Each ring's phase, in cycles, grows by its frequency at the stretch's mean
  // vdiff. That is exact while vdiff stays within one segment of the table.
  task automatic run_rings(input real span, input real mean_vdiff);
    ring_phase_a += ring_frequency(0, mean_vdiff) * span;
    ring_phase_b += ring_frequency(1, mean_vdiff) * span;
    ring_phase_a -= $floor(ring_phase_a);
    ring_phase_b -= $floor(ring_phase_b);
  endtask

  // Sampler bits of a ring whose edge has passed `position` of its 30 half
  // steps, as mnc_phase decodes them: a thermometer code of the stages that
  // have switched, every odd stage inverted.
  function automatic logic [14:0] ring_bits(input int position);
    logic [14:0] y;
    for (int i = 0; i < STAGES; i++)
      y[i] = (position <= STAGES) ? (i < position) : (i >= position - STAGES);
    for (int i = 0; i < STAGES; i++)
      y[i] = y[i] ^ 1'(i % 2);
    return y;
  endfunction

  function automatic int ring_position(input real phase);
    int position;
    position = int'($floor(2.0 * STAGES * phase));
    return (position >= 2 * STAGES) ? 2 * STAGES - 1 : position;
  endfunction

  //--------------------------------------------------------------------
  // waveform records

  int  points;
  real grid_step;
  longint next_point;
  int  vout_file;
  int  ideal_file;
  real record_start;
  real record_stop;

  task automatic open_record(input string vout_path, input string ideal_path,
                             input real start, input real stop);
    vout_file = $fopen(vout_path, "w");
    ideal_file = $fopen(ideal_path, "w");
    if (vout_file == 0 || ideal_file == 0)
      $fatal(1, "cannot write %s or %s", vout_path, ideal_path);
    record_start = start;
    record_stop = stop;
    next_point = longint'($ceil(solved_time / grid_step));
  endtask

  // The files close once the last point of the record is written.
  task automatic write_point(input real at);
    if (vout_file != 0 && at >= record_start - 0.5 * grid_step) begin
      $fwrite(vout_file, "%.12e %.9e\n", at, v[0] - v[1]);
      $fwrite(ideal_file, "%.12e %.9e\n", at, ideal_v[0] - ideal_v[1]);
      if (at >= record_stop - 0.5 * grid_step) begin
        $fclose(vout_file);
        $fclose(ideal_file);
        vout_file = 0;
        ideal_file = 0;
      end
    end
  endtask

  //--------------------------------------------------------------------
  // solver

  // the shadow, which only moves at phase edges
  real ideal_event_time [8];
  real ideal_event_p [8];
  real ideal_event_n [8];
  int  ideal_events;

  task automatic add_ideal_event(input real at, input real dp, input real dn);
    if (ideal_events == 8)
      $fatal(1, "model shadow queue full");
    ideal_event_time[ideal_events] = at;
    ideal_event_p[ideal_events] = dp;
    ideal_event_n[ideal_events] = dn;
    ideal_events++;
  endtask

  task automatic advance_ideal(input real stop_time);
    real step_end, integral;
    while (ideal_time < stop_time || (ideal_events > 0 && ideal_event_time[0] <= stop_time)) begin
      step_end = stop_time;
      if (ideal_events > 0 && ideal_event_time[0] < step_end)
        step_end = ideal_event_time[0];
      if (step_end > ideal_time) begin
        for (int side = 0; side < 2; side++)
          settle(ideal_v[side], ideal_sink[side], ideal_load, ideal_cap, step_end - ideal_time, integral);
        ideal_time = step_end;
      end
      if (ideal_events > 0 && ideal_event_time[0] <= ideal_time) begin
        ideal_sink[0] += ideal_event_p[0];
        ideal_sink[1] += ideal_event_n[0];
        for (int i = 1; i < ideal_events; i++) begin
          ideal_event_time[i - 1] = ideal_event_time[i];
          ideal_event_p[i - 1] = ideal_event_p[i];
          ideal_event_n[i - 1] = ideal_event_n[i];
        end
        ideal_events--;
      end
    end
  endtask

  // Runs both output nodes and the rings up to `stop_time`, stopping at every
  // current edge and every waveform point on the way.
  task automatic advance(input real stop_time);
    real step_end, span, point_time, integral_p, integral_n;
    while (solved_time < stop_time) begin
      step_end = stop_time;
      point_time = next_point * grid_step;
      if (vout_file != 0 && point_time < step_end)
        step_end = point_time;
      if (first_event < events && event_time[first_event] < step_end)
        step_end = event_time[first_event];
      span = step_end - solved_time;

      if (span > 0.0) begin
        settle(v[0], sink[0], load[0], cap[0], span, integral_p);
        settle(v[1], sink[1], load[1], cap[1], span, integral_n);
        if (!adc_off)
          run_rings(span, (integral_p - integral_n) / span);
        solved_time = step_end;
      end

      if (vout_file != 0 && step_end == point_time) begin
        advance_ideal(point_time);
        write_point(point_time);
        next_point++;
      end
      while (first_event < events && event_time[first_event] <= solved_time) begin
        sink[0] += event_p[first_event];
        sink[1] += event_n[first_event];
        first_event++;
      end
    end
    advance_ideal(stop_time);
  endtask

  //--------------------------------------------------------------------
  // clocking

  longint edge_count;

  task automatic start(input string params_path, input int points_per_period);
    load_params(params_path);
    sort_by_delay();
    points = points_per_period;
    grid_step = PHASES * CLK_PERIOD / points;
    next_point = 0;
    vout_file = 0;
    ideal_file = 0;
    events = 0;
    first_event = 0;
    edge_count = 0;
    latch_a = '0;
    corr_code = 6'd32;
    corr_off = 1'b1;
    corr_state = RESET;

    // PH4 with every bit low and both nodes settled
    sink[0] = 0.0;
    sink[1] = 0.0;
    ideal_sink[0] = 0.0;
    ideal_sink[1] = 0.0;
    for (int e = 0; e < ELEMENTS; e++) begin
      state[e][0] = 0;
      state[e][1] = 0;
      sink[0] += source[e][0] + source[e][1] + source[e][2] + source[e][3];
      ideal_sink[0] += 4.0 * weight[e] * ideal_unit;
    end
    for (int side = 0; side < 2; side++) begin
      v[side] = vdda - load[side] * sink[side];
      ideal_v[side] = vdda - ideal_load * ideal_sink[side];
    end
    solved_time = 0.0;
    ideal_time = 0.0;
    ideal_events = 0;
    ring_phase_a = 0.1;
    ring_phase_b = 0.6;
    qa = ring_bits(ring_position(ring_phase_a));
    qb = ring_bits(ring_position(ring_phase_b));
  endtask

  // Half a clk period ahead of each phase edge every state of the coming phase
  // is known, because c has held since PH4 started and x since PH2 started.
  always @(negedge clk) begin
    int  coming;
    int  next [ELEMENTS][2];
    int  element, half, next_corr;
    logic [5:0] next_code;
    logic next_off;
    real phase_edge;
    logic [27:0] bits;

    coming = (phase + 1) % PHASES;
    phase_edge = FIRST_EDGE + edge_count * CLK_PERIOD;

    // main array: latch A takes c in PH1, latch B copies it from PH2 to PH0
    bits = (coming == 1) ? c : latch_a;
    for (int e = 0; e < ELEMENTS; e++) begin
      next[e][0] = (coming == 0) ? RESET : int'(bits[e]);
      next[e][1] = (coming == 1) ? RESET : ((coming == 0) ? state[e][1] : int'(bits[e]));
    end
    ideal_step_p = 0.0;
    ideal_step_n = 0.0;
    for (int i = 0; i < 2 * ELEMENTS; i++) begin
      element = by_delay[i] / 2;
      half = by_delay[i] % 2;
      move(element, half, state[element][half], next[element][half], phase_edge);
      state[element][half] = next[element][half];
    end
    if (ideal_step_p != 0.0 || ideal_step_n != 0.0)
      add_ideal_event(phase_edge, ideal_step_p, ideal_step_n);
    latch_a = bits;

    // correction DAC: takes x and its power-down as PH1 starts, resets in PH0
    if (coming == 0 || coming == 1) begin
      next_corr = (coming == 0) ? RESET : 0;
      next_code = (coming == 1) ? x : corr_code;
      next_off = (coming == 1) ? adc_off : corr_off;
      add_event(phase_edge,
                corr_sink(next_corr, next_code, next_off, 0) - corr_sink(corr_state, corr_code, corr_off, 0),
                corr_sink(next_corr, next_code, next_off, 1) - corr_sink(corr_state, corr_code, corr_off, 1));
      corr_state = next_corr;
      corr_code = next_code;
      corr_off = next_off;
    end
  end

  // ring sampler
  always @(posedge clk) begin
    advance(FIRST_EDGE + edge_count * CLK_PERIOD);
    qa <= ring_bits(ring_position(ring_phase_a));
    qb <= ring_bits(ring_position(ring_phase_b));
    edge_count++;
  end

endmodule
