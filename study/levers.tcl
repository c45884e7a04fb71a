#!/usr/bin/env tclsh
# The tool's figures of an optimum in both views, and how far each search variable moves them
# Usage: tclsh study/levers.tcl OPTIMUM WIRING TABLES ?STEP?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh study/levers.tcl OPTIMUM WIRING TABLES ?STEP?"
    exit 2
}
lassign $argv optimumFile wiringFile tables step
if {$step eq ""} {
    set step 0.1
}
if {![string is double -strict $step] || !($step > 0 && $step < 1)} {
    puts stderr "the step must lie between 0 and 1, not $step"
    exit 2
}

set values [dict get [::diopter::optimise::readValues $optimumFile] values]
set corners [::diopter::corners::read [file join $root signoff tia.limits.toml]]
set wiring [::diopter::wiring::load $wiringFile]

# Figures of VALUES at every corner in each view, as a dict of corner to view to figures
proc figures {values} {
    global corners tables wiring
    set sized [::diopter::optimise::design $values $corners $tables]
    set sizes [dict get $sized sizes]
    set start [lmap node [::diopter::tia::unknowns] {dict get $sized volts $node}]
    set pairs [::diopter::wiring::at $wiring $sizes]
    set result {}
    foreach corner $corners {
        set dc [::diopter::predict::solve $sizes $corner $tables $start]
        set small [::diopter::predict::smallSignal $sizes [dict get $dc volts] $corner $tables]
        set idd [::diopter::predict::supplyCurrent [dict get $dc currents]]
        foreach view {bare wells} {
            set devices [expr {$view eq "wells" ? $small : [::diopter::predict::withoutWells $small]}]
            set response [::diopter::predict::response $devices $pairs]
            dict set result [dict get $corner name] $view [dict create \
                zt_dbohm [expr {20 * log10(abs([dict get $response zt_ohm]))}] \
                bw_ghz [expr {[dict get $response bw_hz] * 1e-9}] \
                peaking_db [dict get $response peaking_db] \
                zin_ohm [dict get $response zin_ohm] idd_ma $idd]
        }
    }
    return $result
}

# Least or greatest FIGURE over every corner and both views, with where it falls
proc extreme {result figure pick} {
    set best {}
    dict for {corner views} $result {
        dict for {view entry} $views {
            set value [dict get $entry $figure]
            if {$best eq {} || ($pick eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
                set best [list $value $corner $view]
            }
        }
    }
    return $best
}

proc summary {result} {
    lassign [extreme $result zt_dbohm least] zt ztCorner
    lassign [extreme $result bw_ghz least] bw bwCorner bwView
    lassign [extreme $result peaking_db greatest] peaking peakingCorner peakingView
    lassign [extreme $result idd_ma greatest] idd iddCorner
    return [format "%6.2f %-8s %5.2f %-8s %-5s %5.2f %-8s %-5s %6.3f %-8s" $zt $ztCorner $bw $bwCorner $bwView \
        $peaking $peakingCorner $peakingView $idd $iddCorner]
}

# Both views at every corner
set base [figures $values]
puts "[file tail $optimumFile] with [file tail $wiringFile], without / with the well junctions"
puts [format "%-8s %7s %13s %13s %7s %7s" corner zt_dBohm bw_GHz peak_dB zin_ohm idd_mA]
dict for {corner views} $base {
    set bare [dict get $views bare]
    set wells [dict get $views wells]
    puts [format "%-8s %7.2f %6.2f/%6.2f %6.2f/%6.2f %7.1f %7.3f" $corner [dict get $bare zt_dbohm] \
        [dict get $bare bw_ghz] [dict get $wells bw_ghz] [dict get $bare peaking_db] [dict get $wells peaking_db] \
        [dict get $bare zin_ohm] [dict get $bare idd_ma]]
}

# One variable at a time
puts ""
puts "Each variable moved by [format %g [expr {100 * $step}]] % on its own (clamped to the search's range)"
puts [format "%-14s %10s  %-15s %-20s %-20s %-15s" variable value "zt least" "bw least" "peaking worst" "idd greatest"]
puts [format "%-14s %10s  %s" point - [summary $base]]
foreach {name scale low high} [::diopter::optimise::space] {
    foreach sign {-1 1} {
        set value [expr {min($high, max($low, [dict get $values $name] * (1 + $sign * $step)))}]
        if {$value == [dict get $values $name]} {
            continue
        }
        set moved [dict replace $values $name $value]
        if {[catch {figures $moved} result]} {
            puts [format "%-14s %10.4g  no operating point: %s" $name $value $result]
            continue
        }
        puts [format "%-14s %10.4g  %s" $name $value [summary $result]]
    }
}
