current_design sar_cal

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the comparator gets half a period from the clock edge that raises cmp_clk
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# en may rise at any time against clk, and only the two-flop synchroniser must settle from its rise because every
# other flop holds its cleared value until en_sync releases it, so recovery and removal against clk are replaced by
# a bound of one period on the delay from en to every clear pin
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
