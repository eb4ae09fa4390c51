# worst setup and hold slack of each corner on the extracted final database
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $out "# corner check slack_ns"
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $side]

        # A corner without constrained paths reports infinite slack. Write a
        # word instead, so that the figure reader fails on it.
        if {abs($slack) > 1e-3} {
            puts $out "$corner $check unconstrained"
        } else {
            puts $out "$corner $check [sta::format_time $slack 4]"
        }
    }
}
close $out
