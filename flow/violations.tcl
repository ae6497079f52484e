# Routing DRC and antenna check of the final database, read afresh
# The checks run in a session of their own because the final report's extraction rewrites the wires, after
# which the DRC checker finds shorts and minimum-area errors on a clean layout.
set reports $::env(REPORTS_DIR)
read_db $::env(RESULTS_DIR)/6_final.odb

drt::check_drc -output_file $reports/6_final_drc.rpt

set violations [check_antennas -report_file $reports/6_final_antenna.rpt]
set summary [open $reports/6_final_violations.rpt w]
puts $summary "antenna_violations $violations"
close $summary
