# rx_logic timed at one corner: STA_CORNER names it, STA_LIBS lists its Liberty, STA_STAGE is
# cts for the placed design with its clock tree or final for the routed layout
set results $::env(RESULTS_DIR)
set stage $::env(STA_STAGE)

read_db $results/[dict get {cts 4_cts final 6_final} $stage].odb
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
set ::clock_tree_built 1
read_sdc $::env(MOORI_SDC)
set_propagated_clock [all_clocks]

# Parasitics extracted from the routed layout, estimated from placement before it
if {$stage eq "final"} {
  read_spef $results/6_final.spef
} else {
  source $::env(STA_RC)
  estimate_parasitics -placement
}

# PRBS data on d; the rest at OpenSTA's default activity
set_power_activity -input_ports [get_ports {d[*]}] -activity 0.5

puts "corner $::env(STA_CORNER)"
report_units
report_worst_slack -max
report_worst_slack -min
report_tns
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_power
report_design_area
