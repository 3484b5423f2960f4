# mystram_ctrl clock gates beside the CLK pin
# Place the cells that CLK reaches in the first row next to the CLK pin and fix them, so that the
# net that switches every tick stays a few microns long. The placer puts the rest around them.
set block [ord::get_db_block]
set row [lindex [$block getRows] 0]
set origin [$row getOrigin]
set site [[$row getSite] getWidth]
set x [expr [lindex $origin 0] + $::env(CLOCK_GATES_X) * [$block getDbUnitsPerMicron]]
set x [expr $x - ($x - [lindex $origin 0]) % $site]
foreach name {u_ldw0 u_ld u_jg1 u_jg0 u_ckidle u_jg2 u_jg3 u_ldw1 u_jg0s u_cg} {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "clock_gates: no instance $name"
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex $origin 1]
  $inst setPlacementStatus FIRM
  set x [expr $x + [[$inst getMaster] getWidth]]
  puts "clock_gates: $name at [expr $x / double([$block getDbUnitsPerMicron])] um"
}
