# linearity: DNL and INL of the model over all 1024 codes, with the array's capacitances
# measured at the corner from the netlist that signoff gives (the extracted array)
source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::setting DIR]
set capacitances [bench::measure_array linearity_array]

# an offset moves every transition alike, so it is left at zero here
set params [file join $folder linearity.params]
bench::write_file $params "[join $capacitances \n]\noffset 0\n"

set program [bench::model_program linearity linearity_tb {benches/linearity_tb.sv}]
set result [bench::linearity [bench::transitions [bench::run_model $program $params]]]

puts "lsb_v = [format %.6e [dict get $result lsb]]"
puts "worst_code = [dict get $result worst_code]"
puts "worst_dnl_lsb = [format %.4f [dict get $result worst_dnl]]"
puts "dnl_lsb = [format %.4f [expr {abs([dict get $result worst_dnl])}]]"
puts "inl_lsb = [format %.4f [expr {abs([dict get $result worst_inl])}]]"
# code 511 is the widest-ranging transition, b9 against all the rest
puts "dnl_511_lsb = [format %.4f [lindex [dict get $result dnl] 510]]"

# table for the datasheet's plot: each code's width error and the error of its lower transition
set rows [list "code,dnl_lsb,inl_lsb"]
for {set index 0} {$index < 1022} {incr index} {
    set dnl [lindex [dict get $result dnl] $index]
    set inl [lindex [dict get $result inl] $index]
    lappend rows "[expr {$index + 1}],[format %.5f $dnl],[format %.5f $inl]"
}
bench::write_file [file join $folder linearity.csv] "[join $rows \n]\n"
