package require tcltest
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] .. ..]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    return [flow::read_report [file join $::cases $name]]
}

# worst slack of one corner

test slack-known "setup and hold of the slow corner's report" -body {
    set text [case timing_slow.rpt]
    list [flow::worst_slack $text max] [flow::worst_slack $text min]
} -result {99.0439 0.4330}

test slack-negative "a violated hold check reads negative" -body {
    flow::worst_slack [case timing_negative.rpt] min
} -result -0.0960

test slack-truncated "a report without its hold line fails" -body {
    flow::worst_slack [case timing_truncated.rpt] min
} -returnCodes error -result {expected one 'worst slack min' line, found 0}

test slack-unconstrained "an infinite slack is no number" -body {
    flow::worst_slack [case timing_unconstrained.rpt] max
} -returnCodes error -result {worst max slack 'INF' is not a number}

test slack-twice "two reports in one file fail" -body {
    flow::worst_slack "[case timing_slow.rpt][case timing_fast.rpt]" max
} -returnCodes error -result {expected one 'worst slack max' line, found 2}

test report-missing "a missing report fails" -body {
    case timing_typical.rpt
} -returnCodes error -match glob -result {report */timing_typical.rpt is missing}

# worst of the corners

test worst-setup "the slow corner's setup in either order" -body {
    list [flow::worst {99.0439 99.6012}] [flow::worst {99.6012 99.0439}]
} -result {99.0439 99.0439}

test worst-hold "the fast corner's hold in either order" -body {
    list [flow::worst {0.4330 0.1817}] [flow::worst {0.1817 0.4330}]
} -result {0.1817 0.1817}

test worst-negative "a negative slack wins over a larger positive one" -body {
    set slow [flow::worst_slack [case timing_slow.rpt] min]
    set fast [flow::worst_slack [case timing_negative.rpt] min]
    list [flow::worst [list $slow $fast]] [flow::worst [list $fast $slow]]
} -result {-0.0960 -0.0960}

test worst-empty "no slack fails" -body {
    flow::worst {}
} -returnCodes error -result {no slacks to choose from}

test worst-garbled "a slack that is no number fails" -body {
    flow::worst {0.18 n/a}
} -returnCodes error -result {slack 'n/a' is not a number}

# routing violations

test violations-clean "a clean route counts none" -body {
    flow::violations [case route_clean.log] [case drc_clean.rpt] [case routing_clean.log]
} -result 0

test violations-dirty "three DRC entries, two antenna nets and one open net" -body {
    flow::violations [case route_dirty.log] [case drc_dirty.rpt] [case routing_dirty.log]
} -result 6

test violations-last-iteration "the router's last iteration counts" -body {
    flow::last_count [case route_clean.log] {DRT-0199\]\s+Number of violations = (\S+?)\.?$} "count"
} -result 0

test violations-disagree "a log and a report that disagree fail" -body {
    flow::violations [case route_clean.log] [case drc_dirty.rpt] [case routing_clean.log]
} -returnCodes error -result {the router's log gives 0 DRC violations and its report lists 3}

test violations-no-route "a log without the router's count fails" -body {
    flow::violations [case routing_clean.log] [case drc_clean.rpt] [case routing_clean.log]
} -returnCodes error -result {no detailed-routing violation count in the log}

test violations-garbled-drc "a DRC report in another format fails" -body {
    flow::violations [case route_dirty.log] [case drc_garbled.rpt] [case routing_clean.log]
} -returnCodes error -result {the DRC report lists no violation type, but is not empty}

test violations-no-unrouted "a routing check without its open-net count fails" -body {
    flow::violations [case route_clean.log] [case drc_clean.rpt] [case routing_truncated.log]
} -returnCodes error -result {no unrouted net count in the log}

test violations-no-antenna "a routing check without its antenna count fails" -body {
    flow::violations [case route_clean.log] [case drc_clean.rpt] "unrouted nets: 0\n"
} -returnCodes error -result {no antenna net count in the log}

cleanupTests
