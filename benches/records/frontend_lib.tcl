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

# operating points of a front end over temperature at one supply and trim word, found by
# sweeping the temperature out from 27 C, since a fresh solve at each point can fail
# returns a dict temp -> {vptat, balance and each extra label}
proc frontend::sweep {name cells top vdd word temperatures {extra {}}} {
    variable root
    set body ".include \"$root/spice/ptat_frontend.spice\"\n$cells\n"
    append body "Vsup vdd_src 0 $vdd\nRsup vdd_src vdd 1\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($word >> $bit) & 1) * $vdd}]
        append body "Vtrim$bit trim_src$bit 0 $level\nRtrim$bit trim_src$bit trim$bit 10k\n"
    }
    append body "Xfrontend vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready $top\n"

    # Nodesets on the gates lead the first point to the running core. Without them source
    # stepping fails on the metered core and the transient fallback stops on a small timestep.
    # The gates follow this sweep's supply, not the corner's vdd parameter.
    append body ".option gminsteps=0\n"
    append body ".nodeset v(xfrontend.vg)=[expr {$vdd - 0.59}] v(xfrontend.vcp)=[expr {$vdd - 0.582}] v(xfrontend.nbias)=0.29\n"

    # The configured shunt conductance stalls gmin and source stepping of the core, so it is
    # dropped here. Every point is checked below.
    append body ".control\nset num_threads=1\noption rshunt=1e20\n"
    # each sweep takes at least two points, since ngspice cannot index a vector of one
    set low [tcl::mathfunc::min {*}$temperatures 26]
    set high [tcl::mathfunc::max {*}$temperatures 28]
    foreach {stop step} [list $low -1 $high 1] {
        append body "dc temp 27 $stop $step\n"
        append body "let vptat_sweep = v(vptat)\nlet balance_sweep = v(xfrontend.va) - v(xfrontend.vb)\n"
        foreach {extra_label vector} $extra {
            append body "let ${extra_label}_sweep = $vector\n"
        }
    }
    append body "setplot const\n"
    foreach temp $temperatures {
        if {$temp < 27} {
            set plot dc1
            set index [expr {27 - $temp}]
        } else {
            set plot dc2
            set index [expr {$temp - 27}]
        }
        set label [string map {- m} $temp]
        foreach quantity [concat vptat balance [dict keys $extra]] {
            append body "let ${quantity}_$label = $plot.${quantity}_sweep\[$index\]\nprint ${quantity}_$label\n"
        }
    }
    append body ".endc\n"
    set values [bench::values [bench::simulate $name [bench::deck "$name: front-end operating points" $body]]]

    # a point off the transfer line or with unbalanced branches is a wrong solution
    set found [dict create]
    foreach temp $temperatures {
        set label [string map {- m} $temp]
        set vptat [bench::value $values vptat_$label]
        set balance [bench::value $values balance_$label]
        set line [expr {1.758e-3 * ($temp + 273.15)}]
        if {abs($vptat - $line) > 0.08 * $line || abs($balance) > 2e-3} {
            error "$name: operating point at $temp C is off (V_PTAT $vptat V, branch tops $balance V apart)"
        }
        set result [dict create vptat $vptat balance $balance]
        foreach {extra_label vector} $extra {
            dict set result $extra_label [bench::value $values ${extra_label}_$label]
        }
        dict set found $temp $result
    }
    return $found
}
