# MNC engine timing constraints

# clocks
# Both come from the analog clock generator. clk40 rises with the clk edge that
# starts PH2 and falls with the one that starts PH4, and reaches the logic
# 0.17 to 0.46 ns after clk on its rise and 0.27 to 0.83 ns on its fall.
create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name clk40 -period 25.0 -waveform {0.0 10.0} [get_ports clk40]
set_clock_latency -source -rise -early 0.15 [get_clocks clk40]
set_clock_latency -source -rise -late 0.5 [get_clocks clk40]
set_clock_latency -source -fall -early 0.25 [get_clocks clk40]
set_clock_latency -source -fall -late 0.9 [get_clocks clk40]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ring samples
# The samplers fire on the rising clk edge and settle 0.36 to 1.58 ns later for
# a full-swing input. The logic takes them on the falling edge.
set_input_delay -clock clk -max 1.6 [get_ports {qa[*] qb[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {qa[*] qb[*]}]

# input code, from a data source clocked by the CLK40 pin
set_input_delay -clock clk40 -max 10.0 [get_ports {d[*]}]
set_input_delay -clock clk40 -min 1.0 [get_ports {d[*]}]

# reset and mode pins
# Each passes a two-flop synchroniser, so it keeps a bound of one clk40 period
# and no hold check.
set async_inputs [get_ports {rst_n pd dem_en mnc_en cal_en adapt_en}]
set_max_delay 25.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# element bits
# They leave on clk40's fall and must reach the drivers within 5 ns, half the
# time before latch A opens in PH1. The kit buffers and wire outside take 0.5 ns.
set_output_delay -clock clk40 -clock_fall -max 20.5 [get_ports {c[*]}]
set_output_delay -clock clk40 -clock_fall -min 0.0 [get_ports {c[*]}]

# correction code, ADC power-down and residue
# The correction DAC's latches evaluate as PH0 ends, 20 ns after clk40 rises,
# and we ask for the code 10 ns ahead of that.
set_output_delay -clock clk40 -max 15.0 [get_ports {x[*] adc_off r[*]}]
set_output_delay -clock clk40 -min 0.0 [get_ports {x[*] adc_off r[*]}]
