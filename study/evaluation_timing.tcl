#!/usr/bin/env tclsh
# Time of the optimiser's context and of one evaluation of the committed optimum
# Usage: tclsh study/evaluation_timing.tcl TABLES FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/evaluation_timing.tcl TABLES FOLDER"
    exit 2
}
lassign $argv tables folder
set values [dict get [::diopter::optimise::readValues [file join $root design tia optimum.txt]] values]

set began [clock milliseconds]
set context [::diopter::optimise::context [file join $root signoff tia.limits.toml] $tables \
    [file join $root design tia wiring_fit.txt] $values $folder]
set built [expr {([clock milliseconds] - $began) / 1000.0}]

set began [clock milliseconds]
for {set index 0} {$index < 5} {incr index} {
    ::diopter::optimise::evaluate $context $values
}
set evaluation [expr {([clock milliseconds] - $began) / 5000.0}]
puts [format "context %.2f s, one evaluation at nine corners %.3f s (mean of 5)" $built $evaluation]
