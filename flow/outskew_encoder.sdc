source /opt/signoff/sdc.tcl

set period_ns 10.0

# Comparator timing in ns after clk falls. The latest change is the timing plan's bound, clkc's
# 0.4 ns plus 4.0 ns to decide, above the measured 3.2 ns at slow_cold (clkc 0.57 ns after clk
# by the clockgen bench, then 2.65 ns by the decision bench). The earliest change is taken at
# 0.5 ns, under the fastest measured 1.2 ns at fast_hot (clkc 0.32 ns, decision 0.92 ns). The
# hold latch keeps therm steady in between.
set decision_latest_ns 4.4
set decision_earliest_ns 0.5

# Reset release from a synchroniser on clk rising, and the register that reads code
set reset_latest_ns 2.0
set reset_earliest_ns 0.3
set code_setup_ns 2.0
set code_load_pf 0.005

# CLOCK
create_clock -name clk -period $period_ns -waveform [list 0 [expr {$period_ns / 2}]] [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $code_load_pf [all_outputs]

# PORT DELAYS
# Delays count from the mean clock arrival at the registers, so the clock tree earns the input
# paths no setup credit. The comparators decide after clk falls, so therm is launched by the
# falling edge.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max $decision_latest_ns [get_ports {therm[*]}]
set_input_delay {*}$outside -clock_fall -min $decision_earliest_ns [get_ports {therm[*]}]
set_input_delay {*}$outside -max $reset_latest_ns [get_ports rst_n]
set_input_delay {*}$outside -min $reset_earliest_ns [get_ports rst_n]
set_output_delay {*}$outside -max $code_setup_ns [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
