# Inner eye of a bit stream's output waveform over a grid of sampling phases

namespace eval ::diopter::eye {
    variable leastCount 100
}

proc ::diopter::eye::fail {kind message} {
    error "eye: $message" {} [list DIOPTER EYE $kind]
}

# A decimal that also stays finite, because 1e400 passes the plain check and
# then reads as Inf.
proc ::diopter::eye::isNumber {value} {
    return [expr {[::diopter::datafile::isNumber $value] && abs($value) < Inf}]
}

proc ::diopter::eye::requireNumber {name value} {
    if {![isNumber $value]} {
        fail NUMBER "the $name is not a number: $value"
    }
}

# Each bit k from the first at or after SETTLE is sampled at k * PERIOD + phase,
# over phases 0, STEP, ... below two periods. An inverted POLARITY measures the
# waveform's negative, and the levels and means returned are then those of the
# negative. Returns a dict of height, phase, width, ones, zeros, level_one,
# level_zero, mean_phase, mean_one, mean_zero and polarity, where the means are
# taken at the phase at which they differ most.
proc ::diopter::eye::measure {times values bits period settle count {step 1e-12} {polarity plain}} {
    variable leastCount

    # arguments
    if {$polarity ni {plain inverted}} {
        fail POLARITY "the polarity must be plain or inverted, not $polarity"
    }
    foreach name {period settle step} {
        requireNumber $name [set $name]
    }
    if {$period <= 0} {
        fail PERIOD "the period must be above 0, not $period"
    }
    if {$step <= 0} {
        fail STEP "the phase step must be above 0, not $step"
    }
    if {$settle < 0} {
        fail SETTLE "the settling time must not be negative: $settle"
    }
    if {![string is integer -strict $count] || $count < $leastCount} {
        fail COUNT "at least $leastCount bits must be sampled after settling, not $count"
    }
    checkWaveform $times $values
    if {$polarity eq "inverted"} {
        set values [lmap value $values {expr {-$value}}]
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            fail BITS "a bit must be 0 or 1, not $bit"
        }
    }

    # A settling time of a whole number of periods must start at that bit, and a
    # waveform must reach the window's end as wrdata prints it, whatever the
    # rounding, so both are judged with a billionth of a period to spare.
    set first [expr {max(0, int(ceil($settle / $period - 1e-9)))}]
    if {$first + $count > [llength $bits]} {
        fail BITS "bits $first to [expr {$first + $count - 1}] are asked for, and only [llength $bits] are given"
    }
    set slack [expr {1e-9 * $period}]
    set start [expr {$first * $period}]
    set needed [expr {($first + $count - 1) * $period + 2.0 * $period}]
    if {$start < [lindex $times 0] - $slack} {
        fail WINDOW "the waveform starts at [lindex $times 0] s, after the first bit sampled at $start s"
    }
    if {$needed > [lindex $times end] + $slack} {
        fail WINDOW "the waveform ends at [lindex $times end] s, before the window's end at $needed s"
    }
    set window [lrange $bits $first [expr {$first + $count - 1}]]
    set ones 0
    foreach bit $window {
        incr ones $bit
    }
    set zeros [expr {$count - $ones}]
    if {$ones == 0 || $zeros == 0} {
        fail LEVELS "the window holds $ones ones and $zeros zeros"
    }

    # heights over the phase grid
    set phases [expr {int(ceil(2.0 * $period / $step * (1.0 - 1e-9)))}]
    set lows [lrepeat $phases Inf]
    set highs [lrepeat $phases -Inf]
    set sumOnes [lrepeat $phases 0.0]
    set sumZeros [lrepeat $phases 0.0]
    set cursor 0
    set last [expr {[llength $times] - 1}]
    for {set k $first} {$k < $first + $count} {incr k} {
        set bit [lindex $bits $k]
        set begin [expr {$k * $period}]
        for {set i 0} {$i < $phases} {incr i} {
            set time [expr {$begin + $i * $step}]
            while {$cursor > 0 && [lindex $times $cursor] > $time} {
                incr cursor -1
            }
            while {$cursor < $last - 1 && [lindex $times $cursor+1] <= $time} {
                incr cursor
            }
            set t0 [lindex $times $cursor]
            set v0 [lindex $values $cursor]
            set t1 [lindex $times $cursor+1]
            set v1 [lindex $values $cursor+1]
            set sample [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
            if {$bit} {
                lset sumOnes $i [expr {[lindex $sumOnes $i] + $sample}]
                if {$sample < [lindex $lows $i]} {
                    lset lows $i $sample
                }
            } else {
                lset sumZeros $i [expr {[lindex $sumZeros $i] + $sample}]
                if {$sample > [lindex $highs $i]} {
                    lset highs $i $sample
                }
            }
        }
    }

    # Heights within a billionth of the waveform's span of the greatest count as
    # ties, so that rounding in k * period + phase cannot move the best phase
    # along a flat top.
    set heights {}
    foreach low $lows high $highs {
        lappend heights [expr {$low - $high}]
    }
    set greatest [tcl::mathfunc::max {*}$heights]
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set best 0
    while {[lindex $heights $best] < $greatest - 1e-9 * $span} {
        incr best
    }
    set height [lindex $heights $best]
    set width 0.0
    if {$height > 0} {
        set left $best
        while {$left > 0 && [lindex $heights $left-1] > 0} {
            incr left -1
        }
        set right $best
        while {$right < $phases - 1 && [lindex $heights $right+1] > 0} {
            incr right
        }
        set width [expr {($right - $left + 1) * $step}]
    }

    # The sense is judged where ones and zeros differ most on average. At the
    # best phase of a waveform read with the wrong sense, the samples follow the
    # neighbouring bits and say little about the sense.
    set strongest 0
    set contrast -1.0
    for {set i 0} {$i < $phases} {incr i} {
        set difference [expr {abs([lindex $sumOnes $i] / $ones - [lindex $sumZeros $i] / $zeros)}]
        if {$difference > $contrast} {
            set strongest $i
            set contrast $difference
        }
    }

    return [dict create height $height phase [expr {$best * $step}] width $width \
        ones $ones zeros $zeros level_one [lindex $lows $best] level_zero [lindex $highs $best] \
        mean_phase [expr {$strongest * $step}] mean_one [expr {[lindex $sumOnes $strongest] / $ones}] \
        mean_zero [expr {[lindex $sumZeros $strongest] / $zeros}] polarity $polarity]
}

# An eye whose ones sit below its zeros on average was read with the wrong
# polarity. Its height would print as a shut eye, which is a different failure.
proc ::diopter::eye::checkSense {eye} {
    set polarity [dict get $eye polarity]
    if {[dict get $eye mean_one] < [dict get $eye mean_zero]} {
        set other [expr {$polarity eq "plain" ? "inverted" : "plain"}]
        fail SENSE "read $polarity, the ones sit below the zeros on average, so the waveform looks $other"
    }
}

proc ::diopter::eye::checkWaveform {times values} {
    if {[llength $times] != [llength $values]} {
        fail LENGTH "the waveform has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        fail SHORT "the waveform has [llength $times] points, under two"
    }
    set before {}
    set index 0
    foreach time $times value $values {
        requireNumber "time at point $index" $time
        requireNumber "value at point $index" $value
        if {$before ne {} && $time <= $before} {
            fail ORDER "the times do not rise at point $index ($before then $time)"
        }
        set before $time
        incr index
    }
}

# Reads the columns of an ngspice wrdata file, a time and a value for each of
# NAMES, and returns a dict from each name to its {times values}. Lines that start
# with # are passed over.
proc ::diopter::eye::readWaveforms {file names} {
    if {[llength $names] == 0 || [llength [lsort -unique $names]] != [llength $names]} {
        fail NAMES "the waveform names must be given once each: $names"
    }
    if {![file readable $file]} {
        fail MISSING "cannot read $file"
    }
    set text [::diopter::datafile::text $file]

    set columns [expr {2 * [llength $names]}]
    set times {}
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $trimmed} fields] || $fields != $columns} {
            fail GARBLED "$file:$lineNumber: expected $columns columns for [join $names {, }]"
        }
        foreach field $trimmed {
            if {![isNumber $field]} {
                fail GARBLED "$file:$lineNumber: not a number: $field"
            }
        }
        set time [lindex $trimmed 0]
        for {set index 0} {$index < [llength $names]} {incr index} {
            if {[lindex $trimmed [expr {2 * $index}]] != $time} {
                fail GARBLED "$file:$lineNumber: the time of [lindex $names $index] differs from the first"
            }
            lappend series($index) [lindex $trimmed [expr {2 * $index + 1}]]
        }
        lappend times $time
        incr rows
    }
    if {$rows < 2} {
        fail SHORT "$file holds $rows rows, under two"
    }

    set waveforms {}
    set index 0
    foreach name $names {
        dict set waveforms $name [list $times $series($index)]
        incr index
    }
    return $waveforms
}
