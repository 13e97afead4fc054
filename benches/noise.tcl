# noise: .noise of the input that the converter samples, with the tracking converter as the
# front end's load, at the trim point and at 125 C; an estimate, since ngspice's devices are
# silent in a transient
source [file join [file dirname [info script]] lib bench.tcl]

set vdd [bench::setting VDD]

# The top plates open first at E2, and the conversion compares the charge then held between the
# bus and the MSB-side top plate with the reference node. The sampled input is therefore
# v(bus) - v(top_msb) + v(top_ref), in which the noise of vref, common to both top nodes, cancels.
proc circuit {supply reference vdd} {
    set text ".include \"$bench::root/spice/khutor_thermo.spice\"\n"
    append text ".param vdd=$vdd\n"
    append text "Vsup vdd_src 0 $supply\nRsup vdd_src vdd 1m\n"
    append text "Vref vref_src 0 $reference\nRref vref_src vref 100\n"
    append text [bench::trim_pins 16] \n
    # the logic's idle levels: tracking, comparator clock low
    append text "Rtrack vdd track 10k\nRcmp_clk 0 cmp_clk 10k\n"
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        append text "Rdac$bit 0 dac$bit 10k\n"
    }
    append text "Xfrontend vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend\n"
    append text "Xadc vdd 0 vref vptat track cmp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 cmp sar_adc\n"
    append text "Xwires vdd 0 vptat track cmp_clk ready khutor_thermo_wires\n"
    append text "Xready ready_load ready vdd 0 sg13g2_inv_1\n"
    append text "Xcmp cmp_load cmp vdd 0 sg13g2_inv_1\n"
    append text "bline line 0 v=1.758e-3*(temper + 273.15)\n"
    return $text
}

# volts rms of the sampled input at one temperature and supply
proc sampled_noise {name temp vdd} {
    set powerup [circuit "PWL(0 0 100u {vdd})" "PWL(0 0 100u 0.9)" $vdd]
    set nodesets [bench::powerup_nodesets ${name}_powerup $powerup 250e-6 {vdd_src vref_src line} "option temp=$temp"]

    set body "[circuit "{vdd} ac 0" 0.9 $vdd]$nodesets\n"
    append body "Esample sample 0 xadc.bus xadc.top_msb 1\nEinput input sample xadc.top_ref 0 1\n"
    # the nodesets land the operating point at once; at the project's reltol of 1e-4 Newton still
    # failed at typical 27 C and ngspice fell back to minutes of transient operating point
    append body ".control\nset num_threads=1\noption temp=$temp\noption rshunt=1e20 reltol=1e-3\n"
    append body "op\n"
    append body "let vptat_op = v(vptat)\nlet line_op = v(line)\n"
    append body "let balance_op = abs(v(xfrontend.va) - v(xfrontend.vb))\n"
    append body "print vptat_op line_op balance_op\n"
    append body "noise v(input) vsup dec 20 1 1g\nsetplot noise2\nlet noise_v = onoise_total\nprint noise_v\n"
    append body ".endc\n"
    set values [bench::values [bench::simulate $name [bench::deck "$name: noise of the sampled input at $temp C, $vdd V" $body]]]

    # an operating point off the line or with unbalanced branch tops is no running core
    set vptat [bench::value $values vptat_op]
    set line [bench::value $values line_op]
    set balance [bench::value $values balance_op]
    if {abs($vptat - $line) > 0.05 * $line || $balance > 1e-3} {
        error "$name: V_PTAT $vptat V against $line V on the line, branch tops $balance V apart"
    }
    return [bench::value $values noise_v]
}

# the trim reading at the production trim's 27 C and 1.2 V, the reading at 125 C at the
# corner's supply
set trim [sampled_noise trim_point 27 1.2]
set reading [sampled_noise hot_point 125 $vdd]
foreach {label volts} [list trim $trim hot $reading] {
    puts "${label}_noise_lsb = [format %.4f [expr {$volts / (0.9 / 1024)}]]"
}
puts "trimmed_noise_c = [format %.4f [bench::trimmed_noise $reading 125 $trim 27]]"
