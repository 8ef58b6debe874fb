# one liberty corner a session, as sign-off times it
set ::clock_tree_built 1
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# a missing delay or an unconstrained endpoint would drop paths from the worst slack
if {![check_setup -verbose]} {
  puts "timing setup incomplete"
  exit 1
}

report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
