# worst setup and hold path of each corner alone, on the extracted routed design
foreach corner $::env(CORNERS) {
    set path $::env(REPORTS_DIR)/6_slack_$corner.rpt
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 > $path
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $path
}
