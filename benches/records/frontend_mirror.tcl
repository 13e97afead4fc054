# output mirror ratio, output leg current over twice the branch current, at three conditions,
# and how far each kind of mirror and cascode device works above saturation
source [file join [file dirname [info script]] frontend_lib.tcl]

# core with an ammeter in each mirror leg's drain
set core [frontend::core_variant metered [frontend::subckt ptat_core]]
set core [frontend::swap_line $core {^XMMAC va } "XMMAC va_leg "]
set core [frontend::swap_line $core {^XMMBC vb } "XMMBC vb_leg "]
set core [frontend::swap_line $core {^XMMOC1 vptat } "XMMOC1 vptat_leg "]
set core [frontend::swap_line $core {^XMMOC2 vptat } "XMMOC2 vptat_leg "]
set meters "Vleg_a va_leg va 0\nVleg_b vb_leg vb 0\nVleg_o vptat_leg vptat 0\n"
set core [frontend::swap_line $core {^(\.ends.*)$} "$meters\\1"]
set cells "$core\n[frontend::wrapper metered]"

set extra {
    branch_a i(v.xfrontend.xcore.vleg_a)
    branch_b i(v.xfrontend.xcore.vleg_b)
    output i(v.xfrontend.xcore.vleg_o)
}
# V_SD - V_SDsat of one unit of each leg, the bias leg and the cascodes, from the model
set devices {ma xmma1 mb xmmb2 mo xmmo3 mi xmmi mac xmmac mbc xmmbc moc xmmoc1 mic xmmic}
foreach {short device} $devices {
    lappend extra margin_$short @n.xfrontend.xcore.$device.nsg13_lv_pmos\[vsat\]
}

set conditions {27 1.2 125 1.08 -40 1.32}
foreach {temp vdd} $conditions {
    set point [dict get [frontend::sweep mirror_[string map {- m . {}} "${temp}_$vdd"] $cells ptat_frontend_metered $vdd 16 [list $temp] $extra] $temp]
    set branch [expr {([dict get $point branch_a] + [dict get $point branch_b]) / 2.0}]
    set ratio($temp) [expr {[dict get $point output] / (2.0 * $branch)}]
    puts "branch_ua = [format %.4f [expr {$branch * 1e6}]]"
    puts "branch_split_pct = [format %.4f [expr {100.0 * ([dict get $point branch_a] / [dict get $point branch_b] - 1)}]]"
    puts "ratio = [format %.6f $ratio($temp)]"
    foreach {short device} $devices {
        puts "margin_${short}_mv = [format %.1f [expr {1e3 * [dict get $point margin_$short]}]]"
    }
}

# after the trim at 27 C and 1.2 V only the change of the ratio remains
foreach {temp vdd} $conditions {
    puts "error_k = [format %.3f [expr {($ratio($temp) / $ratio(27) - 1) * ($temp + 273.15)}]]"
}
