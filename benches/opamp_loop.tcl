# stability of the core loop (benches/opamp_loop.sp) at an operating point taken from a power-up
source [file join [file dirname [info script]] lib bench.tcl]

set template [bench::read_file [file join $bench::root benches opamp_loop.sp]]
if {![regexp {^[^\n]*\n(.*?)(\.control\n.*?\.endc\n)} $template -> circuit control]} {
    error "benches/opamp_loop.sp has no circuit and control section"
}
set circuit [string map [list ../spice/ "$bench::root/spice/"] $circuit]

if {[regsub -line {^vsup vdd_src 0 \{vdd\}$} $circuit "vsup vdd_src 0 pwl(0 0 100u {vdd})" ramp] != 1} {
    error "benches/opamp_loop.sp has no supply line to ramp"
}
set nodesets [bench::powerup_nodesets powerup $ramp 250e-6 {vdd_src line}]

# At slow_cold and 125 C neither these nodesets nor a transient operating point converge, and
# the first cut's nodesets at reltol 1e-3 land on the running core there. An attempt counts
# when V_PTAT lies within 5% of the line and the branch tops within 2 mV.
set guesses {
    ".nodeset v(vg)={vdd-0.37} v(vx)={vdd-0.37} v(vcp)={vdd-0.6} v(va)=0.68 v(vb)=0.68 v(nbias)=0.35 v(vptat)=0.5"
    ".nodeset v(xstart.kick)=0 v(xamp.o1)={vdd-0.4} v(xamp.d1)={vdd-0.4} v(xamp.tail)=0.4 v(xcore.q8)=0.64 v(xcore.pa)={vdd-0.15} v(xcore.pb)={vdd-0.15} v(xcore.po)={vdd-0.15}"
}
set loose [string map {"option rshunt=1e20\n" "option rshunt=1e20 reltol=1e-3\n"} $control]
set attempts [list powerup "$circuit$nodesets\n$control" guess "$circuit[join $guesses \n]\n$loose"]
set failures {}
foreach {name body} $attempts {
    set data [file join [bench::setting DIR] loop_$name.txt]
    set body [string map [list "wrdata loop_gain.txt" "wrdata $data"] $body]
    if {[catch {bench::values [bench::simulate loop_$name [bench::deck "loop_$name: loop gain" $body]]} values]} {
        lappend failures "$name: $values"
        continue
    }
    set vptat [bench::value $values vptat_op]
    set line [bench::value $values line_op]
    set balance [bench::value $values balance_op]
    if {abs($vptat - $line) > 0.05 * $line || $balance > 2e-3} {
        lappend failures "$name: V_PTAT $vptat V against $line V on the line, branch tops $balance V apart"
        continue
    }
    puts "vptat_op = $vptat\nline_op = $line\nbalance_op = $balance"
    dict for {figure value} [bench::loop_margins [bench::read_file $data]] {
        puts "$figure = [format %.5g $value]"
    }
    exit 0
}
error "no attempt reached the running core: [join $failures {; }]"
