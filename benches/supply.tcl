# supply: shift of the trimmed reading over 1.08 to 1.32 V at the row's temperature
source [file join [file dirname [info script]] lib bench.tcl]

set temp [bench::setting TEMP]
set supplies {1.08 1.2 1.32}

set reading [bench::convert trim_reading 16 1.2 27]
set word [bench::trim $reading 27]

# whole codes at each supply, run side by side
set names {}
foreach vdd $supplies {
    lappend names [list code_[string map {. {}} $vdd] $word $vdd $temp]
}
foreach vdd $supplies value [bench::convert_all $names] {
    set code($vdd) $value
    puts "code_[string map {. {}} $vdd] = $code($vdd)"
}
set whole {}
foreach vdd {1.08 1.32} {
    lappend whole [expr {($code($vdd) - $code(1.2)) / 2.0}]
}

# the reading has 0.5 C steps, so also find where the code above the nominal one begins,
# by bisection of the die temperature at each supply, the three supplies side by side
set target [expr {$code(1.2) + 1}]
foreach vdd $supplies {
    set low($vdd) [expr {$temp - 1.5}]
    set high($vdd) [expr {$temp + 1.5}]
}
for {set step 0} {$step < 5} {incr step} {
    set trials {}
    foreach vdd $supplies {
        set middle($vdd) [expr {($low($vdd) + $high($vdd)) / 2.0}]
        lappend trials [list edge_[string map {. {}} $vdd]_$step $word $vdd $middle($vdd)]
    }
    foreach vdd $supplies value [bench::convert_all $trials] {
        if {$value >= $target} {
            set high($vdd) $middle($vdd)
        } else {
            set low($vdd) $middle($vdd)
        }
    }
}
foreach vdd $supplies {
    set edge($vdd) [expr {($low($vdd) + $high($vdd)) / 2.0}]
    puts "edge_c_[string map {. {}} $vdd] = [format %.3f $edge($vdd)]"
}
set fine {}
foreach vdd {1.08 1.32} {
    # an edge found at a lower temperature means a higher reading
    lappend fine [expr {$edge(1.2) - $edge($vdd)}]
}

puts "trim_word = $word"
puts "shift_c = [format %.3f [bench::worst [concat $whole $fine]]]"
