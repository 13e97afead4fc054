# supply: shift of the trimmed reading at 27 C over 1.08 to 1.32 V
source [file join [file dirname [info script]] lib bench.tcl]

set temp 27
set supplies {1.08 1.2 1.32}

# The word is trimmed from V_PTAT of a front-end power-up in place of a converted reading,
# which saves a whole-macro conversion. The word sets the gain, and so scales the shift,
# by no more than its own 5% range.
set point [list $temp 1.2 16]
set vptat [dict get [bench::frontend_points trim_point [list $point]] $point]
set reading [bench::ideal_code $vptat]
set word [bench::trim $reading $temp]
puts "trim_vptat_v = $vptat"
puts "trim_code = $reading"
puts "trim_word = $word"

set conversions [lmap vdd $supplies {
    list point_[string map {. p} $vdd] $word $vdd $temp
}]
foreach vdd $supplies result [bench::convert_all $conversions] {
    set code($vdd) [dict get $result code]
    set fine($vdd) [bench::fine_code $code($vdd) [dict get $result residue_first] [dict get $result residue_last]]
    puts "$vdd V: code $code($vdd), [format %.3f $fine($vdd)] LSB from the residue"
}

# The whole codes carry the comparator's offset and the fine codes leave it out, so
# the worst of both is printed. An LSB is 0.5 C.
set shifts {}
foreach vdd {1.08 1.32} {
    lappend shifts [expr {($code($vdd) - $code(1.2)) / 2.0}]
    lappend shifts [expr {($fine($vdd) - $fine(1.2)) / 2.0}]
}
puts "shift_c = [format %.3f [bench::worst $shifts]]"
