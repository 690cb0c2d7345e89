# Worst slack at each library

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
        if {$path eq ""} {
            error "no $check path at corner $corner"
        }
        puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui [$path slack]]]
    }
}
close $report
