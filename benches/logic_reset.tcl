source [file join [file dirname [info script]] lib bench.tcl]

set output [bench::icarus logic_reset logic_reset {rtl/sar_logic.sv benches/logic_reset.sv}]
bench::value [bench::values $output] unknown_outputs
puts $output
