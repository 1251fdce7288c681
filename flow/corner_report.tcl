# corner_report.tcl: sourced by the stock flow's final report step
# (POST_FINAL_REPORT_TCL in flow/config.mk), after the routed design has been
# extracted and its SPEF read, with the SDC's derate and both corners loaded.
# Writes $REPORTS_DIR/6_corners.rpt: for each corner, the worst setup and
# hold slack of every check (recovery and removal included) and the worst
# path of each path group (CLKI, asynchronous), one corner at a time; then
# the worst setup slack and path from the T inputs (the slices' decisions,
# input delay from benches/slice_tdec.sp) to their registers.
# Recovery and removal (the reset release) count among the checks.
set ::sta_recovery_removal_checks_enabled 1
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
puts $f "# encoder: worst slack at each corner, routed and extracted (6_final.spef), set_timing_derate -early 0.95 -late 1.05"
close $f
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    set f [open $rpt a]
    puts $f "corner $corner setup_slack_ns [format %.4f $setup]"
    puts $f "corner $corner hold_slack_ns [format %.4f $hold]"
    puts $f "== corner $corner worst setup path"
    close $f
    report_checks -corner $corner -path_delay max -format full_clock_expanded >> $rpt
    set f [open $rpt a]
    puts $f "== corner $corner worst hold path"
    close $f
    report_checks -corner $corner -path_delay min -format full_clock_expanded >> $rpt
    # T[15:1] to the raw registers: "none" where no such path is timed
    set tpath [lindex [find_timing_paths -path_delay max -from [get_ports {T[*]}] \
                           -to [all_registers] -corner $corner -sort_by_slack] 0]
    if {$tpath eq ""} {
        set tslack none
    } else {
        set tslack [sta::format_time [$tpath slack] 4]
    }
    set f [open $rpt a]
    puts $f "corner $corner t_setup_slack_ns $tslack"
    puts $f "== corner $corner worst t_setup path"
    close $f
    report_checks -corner $corner -path_delay max -from [get_ports {T[*]}] -to [all_registers] \
        -format full_clock_expanded >> $rpt
}
set f [open $rpt a]
puts $f "end"
close $f
