#!/usr/bin/env tclsh
# Widths of the first-cut TIA from single-device operating points at tt (doc/tia.rst)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

set corner {name tt process tt vdd 1.2 temp 27}
set folder [file join $root build study hand_sizing]
set vdd 1.2

# Targets at tt
set vIn 0.47
set vN2 [expr {$vIn + 0.62}]
set vOut [expr {$vdd - 0.55}]
set vN3 0.90
set branch 300e-6
set a1Current 250e-6
set a2Current 200e-6

# device type L VGS VDS VBS current, all as magnitudes
set devices [list \
    M1 nmos 0.50 $vN3 $vIn 0 $branch \
    M2 nmos 0.13 [expr {$vN2 - $vIn}] [expr {$vOut - $vIn}] [expr {-$vIn}] $branch \
    M3 pmos 0.13 [expr {$vdd - $vOut}] [expr {$vdd - $vOut}] 0 $branch \
    M5 nmos 0.13 $vIn $vN2 0 $a1Current \
    M6 pmos 0.13 $vdd [expr {$vdd - $vN2}] 0 $a1Current \
    M7 nmos 0.13 $vN2 $vN3 0 $a2Current \
    M8 pmos 0.50 $vdd [expr {$vdd - $vN3}] 0 $a2Current]

# A 10 um reference device gives ID/W at each bias, once in five 2 um fingers,
# which the widths were computed from, and once in two 5 um fingers, as drawn.
set jobs {}
foreach {device type length vgs vds vbs current} $devices {
    set sign [expr {$type eq "nmos" ? 1 : -1}]
    set model [::diopter::sizes::model $type]
    foreach fingers {5 2} {
        set text "* $device reference in $fingers fingers at tt\n[::diopter::spice::header $corner]\n"
        append text "vd d 0 [expr {$sign * $vds}]\nvg g 0 [expr {$sign * $vgs}]\nvb b 0 [expr {$sign * $vbs}]\n"
        append text "xref d g 0 b $model w=10u l=${length}u ng=$fingers\n"
        append text ".control\nop\nlet id_w = abs(i(vd)) / 10\nlet gm_id = @n.xref.n$model\[gm\] / abs(i(vd))\n"
        append text "echo \"id_w = \$&id_w\"\necho \"gm_id = \$&gm_id\"\n.endc\n.end\n"
        ::diopter::spice::writeDeck [file join $folder $device$fingers] run.sp $text
        lappend jobs [list [file join $folder $device$fingers] run.sp]
    }
}
set results [::diopter::pool::run $jobs]

proc figuresOf {results folder} {
    lassign [dict get $results $folder] status output
    if {$status != 0} {
        puts stderr "the reference run in $folder failed"
        exit 1
    }
    return [::diopter::spice::figures $output {id_w gm_id}]
}

puts [format "%-6s %-5s %5s %6s %6s %6s %6s %9s %6s %7s %9s" device type L_um VGS VDS VBS I_uA ID/W_2um gm/ID W_um ID/W_5um]
foreach {device type length vgs vds vbs current} $devices {
    set narrow [figuresOf $results [file join $folder ${device}5]]
    set wide [figuresOf $results [file join $folder ${device}2]]
    set density [dict get $narrow id_w]
    puts [format "%-6s %-5s %5.2f %6.3f %6.3f %6.3f %6.1f %9.2f %6.1f %7.2f %9.2f" $device $type $length $vgs $vds $vbs \
        [expr {$current * 1e6}] [expr {$density * 1e6}] [dict get $narrow gm_id] [expr {$current / $density}] \
        [expr {[dict get $wide id_w] * 1e6}]]
}
