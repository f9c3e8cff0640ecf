current_design rudlo_trim_sar

# CLOCK
set period 250.0
create_clock -name clk -period $period [get_ports clk]

# INPUTS
# The tester drives rst_n and test_en, and the fuses are static in mission mode.
set inputs [get_ports {rst_n test_en fuse_code[*] fuse_gcode[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The comparator is released at the falling edge and decides within 50 ns.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]

# OUTPUTS
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The largest gate on an output is the test path's 29 um switch, about 45 fF.
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
