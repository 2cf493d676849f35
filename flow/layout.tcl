# cells, area, antennas and DRC of the routed block
read_db $::env(ROUTED_ODB)

# cells without fill, decap, taps and diodes
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [regexp {decap|fill|tapvpwrvgnd} [$master getName]]} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cells = $cells"
puts "cell_area_um2 = [format %.0f [expr {$area / $unit / $unit}]]"
puts "core_area_um2 = [format %.0f [expr {[$core dx] * [$core dy] / double($unit) / $unit}]]"

# the router's own checks on the final layout, fill included
puts "antenna_nets = [check_antennas]"
drt::check_drc -output_file $::env(DRC_REPORT)
