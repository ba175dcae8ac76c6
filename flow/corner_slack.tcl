set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $side]]
    }
}
close $report
