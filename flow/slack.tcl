# Worst slacks and power of the routed register at one corner

foreach name {LIBERTY ODB SPEF SDC} {
  if {![info exists ::env(SLACK_$name)] || ![file readable $::env(SLACK_$name)]} {
    puts stderr "slack.tcl: SLACK_$name is not a readable file"
    exit 1
  }
}

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_spef $::env(SLACK_SPEF)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# An unconstrained endpoint would drop out of the worst slack unseen.
if {![check_setup -verbose]} {
  puts stderr "slack.tcl: check_setup is not clean"
  exit 1
}

puts "corner_setup_slack [format %.4f [sta::worst_slack -max]]"
puts "corner_hold_slack [format %.4f [sta::worst_slack -min]]"

# Power
# The Liberty gives leakage for each input state, so the total depends on
# OpenSTA's default activity. Four digits keep the figure from rounding.
report_power -digits 4
