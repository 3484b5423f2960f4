# Sign-off figures of the routed control logic
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

# Load the routed design at both library corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Print what the constraints hold
puts "clock_period_ns [get_property [get_clocks clk] period]"
write_sdc $results/6_final_loaded.sdc
set sdc [open $results/6_final_loaded.sdc]
foreach line [split [read $sdc] "\n"] {
  if { [string match "set_timing_derate*" $line] } { puts "sdc: $line" }
}
close $sdc

# Count electrical and antenna violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
puts "antenna_violations [check_antennas]"

# Report the worst path of each group per corner
foreach corner {slow fast} {
  puts "==== setup $corner"
  report_checks -path_delay max -scenes $corner -format full_clock -digits 4
  puts "==== hold $corner"
  report_checks -path_delay min -scenes $corner -format full_clock -digits 4
}
puts "==== end"

# Count the cells that write_verilog keeps, as a table in the layout of Yosys's stat
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set signal 0
  foreach mterm [$master getMTerms] {
    if { [lsearch {POWER GROUND} [$mterm getSigType]] < 0 } { set signal 1 }
  }
  if { $signal } { dict incr counts [$master getName] }
}
set total 0
dict for {name n} $counts { incr total $n }
set stat [open $results/6_final_stat.txt w]
puts $stat "=== mystram_ctrl ===\n"
puts $stat "   Number of cells: $total"
foreach name [lsort [dict keys $counts]] { puts $stat "     $name [dict get $counts $name]" }
close $stat
puts "cells $total"
