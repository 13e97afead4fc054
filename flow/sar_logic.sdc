set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set control_inputs {}
foreach port $inputs {
    if {[get_name $port] ne "cmp"} {
        lappend control_inputs $port
    }
}

# start and any other control input change on the falling clock edge
set_input_delay [expr {$clk_period / 2}] -clock clk $control_inputs

# the comparator fires on the falling edge and decides within 400 ns, and its SR
# latch holds the last decision until then
set_input_delay -max 400.0 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports cmp]

# the array drivers and the sampler must settle before the comparator fires, so
# track and dac get 100 ns of the half period and leave 400 ns to the array
set_output_delay 400.0 -clock clk -clock_fall [get_ports {track dac[*]}]

# code and done leave the macro, and the logic outside samples them on the next
# rising edge after half a period of its own wiring and input paths
set_output_delay [expr {$clk_period / 2}] -clock clk [get_ports {code[*] done}]

# cmp_clk is the comparator's clock and carries no data
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
