# Self-test controller timing at one corner

foreach liberty $::env(BIST_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(BIST_ODB)
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5% each way
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

read_spef $::env(BIST_SPEF)
report_parasitic_annotation

# Write the constraint check and the worst path of each group
set reports $::env(BIST_REPORTS)
file mkdir $reports
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 4 > $reports/hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
