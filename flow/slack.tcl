read_liberty $env(LIBERTY)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_$env(CORNER)_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_$env(CORNER)_ns = [format %.3f [sta::worst_slack -min]]"
