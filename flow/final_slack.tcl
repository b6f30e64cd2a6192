set file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check path} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$path]
        puts $file [format "%s %s worst slack %s %.4f" $check $corner $path $slack]
    }
}
close $file

# CORE LINES AFTER THE CLK FALL
set fall [expr {[get_property [get_clocks clk] period] / 2.0}]
set file [open $::env(REPORTS_DIR)/6_core_lines.rpt w]
foreach corner $::env(CORNERS) {
    foreach port {tm_short tm_cal tm_pol rstb} {
        foreach path {max min} {
            set path_end [lindex [find_timing_paths -corner $corner -path_delay $path -to [get_ports $port]] 0]
            set arrival [sta::format_time [[$path_end path] arrival] 4]
            puts $file [format "%s %s %s after fall %.4f" $port $corner $path [expr {$arrival - $fall}]]
        }
    }
}
close $file
