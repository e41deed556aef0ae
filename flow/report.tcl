# Slack and antennas of the routed kb_trim, one Liberty corner a session (KB_RESULTS, KB_LIB, KB_SDC set)
read_liberty $::env(KB_LIB)
read_db $::env(KB_RESULTS)/6_final.odb
read_spef $::env(KB_RESULTS)/6_final.spef
read_sdc $::env(KB_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

check_antennas
