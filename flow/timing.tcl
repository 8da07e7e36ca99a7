# Sequencer timing at one corner

read_db $::env(SEQ_RESULTS)/6_final.odb
read_liberty $::env(SEQ_LIBERTY)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_RESULTS)/6_final.spef

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
