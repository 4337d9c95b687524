# routed trim_ctrl: antenna check, parasitics and netlist for the timing runs
read_db $::env(ROUTED_ODB)

puts "== antennas"
check_antennas

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_DIR)/trim_ctrl.spef
write_verilog $::env(TIMING_DIR)/trim_ctrl.v
puts "== written"
