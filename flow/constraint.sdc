# Self-test logic constraints

current_design selftest

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
# div8 at 2.9 GHz / 8, the top of the highest band, with margin
create_clock -name div8 -period 2.75 [get_ports div8]

# The two domains are never timed together. The window crosses through a
# two-flop synchroniser, and ref_clk takes the count four cycles after the
# window closes, once the counter has stood still for several div8 edges.
set_clock_groups -name domains -asynchronous -group ref_clk -group div8

# counter_run clears the div8 domain from ref_clk, and the groups above leave
# that clear untimed against div8. It releases while window is low, so every
# div8 register then has its reset value on D and a recovery miss changes
# nothing. The window opens a ref_clk period and two div8 edges later.

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the tester's ports against ref_clk
set outside [at_mean_arrival ref_clk]
set limits [get_ports {count_min[*] count_max[*]}]
set_input_delay {*}$outside -max 2.0 $limits
set_input_delay {*}$outside -min 0.0 $limits
set results [get_ports {count[*] done pass fail}]
set_output_delay {*}$outside -max 2.0 $results
set_output_delay {*}$outside -min 0.0 $results

# rst_n and test_en are asynchronous, and each enters a two-flop
# synchroniser, so they keep a bound on their delay and no hold check
set asynchronous [get_ports {rst_n test_en}]
set_input_delay -clock ref_clk 0.0 $asynchronous
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
