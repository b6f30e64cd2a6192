set file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check path} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$path]
        puts $file [format "%s %s worst slack %s %.4f" $check $corner $path $slack]
    }
}
close $file
