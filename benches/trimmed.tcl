# trimmed: reading after a one-point trim at 27 C and 1.2 V, at the row's temperature and supply
source [file join [file dirname [info script]] lib bench.tcl]

set temp [bench::setting TEMP]
set vdd [bench::setting VDD]

set reading [bench::trim_reading]
set word [bench::trim $reading 27]
set code [bench::convert reading $word $vdd $temp]

puts "trim_code = $reading"
puts "trim_word = $word"
puts "code = $code"
puts "error_c = [format %.3f [expr {[bench::celsius $code] - $temp}]]"
