package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. benches lib bench.tcl]

set cases [file join $bench::root tests cases model]

# the model runs in a folder of its own, as under signoff
proc in_folder {name script} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory $name]
    try {
        uplevel 1 $script
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

proc model_linearity {case} {
    in_folder linearity_$case {
        set program [bench::model_program linearity linearity_tb {benches/linearity_tb.sv}]
        set result [bench::linearity [bench::transitions [bench::run_model $program [file join $::cases $case.txt]]]]
    }
    return $result
}

proc model_code {case celsius word} {
    in_folder agreement_$case {
        set program [bench::model_program agreement agreement_tb {benches/agreement_tb.sv rtl/sar_logic.sv}]
        set output [bench::run_model $program [file join $::cases $case.txt] +celsius=$celsius +vdd=1.2 +word=$word]
    }
    return [bench::value [bench::values $output] model_code]
}

# DNL and INL from transitions

proc ideal_levels {} {
    set levels {}
    for {set k 1} {$k < 1024} {incr k} {
        lappend levels [expr {$k * 0.9 / 1024}]
    }
    return $levels
}

test linearity-ideal "ideal transitions give zero DNL and INL and the LSB in volts" -body {
    set result [bench::linearity [ideal_levels]]
    list [format %.6f [dict get $result worst_dnl]] [format %.6f [dict get $result worst_inl]] [format %.4e [dict get $result lsb]]
} -result {0.000000 0.000000 8.7891e-04}

test linearity-wide "a code 1.5 LSB wide reads +0.499 LSB at its own code" -body {
    set levels [lmap level [ideal_levels] {expr {$level > 100.5 * 0.9 / 1024 ? $level + 0.5 * 0.9 / 1024 : $level}}]
    set result [bench::linearity $levels]
    list [dict get $result worst_code] [format %.4f [dict get $result worst_dnl]] [format %.4f [lindex [dict get $result dnl] 0]]
} -result {100 0.4993 -0.0005}

test linearity-both-orders "the DNL farthest from zero wins, narrow before or after wide" -body {
    set lsb [expr {0.9 / 1024}]
    set levels [ideal_levels]
    # code 200 is 0.3 LSB wide, code 700 1.4 LSB wide, and the other way round
    set first [lmap level $levels {expr {$level > 200.5 * $lsb && $level < 700.5 * $lsb ? $level - 0.7 * $lsb : $level > 700.5 * $lsb ? $level - 0.3 * $lsb : $level}}]
    set second [lmap level $levels {expr {$level > 200.5 * $lsb && $level < 700.5 * $lsb ? $level + 0.4 * $lsb : $level > 700.5 * $lsb ? $level - 0.3 * $lsb : $level}}]
    set a [bench::linearity $first]
    set b [bench::linearity $second]
    list [dict get $a worst_code] [format %.2f [dict get $a worst_dnl]] [dict get $b worst_code] [format %.2f [dict get $b worst_dnl]]
} -result {200 -0.70 700 -0.70}

test linearity-short "1022 transitions fail" -body {
    bench::linearity [lrange [ideal_levels] 1 end]
} -returnCodes error -result {1022 transitions, not 1023}

test linearity-garbled "a transition that is no number fails" -body {
    bench::linearity [lreplace [ideal_levels] 5 5 nan]
} -returnCodes error -match glob -result {transition level 'nan'*}

test transitions-missing "a missing code fails" -body {
    set text ""
    for {set k 1} {$k < 1023} {incr k} {
        append text "transition $k [expr {$k * 1e-3}]\n"
    }
    bench::transitions $text
} -returnCodes error -result {1022 transitions, not 1023}

test transitions-repeated "a repeated code fails" -body {
    bench::transitions "transition 5 1e-3\ntransition 5 2e-3\n"
} -returnCodes error -match glob -result {transition 5 *repeated}

test transitions-garbled "a garbled line fails" -body {
    bench::transitions "transition 5 abc\n"
} -returnCodes error -match glob -result {garbled transition line*}

# the model's converter

test model-ideal "an ideal array: DNL and INL under 0.001 LSB, 0.9 V / 1024 an LSB" -body {
    set result [model_linearity ideal]
    list [expr {abs([dict get $result worst_dnl]) < 1e-3}] [expr {abs([dict get $result worst_inl]) < 1e-3}] [format %.4e [dict get $result lsb]]
} -result {1 1 8.7891e-04}

test model-bridge-short "a bridge 3% short: +0.903 LSB at every 32nd code, -0.028 LSB elsewhere" -body {
    # The LSB sub-array then weighs 0.97091 of its share, so each code in a group of 32 is
    # 2.9% narrow and the last one takes up the 31 x 2.9% that the others lack.
    set dnl [dict get [model_linearity bridge_short] dnl]
    set misses {}
    for {set k 1} {$k < 1023} {incr k} {
        set expected [expr {$k % 32 == 31 ? 0.9034 : -0.0283}]
        if {abs([lindex $dnl [expr {$k - 1}]] - $expected) > 0.002} {
            lappend misses $k
        }
    }
    set misses
} -result {}

test model-nominal "the design's nominal array is within 0.01 LSB" -body {
    set result [model_linearity nominal]
    expr {abs([dict get $result worst_dnl]) < 0.01}
} -result 1

test model-code "V_PTAT of 0.528 V at 27 C converts to 600 through the RTL logic" -body {
    model_code frontend 27 16
} -result 600

test model-code-between "100 C takes the slope between 27 and 125 C: 0.6562 V, code 746" -body {
    model_code frontend 100 16
} -result 746

test model-missing-word "a trim word without V_PTAT points fails" -body {
    model_code frontend 27 17
} -returnCodes error -match glob -result {*no V_PTAT on both sides*trim word 17*}

test model-outside "a temperature beyond the points fails" -body {
    model_code frontend 130 16
} -returnCodes error -match glob -result {*no V_PTAT on both sides of 130 C*}

foreach {name case message} {
    missing-file no_such_file {*cannot open the parameter file*}
    no-offset no_offset {*0 offset lines, not one*}
    no-bridge no_bridge {*no bridge between top_msb and top_lsb*}
    garbled-value garbled_value {*line 3: not 'cap NODE NODE FARADS'*}
    unknown-node unknown_node {*line 4: not 'cap NODE NODE FARADS'*}
} {
    test model-$name "parameter file: $case fails" -body [list model_linearity $case] -returnCodes error -match glob -result $message
}

test model-no-plusarg "no parameter file named fails" -body {
    in_folder no_plusarg {
        set program [bench::model_program linearity linearity_tb {benches/linearity_tb.sv}]
        if {[catch {exec vvp -n $program 2>@1} output]} {
            set output
        } else {
            set output passed
        }
    }
    set output
} -match glob -result {*no parameter file*}

# capacitance matrix of the array

test array-known "an AC run of a known array gives its branches, each pair of floating nodes once" -body {
    set netlist ".subckt sar_cdac top_msb top_lsb top_ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt vss
C9 top_msb b9 320f
C5 top_msb b5 20f
Cbridge top_lsb top_msb 21.81f
Cparasitic top_lsb vss 35.55f
C0 top_lsb b0 20f
Ckick top_msb top_ref 10f
Creference top_ref vss 640f
.ends sar_cdac
"
    in_folder array_known {
        set output [bench::simulate known "* known array\n$netlist[bench::array_capacitance_body].end\n"]
    }
    bench::array_capacitances $output
} -result {{cap top_msb top_lsb 2.181000e-14} {cap top_msb top_ref 1.000000e-14} {cap top_msb b9 3.200000e-13} {cap top_msb b5 2.000000e-14} {cap top_lsb b0 2.000000e-14} {cap top_lsb vss 3.555000e-14} {cap top_ref vss 6.400000e-13}}

proc array_output {changes} {
    set ports [concat $bench::floating $bench::driven]
    set text ""
    foreach node $bench::floating {
        foreach port $ports {
            set value [expr {$port eq $node ? 1e-13 : 0.0}]
            if {[dict exists $changes c_${node}__$port]} {
                set value [dict get $changes c_${node}__$port]
            }
            if {$value ne "drop"} {
                append text "c_${node}__$port = $value\n"
            }
        }
    }
    return $text
}

test array-missing "a row entry that was not printed fails" -body {
    bench::array_capacitances [array_output {c_top_ref__bt drop}]
} -returnCodes error -result {no value printed for c_top_ref__bt}

test array-negative "a negative branch fails" -body {
    bench::array_capacitances [array_output {c_top_lsb__b3 1e-15}]
} -returnCodes error -match glob -result {a negative capacitance of -1e-15 F between top_lsb and b3}

test array-self "a floating node with no self capacitance fails" -body {
    bench::array_capacitances [array_output {c_top_ref__top_ref 0.0}]
} -returnCodes error -match glob -result {top_ref has a self capacitance*}

# comparator offset from its block run

proc offset_values {flip {back 0}} {
    set values [dict create supply_v 1.2]
    for {set k 1} {$k <= $bench::offset_comparisons} {incr k} {
        set low [expr {$k >= $flip && $flip > 0 && $k != $back}]
        dict set values level_$k [expr {$low ? 0.0 : 1.2}]
        dict set values top_$k [expr {0.8984 + 1e-4 * ($k + 0.5)}]
    }
    return $values
}

test offset-below "a flip at comparison 10 reads -0.6 mV" -body {
    format %.4f [expr {1000 * [bench::comparator_offset [offset_values 10]]}]
} -result -0.6000

test offset-above "a flip at comparison 25 reads +0.9 mV" -body {
    format %.4f [expr {1000 * [bench::comparator_offset [offset_values 25]]}]
} -result 0.9000

test offset-none "no flip within the ramp fails" -body {
    bench::comparator_offset [offset_values 0]
} -returnCodes error -match glob -result {the offset lies beyond the ramp*}

test offset-back "a decision that turns back fails" -body {
    bench::comparator_offset [offset_values 10 14]
} -returnCodes error -match glob -result {the comparator turned back at comparison 14*}

test offset-missing "a missing decision fails" -body {
    bench::comparator_offset [dict remove [offset_values 10] level_7]
} -returnCodes error -result {no value printed for level_7}

# agreement in C

test agreement-known "codes 600 and 601 are 0.5 C apart" -body {
    bench::agreement {{27 600 601}}
} -result 0.5

test agreement-both-orders "the largest difference, first or last" -body {
    list [bench::agreement {{-40 466 467} {125 796 794}}] [bench::agreement {{125 796 794} {-40 466 467}}]
} -result {-1.0 -1.0}

test agreement-empty "no readings fail" -body {
    bench::agreement {}
} -returnCodes error -result {no readings to compare}

test agreement-garbled "a reading without a model code fails" -body {
    bench::agreement {{-40 466}}
} -returnCodes error -match glob -result {reading '-40 466' is not*}

test agreement-garbled-code "a code that is no number fails" -body {
    bench::agreement {{-40 466 abc}}
} -returnCodes error -match glob -result {khutor_trim celsius abc*}

# statistics of a record

test statistics-known "mean, sigma, worst and the share above a limit" -body {
    set result [bench::statistics {0.2 0.4 0.6 -0.8} 0.5]
    list [format %.3f [dict get $result mean]] [format %.4f [dict get $result sigma]] [dict get $result worst] [dict get $result share_above]
} -result {0.100 0.6218 -0.8 0.5}

test statistics-both-orders "the worst in either order" -body {
    list [dict get [bench::statistics {0.7 -0.3 0.1} 0.5] worst] [dict get [bench::statistics {0.1 -0.3 0.7} 0.5] worst]
} -result {0.7 0.7}

test statistics-one "one value has no sigma" -body {
    bench::statistics {0.3} 0.5
} -returnCodes error -result {1 values are too few for a sigma}

test statistics-garbled "a value that is no number fails" -body {
    bench::statistics {0.3 x 0.2} 0.5
} -returnCodes error -result {'x' is not a number}

cleanupTests
