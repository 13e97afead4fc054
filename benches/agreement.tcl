# agreement: the trimmed reading at -40, 0, 40, 85 and 125 C and 1.2 V from the transistors
# and from the model, which applies the trim word that the transistors chose
source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting DIR]
set temperatures {-40 0 40 85 125}

# trim reading beside the comparator's block run
# The reading is the ideal code of V_PTAT from a front-end power-up, which saves a
# whole-macro conversion. The model applies whatever word the transistors are given, so the
# comparison does not depend on how the word was found.
set offset_job [bench::launch agreement_offset [bench::comparator_offset_deck agreement_offset 1.2 27]]
set point {27 1.2 16}
set failed [catch {dict get [bench::frontend_points trim_point [list $point]] $point} vptat]
set offset_output [bench::finish $offset_job]
if {$failed} {
    error $vptat
}
set offset [bench::comparator_offset [bench::values $offset_output]]
set reading [bench::ideal_code $vptat]
set word [bench::trim $reading 27]
puts "trim_vptat_v = $vptat"
puts "trim_code = $reading"
puts "trim_word = $word"
puts "offset_mv = [format %.3f [expr {1000 * $offset}]]"

# transistors
set conversions [lmap temp $temperatures {
    list [string map {- m} "point_$temp"] $word 1.2 $temp
}]
set transistor_codes [lmap result [bench::convert_all $conversions] {dict get $result code}]

# model parameters: the array at the corner, the offset, and V_PTAT at the chosen word
set lines [bench::measure_array agreement_array]
lappend lines "offset $offset"
foreach {first second} [concat $temperatures {{}}] {
    set points [list [list $first 1.2 $word]]
    if {$second ne ""} {
        lappend points [list $second 1.2 $word]
    }
    dict for {point volts} [bench::frontend_points [string map {- m} "frontend_$first"] $points] {
        lassign $point temp vdd -
        lappend lines "vptat $temp $vdd $word $volts"
        puts "$temp C: V_PTAT of the front end alone [format %.5f $volts] V"
    }
}
set params [file join $folder agreement.params]
bench::write_file $params "[join $lines \n]\n"

# model
set program [bench::model_program agreement agreement_tb {benches/agreement_tb.sv rtl/sar_logic.sv}]
set readings {}
foreach temp $temperatures transistor_code $transistor_codes {
    set values [bench::values [bench::run_model $program $params +celsius=$temp +vdd=1.2 +word=$word]]
    set model_code [bench::value $values model_code]
    lappend readings [list $temp $transistor_code $model_code]
    puts "$temp C: transistors code $transistor_code, [bench::celsius $transistor_code] C; model code $model_code, [bench::celsius $model_code] C"
    puts "transistor_code = $transistor_code"
    puts "model_code = $model_code"
}
puts "delta_c = [format %.3f [expr {abs([bench::agreement $readings])}]]"
