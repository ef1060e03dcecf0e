current_design phosc_digital

set fout_period 16.667
set tclk_period 100.0

# clocks
create_clock -name fout -period $fout_period [get_ports fout]
create_clock -name tclk -period $tclk_period [get_ports tclk]
# GATE clocks the window request flop alone. Its shortest window is high
# and low for three FOUT periods each.
create_clock -name gate -period [expr {6 * $fout_period}] \
  -waveform [list 0 [expr {3 * $fout_period}]] [get_ports gate]
# FOUT's period jitter bears on setup; hold compares one edge with itself
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_groups -asynchronous -group {fout gate} -group {tclk}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# fout comes from the buffer's last inverter (pfet 1 um, nfet 0.42 um), about an inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports fout]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {gate rst_n tclk tdi tload}]
set_load 0.02 [all_outputs]

# window handshake: req and ack cross between gate and fout unsynchronised,
# each sampled at least two FOUT periods after it changed, so one FOUT period
# bounds each path, and no hold relation exists.
set_max_delay $fout_period -ignore_clock_latency -from [get_clocks gate] -to [get_clocks fout]
set_max_delay $fout_period -ignore_clock_latency -from [get_clocks fout] -to [get_clocks gate]
set_false_path -hold -from [get_clocks gate] -to [get_clocks fout]
set_false_path -hold -from [get_clocks fout] -to [get_clocks gate]

# gate as data goes into the two-flop synchroniser and into done, both
# asynchronous to fout.
set_false_path -from [get_ports gate]

# The tester changes tdi, tload and rst_n after tclk's falling edge and reads
# tdo before the next rising edge. rst_n is released with gate low, where
# every fout flop loads its reset value anyway, so only tclk times it.
set_input_delay -clock tclk -clock_fall -max 20.0 [get_ports {tdi tload rst_n}]
set_input_delay -clock tclk -clock_fall -min 0.0 [get_ports {tdi tload rst_n}]
set_output_delay -clock tclk -max 20.0 [get_ports tdo]
set_output_delay -clock tclk -min 0.0 [get_ports tdo]

# The codes are static to the DACs once loaded: settled within a tclk period.
set_output_delay -clock tclk 0.0 [get_ports {ofs[*] gain[*]}]

# COUNT settles within one FOUT period of its last edge, before DONE rises.
set_output_delay -clock fout 0.0 [get_ports {count[*] ovf done}]
