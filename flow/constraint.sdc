# Calibration logic timing
current_design cal_fsm

# Clock at 64 MHz
set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator and replica outputs settle by 6 ns after the rising edge, and the
# registers take them on the falling edge.
set analog_in [get_ports {cmp[*] rc_cmp}]
set_input_delay -max 6.0 -clock clk $analog_in
set_input_delay -min 0.5 -clock clk $analog_in
set_input_delay -max 2.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs -no_clocks]

# Trims, bank code and cal must settle 3 ns before the comparators fire on the
# rising edge. The hold and dump lines act at the falling edge that launches them.
set_output_delay -max 3.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
