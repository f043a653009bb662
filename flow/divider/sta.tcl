# one corner a session, so that no clock latency mixes the two corners
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb

# extracted in the session, because the flow's spef escapes the clock nets' brackets and
# openroad then leaves them unannotated
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
read_sdc $::env(DIVIDER_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_antennas
