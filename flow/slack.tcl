# one library corner at a time, as sign-off reads it
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the derate is in the SDC; set again so that a lost line cannot ease the check
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns %.4f" [sta::worst_slack -min]]
