# ---------------------------------------------------------------------------
# corner_reports.tcl    worst setup and hold paths at each corner
# ---------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report $::env(REPORTS_DIR)/6_final_${check}_${corner}.rpt
        report_checks -path_delay $delay -corner $corner -group_path_count 1 \
            -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $report
    }
}
