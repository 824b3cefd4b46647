# Leakage of the final netlist at one Liberty file

read_liberty $::env(LEAKAGE_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design cedwake_qual

puts "cells = [llength [get_cells *]]"
report_power -digits 6
