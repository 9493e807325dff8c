# Final timing of the qualifier at one corner, run by flow/qualifier.sh as
#   openroad -no_init -exit flow/qualifier_timing.tcl
# Each corner gets a session of its own, so that no latency mixes two corners.
# Prints, each exactly once:
#   CORNER setup_slack_ns X
#   CORNER hold_slack_ns Y
#   CORNER violations N
# and exits non-zero on anything it can't measure.

# inputs from qualifier.sh
foreach name {QUALIFIER_CORNER QUALIFIER_ODB QUALIFIER_LIB QUALIFIER_RULES QUALIFIER_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "qualifier_timing: $name is not set"
    exit 1
  }
}
set corner $::env(QUALIFIER_CORNER)
foreach name {QUALIFIER_ODB QUALIFIER_LIB QUALIFIER_RULES QUALIFIER_SDC} {
  if { ![file readable $::env($name)] } {
    puts stderr "qualifier_timing: $::env($name) is missing"
    exit 1
  }
}

# design, one Liberty, the committed SDC with its derate
read_db $::env(QUALIFIER_ODB)
read_liberty $::env(QUALIFIER_LIB)
read_sdc $::env(QUALIFIER_SDC)
set_propagated_clock [all_clocks]

# fresh parasitics from the kit's max or min RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(QUALIFIER_RULES)

# slacks, recovery and removal included
proc slack_ns { min_max } {
  set seconds [sta::worst_slack_cmd $min_max]
  # no path gives the timer's infinity
  if { ![string is double -strict $seconds] || abs($seconds) > 1e-3 } {
    puts stderr "qualifier_timing: no $min_max path"
    exit 1
  }
  return [format "%.4f" [expr { $seconds * 1e9 }]]
}
set setup [slack_ns max]
set hold [slack_ns min]

# The counts need the limit checker, which report_check_types starts. Called
# first, max_fanout_violation_count crashes openroad.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set counted [list \
  setup [sta::endpoint_violation_count max] \
  hold [sta::endpoint_violation_count min] \
  slew [sta::max_slew_violation_count] \
  capacitance [sta::max_capacitance_violation_count] \
  fanout [sta::max_fanout_violation_count]]
set violations 0
foreach {kind count} $counted {
  if { ![string is integer -strict $count] || $count < 0 } {
    puts stderr "qualifier_timing: $kind count '$count' is not a count"
    exit 1
  }
  puts "qualifier_timing: $corner $kind violations $count"
  incr violations $count
}

puts "$corner setup_slack_ns $setup"
puts "$corner hold_slack_ns $hold"
puts "$corner violations $violations"
