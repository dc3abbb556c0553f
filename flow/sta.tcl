# One corner of the routed correlator in OpenSTA, parasitics extracted afresh

proc figure {channel name value} {
    puts $channel "$name $value"
}

proc captured {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    return [string trim [sta::redirect_string_end]]
}

set corner $::env(STA_CORNER)
set out $::env(STA_OUT)

read_liberty $::env(STA_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CORRELATOR_SDC)
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(STA_RCX)

# constraints must cover every endpoint before a slack means anything
set holes [captured {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}]
set electrical [captured {
    report_check_types -max_slew -max_capacitance -violators
}]

set report [open $out/$corner.rpt w]
puts $report "check_setup:\n$holes\n\nviolators:\n$electrical\n"
close $report
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap fanout} >> $out/$corner.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap fanout} >> $out/$corner.rpt

set figures [open $out/$corner.txt w]
figure $figures corner $corner
figure $figures setup_slack_ns [worst_slack -max]
figure $figures hold_slack_ns [worst_slack -min]
figure $figures setup_endpoints [llength [sta::endpoints]]
figure $figures constraint_lines [llength [split $holes \n]]
figure $figures slew_violations [sta::max_slew_violation_count]
figure $figures capacitance_violations [sta::max_capacitance_violation_count]

# switching activity from the gate-level run of a frame
if {[info exists ::env(STA_VCD)]} {
    read_vcd -scope activity_tb/dut $::env(STA_VCD)
    set annotation [captured {report_activity_annotation}]
    report_power -digits 4 >> $out/$corner.rpt
    lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
    figure $figures power_w $total
    figure $figures annotation [join $annotation { }]
}
close $figures
