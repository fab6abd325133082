# Cell count and area of the routed block

read_db $::env(CASWEEP_RESULTS)/6_final.odb

# Count every placed cell but fill
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
