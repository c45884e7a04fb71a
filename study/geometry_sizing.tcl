#!/usr/bin/env tclsh
# How far the geometry corrections would move the committed widths, and what
# the optimiser gives up by holding them from a search's start
# Usage: tclsh study/geometry_sizing.tcl TABLES FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/geometry_sizing.tcl TABLES FOLDER"
    exit 2
}
lassign $argv tables folder
set limitsFile [file join $root signoff tia.limits.toml]
set wiringFile [file join $root design tia wiring_fit.txt]
set corners [::diopter::corners::read $limitsFile]
set home [::diopter::corners::find $corners tt]

# Corrected sizing of the point at tt on the tables' full grid, each pass
# sized with the corrections of the last one's widths, until no width moves by
# 0.1 %. The committed widths come from the grid that the point names.
set point [::diopter::predict::readPoint [file join $root design tia point.txt]]
set devices [dict get $point devices]
set committed [::diopter::predict::widths $devices $home $tables {} [dict get $point grid]]
set plain [::diopter::predict::widths $devices $home $tables]
set sized $plain
set geometry {}
for {set pass 1} {$pass <= 6} {incr pass} {
    set sizes [::diopter::predict::sizesOf $devices $sized]
    set dc [::diopter::predict::settle $sizes $home $tables \
        [lmap node [::diopter::tia::unknowns] {dict get $sized volts $node}] [file join $folder sizing pass$pass]]
    set geometry [dict get $dc geometry]
    set next [::diopter::predict::widths $devices $home $tables $geometry]
    set moved [tcl::mathfunc::max {*}[lmap device [::diopter::tia::devices] {
        expr {abs([dict get $next widths $device] / [dict get $sized widths $device] - 1)}
    }]]
    set sized $next
    if {$moved < 1e-3} {
        break
    }
}
puts "Sizing at tt: committed on grid [dict get $point grid], then on the full grid without and with the corrections ($pass passes, last move [format %.3f [expr {$moved * 100}]] %)"
puts [format "%-6s %4s %10s %10s %8s %10s %8s %8s %8s" device nf committed full change corrected change id_ratio gm_ratio]
foreach device [::diopter::tia::devices] {
    set before [dict get $committed widths $device]
    set middle [dict get $plain widths $device]
    set after [dict get $sized widths $device]
    puts [format "%-6s %4d %10.3f %10.3f %7.2f%% %10.3f %7.2f%% %8.4f %8.4f" $device [dict get $devices $device nf] $before \
        $middle [expr {($middle / $before - 1) * 100}] $after [expr {($after / $before - 1) * 100}] \
        [dict get $geometry $device id] [dict get $geometry $device gm]]
}

# The committed optimum at every corner with the corrections taken at the
# optimum itself, held from the first start of the search, and left out
set optimumFile [file join $root design tia optimum.txt]
set optimum [::diopter::optimise::readValues $optimumFile]
set values [dict get $optimum values]
set first [lindex [::diopter::optimise::readStarts [file join $root design tia starts.txt]] 1]
set design [::diopter::optimise::design $values $corners $tables \
    [::diopter::optimise::gridOf [dict get $optimum header] $optimumFile]]
set start [lmap node [::diopter::tia::unknowns] {dict get $design volts $node}]
set own [::diopter::optimise::context $limitsFile $tables $wiringFile $values [file join $folder own]]
set held [::diopter::optimise::context $limitsFile $tables $wiringFile $first [file join $folder held]]
set none [dict replace $own geometry [dict map {name value} [dict get $own geometry] {list}]]
foreach view {own held none} {
    set figures($view) [::diopter::optimise::figuresAt [set $view] $values [dict get $design sizes] $start]
}
puts "\nThe committed optimum with its corrections taken at itself (own), held from the first start (held) and left out (none)"
puts [format "%-8s %21s %21s %21s" corner "bw GHz own/held/none" "peaking dB" "zt dBohm"]
foreach corner $corners {
    set name [dict get $corner name]
    set cells {}
    foreach figure {bw_ghz peaking_db zt_dbohm} {
        lappend cells [join [lmap view {own held none} {format %.3f [dict get $figures($view) $name $figure]}] /]
    }
    puts [format "%-8s %21s %21s %21s" $name {*}$cells]
}

# A finger step under held corrections: M2 just under and just over the width
# where the optimiser's finger rule steps it from four fingers to five, with
# the corrections held from the committed optimum whatever the finger count
# (held), as the search takes them, again for a new finger count (search),
# and taken at the sizes themselves (own)
puts "\nM2 across its finger step, with the corrections held, as the search takes them, and at the sizes themselves"
puts [format "%-12s %-8s %24s %24s" M2 corner "headroom_m2 mV h/s/o" "i_branch uA h/s/o"]
foreach {width fingers} {22.40 4 22.60 5} {
    set stepped [dict get $design sizes]
    dict set stepped M2 w $width
    dict set stepped M2 nf $fingers
    set pairs [::diopter::wiring::at [dict get $own wiring] $stepped]
    foreach name {ss_cold ff_hot} {
        set corner [::diopter::corners::find $corners $name]
        set noise [list ::diopter::optimise::noiseAt $own $name]
        set settled [::diopter::predict::settle $stepped $corner $tables $start [file join $folder step $width $name]]
        set rooms {}
        set currents {}
        foreach geometry [list [dict get $own geometry $name] [::diopter::optimise::geometryAt $own $name $stepped] \
                [dict get $settled geometry]] {
            set result [::diopter::optimise::atCorner $stepped $corner $tables $start $pairs $noise $geometry]
            lappend rooms [format %.1f [expr {[dict get $result headroom_m2] * 1e3}]]
            lappend currents [format %.1f [dict get $result i_branch_ua]]
        }
        puts [format "%-12s %-8s %24s %24s" "$width/$fingers" $name [join $rooms " / "] [join $currents " / "]]
    }
}

# Cost of one evaluation with the corrections held, and of one device run
set began [clock milliseconds]
for {set index 0} {$index < 5} {incr index} {
    ::diopter::optimise::evaluate $own $values
}
set evaluation [expr {([clock milliseconds] - $began) / 5000.0}]
set began [clock milliseconds]
for {set index 0} {$index < 5} {incr index} {
    ::diopter::predict::deviceRun [dict get $design sizes] [dict get $design volts] $home [file join $folder timing]
}
set run [expr {([clock milliseconds] - $began) / 5000.0}]
puts [format "\nOne evaluation at nine corners with the corrections held: %.2f s; one device run: %.2f s, so two at each corner: %.1f s" \
    $evaluation $run [expr {18 * $run}]]
