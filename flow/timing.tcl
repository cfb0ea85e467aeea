# Routed timing at one corner
# run_flow.py runs this once for each corner with only that corner's Liberty loaded, as
# sign-off times one corner at a time.

foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if { ![info exists ::env($name)] } {
    error "timing: $name is not set"
  }
}

# Design and parasitics
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Constraint check
if { ![check_setup -verbose] } {
  error "timing: check_setup found unconstrained or unclocked logic"
}

# Worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Sense enable to the falling edge
# The port table's setup of SE to the falling CLK edge is half a period less the input
# delay and this slack.
report_checks -from [get_ports SE] -path_delay max -fields {slew cap} -digits 3

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
