package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. benches lib bench.tcl]

# printed values

test values-known "name = number lines, in lower case, all kept" -body {
    bench::values "Circuit: x\nerror_c = 1.25\nnoise\nERROR_C = -2e-1\ncode = 600\n"
} -result {error_c {1.25 -2e-1} code 600}

test values-measure "a measure's window after its value is read past" -body {
    bench::values "vdd_v               =  1.199988e+00 from=  3.000000e-06 to=  4.000063e-06\ndone_us = 1.4e-05\n"
} -result {vdd_v 1.199988e+00 done_us 1.4e-05}

test values-trailing "a value with other text after it is not taken" -body {
    bench::value [bench::values "vdd_v = 1.2 volts\n"] vdd_v
} -returnCodes error -result {no value printed for vdd_v}

test values-garbled "a name without a number fails" -body {
    bench::values "error_c = nan\n"
} -returnCodes error -match glob -result {error_c has no value*}

test value-last "the last value of a name" -body {
    bench::value {error_c {1.0 2.5}} error_c
} -result 2.5

test value-missing "a missing name fails" -body {
    bench::value {code 600} error_c
} -returnCodes error -result {no value printed for error_c}

# codes from bit levels

test code-known "levels of 1001011000 give 600" -body {
    bench::code {1.2 0 0 1.19 0 1.2 1.2 0.01 0 0} 0.6
} -result 600

test code-msb-first "the first level is the most significant bit" -body {
    list [bench::code {1.2 0 0 0 0 0 0 0 0 0} 0.6] [bench::code {0 0 0 0 0 0 0 0 0 1.2} 0.6]
} -result {512 1}

test code-short "nine levels fail" -body {
    bench::code {1 0 0 0 0 0 0 0 0} 0.6
} -returnCodes error -result {a code has 10 bits, not 9}

test code-garbled "a level that is no number fails" -body {
    bench::code {1 0 0 0 0 0 0 0 0 x} 0.6
} -returnCodes error -match glob -result {bit level 'x'*}

# worst value

test worst-both-orders "the value farthest from zero, in either order" -body {
    list [bench::worst {0.2 -1.5 0.9}] [bench::worst {0.9 -1.5 0.2}] [bench::worst {-0.3 1.1}] [bench::worst {1.1 -0.3}]
} -result {-1.5 -1.5 1.1 1.1}

test worst-empty "no values fail" -body {
    bench::worst {}
} -returnCodes error -result {no values to choose from}

test worst-garbled "a value that is no number fails" -body {
    bench::worst {0.1 abc}
} -returnCodes error -match glob -result {'abc' is not a number}

# logs

test log-clean "a clean log passes" -body {
    bench::check_log "Circuit: x\nDoing analysis at TEMP = 27\ncode = 5\n"
} -result {}

test log-error "an ngspice error fails" -body {
    bench::check_log "Circuit: x\nError: no such vector v(x)\n"
} -returnCodes error -match glob -result {ngspice: Error*}

test log-timestep "a stopped transient fails" -body {
    bench::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n"
} -returnCodes error -match glob -result {ngspice:*}

test log-cosim "a co-simulator that found no program fails" -body {
    bench::check_log "/x/build/logic/sar_logic_cosim.vvp: Unable to open input file.\n"
} -returnCodes error -match glob -result {ngspice:*}

# trim pins and settings

test trim-pins "word 17 ties bits 0 and 4 high" -body {
    bench::trim_pins 17
} -result "Rtrim0 vdd trim0 10k\nRtrim1 0 trim1 10k\nRtrim2 0 trim2 10k\nRtrim3 0 trim3 10k\nRtrim4 vdd trim4 10k"

test trim-pins-range "word 32 fails" -body {
    bench::trim_pins 32
} -returnCodes error -match glob -result {trim word '32'*}

test setting-missing "a bench outside signoff fails" -setup {
    array set saved [array get ::env SIGNOFF_TEMP]
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -body {
    bench::setting TEMP
} -cleanup {
    array set ::env [array get saved]
} -returnCodes error -match glob -result {SIGNOFF_TEMP is not set*}

# decks run side by side

test launch-both "two decks run at once and both print" -setup {
    set saved_dir [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory side_by_side]
} -body {
    set first [bench::launch first "* first\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"]
    set second [bench::launch second "* second\nR1 a 0 2k\nI1 0 a 1m\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"]
    list [bench::value [bench::values [bench::finish $first]] level] [bench::value [bench::values [bench::finish $second]] level]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved_dir
    removeDirectory side_by_side
} -match glob -result {1.0*e+00 2.0*e+00}

test launch-notes "a note that ngspice writes to stderr stays out of the printed values" -setup {
    set saved_dir [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory notes]
} -body {
    set output [bench::finish [bench::launch notes "* notes\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet level = v(a)\nshell ls /no_such_folder_for_the_note\nprint level\n.endc\n.end\n"]]
    list [bench::value [bench::values $output] level] [string match *no_such_folder* $output]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved_dir
    removeDirectory notes
} -match glob -result {1.0*e+00 0}

test launch-error "a deck that ngspice rejects fails" -setup {
    set saved_dir [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory rejected]
} -body {
    bench::finish [bench::launch rejected "* rejected\n.include missing_file.spice\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved_dir
    removeDirectory rejected
} -returnCodes error -match glob -result {ngspice*}

# a conversion's code and residues from its output

set conversion_output "vptat_v = 0.527\nvdd_v = 1.2\ndone_us = 1.64005e-04\n"
append conversion_output "residue_first = -6.7e-02\nresidue_last = 2.3e-04\n"
foreach bit {9 8 7 6 5 4 3 2 1 0} level {1.2 0 0 1.2 0 1.2 1.2 0 0 0} {
    append conversion_output "bit$bit = $level\n"
}

test conversion-known "bits 1001011000 read 600, with both residues" -body {
    bench::conversion_result known $conversion_output
} -result {code 600 residue_first -6.7e-02 residue_last 2.3e-04}

test conversion-late "done a clock late fails" -body {
    bench::conversion_result late [string map {1.64005e-04 1.65e-04} $conversion_output]
} -returnCodes error -match glob -result {late: done rose at*}

test conversion-missing "a missing bit fails" -body {
    bench::conversion_result missing [string map {"bit0 = 0\n" ""} $conversion_output]
} -returnCodes error -result {no value printed for bit0}

test conversion-no-residue "a missing residue fails" -body {
    bench::conversion_result missing [string map {"residue_last = 2.3e-04\n" ""} $conversion_output]
} -returnCodes error -result {no value printed for residue_last}

# the fine code from the residues

# 0.75 mV per LSB at the top plate, input 600.3 LSB: the last trial is 601
test fine-known "an input of 600.3 LSB" -body {
    format %.4f [bench::fine_code 600 [expr {0.75e-3 * (512 - 600.3)}] [expr {0.75e-3 * (601 - 600.3)}]]
} -result 600.3000

test fine-below "an input below the last trial of 467, at another scale" -body {
    format %.4f [bench::fine_code 466 [expr {0.4e-3 * (512 - 466.8)}] [expr {0.4e-3 * (467 - 466.8)}]]
} -result 466.8000

test fine-swapped "residues of the wrong sign fail" -body {
    bench::fine_code 600 [expr {-0.75e-3 * (512 - 600.3)}] [expr {-0.75e-3 * (601 - 600.3)}]
} -returnCodes error -match glob -result {the residues * do not rise with the trial code}

test fine-mid-scale "a code near mid-scale fails" -body {
    bench::fine_code 515 -2e-3 1e-3
} -returnCodes error -match glob -result {code 515 lies within 16 LSB of mid-scale*}

test fine-garbled "a garbled residue fails" -body {
    bench::fine_code 600 -0.066 0.2e-3x
} -returnCodes error -result {'0.2e-3x' is not a number}

# node voltages from an ngspice ASCII raw file

set raw_header "Title: * raw\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\txcore.pa\tvoltage\n\t3\ti(v1)\tcurrent\nValues:\n"

test raw-known "the last point's voltages, with v() taken off and currents left out" -body {
    bench::raw_last_voltages "$raw_header 0\t1e-6\n\t0.5\n\t0.25\n\t-1e-3\n\n 1\t2e-6\n\t1.2\n\t0.986\n\t-2e-3\n"
} -result {a 1.2 xcore.pa 0.986}

test raw-short "a point cut short fails" -body {
    bench::raw_last_voltages "$raw_header 0\t1e-6\n\t0.5\n\t0.25\n\t-1e-3\n\n 1\t2e-6\n\t1.2\n"
} -returnCodes error -match glob -result {*whole points*}

test raw-garbled "a value that is no number fails" -body {
    bench::raw_last_voltages "$raw_header 0\t1e-6\n\t0.5\n\tnan\n\t-1e-3\n"
} -returnCodes error -match glob -result {*not a number}

test raw-missing "text that is no raw file fails" -body {
    bench::raw_last_voltages "ngspice stopped\n"
} -returnCodes error -result {not an ngspice ASCII raw file}

# stability figures of a loop gain

# wrdata lines of T = gain / (1 + j f / pole)^3, 100 points a decade
proc cubic_loop {gain pole} {
    set text ""
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {10 ** (-2 + $i / 100.0)}]
        set x [expr {$f / $pole}]
        set re 1.0
        set im 0.0
        for {set k 0} {$k < 3} {incr k} {
            lassign [list [expr {$re - $im * $x}] [expr {$re * $x + $im}]] re im
        }
        set d [expr {$re * $re + $im * $im}]
        append text "$f [expr {$gain * $re / $d}] $f [expr {-$gain * $im / $d}]\n"
    }
    return $text
}

# wrdata lines from {frequency magnitude degrees} points
proc polar_loop {points} {
    set text ""
    foreach point $points {
        lassign $point f magnitude degrees
        set radians [expr {$degrees * acos(-1) / 180}]
        append text "$f [expr {$magnitude * cos($radians)}] $f [expr {$magnitude * sin($radians)}]\n"
    }
    return $text
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3g $value}
}

test loop-known "4 / (1 + jf)^3: crossover 1.233, 27.1 degrees, 6.02 dB, peak 3.02" -body {
    rounded [bench::loop_margins [cubic_loop 4 1]]
} -result {dc_gain 4 fc 1.23 pm_deg 27.1 gm_db 6.02 peak 3.02}

test loop-scaled "the crossover scales with the pole and the margins grow as the gain falls" -body {
    rounded [bench::loop_margins [cubic_loop 2 10]]
} -result {dc_gain 2 fc 7.66 pm_deg 67.6 gm_db 12 peak 1.5}

test loop-gain-worst "the least gain margin of two phase crossings, in either order" -body {
    set early [polar_loop {{10 10 0} {100 2 -90} {1000 0.5 -170} {2000 0.5 -190} {3000 0.25 -170} {4000 0.25 -190} {8000 0.1 -200}}]
    set late [polar_loop {{10 10 0} {100 2 -90} {1000 0.25 -170} {2000 0.25 -190} {3000 0.5 -170} {4000 0.5 -190} {8000 0.1 -200}}]
    list [format %.2f [dict get [bench::loop_margins $early] gm_db]] [format %.2f [dict get [bench::loop_margins $late] gm_db]]
} -result {6.02 6.02}

test loop-phase-worst "the least phase margin of two unity crossings, and the first crossing's frequency" -body {
    set early [polar_loop {{10 10 0} {100 1.2 -150} {200 0.8 -150} {300 1.2 -100} {400 0.8 -100} {800 0.1 -200}}]
    set late [polar_loop {{10 10 0} {100 1.2 -100} {200 0.8 -100} {300 1.2 -150} {400 0.8 -150} {800 0.1 -200}}]
    set first [bench::loop_margins $early]
    set second [bench::loop_margins $late]
    list [format %.0f [dict get $first pm_deg]] [format %.0f [dict get $second pm_deg]] \
        [format %.0f [dict get $first fc]] [format %.0f [dict get $second fc]]
} -result {30 30 137 137}

test loop-sign "a loop gain that is negative at low frequency fails" -body {
    bench::loop_margins [polar_loop {{10 10 180} {100 2 90} {1000 0.1 0}}]
} -returnCodes error -match glob -result {*destabilising sign}

test loop-no-crossover "a loop gain whose phase never reaches -180 degrees fails" -body {
    bench::loop_margins [polar_loop {{10 10 0} {100 0.9 -90} {1000 0.1 -90}}]
} -returnCodes error -match glob -result {*never reaches -180*}

test loop-garbled "a line that is not four numbers fails" -body {
    bench::loop_margins "10 5 10 0\n100 nan 100 -1\n"
} -returnCodes error -match glob -result {*not a number}

test loop-short "a line of three fields fails" -body {
    bench::loop_margins "10 5 10 0\n100 1 -1\n"
} -returnCodes error -match glob -result {*has not 4 fields}

test loop-missing "no loop gain fails" -body {
    bench::loop_margins ""
} -returnCodes error -match glob -result {*two points or more*}

# noise of a trimmed reading

test noise-reading "one LSB rms in the reading alone is 1.5 C at 3 sigma" -body {
    format %.4f [bench::trimmed_noise [expr {0.9 / 1024}] 125 0 27]
} -result 1.5000

test noise-trim "one LSB rms in the trim reading alone grows by 398.15 / 300.15 at 125 C" -body {
    format %.4f [bench::trimmed_noise 0 125 [expr {0.9 / 1024}] 27]
} -result 1.9898

test noise-both-orders "reading and trim noise are not interchangeable" -body {
    set lsb [expr {0.9 / 1024}]
    list [format %.4f [bench::trimmed_noise $lsb 125 [expr {2 * $lsb}] 27]] [format %.4f [bench::trimmed_noise [expr {2 * $lsb}] 125 $lsb 27]]
} -result {4.2528 3.5999}

test noise-garbled "a noise that is no number fails" -body {
    bench::trimmed_noise 1e-3x 125 1e-3 27
} -returnCodes error -result {'1e-3x' is not a number}

test noise-negative "a negative noise fails" -body {
    bench::trimmed_noise -1e-3 125 1e-3 27
} -returnCodes error -match glob -result {*is no noise}

# the product's trim procedure, through its command line

test trim-known "a part 3% high at 27 C" -body {
    bench::trim 618 27
} -result 7

test trim-garbled "a garbled code fails" -body {
    bench::trim 6x0 27
} -returnCodes error -match glob -result {khutor_trim trim 6x0*}

test celsius-known "code 600 is 27.10 C" -body {
    bench::celsius 600
} -result 27.10

test ideal-code "0.528 V is code 600" -body {
    bench::ideal_code 0.528
} -result 600

# Icarus runs

proc icarus_case {name text args} {
    set folder [makeDirectory $name]
    set source [file join $folder $name.sv]
    set handle [open $source w]
    puts $handle $text
    close $handle
    set saved_dir [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {bench::icarus $name top [list $source] {*}$args} result]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved_dir
    removeDirectory $name
    return -code $status $result
}

test icarus-known "a module's printed figure comes back" -body {
    bench::value [bench::values [icarus_case known {module top; initial $display("answer = %0d", 6 * 7); endmodule}]] answer
} -result 42

test icarus-plusarg "plusargs reach the run" -body {
    bench::value [bench::values [icarus_case plusarg {module top; int n; initial begin if (!$value$plusargs("n=%d", n)) $fatal(1, "no n"); $display("twice = %0d", 2 * n); end endmodule} {+n=-21}]] twice
} -result -42

test icarus-fatal "a run that ends in \$fatal fails" -body {
    icarus_case fatal {module top; initial $fatal(1, "no parameter file"); endmodule}
} -returnCodes error -match glob -result {fatal: *}

test icarus-garbled "a source that does not compile fails" -body {
    icarus_case garbled {module top; initial $display("x = 1") endmodule}
} -returnCodes error -match glob -result {garbled: iverilog failed*}

test icarus-missing "a missing source fails" -setup {
    set saved_dir [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [makeDirectory missing]
} -body {
    bench::icarus missing top {benches/no_such_bench.sv}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved_dir
    removeDirectory missing
} -returnCodes error -result {missing: no source benches/no_such_bench.sv}

cleanupTests
