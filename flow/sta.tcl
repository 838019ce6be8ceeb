read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design selftest_seq
read_spef $::env(SPEF)

set ::clock_tree_built 1
read_sdc $::env(SDC)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
