#!/usr/bin/env tclsh
# The extracted TIA at the nine corners with and without the junctions of its n-wells to the substrate
# Usage: tclsh study/well_junctions.tcl EXTRACTED WELLS FOLDER ?RES?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] < 3 || [llength $argv] > 4 || [lindex $argv 3] ni {"" typ bcs wcs}} {
    puts stderr "usage: tclsh study/well_junctions.tcl EXTRACTED WELLS FOLDER ?typ|bcs|wcs?"
    exit 2
}
lassign [lmap path [lrange $argv 0 2] {file normalize $path}] extracted wellsFile folder
set res [expr {[llength $argv] == 4 ? [lindex $argv 3] : "typ"}]

# The kit's Magic extraction gives no n-well a junction to the substrate. The
# kit models none for a plain n-well either, so its deep n-well diode
# (ddnwpsub) of the same area and perimeter stands in for each well whose net
# is not vdd, where a junction would be shorted by the supply anyway.
set wells [dict get [::diopter::datafile::read $wellsFile {net left_um bottom_um right_um top_um} \
    {left_um bottom_um right_um top_um}] rows]
set text [::diopter::datafile::text $extracted]
set diodes {}
foreach well $wells {
    set net [dict get $well net]
    if {$net eq "vdd"} {
        continue
    }
    set node [expr {$net eq "out" ? "out" : [lindex [regexp -inline "\\m${net}(__\\S+)?\\M" $text] 0]}]
    if {$node eq ""} {
        puts stderr "$extracted has no node of net $net"
        exit 1
    }
    set width [expr {[dict get $well right_um] - [dict get $well left_um]}]
    set height [expr {[dict get $well top_um] - [dict get $well bottom_um]}]
    if {!($width > 0 && $height > 0)} {
        puts stderr "$wellsFile: the well on $net is [format %.3f $width] by [format %.3f $height] um"
        exit 1
    }
    lappend diodes [format "Xwell_%s %s vss ddnwpsub w=%.3fu l=%.3fu" $net $node $width $height]
}
if {![regexp -nocase -lineanchor {^\.ends} $text]} {
    puts stderr "$extracted has no .ends"
    exit 1
}
set withWells [regsub -nocase -lineanchor {^\.ends} $text "[join $diodes \n]\n.ends"]
file mkdir $folder
foreach {name body} [list bare $text wells $withWells] {
    set channel [open [file join $folder $name.spice] w]
    puts -nonewline $channel $body
    close $channel
}

# Runs
set corners [lmap corner [::diopter::corners::read [file join $root signoff tia.limits.toml]] {dict replace $corner res $res}]
set diodeLibrary [::diopter::well::library]
set names {zt_dbohm bw_ghz peaking_db zin_ohm}
set jobs {}
foreach corner $corners {
    foreach name {bare wells} {
        set lines [list "* TIA with its well junctions: $name at [dict get $corner name]" [::diopter::spice::header $corner] \
            ".lib $diodeLibrary dio_tt" ".include [file join $folder $name.spice]" "vdd vdd 0 {vdd}" \
            "iin 0 in dc 0 ac 1" "xdut in out vdd 0 tia" "cpd in 0 200f" "cload out 0 30f" \
            ".control" "set num_threads=1" "ac dec 100 1meg 200g" "let zt = vdb(out)" "let zt_dbohm = zt\[0\]" \
            "let zin_ohm = mag(v(in))\[0\]" "let peaking_db = vecmax(zt) - zt_dbohm" "let target = zt_dbohm - 3" \
            "meas ac bw_hz when vdb(out)=\$&target fall=1" "let bw_ghz = bw_hz / 1e9"]
        foreach figure $names {
            lappend lines "echo \"$figure = \$&$figure\""
        }
        lappend lines ".endc" ".end"
        set runFolder [file join $folder runs [dict get $corner name] $name]
        ::diopter::spice::writeDeck $runFolder ac.sp "[join $lines \n]\n"
        lappend jobs [list $runFolder ac.sp]
    }
}
set finished [::diopter::pool::run $jobs]

set table [list [format "%-8s %15s %15s %15s %15s" corner zt_dBohm bw_GHz peak_dB zin_ohm]]
foreach corner $corners {
    set name [dict get $corner name]
    set row [format %-8s $name]
    set figures {}
    foreach variant {bare wells} {
        set runFolder [file join $folder runs $name $variant]
        lassign [dict get $finished $runFolder] status output
        if {$status} {
            puts stderr "the run $name $variant failed:\n$output"
            exit 1
        }
        dict set figures $variant [::diopter::spice::figures $output $names]
    }
    foreach figure $names {
        append row [format " %7.2f %7.2f" [dict get $figures bare $figure] [dict get $figures wells $figure]]
    }
    lappend table $row
}
puts "Each figure without and with the well junctions, resistors at res_$res ([join $diodes {; }]):"
puts [join $table \n]
