# core_mismatch: one mismatch sample of the core, trimmed at 27 C from its operating points
source [file join [file dirname [info script]] lib bench.tcl]

set reading [bench::ideal_code [dict get [bench::frontend_points trim_point [list {27 1.2 16}]] {27 1.2 16}]]
set word [bench::trim $reading 27]
puts "trim_word = $word"
puts "untrimmed_c = [format %.3f [expr {[bench::celsius $reading] - 27}]]"

set points {}
foreach temp {-40 27 125} {
    lappend points [list $temp 1.2 $word]
}
set vptat [bench::frontend_points trimmed_points $points]
foreach point $points {
    set temp [lindex $point 0]
    set code [bench::ideal_code [dict get $vptat $point]]
    puts "error_c = [format %.3f [expr {[bench::celsius $code] - $temp}]]"
}
