# tx_digital worst slacks at one library corner
foreach lib $::env(LIBS) { read_liberty $lib }
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
report_units
check_setup -verbose

# worst path of each group
puts "section setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
puts "section hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_worst_slack -min -digits 3
puts "section end"
