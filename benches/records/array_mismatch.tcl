# array-mismatch record: the worst DNL of the model over the mismatch samples of a
# `signoff sim ... linearity --samples N` run, written as a markdown record
# usage: tclsh benches/records/array_mismatch.tcl OUT_FOLDER SAMPLES COMMAND
source [file join [file dirname [info script]] .. lib bench.tcl]

lassign $argv folder samples command
if {[llength $argv] != 3 || ![string is integer -strict $samples] || $samples < 2} {
    error "usage: array_mismatch.tcl OUT_FOLDER SAMPLES COMMAND"
}

# every sample's figures, from its own log
set worst {}
set middle {}
set codes {}
set inl {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set log [file join $folder spec linearity typical_sample_$sample command.log]
    if {![file exists $log]} {
        error "sample $sample has no log at $log"
    }
    set values [bench::values [bench::read_file $log]]
    lappend worst [bench::value $values worst_dnl_lsb]
    lappend middle [bench::value $values dnl_511_lsb]
    lappend codes [bench::value $values worst_code]
    lappend inl [bench::value $values inl_lsb]
}
set nominal [bench::values [bench::read_file [file join $folder spec linearity typical command.log]]]

set worst_stats [bench::statistics [lmap value $worst {expr {abs($value)}}] 0.5]
set signed_stats [bench::statistics $worst 0.5]
set middle_stats [bench::statistics $middle 0.5]
set inl_stats [bench::statistics $inl 0.5]

# a DNL of -1 LSB is a missing code
set missing 0
foreach value $worst {
    if {$value <= -0.999} {
        incr missing
    }
}

# where the worst code falls
set at_511 0
set at_group 0
foreach code $codes {
    if {$code == 511} {
        incr at_511
    } elseif {($code + 1) % 32 == 0} {
        incr at_group
    }
}

# the worst DNL in bins of 0.1 LSB
set bins [lrepeat 8 0]
foreach value $worst {
    set bin [expr {min(7, int(abs($value) / 0.1))}]
    lset bins $bin [expr {[lindex $bins $bin] + 1}]
}

proc figure {value} {
    return [format %.3f $value]
}

puts "# Array mismatch record

The DNL row of the specification holds the nominal array. This record adds the kit's random mismatch of cap_cmim, which the nominal row cannot see. The kit's mismatch library scales each cap_cmim instance by 1 + (a - 1) / sqrt(A / 1 um2) with a drawn from a Gaussian of 1% sigma, so a 3.6 um unit (12.96 um2) carries 0.28% sigma and every unit, the bridge and each reference unit is drawn on its own.

## Run

The record is made by `$command`, outside CI. signoff extracts the drawn array, and each sample of the linearity bench at the typical corner measures the capacitance matrix of the extracted sar_cdac by an AC run under the kit's mismatch library with its own fixed seed (1 to $samples), then finds all 1023 transitions of the model's conversion and the DNL against the end-point line. The figures below are model figures with the extracted array. No other corner was sampled.

## Results

| Quantity | Value |
|---|---|
| Worst DNL of the nominal array (LSB) | [figure [bench::value $nominal worst_dnl_lsb]] at code [bench::value $nominal worst_code] |
| Mean of the worst DNL magnitude over $samples samples (LSB) | [figure [dict get $worst_stats mean]] |
| Sigma of the worst DNL magnitude (LSB) | [figure [dict get $worst_stats sigma]] |
| Largest worst DNL magnitude (LSB) | [figure [dict get $worst_stats worst]] |
| Samples whose worst DNL magnitude exceeds 0.5 LSB | [expr {round([dict get $worst_stats share_above] * $samples)}] of $samples ([format %.1f [expr {100 * [dict get $worst_stats share_above]}]]%) |
| Samples with a missing code (DNL of -1 LSB) | $missing of $samples |
| DNL of code 511, mean (LSB) | [figure [dict get $middle_stats mean]] |
| DNL of code 511, sigma (LSB) | [figure [dict get $middle_stats sigma]] |
| Worst INL magnitude, mean (LSB) | [figure [dict get $inl_stats mean]] |
| Worst INL magnitude, largest (LSB) | [figure [dict get $inl_stats worst]] |

Sigma is the sample standard deviation with n - 1. The worst DNL fell on code 511 (the b9 transition) in $at_511 samples, and on the last code of another group of 32 in $at_group.

| Worst DNL magnitude (LSB) | Samples |
|---|---|"
set low 0.0
foreach count $bins {
    if {$low < 0.65} {
        puts "| [format %.1f $low] to [format %.1f [expr {$low + 0.1}]] | $count |"
    } else {
        puts "| 0.7 and above | $count |"
    }
    set low [expr {$low + 0.1}]
}
