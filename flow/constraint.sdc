current_design felbiquad_trim

set clk_period 390.2
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# tester and slicer drive, tester and dac load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# on-chip variation
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# tester ports, from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set tester_inputs [get_ports {rst_n start}]
set_input_delay {*}$outside -max $io_budget $tester_inputs
set_input_delay {*}$outside -min 0 $tester_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# slicer outputs
set signs [get_ports {in_sign out_sign}]
set_input_delay -clock clk 0 $signs

# in_sign and out_sign switch at any time against clk and reach only the first
# flop of their own two-flop synchronisers, so their hold check is false. The
# 20 ns bound, a twentieth of a count, keeps the two wires from skewing the
# measured delay.
set_max_delay -ignore_clock_latency -from $signs 20
set_false_path -hold -from $signs
