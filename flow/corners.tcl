# ----------------------------------------------------------------------------
# corners.tcl    Worst slack of every path group at each corner
# ----------------------------------------------------------------------------

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $corner_report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set out [open $corner_report a]
        puts $out "corner $corner $check"
        close $out
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $corner_report
    }
}
