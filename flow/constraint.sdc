# SABRIT search logic constraints

current_design sabrit_cal

# Calibration clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads of the analog top level
# Each output drives one or two kit cells there and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp alc[*] alc_load}]
set_load 0.03 [all_outputs]

# Comparator decision
# cmp changes only after a strobe that this logic launched, and it is read one
# cycle later. The comparator's decision-time row allows 90 ns from the strobe.
set_input_delay -clock clk -max 90 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# DAC code from the host
# The host launches alc and alc_load from its own registers on the rising clk
# edge, and their wires get the same 10 ns as the outputs.
set_input_delay -clock clk -max 10 [get_ports {alc[*] alc_load}]
set_input_delay -clock clk -min 1 [get_ports {alc[*] alc_load}]

# Asynchronous reset
# rst_n is released through the synchroniser, so its release has no clock to
# meet. Only its wire to the synchroniser is bounded, and it has no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Switch drivers of the top level
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
