# supply: shift of the trimmed reading over 1.08 to 1.32 V at the row's temperature
source [file join [file dirname [info script]] lib bench.tcl]

set temp [bench::setting TEMP]
set supplies {1.08 1.2 1.32}

set reading [bench::trim_reading]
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
# by bisection of the die temperature at each supply, the three supplies side by side.
# The edge lies within 1.5 C of the row's temperature, below it where the whole code there
# has reached the target already; four steps leave 0.09 C of the 1.5 C.
set target [expr {$code(1.2) + 1}]
foreach vdd $supplies {
    if {$code($vdd) >= $target} {
        set low($vdd) [expr {$temp - 1.5}]
        set high($vdd) $temp
    } else {
        set low($vdd) $temp
        set high($vdd) [expr {$temp + 1.5}]
    }
}
for {set step 0} {$step < 4} {incr step} {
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
    # a bound 1.5 C away that never moved leaves the edge possibly outside the window
    if {$low($vdd) == $temp - 1.5 || $high($vdd) == $temp + 1.5} {
        error "the next code at $vdd V does not begin within 1.5 C of $temp C"
    }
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
