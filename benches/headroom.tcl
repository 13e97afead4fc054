# headroom: trimmed V_PTAT at the row's temperature and supply, core operating points
source [file join [file dirname [info script]] lib bench.tcl]

set temp [bench::setting TEMP]
set vdd [bench::setting VDD]

set reading [dict get [bench::frontend_points trim_point [list {27 1.2 16}]] {27 1.2 16}]
set word [bench::trim [bench::ideal_code $reading] 27]
set trimmed [dict get [bench::frontend_points trimmed_point [list [list $temp $vdd $word]]] [list $temp $vdd $word]]

puts "trim_word = $word"
puts "vptat_v = [format %.5f $trimmed]"
