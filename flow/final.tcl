# ----------------------------------------------------------------------
# final.tcl   ORFS POST_FINAL_REPORT_TCL: sign-off style timing, one corner a session
# ----------------------------------------------------------------------
# The flow's own session holds both corners, where a generated clock's
# latency mixes them; flow/report.tcl times the routed block with the SPEF
# written above, at one corner each, into reports/ttd_timing_CORNER.rpt.
foreach corner $::env(CORNERS) {
    set ::env(TTD_CORNER)  $corner
    set ::env(TTD_LIBS)    $::env([string toupper $corner]_LIB_FILES)
    set ::env(TTD_RESULTS) $::env(RESULTS_DIR)
    set report $::env(REPORTS_DIR)/ttd_timing_$corner.rpt
    puts "ttd timing at $corner: $report"
    # a failed session raises an error here, and so fails the step
    exec [info nameofexecutable] -no_init -no_splash -threads 1 -exit \
        $::env(PROJECT)/flow/report.tcl >$report 2>@1
}
