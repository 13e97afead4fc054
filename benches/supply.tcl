# supply: shift of the trimmed reading over 1.08 to 1.32 V at the row's temperature
source [file join [file dirname [info script]] lib bench.tcl]

set temp [bench::setting TEMP]
set supplies {1.08 1.2 1.32}

set reading [bench::convert trim_reading 16 1.2 27]
set word [bench::trim $reading 27]

# whole codes at each supply
foreach vdd $supplies {
    set code($vdd) [bench::convert code_[string map {. {}} $vdd] $word $vdd $temp]
    puts "code_[string map {. {}} $vdd] = $code($vdd)"
}
set whole {}
foreach vdd {1.08 1.32} {
    lappend whole [expr {($code($vdd) - $code(1.2)) / 2.0}]
}

# the reading has 0.5 C steps, so also find where the code above the nominal one begins,
# by bisection of the die temperature at each supply
set target [expr {$code(1.2) + 1}]
foreach vdd $supplies {
    set low [expr {$temp - 1.5}]
    set high [expr {$temp + 1.5}]
    for {set step 0} {$step < 5} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[bench::convert edge_[string map {. {}} $vdd]_$step $word $vdd $middle] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set edge($vdd) [expr {($low + $high) / 2.0}]
    puts "edge_c_[string map {. {}} $vdd] = [format %.3f $edge($vdd)]"
}
set fine {}
foreach vdd {1.08 1.32} {
    # an edge found at a lower temperature means a higher reading
    lappend fine [expr {$edge(1.2) - $edge($vdd)}]
}

puts "trim_word = $word"
puts "shift_c = [format %.3f [bench::worst [concat $whole $fine]]]"
