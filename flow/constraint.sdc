current_design saplow_ctrl

# CLOCK
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# mode, hold_exp and rst_n leave registers clocked on the same falling edge: 10 ns for
# their clock-to-output and wire, 0.5 ns at least.
set inputs [get_ports {mode[*] hold_exp[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 10.0 $inputs
set_input_delay -clock clk -clock_fall -min 0.5 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# OUTPUTS
# The clock generator's TRK and NR_EN latches close after CLK rises, so the outputs are
# timed to that rise: 12.5 ns after launch, less 4 ns for its level shifter and latch setup.
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
