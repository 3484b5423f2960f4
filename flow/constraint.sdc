# mystram_ctrl timing constraints
current_design mystram_ctrl

set tick 2.5

# Clock at the datasheet's shortest high phase (35 % duty)
create_clock -name clk -period $tick -waveform [list 0 [expr 0.35 * $tick]] [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Inputs set up 0.4 tick before the sampling edge and held 0.2 tick after it. RSTN is released
# between accesses, 0.5 to 0.6 tick after an edge, as the macro benches drive it.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr 0.6 * $tick] -clock clk $inputs
set_input_delay -min [expr 0.2 * $tick] -clock clk $inputs
set_input_delay -min [expr 0.5 * $tick] -clock clk [get_ports rstn]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Strobes settle within 0.9 tick of their edge
set_output_delay [expr 0.1 * $tick] -clock clk [all_outputs]
set_load 0.048 [get_ports {pre_n sae wen}]
set_load 0.010 [get_ports {wlen ra[*]}]
set_load 0.005 [get_ports {wd[*]}]

# On-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CS opens the load latches while clk and run_ld are low, by design, so the gates that combine
# them are no clock gates, and run_ld only keeps them shut. Their other arcs are disabled rather
# than the inferred checks, because the flow's write_sdc drops set_disable_inferred_clock_gating.
# The latches' set-up and hold are simulated on the kit's transistors (ctrl_timing_nom, _lv).
set_disable_timing -from B -to Y [get_cells {u_ld u_ldw0 u_ldw1}]
set_disable_timing -from C -to Y [get_cells {u_ld u_ldw0 u_ldw1}]

# The start gate's output holds clk_idle high through u_run until j[3] takes over. That loop is
# no clock path, so its arcs are cut rather than left to the loop breaker. The arm latch is
# cleared at tick 3 and reopened when gclk falls in tick 7, and is first needed at the next
# tick-0 edge, so its data and reset are not timed against gclk.
set_disable_timing -from A1 -to X [get_cells {u_run u_runld}]
set_disable_timing -from A2 -to X [get_cells {u_run u_runld}]
set_false_path -to [get_pins {u_arm/D u_arm/RESET_B}]

# j[0] is clocked through gclk at tick 0 and through jck0_t4 at tick 4 (gclk already high), and
# STA would give both launches the later clock of gclk. At tick 0 j[0] only rises, which enables
# jck[1] and leaves s3_n high (j[3] is low), so the gclk arc is cut and j[0] is timed from its
# tick-4 clock. The ctrl decks measure pre_n at tick 0 on the transistors.
set_disable_timing -from A -to X [get_cells u_jg0s]

# j[0] is clocked at ticks 0 and 4 only, and j[3] moves at ticks 3 and 7, so the same-edge hold
# check from j[3] to j[0] never applies.
set_false_path -hold -from [get_cells u_j3] -to [get_pins u_j0/D]

# The latched address, data and sense code are loaded at tick 0 and first used at tick 1.
set_multicycle_path -setup 2 -through [get_pins {g_ld*/Q g_wd*/Q}]
set_multicycle_path -hold 1 -through [get_pins {g_ld*/Q g_wd*/Q}]
