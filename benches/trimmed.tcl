# trimmed: one trim reading at 27 C and 1.2 V, then the trimmed reading at five
# temperatures and three supplies
source [file join [file dirname [info script]] lib bench.tcl]

set reading [bench::convert trim_reading 16 1.2 27]
set word [bench::trim $reading 27]
puts "trim_code = $reading"
puts "trim_word = $word"

set points {}
foreach temp {-40 0 40 85 125} {
    foreach vdd {1.08 1.2 1.32} {
        lappend points [list $temp $vdd]
    }
}
set conversions [lmap point $points {
    lassign $point temp vdd
    list [string map {- m . p} "point_${temp}_$vdd"] $word $vdd $temp
}]

foreach point $points result [bench::convert_all $conversions] {
    lassign $point temp vdd
    set code [dict get $result code]
    puts "$temp C, $vdd V: code $code"
    puts "error_c = [format %.3f [expr {[bench::celsius $code] - $temp}]]"
}
