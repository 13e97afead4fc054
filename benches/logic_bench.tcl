source [file join [file dirname [info script]] lib bench.tcl]

set parameters [file join $bench::root tests cases model nominal.txt]
set output [bench::icarus logic_bench logic_bench \
    {rtl/sar_logic.sv model/khutor_thermo.sv benches/logic_bench.sv} [list +model_params=$parameters]]
set values [bench::values $output]
foreach name {conversions failures} {
    bench::value $values $name
}
puts $output
