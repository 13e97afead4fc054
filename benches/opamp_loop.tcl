# phase margin of the core loop (benches/opamp_loop.sp) at an operating point taken from a power-up
source [file join [file dirname [info script]] lib bench.tcl]

set template [bench::read_file [file join $bench::root benches opamp_loop.sp]]
if {![regexp {^[^\n]*\n(.*?)(\.control\n.*?\.endc\n)} $template -> circuit control]} {
    error "benches/opamp_loop.sp has no circuit and control section"
}
set circuit [string map [list ../spice/ "$bench::root/spice/"] $circuit]

# Newton, gmin and source stepping and the transient operating point all missed the running core
# at some corner once the mirror worked near weak inversion (note on the front-end operating
# points). A power-up along the 100 us ramp always reaches it, and its last point as a nodeset
# on every node lets the operating point converge at once.
if {[regsub -line {^vsup vdd_src 0 \{vdd\}$} $circuit "vsup vdd_src 0 pwl(0 0 100u {vdd})" ramp] != 1} {
    error "benches/opamp_loop.sp has no supply line to ramp"
}
set raw [file join [bench::setting DIR] powerup.raw]
set body "$ramp\n.control\nset num_threads=1\nset filetype=ascii\nsave all\n"
append body "tran 0.1u 250u 249.5u 1u uic\nwrite $raw\n.endc\n"
bench::simulate powerup [bench::deck "powerup: the loop bench's circuit along the supply ramp" $body]

set nodesets {}
dict for {node volts} [bench::raw_last_voltages [bench::read_file $raw]] {
    # internal nodes of the kit's devices carry a '#' and are left to the solver
    if {[string first # $node] < 0 && $node ni {vdd_src line}} {
        lappend nodesets ".nodeset v($node)=$volts"
    }
}

# At slow_cold and 125 C neither these nodesets nor a transient operating point converge, and
# the first cut's nodesets at reltol 1e-3 land on the running core there. Each attempt is judged
# by the deck's own check (V_PTAT within 5% of the line, branch tops within 2 mV), which prints
# a margin of -180 when it fails; the last attempt is printed if none passes.
set guesses {
    ".nodeset v(vg)={vdd-0.37} v(vx)={vdd-0.37} v(vcp)={vdd-0.6} v(va)=0.68 v(vb)=0.68 v(nbias)=0.35 v(vptat)=0.5"
    ".nodeset v(xstart.kick)=0 v(xamp.o1)={vdd-0.4} v(xamp.d1)={vdd-0.4} v(xamp.tail)=0.4 v(xcore.q8)=0.64 v(xcore.pa)={vdd-0.15} v(xcore.pb)={vdd-0.15} v(xcore.po)={vdd-0.15}"
}
set loose [string map {"option rshunt=1e20\n" "option rshunt=1e20 reltol=1e-3\n"} $control]
set attempts [list powerup "$circuit[join $nodesets \n]\n$control" guess "$circuit[join $guesses \n]\n$loose"]
foreach {name body} $attempts {
    set figures {}
    set status [catch {bench::simulate loop_$name [bench::deck "loop_$name: phase margin" $body]} output]
    if {$status} {
        set figures [list "attempt $name: $output"]
        continue
    }
    foreach line [split $output \n] {
        if {[regexp {^(vptat_op|line_op|balance_op|fc|dc_gain|pm_deg)\s*=} $line]} {
            lappend figures $line
        }
    }
    if {[lsearch -regexp $figures {^pm_deg\s*=\s*-180\s*$}] < 0 && [lsearch -regexp $figures {^pm_deg}] >= 0} {
        break
    }
}
if {[lsearch -regexp $figures {^pm_deg}] < 0} {
    error "no attempt printed a margin: [join $figures]"
}
puts [join $figures \n]
