#!/usr/bin/env tclsh
# Eye post step: `tclsh benches/eye_post.tcl ?--inverted? ?--currents LIST? ?WAVEFORMS?`, by default $SIGNOFF_DIR/eye.txt

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

set currents {10 50 100 200}
set polarity plain
set period 100e-12
set step 1e-12
set settle 5e-9
set count 127
set leastBits 180

proc usage {} {
    puts stderr "usage: tclsh benches/eye_post.tcl ?--inverted? ?--currents \"10 50 100 200\"? ?WAVEFORMS?"
    exit 2
}

proc measureAll {file} {
    global currents polarity period step settle count leastBits
    set names [lmap current $currents {string cat out $current}]
    set waveforms [::diopter::eye::readWaveforms $file $names]

    # The pattern is regenerated to cover the waveform, which may run past the
    # bench's own 180 bits. Its first bits are the same at any length.
    set end [lindex [dict get $waveforms [lindex $names 0]] 0 end]
    set bits [::diopter::prbs::sequence [expr {max($leastBits, int(ceil($end / $period)) + 1)}]]

    set lines {}
    foreach current $currents name $names {
        lassign [dict get $waveforms $name] times values
        if {[catch {
            set eye [::diopter::eye::measure $times $values $bits $period $settle $count $step $polarity]
            ::diopter::eye::checkSense $eye
        } message]} {
            error "$name: $message" $::errorInfo $::errorCode
        }
        lappend lines [format "eye%s_mv = %.4f" $current [expr {[dict get $eye height] * 1e3}]]
        lappend lines [format "width%s_ps = %.1f" $current [expr {[dict get $eye width] * 1e12}]]
    }
    return $lines
}

# options
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        --inverted {
            set polarity inverted
        }
        --currents {
            incr index
            if {$index >= [llength $argv]} {
                usage
            }
            set currents [lindex $argv $index]
            if {[catch {llength $currents}] || [llength $currents] == 0
                    || [llength [lsort -unique $currents]] != [llength $currents]} {
                usage
            }
            foreach current $currents {
                if {![regexp {^[1-9][0-9]*$} $current]} {
                    usage
                }
            }
        }
        default {
            if {[string match -* $argument]} {
                usage
            }
            lappend files $argument
        }
    }
}
switch [llength $files] {
    0 {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            puts stderr "eye_post: SIGNOFF_DIR is not set and no waveform file is given"
            exit 1
        }
        set file [file join $env(SIGNOFF_DIR) eye.txt]
    }
    1 {
        set file [lindex $files 0]
    }
    default {
        usage
    }
}

# Every figure is measured before the first is printed.
if {[catch {measureAll $file} lines]} {
    puts stderr "eye_post: $lines"
    exit 1
}
puts [join $lines \n]
