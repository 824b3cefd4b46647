# Final netlist as CDL

read_db $::env(RESULTS_DIR)/6_final.odb

# Write every placed instance, fill and tap cells included
write_cdl -include_fillers -masters $::env(CELL_SPICE) $::env(CDL_FILE)

# Count the instances and the logic cells
# The stock flow leaves the physical-only classes out of the final Verilog netlist, so they are left out of
# the cell count as well.
set physical_only {^(COVER.*|RING|PAD_SPACER|CORE_FEEDTHROUGH|CORE_SPACER|CORE_ANTENNACELL|CORE_WELLTAP|ENDCAP.*)$}
set instances 0
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  incr instances
  if {![regexp $physical_only [[$inst getMaster] getType]]} {
    incr cells
  }
}
puts "instances = $instances"
puts "cells = $cells"
