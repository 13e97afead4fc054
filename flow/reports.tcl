# reading the flow's timing and routing reports

namespace eval flow {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# "worst slack max 99.0439" from report_worst_slack; check is max or min
proc flow::worst_slack {text check} {
    variable number
    set found [regexp -all -inline -line "^worst slack $check (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "expected one 'worst slack $check' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![regexp $number $value]} {
        error "worst $check slack '$value' is not a number"
    }
    return $value
}

# the least of the slacks
proc flow::worst {slacks} {
    variable number
    if {[llength $slacks] == 0} {
        error "no slacks to choose from"
    }
    foreach slack $slacks {
        if {![regexp $number $slack]} {
            error "slack '$slack' is not a number"
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# the last count that a log line gives, as in "Number of violations = 4."
proc flow::last_count {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no $what in the log"
    }
    set count [lindex $found end]
    if {![string is digit -strict $count]} {
        error "$what '$count' is not a count"
    }
    return $count
}

# violations listed in the detailed router's DRC report, which is empty when clean
proc flow::drc_entries {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "the DRC report lists no violation type, but is not empty"
    }
    return $count
}

# detailed-routing DRC, antenna and unrouted nets
proc flow::violations {route_log drc_report routing_log} {
    set drc [flow::last_count $route_log {DRT-0199\]\s+Number of violations = (\S+?)\.?$} "detailed-routing violation count"]
    set listed [flow::drc_entries $drc_report]
    if {$listed != $drc} {
        error "the router's log gives $drc DRC violations and its report lists $listed"
    }
    set antenna [flow::last_count $routing_log {ANT-0002\]\s+Found (\S+) net violations} "antenna net count"]
    set unrouted [flow::last_count $routing_log {^unrouted nets: (\S+)$} "unrouted net count"]
    return [expr {$drc + $antenna + $unrouted}]
}
