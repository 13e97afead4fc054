# tclsh flow/flow.tcl [WORK], from the project's root; WORK defaults to the
# signoff run's own folder

source [file join [file dirname [file normalize [info script]]] reports.tcl]

set source_dir [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    error "give a work folder, or run this through signoff"
}
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    error "FLOW_HOME does not name the OpenROAD flow"
}
set flow_home $::env(FLOW_HOME)
set orfs [file join $work orfs]
set results $orfs/results/ihp-sg13g2/sar_logic/base
set reports $orfs/reports/ihp-sg13g2/sar_logic/base
set logs $orfs/logs/ihp-sg13g2/sar_logic/base
set libraries $flow_home/platforms/ihp-sg13g2/lib

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log: [string range $message 0 300]"
    }
}

# routed design, from a clean folder
file delete -force $orfs
file mkdir $orfs
set started [clock milliseconds]
# one thread a step: the design is small and the extra threads only spin
run $work/flow.log make -C $flow_home DESIGN_CONFIG=$source_dir/config.mk WORK_HOME=$orfs NUM_CORES=1 finish
puts "flow_wall_s = [expr {([clock milliseconds] - $started) / 1000}]"

# timing, one corner a session
set env(FLOW_RESULTS) $results
set setup {}
set hold {}
foreach {corner liberty} [list \
        slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib \
        fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib] {
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIBERTY) $liberty
    set report $work/timing_$corner.rpt
    run $report openroad -no_init -no_splash -threads 1 -exit $source_dir/timing.tcl
    set text [flow::read_report $report]
    set corner_setup [flow::worst_slack $text max]
    set corner_hold [flow::worst_slack $text min]
    puts "setup_slack_${corner}_ns = $corner_setup"
    puts "hold_slack_${corner}_ns = $corner_hold"
    lappend setup $corner_setup
    lappend hold $corner_hold
}

# routing violations
run $work/routing.log openroad -no_init -no_splash -threads 1 -exit $source_dir/routing.tcl
set violations [flow::violations \
    [flow::read_report $logs/5_2_route.log] \
    [flow::read_report $reports/5_route_drc.rpt] \
    [flow::read_report $work/routing.log]]

puts "setup_slack_ns = [flow::worst $setup]"
puts "hold_slack_ns = [flow::worst $hold]"
puts "violations = $violations"
