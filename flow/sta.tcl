# Routed ladse_ctrl timed at one Liberty corner
# Environment: LIB (one corner's Liberty), ODB, SPEF, SDC; NETLIST (optional, written with every
# cell, fill cells too, for the power run).

# load: the routed block, one corner's Liberty, the design's constraints, the routed parasitics
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# derate: 5 % on cells and nets, early and late; the SDC sets the same, stated again here so that
# the check does not rest on it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report: worst slack of every check (setup, recovery, gating; hold, removal)
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# count: cells by kind, and the die
set block [ord::get_db_block]
set cells 0
set fill 0
foreach inst [$block getInsts] {
  if {[string match sg13g2_fill_* [[$inst getMaster] getName]]} {
    incr fill
  } else {
    incr cells
  }
}
set um [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "ladse cells $cells"
puts "ladse fill_cells $fill"
puts "ladse die_um [expr {double([$die dx]) / $um}] [expr {double([$die dy]) / $um}]"

# write: the netlist for the activity simulation, fill cells kept
if {[info exists ::env(NETLIST)]} {
  write_verilog $::env(NETLIST)
}
