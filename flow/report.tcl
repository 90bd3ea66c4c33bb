# ----------------------------------------------------------------------
# report.tcl   worst slack of the routed ttd_cal at one corner (openroad)
# ----------------------------------------------------------------------
# One corner a session, as sign-off times it; flow/final.tcl runs it at the
# end of the flow. Environment: TTD_RESULTS (the flow's results folder),
# TTD_LIBS (the corner's Liberty files), TTD_SDC (flow/ttd_cal.sdc),
# TTD_CORNER (a name for the printed lines).
foreach name {TTD_RESULTS TTD_LIBS TTD_SDC TTD_CORNER} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(TTD_RESULTS)
set corner  $::env(TTD_CORNER)

foreach lib $::env(TTD_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef
# the SDC's budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(TTD_SDC)
# a load set after the first timing update is timed afresh only with the SPEF again
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose

puts [format "ttd_flow corner=%s setup_slack_ns=%.4f" $corner [sta::worst_slack -max]]
puts [format "ttd_flow corner=%s hold_slack_ns=%.4f" $corner [sta::worst_slack -min]]

