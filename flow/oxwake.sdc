# Oxwake calibration FSM constraints

source /opt/signoff/sdc.tcl

# Clock at 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# data and rst_n come from minimum-size inverters in the comparator and the bias block.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {data rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
# Every output drives minimum-size switch inverters in the analog blocks through a few hundred
# microns of wire, about 50 fF in all.
set_load 0.05 [all_outputs]

# Port budgets against the registers' mean clock arrival
set outside [at_mean_arrival clk]

# The comparator resolves after the rising edge and data is registered on the falling edge, so
# 300 ns for the decision still leaves 200 ns before the capture.
set_input_delay {*}$outside -max 300 [get_ports data]
set_input_delay {*}$outside -min 0 [get_ports data]

# Outputs must settle within 20 ns of the edge, well ahead of the OTA's own reset delay of at
# least 240 ns. The analog switches need no hold time.
set_output_delay {*}$outside -max 980 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is released by the power-on reset at any time. Only remaining[0] changes on the first
# edge out of reset, so a release that misses recovery costs one clock of the start step.
# The reset tree keeps a bound and no hold check.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
