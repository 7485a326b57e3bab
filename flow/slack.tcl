# Worst slack of the routed mdll_ctrl at one corner

# Load the corner's cells alone, then the routed layout and its parasitics
foreach name {MDLL_CORNER MDLL_LIBS MDLL_ODB MDLL_SPEF MDLL_SDC MDLL_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "slack: $name is not set"
    exit 2
  }
}
set corner $::env(MDLL_CORNER)
foreach lib $::env(MDLL_LIBS) { read_liberty $lib }
read_db $::env(MDLL_ODB)
read_spef $::env(MDLL_SPEF)

# Read the constraints as after the clock tree
# set_load in the SDC drops the parasitics of the loaded nets, so the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(MDLL_SDC)
read_spef $::env(MDLL_SPEF)
set sta_recovery_removal_checks_enabled 1

# Report the worst paths for the reader
sta::redirect_file_begin $::env(MDLL_REPORT)
puts "corner $corner"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
sta::redirect_file_end

# Print the worst slacks in seconds
puts "slack: corner = $corner"
puts "slack: endpoints = [llength [sta::endpoints]]"
puts [format "slack: setup_s = %.6e" [sta::worst_slack_cmd max]]
puts [format "slack: hold_s = %.6e" [sta::worst_slack_cmd min]]
