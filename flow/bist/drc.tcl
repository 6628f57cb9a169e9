# Self-test controller routing checks

read_db $::env(BIST_ODB)
set reports $::env(BIST_REPORTS)
file mkdir $reports

# Check the routed layout
drt::check_drc -output_file $reports/drc.rpt
check_antennas -report_file $reports/antenna.rpt
