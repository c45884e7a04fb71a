# Load time, memory and lookup time of one device table, from its text or its cache
# Usage: tclsh study/table_loading.tcl TABLES nmos|pmos CORNER text|cache

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] != 4 || [lindex $argv 1] ni {nmos pmos} || [lindex $argv 3] ni {text cache}} {
    puts stderr "usage: tclsh study/table_loading.tcl TABLES nmos|pmos CORNER text|cache"
    exit 2
}
lassign $argv tables type corner from

# VmRSS is the memory held now and VmHWM the most held so far
proc megabytes {name} {
    set channel [open /proc/self/status r]
    set status [read $channel]
    close $channel
    if {![regexp -line "^$name:\\s+(\\d+) kB" $status -> kilobytes]} {
        error "no $name in /proc/self/status"
    }
    return [expr {$kilobytes / 1024.0}]
}

# The text is read through the parser alone, so that a cache beside it is left out.
set before [megabytes VmRSS]
set start [clock microseconds]
if {$from eq "text"} {
    set table [::diopter::tables::read [::diopter::tables::path $tables $type $corner] $type $corner]
} else {
    if {[info commands ::diopter::tables::readCache] eq ""} {
        puts stderr "this tree has no table cache"
        exit 1
    }
    set table [::diopter::tables::readCache [::diopter::tables::path $tables $type $corner] $type $corner]
}
set seconds [expr {([clock microseconds] - $start) * 1e-6}]
set held [expr {[megabytes VmRSS] - $before}]
set peak [expr {[megabytes VmHWM] - $before}]

# Points between grid values on every axis, so that each lookup weighs 16 rows
# for nmos and 8 for pmos
set points {
    {l_um 0.14 vgs 0.61 vds 0.63 vbs -0.15}
    {l_um 0.45 vgs 0.4125 vds 0.2 vbs -0.35}
    {l_um 1.2 vgs 0.99 vds 1.01 vbs -0.75}
    {l_um 0.25 vgs 0.7 vds 0.055 vbs -0.05}
}
if {$type eq "pmos"} {
    set points [lmap point $points {dict replace $point vbs 0}]
}

# Each figure is the least of five batches of 4,000 lookups, which keeps out
# what other work on the machine adds.
proc perLookup {points names} {
    set least Inf
    set index 0
    for {set batch 0} {$batch < 5} {incr batch} {
        set microseconds [lindex [time {
            ::diopter::tables::lookup $::table [lindex $points [expr {$index % [llength $points]}]] {*}$names
            incr index
        } 4000] 0]
        set least [expr {min($least, $microseconds)}]
    }
    return $least
}
set count 20000
set perLookup [perLookup $points {}]
set perCurrent [perLookup $points id_w]

# The same count of points spread over the grid with a fixed seed, so that
# few lookups share a row
expr {srand(1)}
set spread {}
for {set index 0} {$index < $count} {incr index} {
    lappend spread [dict create l_um [expr {0.13 * exp(rand() * log(2.0 / 0.13))}] vgs [expr {rand() * 1.2}] \
        vds [expr {rand() * 1.2}] vbs [expr {$type eq "pmos" ? 0.0 : -0.8 * rand()}]]
}
set perSpread [perLookup $spread {}]

puts [format "%s %s from %s: load %.2f s, %.0f MB held after the load and %.0f MB at most" \
    $type $corner $from $seconds $held $peak]
puts [format "lookup of every quantity %.1f us at 4 fixed points and %.1f us at %d spread points, of id_w alone %.1f us at the fixed points" \
    $perLookup $perSpread $count $perCurrent]
