# mystram_ctrl timing constraints
current_design mystram_ctrl

set tick 2.5

# Clock
create_clock -name clk -period $tick [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Inputs change between 0.5 and 0.6 tick after a rising edge, as the macro benches drive them.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr 0.6 * $tick] -clock clk $inputs
set_input_delay -min [expr 0.5 * $tick] -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Strobes settle within 0.9 tick of their edge
set_output_delay [expr 0.1 * $tick] -clock clk [all_outputs]
set_load 0.048 [get_ports {pre_n sae wen}]
set_load 0.010 [get_ports {wlen ra[*]}]
set_load 0.005 [get_ports {wd[*]}]

# On-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CS opens the load latches while clk_idle is low, by design, so the gates that combine them are
# no clock gates. Their enable arcs are disabled rather than the inferred checks, because the
# flow's write_sdc drops set_disable_inferred_clock_gating. The latches' opening in time is
# simulated on the kit's transistors (ctrl_setup).
set_disable_timing -from B_N -to Y [get_cells u_ld]
set_disable_timing -from B -to Y [get_cells u_ldw]

# The latched address, data and sense code are loaded at tick 0 and first used at tick 1.
set_multicycle_path -setup 2 -through [get_pins {g_ld*/Q g_wd*/Q}]
set_multicycle_path -hold 1 -through [get_pins {g_ld*/Q g_wd*/Q}]
