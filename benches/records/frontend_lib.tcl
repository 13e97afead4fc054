# front-end variants and operating points for the record benches
source [file join [file dirname [info script]] .. lib bench.tcl]

namespace eval frontend {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# text of one subcircuit of the signoff netlist
proc frontend::subckt {name} {
    set handle [open [bench::setting NETLIST]]
    set text [read $handle]
    close $handle
    if {![regexp -nocase "\n(\\.subckt $name .*?\n\\.ends\[^\n\]*)\n" "\n$text\n" -> body]} {
        error "no subcircuit $name in [bench::setting NETLIST]"
    }
    return $body
}

# replace one netlist line, which must match exactly once
proc frontend::swap_line {text pattern replacement} {
    set count [regsub -line -all $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern '$pattern' matched $count lines, not one"
    }
    return $text
}

# ptat_frontend around a renamed core
proc frontend::wrapper {suffix} {
    variable root
    set handle [open [file join $root spice ptat_frontend.spice]]
    set text [read $handle]
    close $handle
    set text [frontend::swap_line $text {^\.subckt ptat_frontend } ".subckt ptat_frontend_$suffix "]
    set text [frontend::swap_line $text {^(xcore .*) ptat_core$} "\\1 ptat_core_$suffix"]
    set text [frontend::swap_line $text {^\.ends ptat_frontend$} ".ends ptat_frontend_$suffix"]
    # the wire loads come with the real front end, which every deck includes
    return [frontend::swap_line $text {^\.include ptat_frontend_wires\.spice$} ""]
}

proc frontend::core_variant {suffix body} {
    set body [frontend::swap_line $body {^\.subckt ptat_core } ".subckt ptat_core_$suffix "]
    return [frontend::swap_line $body {^\.ends ptat_core$} ".ends ptat_core_$suffix"]
}

# operating points of a front end at several temperatures, one supply and one trim word, each
# from a power-up along the specification's 100 us ramp, two side by side
# returns a dict temp -> {vptat, balance and each extra label}
proc frontend::sweep {name cells top vdd word temperatures {extra {}}} {
    variable root
    set jobs {}
    foreach temp $temperatures {
        set body ".include \"$root/spice/ptat_frontend.spice\"\n$cells\n"
        append body "Vsup vdd_src 0 PWL(0 0 100u $vdd)\nRsup vdd_src vdd 1m\n"
        append body [bench::trim_pins $word] \n
        append body "Xfrontend vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready $top\n"

        # A DC sweep over temperature no longer reaches the running core once the mirror works
        # near weak inversion (note on the front-end operating points), so each point powers up.
        append body ".control\nset num_threads=1\noption temp=$temp\n"
        set vectors [list vptat v(vptat) balance "v(xfrontend.va) - v(xfrontend.vb)"]
        set saved {v(vptat) v(xfrontend.va) v(xfrontend.vb)}
        foreach {extra_label vector} $extra {
            lappend vectors $extra_label $vector
            lappend saved $vector
        }
        append body "save [join $saved]\n"
        append body "tran 0.1u 160u 0 1u uic\n"
        append body "meas tran early avg v(vptat) from=140u to=145u\n"
        foreach {label vector} $vectors {
            append body "let ${label}_t = $vector\nmeas tran $label avg ${label}_t from=155u to=160u\n"
        }
        append body "let drift_v = abs(vptat - early)\nprint drift_v\n.endc\n"
        set point ${name}_[string map {- m} $temp]
        lappend jobs [list $temp [bench::launch $point [bench::deck "$point: front-end operating point" $body]]]
        # two runs at a time
        if {[llength $jobs] == 2} {
            lappend done {*}[frontend::collect $name $jobs [dict keys $extra]]
            set jobs {}
        }
    }
    lappend done {*}[frontend::collect $name $jobs [dict keys $extra]]
    return [dict create {*}$done]
}

# values of finished power-ups; a point off the transfer line, with unbalanced branches or
# still moving is a wrong solution
proc frontend::collect {name jobs labels} {
    set found {}
    set failure ""
    foreach pair $jobs {
        lassign $pair temp job
        if {[catch {frontend::point $name $temp [bench::values [bench::finish $job]] $labels} result]} {
            if {$failure eq ""} {
                set failure $result
            }
        } else {
            lappend found $temp $result
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $found
}

proc frontend::point {name temp values labels} {
    set vptat [bench::value $values vptat]
    set balance [bench::value $values balance]
    set line [expr {1.758e-3 * ($temp + 273.15)}]
    if {abs($vptat - $line) > 0.08 * $line || abs($balance) > 2e-3} {
        error "$name: operating point at $temp C is off (V_PTAT $vptat V, branch tops $balance V apart)"
    }
    if {[bench::value $values drift_v] > 88e-6} {
        error "$name: V_PTAT still moves [bench::value $values drift_v] V at $temp C"
    }
    set result [dict create vptat $vptat balance $balance]
    foreach label $labels {
        dict set result $label [bench::value $values $label]
    }
    return $result
}
