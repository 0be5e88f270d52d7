# ==============================================================================
# corners.tcl          worst slack of each corner after extraction
# ==============================================================================

set handle [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -$side -corner $corner]
        puts $handle [format "corner %s %s worst slack %s %.4f" $corner $check $side $slack]
    }
}

close $handle
