# Routed sequencer timing

# Load one corner's cells and the routed block
foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Stop on unconstrained or unclocked endpoints
check_setup -verbose > $::env(STA_REPORT).setup
if { [file size $::env(STA_REPORT).setup] != 0 } {
  puts "check_setup is not clean, see $::env(STA_REPORT).setup"
  exit 1
}

# Report the worst paths of each group
report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(STA_REPORT)
report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(STA_REPORT)
