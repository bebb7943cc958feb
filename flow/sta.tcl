# ---------------------------------------------------------------------------------------
# sta.tcl  routed SAR FSM at one corner, extracted parasitics
# ---------------------------------------------------------------------------------------
# Run by run_flow.sh in OpenROAD, one Liberty corner a session: STA_ODB, STA_SDC, STA_LIB,
# STA_RULES, STA_SPEF and STA_CORNER come from the environment.

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ---- parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# ---- slack
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta $::env(STA_CORNER) setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta $::env(STA_CORNER) hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
