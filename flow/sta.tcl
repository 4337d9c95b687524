# one timing corner of the routed trim_ctrl
read_liberty $::env(LIBERTY)
read_verilog $::env(TIMING_DIR)/trim_ctrl.v
link_design trim_ctrl
read_spef $::env(TIMING_DIR)/trim_ctrl.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== checks"
check_setup -verbose

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "== done"
