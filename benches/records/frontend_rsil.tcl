# trimmed error against temperature, with the rsil section of R1 and with R1 all rppd
source [file join [file dirname [info script]] frontend_lib.tcl]

set temperatures {-40 0 27 40 85 125}
set slope 1.758e-3

# rppd length that matches R1 at 27 C
set body "Ishort 0 short 2.4u\nXshort short 0 0 rppd w=2u l=166.3u b=0 m=1\n"
append body "Ilong 0 long 2.4u\nXlong long 0 0 rppd w=2u l=199.3u b=0 m=1\n"
append body "Isil 0 sil 2.4u\nXsil sil 0 0 rsil w=1u l=176u b=0 m=1\n"
append body ".control\noption temp=27\nop\n"
append body "let r_short = v(short)/2.4u\nlet r_long = v(long)/2.4u\nlet r_sil = v(sil)/2.4u\n"
append body "print r_short r_long r_sil\n.endc\n"
set values [bench::values [bench::simulate r1_length [bench::deck "r1_length: R1 pieces at 27 C" $body]]]
set short [bench::value $values r_short]
set per_metre [expr {([bench::value $values r_long] - $short) / 33e-6}]
set length [expr {166.3e-6 + [bench::value $values r_sil] / $per_metre}]
puts "r1_ohm = [format %.1f [expr {$short + [bench::value $values r_sil]}]]"
puts "rppd_length_um = [format %.3f [expr {$length * 1e6}]]"

# core with R1 all rppd
set core [frontend::core_variant rppd [frontend::subckt ptat_core]]
set core [frontend::swap_line $core {^XRR1 vb r1 .*$} "XRR1 vb q8 vss rppd w=2u l=[format %.4f [expr {$length * 1e6}]]u b=0 m=1"]
set core [frontend::swap_line $core {^XRR1S .*$} ""]
set cells "$core\n[frontend::wrapper rppd]"

set variants {rsil ptat_frontend rppd ptat_frontend_rppd}

# one-point trim at 27 C: an ideal gain trim, and the product's procedure
foreach {variant top} $variants {
    set mid [frontend::sweep ${variant}_mid $cells $top 1.2 16 $temperatures]
    set reading [dict get $mid 27 vptat]
    set gain [expr {$slope * 300.15 / $reading}]
    foreach temp $temperatures {
        set vptat [dict get $mid $temp vptat]
        set error [expr {($gain * $vptat - $slope * ($temp + 273.15)) / $slope}]
        puts "vptat_${variant}_v = [format %.5f $vptat]"
        puts "ideal_${variant}_c = [format %.3f $error]"
    }

    set word [bench::trim [bench::ideal_code $reading] 27]
    puts "word_$variant = $word"
    set trimmed [frontend::sweep ${variant}_trimmed $cells $top 1.2 $word $temperatures]
    foreach temp $temperatures {
        set code [bench::ideal_code [dict get $trimmed $temp vptat]]
        puts "product_${variant}_c = [format %.2f [expr {[bench::celsius $code] - $temp}]]"
    }
}
