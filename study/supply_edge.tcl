#!/usr/bin/env tclsh
# The TIA at ss_cold and ff_hot with the supply 5 % either side of 1.2 V
# Usage: tclsh study/supply_edge.tcl NETLIST SIZES FOLDER ?extracted?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] < 3 || [llength $argv] > 4 || ([llength $argv] == 4 && [lindex $argv 3] ne "extracted")} {
    puts stderr "usage: tclsh study/supply_edge.tcl NETLIST SIZES FOLDER ?extracted?"
    exit 2
}
lassign $argv netlist sizesFile folder mode

# Least VDS - VDSsat over DEVICES, as {device margin}
proc leastHeadroom {figures devices} {
    set least {}
    foreach device $devices {
        set name [string tolower $device]
        set margin [expr {abs([dict get $figures ${name}_vds]) - abs([dict get $figures ${name}_vdss])}]
        if {$least eq {} || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    return $least
}

# The schematic names its devices XM1 to XM8, and the extraction does not.
proc isSchematic {netlist} {
    set text [::diopter::datafile::text $netlist]
    foreach device [::diopter::tia::devices] {
        if {![regexp -nocase -line "^\\s*X$device\\s" $text]} {
            return 0
        }
    }
    return 1
}

# Whether the deck in FOLDER sets the supply source to VDD through {vdd}
proc suppliedAt {folder deck vdd} {
    set text [::diopter::datafile::text [file join $folder $deck]]
    return [expr {[regexp -line "^\\.param vdd=[string map {. \\.} $vdd]\$" $text]
        && [regexp -line {^vdd vdd 0 \{vdd\}$} $text]}]
}

set extracted [expr {$mode eq "extracted" || ![isSchematic $netlist]}]

# Corners
set limits [::diopter::corners::read [file join $root signoff tia.limits.toml]]
set corners {}
foreach base {ss_cold ff_hot} {
    foreach vdd {1.14 1.20 1.26} {
        lappend corners [dict replace [::diopter::corners::find $limits $base] \
            vdd $vdd name ${base}_[string map {. v} [format %.2f $vdd]]]
    }
}

# Runs
set table {}
set decks {}
if {$extracted} {
    # The devices have lost their names, so the signoff benches are run as they
    # stand, which probe nothing but nodes.
    set jobs {}
    foreach corner $corners {
        foreach bench {op ac} {
            set runFolder [file join $folder bench [dict get $corner name] $bench]
            set text "* TIA bench $bench at [dict get $corner name], extracted\n[::diopter::spice::header $corner]\n"
            append text ".include [file normalize $netlist]\n"
            append text [::diopter::crosscheck::benchBody [file join $root benches tia_$bench.sp]]
            ::diopter::spice::writeDeck $runFolder $bench.sp $text
            lappend jobs [list $runFolder $bench.sp]
            lappend decks [list $runFolder $bench.sp [dict get $corner vdd]]
        }
    }
    set results [::diopter::pool::run $jobs]
    foreach corner $corners {
        set figures {}
        foreach bench {op ac} names {{idd_ma v_in v_n2 v_n3 v_out} {zt_dbohm bw_ghz peaking_db zin_ohm}} {
            set runFolder [file join $folder bench [dict get $corner name] $bench]
            lassign [dict get $results $runFolder] status output
            if {$status} {
                puts stderr "study: bench $bench at [dict get $corner name] failed, see $runFolder"
                exit 1
            }
            set figures [dict merge $figures [::diopter::spice::figures $output $names $runFolder/$bench.sp]]
        }
        dict set table [dict get $corner name] $figures
    }
} else {
    set table [::diopter::prediction::simulate $corners $netlist $sizesFile [file join $folder prediction]]
    foreach row [::diopter::bias::run $corners $netlist $sizesFile [file join $folder bias]] {
        lassign $row name figures
        dict set table $name least [leastHeadroom $figures $::diopter::bias::saturated]
    }
    foreach corner $corners {
        set name [dict get $corner name]
        lappend decks [list [file join $folder prediction $name] reference.sp [dict get $corner vdd]] \
            [list [file join $folder prediction $name noise] noise.sp [dict get $corner vdd]] \
            [list [file join $folder bias $name] op.sp [dict get $corner vdd]]
    }
}

# Table
set heading [format "%-13s %5s %8s %6s %7s %7s %6s %6s %6s %6s %6s" \
    corner vdd zt_dbohm bw_ghz peak_db zin_ohm idd_ma v_in v_n2 v_n3 v_out]
if {!$extracted} {
    append heading [format " %7s %s" vds-vdss least]
}
puts "Supply edge of $netlist"
puts $heading
foreach corner $corners {
    set figures [dict get $table [dict get $corner name]]
    set line [format "%-13s %5.2f %8.2f %6.2f %7.2f %7.1f %6.3f %6.3f %6.3f %6.3f %6.3f" \
        [dict get $corner name] [dict get $corner vdd] \
        {*}[lmap key {zt_dbohm bw_ghz peaking_db zin_ohm idd_ma v_in v_n2 v_n3 v_out} {dict get $figures $key}]]
    if {!$extracted} {
        lassign [dict get $figures least] device margin
        append line [format " %4.0f mV %s" [expr {$margin * 1e3}] $device]
    }
    puts $line
}
if {$extracted} {
    puts "Taken as an extracted netlist, whose devices cannot be probed by name, so VDS - VDSsat is left out."
}

# A deck that ignores the corner's vdd would give the 1.2 V figures three times over.
foreach deck $decks {
    lassign $deck runFolder name vdd
    if {![suppliedAt $runFolder $name $vdd]} {
        puts stderr "study: [file join $runFolder $name] does not supply the TIA from vdd=$vdd, so its figures are void"
        exit 1
    }
}
