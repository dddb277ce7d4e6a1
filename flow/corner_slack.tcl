# Worst slack of each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set slack [sta::worst_slack -$delay -corner $corner]
        puts $out [format "%s_slack_%s_ns %.4f" $check $corner $slack]
    }
}
close $out

# Append the worst paths of each corner
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
            -fields {slew cap input_pin} -digits 3 >> $report
    }
}
puts "corner_slack.tcl: wrote $report"
