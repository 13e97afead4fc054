# shared procedures of the command benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc bench::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc bench::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# deck text around a body: the corner's models and the cells under test
proc bench::deck {title body} {
    set header [bench::setting HEADER]
    set netlist [bench::setting NETLIST]
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    return "* $title\n.include \"$header\"\n.include \"$netlist\"\n.include \"$cells\"\n$body\n.end\n"
}

# run one deck in the bench's folder; any ngspice error fails the bench
proc bench::simulate {name text} {
    return [bench::finish [bench::launch $name $text]]
}

# start ngspice on one deck in the background; finish waits for it
proc bench::launch {name text} {
    set folder [bench::setting DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set notes [file join $folder $name.err]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    # ngspice's notes on stderr would otherwise land in the middle of printed values
    set channel [open |[list ngspice -b $deck > $log 2> $notes] w]
    return [list $channel $deck $log $notes]
}

proc bench::finish {job} {
    lassign $job channel deck log notes
    set status [catch {close $channel} message]
    set output [bench::read_file $log]
    if {$status} {
        error "ngspice failed on $deck: [string range $message 0 200]"
    }
    bench::check_log [bench::read_file $notes] $notes
    bench::check_log $output $log
    return $output
}

proc bench::check_log {output {where log}} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|unable to open|mismatched xspice} $line]} {
            error "ngspice: [string trim $line] (see $where)"
        }
    }
}

# every "name = number" line, as a dict of lists
proc bench::values {output} {
    set found [dict create]
    foreach line [split $output \n] {
        # a measure prints its window after the value
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+(from|to|targ|trig|at)=.*)?\s*$} $line -> name value]} {
            if {![bench::is_number $value]} {
                error "$name has no value: '$value'"
            }
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# the last value printed under a name
proc bench::value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "no value printed for $name"
    }
    return [lindex [dict get $values $name] end]
}

# output code from the levels of its bits, most significant first
proc bench::code {levels threshold} {
    if {[llength $levels] != 10} {
        error "a code has 10 bits, not [llength $levels]"
    }
    set code 0
    foreach level $levels {
        if {![bench::is_number $level]} {
            error "bit level '$level' is not a number"
        }
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

# the value farthest from zero
proc bench::worst {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to choose from"
    }
    set chosen [lindex $numbers 0]
    foreach number $numbers {
        if {![bench::is_number $number]} {
            error "'$number' is not a number"
        }
        if {abs($number) > abs($chosen)} {
            set chosen $number
        }
    }
    return $chosen
}

# the product's trim procedure and transfer line
proc bench::python {args} {
    variable root
    set env_path [file join $root python]
    if {[catch {exec env PYTHONPATH=$env_path python3 -m khutor_trim {*}$args} result]} {
        error "khutor_trim $args: $result"
    }
    return [string trim $result]
}

proc bench::trim {code celsius {word 16}} {
    return [bench::python trim $code $celsius --word $word]
}

proc bench::celsius {code} {
    return [bench::python celsius $code]
}

proc bench::ideal_code {volts {vref 0.9}} {
    return [bench::python code $volts --volts --vref $vref]
}

# trim pin sources through 10 kohm; level follows the named supply node
proc bench::trim_pins {word {supply vdd}} {
    if {![string is integer -strict $word] || $word < 0 || $word > 31} {
        error "trim word '$word' is not 0 to 31"
    }
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($word >> $bit) & 1}]
        if {$level} {
            lappend lines "Rtrim$bit $supply trim$bit 10k"
        } else {
            lappend lines "Rtrim$bit 0 trim$bit 10k"
        }
    }
    return [join $lines \n]
}

# the d_cosim view of the logic with the project's path in place of $ROOT, which only
# signoff's own decks expand
proc bench::cosim_logic {} {
    variable root
    set text [bench::read_file [file join $root spice sar_logic_cosim.spice]]
    set copy [file join [bench::setting DIR] sar_logic_cosim.spice]
    # a running conversion may be reading it
    if {[file exists $copy]} {
        return $copy
    }
    set out [open $copy w]
    puts -nonewline $out [string map [list {$ROOT} $root] $text]
    close $out
    return $copy
}

# one conversion of the macro with the RTL logic in d_cosim; returns the code
proc bench::convert {name word {vdd ""} {temp ""}} {
    return [dict get [lindex [bench::convert_all [list [list $name $word $vdd $temp]]] 0] code]
}

# several conversions, each {name word vdd temp}, at most `side_by_side` at once;
# returns a dict for each in order: code, and the top-plate residues of the first
# and last trials
# One at a time by default: signoff already runs the corners and benches side by side,
# and ngspice runs beyond the cores only add CPU (a conversion took 95 s alone and up to
# 135 s among 24 others on 8 cores).
proc bench::convert_all {conversions {side_by_side 1}} {
    set results {}
    set failure ""
    for {set first 0} {$first < [llength $conversions]} {incr first $side_by_side} {
        set group [lrange $conversions $first [expr {$first + $side_by_side - 1}]]
        set jobs {}
        foreach conversion $group {
            lassign $conversion name word vdd temp
            lappend jobs [bench::launch $name [bench::conversion_deck $name $word $vdd $temp]]
        }
        # every job is waited for, so none is left running when one fails
        foreach job $jobs conversion $group {
            if {[catch {bench::conversion_result [lindex $conversion 0] [bench::finish $job]} result]} {
                if {$failure eq ""} {
                    set failure $result
                }
            } else {
                lappend results $result
            }
        }
        if {$failure ne ""} {
            error $failure
        }
    }
    return $results
}

proc bench::conversion_deck {name word vdd temp} {
    variable root
    set body ".include \"$root/spice/khutor_thermo.spice\"\n"
    append body ".include \"[bench::cosim_logic]\"\n"
    append body ".include \"$root/benches/lib/stimulus.inc\"\n"
    if {$vdd ne ""} {
        # the last .param wins over the corner's
        append body ".param vdd=$vdd\n"
    }
    append body [bench::trim_pins $word] \n
    append body "Xdut vdd 0 vref clk start trim4 trim3 trim2 trim1 trim0\n"
    append body "+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done khutor_thermo\n"
    append body ".option xtrtol=7\n"
    append body ".control\n"
    append body "set num_threads=1\n"
    # the default charge tolerance is 10 V on a 1 fF latch node, so 10 ns steps crossed
    # the comparator's decision where ngspice stopped (note on the d_cosim stop)
    append body "option chgtol=1e-16\n"
    # 200 iterations a step before it is cut, as in the start-up decks (note on the
    # timestep stop)
    append body "option itl4=200\n"
    # trapezoidal in place of the project's gear: a third less CPU, the same nine codes
    append body "option method=trap\n"
    if {$temp ne ""} {
        append body "option temp=$temp\n"
    }
    # only what the measures read is kept
    append body "save v(xdut.vptat) v(vdd) v(done) v(xdut.xadc.top_msb) v(xdut.xadc.top_ref)"
    append body "[join [lmap bit {9 8 7 6 5 4 3 2 1 0} {string cat " v(code$bit)"}] {}]\n"
    # 1 us steps while the front end powers up; the clock edges shorten them while it
    # converts, and codes agree with a 20 ns maximum step
    append body "tran 20n 165u 0 1u uic\n"
    # input read in the clock before the start edge, while the sampler tracks it
    append body "meas tran vptat_v avg v(xdut.vptat) from=151u to=152u\n"
    append body "meas tran vdd_v avg v(vdd) from=151u to=152u\n"
    append body "meas tran done_us when v(done)=0.6 rise=1\n"
    # top plates against the reference node just before the comparator fires on the
    # first trial (E2.5) and the last (E11.5)
    append body "let residue = v(xdut.xadc.top_msb) - v(xdut.xadc.top_ref)\n"
    append body "meas tran residue_first find residue at=154.45u\n"
    append body "meas tran residue_last find residue at=163.45u\n"
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        append body "meas tran bit$bit find v(code$bit) at=164.8u\n"
    }
    append body ".endc\n"
    return [bench::deck "$name: conversion at trim $word" $body]
}

# the code and residues of a conversion from its ngspice output
proc bench::conversion_result {name output} {
    set values [bench::values $output]
    set done [bench::value $values done_us]
    if {abs($done - 164e-6) > 100e-9} {
        error "$name: done rose at $done s, not 12 clocks after the start edge at 152 us"
    }
    set levels {}
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        lappend levels [bench::value $values bit$bit]
    }
    set code [bench::code $levels [expr {[bench::value $values vdd_v] / 2}]]
    return [dict create code $code \
        residue_first [bench::value $values residue_first] \
        residue_last [bench::value $values residue_last]]
}

# The input in LSB with its fraction, from the residues of the first trial (512) and the
# last (the code with bit 0 set), which also give the top plate's volts per LSB.
proc bench::fine_code {code residue_first residue_last} {
    foreach number [list $code $residue_first $residue_last] {
        if {![bench::is_number $number]} {
            error "'$number' is not a number"
        }
    }
    set last_trial [expr {int($code) | 1}]
    if {abs(512 - $last_trial) < 16} {
        error "code $code lies within 16 LSB of mid-scale, too close to scale its residue"
    }
    set volts_per_lsb [expr {double($residue_first - $residue_last) / (512 - $last_trial)}]
    if {$volts_per_lsb <= 0} {
        error "the residues $residue_first and $residue_last V do not rise with the trial code"
    }
    return [expr {$last_trial - $residue_last / $volts_per_lsb}]
}

# operating points of the front end alone at several temperatures, supplies and trim words,
# each from a power-up along the specification's 100 us ramp, run side by side
# returns a dict {temp vdd word} -> V_PTAT
proc bench::frontend_points {name points} {
    variable root
    set jobs {}
    set index 0
    foreach point $points {
        lassign $point temp vdd word
        # a DC op of the front end alone converges only near -40 C, so each point powers up
        set body ".include \"$root/spice/ptat_frontend.spice\"\n"
        append body ".param vdd=$vdd\n"
        append body "Vsup vdd_src 0 PWL(0 0 100u {vdd})\nRsup vdd_src vdd 1m\n"
        append body [bench::trim_pins $word] \n
        append body "Xfrontend vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend\n"
        append body ".control\n"
        append body "set num_threads=1\n"
        append body "option temp=$temp\n"
        append body "save v(vptat)\n"
        # the front end alone has no clock, so its own truncation error sets the step
        # 80 us after the ramp: at slow_cold and -40 C V_PTAT still moved 0.14 mV between
        # 140 and 160 us, within the start-up row but not within the drift allowed here
        append body "tran 0.1u 180u 0 1u uic\n"
        append body "meas tran early avg v(vptat) from=160u to=165u\n"
        append body "meas tran vptat_$index avg v(vptat) from=175u to=180u\n"
        append body "let drift_v = abs(vptat_$index - early)\n"
        append body "print drift_v\n"
        append body ".endc\n"
        lappend jobs [bench::launch ${name}_$index [bench::deck "$name: front-end operating point $index" $body]]
        incr index
    }
    set found [dict create]
    set index 0
    foreach point $points job $jobs {
        set values [bench::values [bench::finish $job]]
        # settled within 0.1 LSB, or the point is not an operating point
        if {[bench::value $values drift_v] > 88e-6} {
            error "$name: V_PTAT still moves [bench::value $values drift_v] V at $point"
        }
        dict set found $point [bench::value $values vptat_$index]
        incr index
    }
    return $found
}

# node voltages at the last point of an ngspice ASCII raw file, as a dict node -> volts
proc bench::raw_last_voltages {text} {
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {\nVariables:\n(.*?)\nValues:\n(.*)$} $text -> names values]} {
        error "not an ngspice ASCII raw file"
    }
    set kinds {}
    foreach line [split $names \n] {
        if {[llength $line] < 3} {
            error "garbled variable line '$line'"
        }
        lappend kinds [lindex $line 1] [lindex $line 2]
    }
    if {[llength $kinds] != 2 * $count} {
        error "the raw file names [expr {[llength $kinds] / 2}] variables, not $count"
    }
    # a point is its index, then one value a variable
    set numbers [regexp -all -inline {\S+} $values]
    set width [expr {$count + 1}]
    if {[llength $numbers] < $width || [llength $numbers] % $width != 0} {
        error "the raw file's values do not make whole points of $count variables"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set found [dict create]
    foreach {name kind} $kinds value $last {
        if {![bench::is_number $value]} {
            error "value '$value' of $name is not a number"
        }
        if {$kind eq "voltage"} {
            regexp {^v\((.*)\)$} $name -> name
            dict set found $name $value
        }
    }
    return $found
}

# A power-up reaches the self-biased core's operating point where Newton, gmin and source
# stepping miss it (note on the front-end operating points). The circuit's voltages at its
# last point come back as .nodeset lines, from which an operating point converges at once.
# The circuit ramps its own supplies; nodes named in `skip` are left to the solver, and
# `setup` holds control lines ahead of the transient.
proc bench::powerup_nodesets {name circuit stop {skip {}} {setup {}}} {
    set raw [file join [bench::setting DIR] $name.raw]
    set body "$circuit\n.control\nset num_threads=1\nset filetype=ascii\nsave all\n$setup\n"
    append body "tran 0.1u $stop [expr {$stop - 0.5e-6}] 1u uic\nwrite $raw\n.endc\n"
    bench::simulate $name [bench::deck "$name: power-up along the supply ramp" $body]
    set nodesets {}
    dict for {node volts} [bench::raw_last_voltages [bench::read_file $raw]] {
        # internal nodes of the kit's devices carry a '#'
        if {[string first # $node] < 0 && $node ni $skip} {
            lappend nodesets ".nodeset v($node)=$volts"
        }
    }
    return [join $nodesets \n]
}

# Stability figures of a loop gain T from ngspice's wrdata of real(T) and imag(T) (frequency,
# real, frequency, imaginary on each line): the first unity crossing, the least phase margin at
# any unity crossing, the least gain margin at any crossing of -180 degrees (or -540, and so
# on), and the closed-loop peak, max |T / (1 + T)| against its value at the lowest frequency.
proc bench::loop_margins {text} {
    set points {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "loop gain line '$line' has not 4 fields"
        }
        foreach field $fields {
            if {![bench::is_number $field]} {
                error "loop gain value '$field' is not a number"
            }
        }
        lassign $fields frequency real other imaginary
        if {$frequency != $other} {
            error "loop gain line '$line' has two frequencies"
        }
        lappend points [list $frequency $real $imaginary]
    }
    if {[llength $points] < 2} {
        error "a loop gain needs two points or more, not [llength $points]"
    }

    # magnitude and phase unwrapped from the lowest frequency, in degrees
    set pi [expr {acos(-1)}]
    set curve {}
    set previous ""
    foreach point $points {
        lassign $point frequency real imaginary
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        set closed [expr {$magnitude / hypot(1 + $real, $imaginary)}]
        lappend curve [list $frequency $magnitude $phase $closed]
        set previous $phase
    }
    lassign [lindex $curve 0] low magnitude phase closed_low
    if {[lindex $points 0 1] <= 0} {
        error "the loop gain at [lindex $points 0 0] Hz is not real and positive: the loop has the destabilising sign"
    }
    if {$magnitude <= 1} {
        error "the loop gain at $low Hz is $magnitude, below unity"
    }

    set crossover ""
    set phase_margin ""
    set gain_margin ""
    set peak 0.0
    foreach before [lrange $curve 0 end-1] after [lrange $curve 1 end] {
        lassign $before f0 m0 p0 c0
        lassign $after f1 m1 p1 c1
        set peak [expr {max($peak, $c1 / $closed_low)}]
        # unity crossing, interpolated on log magnitude
        if {($m0 - 1) * ($m1 - 1) < 0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set margin [expr {180 + $p0 + $fraction * ($p1 - $p0)}]
            if {$crossover eq ""} {
                set crossover [expr {$f0 * exp($fraction * log($f1 / $f0))}]
            }
            if {$phase_margin eq "" || $margin < $phase_margin} {
                set phase_margin $margin
            }
        }
        # crossing of an odd multiple of -180 degrees, interpolated on phase
        set band0 [expr {floor(($p0 + 180) / 360.0)}]
        set band1 [expr {floor(($p1 + 180) / 360.0)}]
        if {$band0 != $band1} {
            set edge [expr {360 * max($band0, $band1) - 180}]
            set fraction [expr {($edge - $p0) / ($p1 - $p0)}]
            set margin [expr {-20 * (log10($m0) + $fraction * (log10($m1) - log10($m0)))}]
            if {$gain_margin eq "" || $margin < $gain_margin} {
                set gain_margin $margin
            }
        }
    }
    if {$crossover eq ""} {
        error "the loop gain never falls through unity up to [lindex $curve end 0] Hz"
    }
    if {$gain_margin eq ""} {
        error "the loop's phase never reaches -180 degrees up to [lindex $curve end 0] Hz"
    }
    return [dict create dc_gain [lindex $curve 0 1] fc $crossover pm_deg $phase_margin \
        gm_db $gain_margin peak $peak]
}

# 3 sigma in C of a trimmed reading's noise: the reading's own, and the trim reading's, which
# the one-point trim turns into a gain error that grows with absolute temperature. Volts rms
# become kelvin through the transfer line's 2 LSB/K of 0.9 V / 1024.
proc bench::trimmed_noise {reading_volts reading_celsius trim_volts trim_celsius} {
    foreach number [list $reading_volts $reading_celsius $trim_volts $trim_celsius] {
        if {![bench::is_number $number]} {
            error "'$number' is not a number"
        }
    }
    if {$reading_volts < 0 || $trim_volts < 0} {
        error "a noise of $reading_volts or $trim_volts V rms is no noise"
    }
    if {$reading_celsius <= -273.15 || $trim_celsius <= -273.15} {
        error "$reading_celsius or $trim_celsius C is no temperature"
    }
    set kelvin_per_volt [expr {1024 / 0.9 / 2}]
    set reading [expr {$reading_volts * $kelvin_per_volt}]
    set trim [expr {$trim_volts * $kelvin_per_volt * ($reading_celsius + 273.15) / ($trim_celsius + 273.15)}]
    return [expr {3 * hypot($reading, $trim)}]
}

# compile SystemVerilog sources (relative to the project) with the kit's cell models into the
# bench's folder; returns the program
proc bench::compile {name top sources} {
    variable root
    set folder [bench::setting DIR]
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.iverilog.log]
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "$name: no source $source"
        }
        lappend paths $path
    }

    # iverilog lists every specify path of the kit models that it skips, so its output
    # goes to a log
    if {[catch {exec iverilog -g2012 -s $top -o $program {*}$paths \
            -l $kit/sg13g2_stdcell.v -l $kit/sg13g2_udp.v >& $log}]} {
        error "$name: iverilog failed: [string range [bench::read_file $log] 0 2000]"
    }
    return $program
}

# run a compiled program and return what it printed; $fatal and $stop end vvp with a
# non-zero status, and an error line fails it too
proc bench::run_program {name program args} {
    if {[catch {exec vvp -n $program {*}$args 2>@1} output]} {
        error "$name: vvp failed: [string range $output end-2000 end]"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error|VVP ERROR).*$} $output line]} {
        error "$name: $line"
    }
    return $output
}

# compile and run the top module once
proc bench::icarus {name top sources {plusargs {}}} {
    return [bench::run_program $name [bench::compile $name $top $sources] {*}$plusargs]
}

# the array's nodes as the model names them
namespace eval bench {
    variable floating {top_msb top_lsb top_ref}
    variable driven {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt}
}

# AC run of sar_cdac as the netlist holds it, every port driven and each floating node raised
# in turn, which gives that node's row of the capacitance matrix at the corner's own models
proc bench::array_capacitance_body {} {
    variable floating
    variable driven
    set ports [concat $floating $driven]
    set body ""
    foreach port $ports {
        append body "V$port $port 0 dc 0 ac 0\n"
    }
    append body "Xdut $ports 0 sar_cdac\n"
    append body ".control\n"
    append body "set num_threads=1\n"
    foreach node $floating {
        append body "alter v$node acmag=1\n"
        append body "ac lin 1 1meg 1meg\n"
        foreach port $ports {
            # the source takes the current that the array draws from the node
            append body "let c_${node}__$port = -imag(i(v$port)) / (2 * pi * 1e6)\n"
            append body "print c_${node}__$port\n"
        }
        append body "alter v$node acmag=0\n"
    }
    append body ".endc\n"
    return $body
}

# parameter-file lines of the array from the rows that the AC run printed: a branch for every
# pair of a floating node and another port, and each floating node's row sum to vss
proc bench::array_capacitances {output} {
    variable floating
    variable driven
    set values [bench::values $output]
    set ports [concat $floating $driven]
    set lines {}
    foreach node $floating {
        set row_sum 0.0
        foreach port $ports {
            set entry [bench::value $values c_${node}__$port]
            set row_sum [expr {$row_sum + $entry}]
            if {$port eq $node} {
                if {$entry <= 0} {
                    error "$node has a self capacitance of $entry F"
                }
                continue
            }
            # each pair of floating nodes is measured from both ends; the mean is kept once
            set other [lsearch -exact $floating $port]
            if {$other >= 0} {
                if {$other < [lsearch -exact $floating $node]} {
                    continue
                }
                set entry [expr {($entry + [bench::value $values c_${port}__$node]) / 2}]
            }
            set branch [expr {-$entry}]
            # below 1 aF either way is the solver's rounding, not a capacitor
            if {$branch < -1e-18} {
                error "a negative capacitance of $branch F between $node and $port"
            }
            if {$branch > 1e-18} {
                lappend lines [format "cap %s %s %.6e" $node $port $branch]
            }
        }
        if {$row_sum < -1e-18} {
            error "a negative capacitance of $row_sum F from $node to vss"
        }
        if {$row_sum > 1e-18} {
            lappend lines [format "cap %s vss %.6e" $node $row_sum]
        }
    }
    return $lines
}

proc bench::measure_array {name} {
    return [bench::array_capacitances [bench::simulate $name [bench::deck "$name: capacitances of sar_cdac" [bench::array_capacitance_body]]]]
}

proc bench::write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# the real-number model with a testbench, compiled once and run for each set of plusargs
proc bench::model_program {name top sources} {
    return [bench::compile $name $top [linsert $sources 0 model/khutor_thermo.sv]]
}

proc bench::run_model {program params args} {
    return [bench::run_program model $program +model_params=$params {*}$args]
}

# transition levels printed as "transition CODE VOLTS", as a list for codes 1 to 1023
proc bench::transitions {output} {
    set levels [dict create]
    foreach line [split $output \n] {
        if {![string match "transition *" $line]} {
            continue
        }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]] || ![bench::is_number [lindex $line 2]]} {
            error "garbled transition line '$line'"
        }
        lassign $line - code level
        if {$code < 1 || $code > 1023 || [dict exists $levels $code]} {
            error "transition $code is outside 1 to 1023 or repeated"
        }
        dict set levels $code $level
    }
    if {[dict size $levels] != 1023} {
        error "[dict size $levels] transitions, not 1023"
    }
    return [lmap code [lsort -integer [dict keys $levels]] {dict get $levels $code}]
}

# DNL of each code from 1 to 1022 and INL of each transition, in LSB of the end-point line;
# the worst DNL is the one farthest from zero, with its code
proc bench::linearity {levels} {
    if {[llength $levels] != 1023} {
        error "[llength $levels] transitions, not 1023"
    }
    foreach level $levels {
        if {![bench::is_number $level]} {
            error "transition level '$level' is not a number"
        }
    }
    set first [lindex $levels 0]
    set lsb [expr {double([lindex $levels end] - $first) / 1022}]
    if {$lsb <= 0} {
        error "the transitions do not rise from code 1 to code 1023"
    }
    set dnl {}
    set inl {}
    set worst_dnl 0.0
    set worst_code 1
    set worst_inl 0.0
    for {set k 0} {$k < 1023} {incr k} {
        set error [expr {([lindex $levels $k] - $first) / $lsb - $k}]
        lappend inl $error
        if {abs($error) > abs($worst_inl)} {
            set worst_inl $error
        }
        if {$k < 1022} {
            set width [expr {([lindex $levels [expr {$k + 1}]] - [lindex $levels $k]) / $lsb - 1}]
            lappend dnl $width
            if {abs($width) > abs($worst_dnl)} {
                set worst_dnl $width
                set worst_code [expr {$k + 1}]
            }
        }
    }
    return [dict create dnl $dnl inl $inl worst_dnl $worst_dnl worst_code $worst_code worst_inl $worst_inl lsb $lsb]
}

# block run of sar_comparator: the top input rises 0.1 mV a clock from 1.6 mV below the
# reference, both inputs behind 1 kohm onto the 0.65 pF of a top plate
namespace eval bench {
    variable offset_comparisons 32
}

proc bench::comparator_offset_body {vdd temp} {
    variable offset_comparisons
    set stop [expr {$offset_comparisons + 2}]
    set body ".param vdd=$vdd\n"
    append body "Vsup vdd_src 0 {vdd}\nRsup vdd_src vdd 1m\n"
    append body "Vclk clk_src 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)\nRclk clk_src clk 50\n"
    append body "Vtop top_src 0 PWL(0 0.8984 ${stop}u [expr {0.8984 + 1e-4 * $stop}])\n"
    append body "Rtop top_src top 1k\nCtop top 0 0.65p\n"
    append body "Vref ref_src 0 0.9\nRref ref_src ref 1k\nCref ref 0 0.65p\n"
    append body "Xdut vdd 0 top ref clkc vdd cmp sar_comparator\n"
    append body "Xclk clkc clk vdd 0 sg13g2_buf_1\n"
    append body "Xload cmp_seen cmp vdd 0 sg13g2_buf_1\n"
    # as in the whole-macro decks, the default charge tolerance stops some runs at clock edges
    append body ".option chgtol=1e-16\n"
    append body ".control\n"
    append body "set num_threads=1\n"
    append body "option temp=$temp\n"
    append body "save v(top) v(cmp) v(vdd)\n"
    append body "tran 2n ${stop}u 0 2n\n"
    append body "meas tran supply_v find v(vdd) at=[expr {$stop - 0.1}]u\n"
    # each decision is read 50 ns before its evaluation ends, the top input at the clock edge
    for {set k 1} {$k <= $offset_comparisons} {incr k} {
        append body "meas tran level_$k find v(cmp) at=[expr {$k + 0.95}]u\n"
        append body "meas tran top_$k find v(top) at=[expr {$k + 0.5}]u\n"
    }
    append body ".endc\n"
    return $body
}

# offset in volts, the top input at the first comparison that finds it above the reference
# (cmp low) less half a step; the first comparison is left out while the output latch leaves
# its start-up state, and a decision that turns back fails
proc bench::comparator_offset {values} {
    variable offset_comparisons
    set half [expr {[bench::value $values supply_v] / 2}]
    set flip 0
    for {set k 2} {$k <= $offset_comparisons} {incr k} {
        set above [expr {[bench::value $values level_$k] < $half}]
        if {$above && !$flip} {
            set flip $k
        } elseif {!$above && $flip} {
            error "the comparator turned back at comparison $k after finding the top input above at $flip"
        }
    }
    if {$flip == 0 || $flip == 2} {
        error "the offset lies beyond the ramp of the comparator's block run"
    }
    return [expr {[bench::value $values top_$flip] - 0.9 - 0.05e-3}]
}

proc bench::comparator_offset_deck {name vdd temp} {
    return [bench::deck "$name: input offset of sar_comparator" [bench::comparator_offset_body $vdd $temp]]
}

# the largest difference in C between two readings of the same temperatures, each
# {celsius transistor_code model_code}, through the product's transfer line
proc bench::agreement {readings} {
    if {[llength $readings] == 0} {
        error "no readings to compare"
    }
    set worst 0.0
    foreach reading $readings {
        if {[llength $reading] != 3} {
            error "reading '$reading' is not {celsius transistor_code model_code}"
        }
        lassign $reading celsius transistor model
        set difference [expr {[bench::celsius $model] - [bench::celsius $transistor]}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    return $worst
}

# mean, sample sigma (n - 1), the value farthest from zero and the share of magnitudes above
# a limit
proc bench::statistics {numbers limit} {
    if {[llength $numbers] < 2} {
        error "[llength $numbers] values are too few for a sigma"
    }
    set sum 0.0
    set above 0
    foreach number $numbers {
        if {![bench::is_number $number]} {
            error "'$number' is not a number"
        }
        set sum [expr {$sum + $number}]
        if {abs($number) > $limit} {
            incr above
        }
    }
    set count [llength $numbers]
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        worst [bench::worst $numbers] share_above [expr {double($above) / $count}]]
}
