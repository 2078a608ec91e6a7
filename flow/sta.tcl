# cal_sar: sign-off timing of the routed block at the flow's two Liberty corners.
# bench/flow.py runs it through the flow's own "make run", so the flow's variables (corners,
# Liberty files, results folder) are the ones the layout was built with. It reads the final
# layout, the parasitics the flow extracted from it (OpenRCX, 6_final.spef) and the final SDC,
# which carries flow/constraint.sdc's clock, exceptions, output budget and 5% derate.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Every timed check counts: register and latch setup/hold, recovery/removal of the internal
# reset, the clock gate's check, and the output budget.
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
foreach corner $::env(CORNERS) {
  puts [format "sta_slack %s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts [format "sta_slack %s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
