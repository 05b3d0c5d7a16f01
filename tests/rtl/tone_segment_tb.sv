// Tone wrapper on its own: element bits, correction bits and r at every clk40 edge
`timescale 1ns / 1ps

module tone_segment_tb;

  logic clk = 1'b0;
  logic clk40 = 1'b0;
  logic rst_n = 1'b0;
  logic [14:0] qa = '0;
  logic [14:0] qb = '0;
  logic [27:0] c;
  logic [5:0]  x;
  logic        adc_off;
  int          edges = 64;
  int          trace;

  // pd low, DEM and MNC on, no calibration or adaptation
  zinmnc_cosim #(.TONE(1)) dut (
    .qb      (qb),
    .qa      (qa),
    .d       (10'd0),
    .ctrl    ({1'b0, 1'b0, 1'b1, 1'b1, 1'b0, rst_n, clk40, clk}),
    .adc_off (adc_off),
    .x       (x),
    .c       (c)
  );

  // five 5 ns phases, clk40 high in phases 2 and 3, as the clock generator
  int phase_index = 4;

  initial begin
    #2.5;
    forever begin
      phase_index = (phase_index + 1) % 5;
      clk = 1'b1;
      if (phase_index == 2)
        #0.2 clk40 = 1'b1;
      else if (phase_index == 4)
        #0.2 clk40 = 1'b0;
      else
        #0.2;
      #2.3 clk = 1'b0;
      #2.5;
    end
  end

  // ring state at a phase of 0..29 stage delays
  function automatic logic [14:0] ring_bits(int phase);
    logic [14:0] y;
    for (int i = 0; i < 15; i++)
      y[i] = (phase <= 15) ? (i < phase) : (i >= phase - 15);
    for (int i = 0; i < 15; i++)
      y[i] = y[i] ^ (i % 2);
    return y;
  endfunction

  // Rings that step a whole number of stages per clk, set by the element bits alone, so r
  // depends on a bounded history of c and not on when the run began.
  int ring_phase_a = 3;
  int ring_phase_b = 11;

  always @(posedge clk) begin
    ring_phase_a = (ring_phase_a + 10 + $countones(c[13:0]) % 7) % 30;
    ring_phase_b = (ring_phase_b + 10 + $countones(c[27:14]) % 7) % 30;
    #0.3;
    qa = ring_bits(ring_phase_a);
    qb = ring_bits(ring_phase_b);
  end

  // reset as the tone benches, then one trace line per clk40 edge
  initial begin
    void'($value$plusargs("edges=%d", edges));
    trace = $fopen("trace.txt", "w");
    #60 rst_n = 1'b1;
  end

  int edge_count = 0;

  always @(posedge clk40) begin
    #1;
    $fdisplay(trace, "%0d %h %h %0d", edge_count, c, x, dut.r);
    edge_count++;
    if (edge_count == edges) begin
      $fclose(trace);
      $finish;
    end
  end

endmodule
