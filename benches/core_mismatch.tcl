# core_mismatch: one mismatch sample of the core, trimmed at 27 C from its operating points
source [file join [file dirname [info script]] lib bench.tcl]

set temperatures {-40 27 125}
set points {}
foreach temp $temperatures {
    for {set word 0} {$word < 32} {incr word} {
        lappend points [list $temp 1.2 $word]
    }
}
set vptat [bench::frontend_points core_points $points]

set reading [bench::ideal_code [dict get $vptat {27 1.2 16}]]
set word [bench::trim $reading 27]
puts "trim_word = $word"
puts "untrimmed_c = [format %.3f [expr {[bench::celsius $reading] - 27}]]"
foreach temp $temperatures {
    set code [bench::ideal_code [dict get $vptat [list $temp 1.2 $word]]]
    puts "error_c = [format %.3f [expr {[bench::celsius $code] - $temp}]]"
}
