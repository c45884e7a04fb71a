# Data of the gm/ID design chart: ID/W and fT against gm/ID at VDS = 0.6 V and
# VBS = 0, for nmos and pmos at tt, ss and ff and two lengths.
# Usage: tclsh study/gmid_chart.tcl TABLES FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

lassign $argv tables folder
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/gmid_chart.tcl TABLES FOLDER"
    exit 2
}
file mkdir $folder

foreach type {nmos pmos} {
    foreach corner {tt ss ff} {
        set table [::diopter::tables::load $tables $type $corner]
        foreach length {0.13 0.5} {
            set channel [open [file join $folder ${type}_${corner}_$length.dat] w]
            puts $channel "# $type $corner L = $length um, VDS = 0.6 V, VBS = 0, from [dict get $table source]"
            puts $channel "# vgs gm_id id_w ft"
            # From strong inversion down, until gm/ID turns over in deep weak inversion
            set highest 0
            foreach gate [lreverse [dict get $table axes vgs]] {
                set values [::diopter::tables::lookup $table \
                    [dict create l_um $length vgs $gate vds 0.6 vbs 0] {gm_id id_w ft}]
                if {[dict get $values gm_id] < $highest} {
                    break
                }
                set highest [dict get $values gm_id]
                puts $channel [format "%.3f %.4g %.4g %.4g" $gate \
                    [dict get $values gm_id] [dict get $values id_w] [dict get $values ft]]
            }
            close $channel
        }
    }
}
