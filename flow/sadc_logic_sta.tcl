# ==== sadc_logic_sta.tcl ==========================================================================
# one-corner timing or power of the routed logic
# ==================================================================================================

# One corner a session: with several, a forwarded clock's latency mixes them.
set out [open $::env(SADC_STA_OUT) w]

read_liberty $::env(SADC_STA_LIB)
read_verilog $::env(SADC_STA_NETLIST)
link_design sadc_logic
read_spef $::env(SADC_STA_SPEF)

# the SDC after the parasitics, so that the port budgets see the routed tree
set ::clock_tree_built 1
read_sdc $::env(SADC_SDC)

# ---- timing --------------------------------------------------------------------------------------
if {$::env(SADC_STA_MODE) eq "timing"} {
    set report $::env(SADC_STA_REPORT)
    set fields {slew cap fanout}
    report_checks -path_delay max -group_path_count 10 -fields $fields -digits 3 > $report
    report_checks -path_delay min -group_path_count 10 -fields $fields -digits 3 >> $report
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
    check_setup -verbose >> $report

    puts $out "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
    puts $out "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
    puts $out "slew_violations [sta::max_slew_violation_count]"
    puts $out "cap_violations [sta::max_capacitance_violation_count]"
    puts $out "fanout_violations [sta::max_fanout_violation_count]"
}

# ---- power ---------------------------------------------------------------------------------------
# activity of the routed netlist in back-to-back frames
if {$::env(SADC_STA_MODE) eq "power"} {
    read_vcd -scope sadc_logic_power_tb/dut $::env(SADC_STA_VCD)
    report_power -digits 6 > $::env(SADC_STA_REPORT)
    set total ""
    set file [open $::env(SADC_STA_REPORT)]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "Total"} { set total [lindex $line 4] }
    }
    close $file
    if {![string is double -strict $total]} { error "no total in the power report" }
    puts $out "power_uw [format %.3f [expr {$total * 1e6}]]"
}

close $out
