#!/usr/bin/env tclsh
# The extracted TIA at the crossed corners of CONFIG, through signoff's own benches
# Usage: tclsh study/crossing.tcl CONFIG LIMITS FOLDER CORES

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] != 4 || ![string is integer -strict [lindex $argv 3]]} {
    puts stderr "usage: tclsh study/crossing.tcl CONFIG LIMITS FOLDER CORES"
    exit 2
}
lassign $argv config limitsFile folder cores
set benches {op ac noise startup}

proc fail {message} {
    puts stderr "study: $message"
    exit 1
}

# Crossed cases
# Only the study's own [[corner]] tables are read, because the included
# specification's nine corners are not part of the cross.
if {[catch {::diopter::corners::tables [::diopter::datafile::text $config] $config corner} tables]} {
    fail $tables
}
set cases [lmap table $tables {dict get $table name}]
if {$cases eq {}} {
    fail "$config has no \[\[corner\]\] tables of its own"
}
if {[catch {::diopter::corners::binding $limitsFile} rows]} {
    fail $rows
}

# signoff run
file mkdir $folder
set runFolder [file join $folder run]
set command [list signoff sim $config {*}$benches --corner [join $cases ,] --samples 0 \
    --out $runFolder -j $cores]
set start [clock seconds]
set status [catch {exec {*}$command 2>@1} output options]
set seconds [expr {[clock seconds] - $start}]
::diopter::datafile::write [file join $folder signoff.txt] [list $output]

# A missed row is not an error of the run, so signoff's exit status is judged
# by its closing line.
if {$status && ![regexp -line {^Not a sign-off\.} $output]} {
    fail "signoff sim ended with [dict get $options -errorcode], see [file join $folder signoff.txt]"
}

# Table
if {[catch {
    set values [::diopter::crossing::values [file join $runFolder spec values.csv]]
    set results [::diopter::crossing::worst $rows $values $cases]
    ::diopter::crossing::agree $results [::diopter::crossing::verdicts $output [file join $folder signoff.txt]]
} message]} {
    fail $message
}
set commit [exec git -C $root rev-parse --short HEAD]
set lines [list \
    "Binding rows of $limitsFile over [llength $cases] crossed cases of $config, on the extracted netlist at commit $commit" \
    "Run: [join $command { }] (${seconds} s)" \
    ""]
lappend lines {*}[::diopter::crossing::table $results $cases]
::diopter::datafile::write [file join $folder table.txt] $lines
puts [join $lines \n]
