# slack of the routed block at one corner

read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIBERTY) {
  read_liberty $lib
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# derate of the slack rows
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
check_setup -verbose

# An unconstrained block reports an infinite slack, which must not pass.
foreach {name min_max} {setup max hold min} {
  set slack [sta::worst_slack_cmd $min_max]
  if { abs($slack) > 1e-3 } {
    error "no $name path is timed"
  }
  puts "$name = [sta::format_time $slack 4]"
}
