source [file join [file dirname [file normalize [info script]]] common.tcl]

set bits [::diopter::prbs::sequence 180]

# Waveform builders

# A 0/1 stream between LOW and HIGH with linear edges from each bit boundary,
# RISE long to a one and FALL long to a zero
proc edgeWave {bits period rise fall {low 0.0} {high 1.0}} {
    set level [expr {[lindex $bits 0] ? $high : $low}]
    set times [list 0]
    set values [list $level]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        if {[lindex $bits $k] == [lindex $bits $k-1]} {
            continue
        }
        set next [expr {[lindex $bits $k] ? $high : $low}]
        set edge [expr {[lindex $bits $k] ? $rise : $fall}]
        lappend times [expr {$k * $period}] [expr {$k * $period + $edge}]
        lappend values $level $next
        set level $next
    }
    lappend times [expr {[llength $bits] * $period}]
    lappend values $level
    return [list $times $values]
}

# The pwl source's points as {times values}
proc pwlWave {bits period edge} {
    set times {}
    set values {}
    foreach {time value} [::diopter::prbs::pwl $bits $period $edge] {
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Reaches the level of bit j - 1 exactly at j * PERIOD + DELAY and is linear in
# between, so each bit is clean at one phase only
proc triangleWave {levels period delay} {
    set times {}
    set values {}
    for {set j 1} {$j <= [llength $levels]} {incr j} {
        lappend times [expr {$j * $period + $delay}]
        lappend values [lindex $levels $j-1]
    }
    return [list $times $values]
}

# Levels of BITS as 0 and 1, with bit INDEX set to LEVEL
proc levelsWith {bits index level} {
    return [lreplace $bits $index $index $level]
}

# The waveform resampled at 0, UNIT, 2 UNIT ... up to COUNT UNIT
proc sampled {waveform unit count} {
    lassign $waveform times values
    set cursor 0
    set times2 {}
    set values2 {}
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $unit}]
        while {$cursor < [llength $times] - 2 && [lindex $times $cursor+1] <= $time} {
            incr cursor
        }
        set t0 [lindex $times $cursor]
        set t1 [lindex $times $cursor+1]
        set v0 [lindex $values $cursor]
        set v1 [lindex $values $cursor+1]
        lappend times2 $time
        lappend values2 [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
    }
    return [list $times2 $values2]
}

# Ideal steps of BITS through a first-order lag TAU, exact at every STEP
proc firstOrder {bits period tau step count} {
    set decay [expr {exp(-$step / $tau)}]
    set times {0.0}
    set values {0.0}
    set output 0.0
    for {set n 1} {$n <= $count} {incr n} {
        set bit [lindex $bits [expr {int((($n - 0.5) * $step) / $period)}]]
        set output [expr {$output * $decay + $bit * (1.0 - $decay)}]
        lappend times [expr {$n * $step}]
        lappend values $output
    }
    return [list $times $values]
}

proc levelAt {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

proc measureOf {waveform args} {
    lassign $waveform times values
    return [::diopter::eye::measure $times $values {*}$args]
}

# height, phase, width, level_one and level_zero to six decimals
proc summary {eye {scale 1.0}} {
    lmap name {height phase width level_one level_zero} {
        format %.6f [expr {[dict get $eye $name] * ($name in {phase width} ? $scale : 1.0)}]
    }
}

# Runs the post script with SIGNOFF_DIR at FOLDER and returns its exit code, stdout and stderr.
proc postRun {folder args} {
    global root
    set errors [makeFile {} post.stderr]
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : {}}]
    set ::env(SIGNOFF_DIR) $folder
    set code 0
    set failed [catch {exec [info nameofexecutable] [file join $root benches eye_post.tcl] {*}$args 2> $errors} output options]
    if {$saved eq {}} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set result [list $code $output [readText $errors]]
    removeFile post.stderr
    return $result
}

# Runs the post script with ARGS on a case file copied in as eye.txt. Returns
# the exit code, whether stdout holds any figure and whether stderr says anything.
proc postCase {name args} {
    set folder [file join [temporaryDirectory] post_$name]
    file delete -force $folder
    file mkdir $folder
    if {$name ne "missing"} {
        file copy [file join $::here cases eye_$name.txt] [file join $folder eye.txt]
    }
    lassign [postRun $folder {*}$args] code output errors
    file delete -force $folder
    list $code [regexp {eye|width} $output] [expr {[string trim $errors] ne ""}]
}

# Writes WAVEFORM as a wrdata file in FOLDER, one column pair for each scale
proc writeScaled {folder waveform scales} {
    file delete -force $folder
    file mkdir $folder
    lassign $waveform times values
    set channel [open [file join $folder eye.txt] w]
    foreach time $times value $values {
        set row {}
        foreach scale $scales {
            append row [format " %.8e  %.8e " $time [expr {$value * $scale}]]
        }
        puts $channel $row
    }
    close $channel
}

# PRBS7 sequence

test eye-prbs-1 {the pattern repeats every 127 bits over five periods, and at no shorter period} {
    set long [::diopter::prbs::sequence 635]
    set repeats [expr {[lrange $long 0 507] eq [lrange $long 127 634]}]
    set shorter {}
    for {set shift 1} {$shift < 127} {incr shift} {
        if {[lrange $long 0 507] eq [lrange $long $shift [expr {$shift + 507}]]} {
            lappend shorter $shift
        }
    }
    list $repeats $shorter
} {1 {}}

# The listing is OEIS A011686, the expansion of the reciprocal of x^7 + x^6 + 1
# (s(n + 7) = s(n) + s(n + 1) mod 2 from 0000001), read as its first 102 terms.
# The seven bits before 0000001 in that cycle are ones, so our pattern, which
# starts with the seed's seven ones, is the listing seven bits on.
test eye-prbs-2 {the first bits are the seed's ones and then the published PRBS7 listing} {
    set listing {
        0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0
        1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0
        0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1
    }
    set sequence [::diopter::prbs::sequence 109]
    list [lrange $sequence 0 6] [expr {[lrange $sequence 7 end] eq [string trim [regsub -all {\s+} $listing " "]]}] \
        [join [lrange $sequence 0 31] ""]
} {{1 1 1 1 1 1 1} 1 11111110000001000001100001010001}

test eye-prbs-3 {every nonzero 7-bit pattern appears once in a period, read cyclically} {
    set period [::diopter::prbs::sequence 127]
    set cyclic [concat $period [lrange $period 0 5]]
    set words {}
    for {set k 0} {$k < 127} {incr k} {
        lappend words [expr 0b[join [lrange $cyclic $k [expr {$k + 6}]] ""]]
    }
    set words [lsort -integer $words]
    list [llength [lsort -unique $words]] [lindex $words 0] [lindex $words end]
} {127 1 127}

test eye-prbs-4 {a period holds 64 ones and 63 zeros} {
    set ones [tcl::mathop::+ {*}[::diopter::prbs::sequence 127]]
    list $ones [expr {127 - $ones}]
} {64 63}

test eye-prbs-5 {one bit is given, and no bits or a count that is not whole fail} {
    list [::diopter::prbs::sequence 1] \
        [lmap count {0 -1 1.5 ten {}} {codeOf {::diopter::prbs::sequence $count}}]
} {1 {{DIOPTER PRBS COUNT} {DIOPTER PRBS COUNT} {DIOPTER PRBS COUNT} {DIOPTER PRBS COUNT} {DIOPTER PRBS COUNT}}}

# pwl

# Bits 1 1 0 1 0 0 at 100 with edges of 20: the level falls over 200 to 220,
# rises over 300 to 320, falls over 400 to 420 and holds to 600.
test eye-pwl-1 {a short pattern gives its hand points} {
    ::diopter::prbs::pwl {1 1 0 1 0 0} 100 20
} {0 1 200 1 220 0 300 0 320 1 400 1 420 0 600 0}

test eye-pwl-2 {a level that never changes gives its first and last point only} {
    list [::diopter::prbs::pwl {0 0 0} 100 20] [::diopter::prbs::pwl {1} 100e-12 20e-12]
} {{0 0 300 0} {0 1 1e-10 1}}

test eye-pwl-3 {an edge just inside each end passes, and one at or past either end fails} {
    list [llength [::diopter::prbs::pwl {0 1} 100 0.001]] [llength [::diopter::prbs::pwl {0 1} 100 99.999]] \
        [lmap edge {0 -1 100 100.001} {codeOf {::diopter::prbs::pwl {0 1} 100 $edge}}]
} {8 8 {{DIOPTER PRBS EDGE} {DIOPTER PRBS EDGE} {DIOPTER PRBS EDGE} {DIOPTER PRBS EDGE}}}

test eye-pwl-4 {a bit other than 0 or 1, no bits and a period or edge that is not a number fail} {
    list [codeOf {::diopter::prbs::pwl {0 1 2} 100 20}] [codeOf {::diopter::prbs::pwl {0 x} 100 20}] \
        [codeOf {::diopter::prbs::pwl {1 01} 100 20}] [codeOf {::diopter::prbs::pwl {} 100 20}] \
        [codeOf {::diopter::prbs::pwl {0 1} 100p 20}] [codeOf {::diopter::prbs::pwl {0 1} 100 nan}]
} {{DIOPTER PRBS BITS} {DIOPTER PRBS BITS} {DIOPTER PRBS BITS} {DIOPTER PRBS BITS} {DIOPTER PRBS NUMBER} {DIOPTER PRBS NUMBER}}

# include file

# The pairs of an include file, with ps read back as seconds
proc includePairs {file} {
    set text [readText $file]
    regexp {pwl\((.*)\)} [regsub -all {\n\+} $text " "] -> body
    set points {}
    foreach {time level} $body {
        if {![regexp {^([0-9.]+)p$} $time -> picoseconds]} {
            error "unreadable time $time"
        }
        lappend points [expr {$picoseconds * 1e-12}] $level
    }
    return $points
}

test eye-write-1 {the include names its generator, polynomial, rate, edge and count, and holds the pwl points} -body {
    set file [file join [temporaryDirectory] bits.inc]
    ::diopter::prbs::write $file 180 100e-12 20e-12
    set lines [split [readText $file] \n]
    set same 1
    foreach {time level} [includePairs $file] {expected wanted} [::diopter::prbs::pwl $bits 100e-12 20e-12] {
        if {abs($time - $expected) > 1e-18 || $level != $wanted} {
            set same 0
        }
    }
    list [lindex $lines 0] [lindex $lines 1] [string match "+ *" [lindex $lines 2]] $same
} -cleanup {
    file delete $file
} -result {{* Generated by `tclsh benches/tia_eye_bits.tcl`, do not edit: PRBS7 x^7 + x^6 + 1 at 10 Gb/s, 20 ps edges, 180 bits} {vbits bits 0 pwl(} 1 1}

test eye-write-2 {the committed include is what its generator writes} -body {
    set file [file join [temporaryDirectory] bits.inc]
    ::diopter::prbs::write $file 180 100e-12 20e-12
    expr {[readText $file] eq [readText [file join $root benches tia_eye_bits.inc]]}
} -cleanup {
    file delete $file
} -result 1

test eye-write-3 {the generator's long form writes any count to the file it is given, and a bad count fails} -body {
    set file [file join [temporaryDirectory] long bits.inc]
    set script [file join $root benches tia_eye_bits.tcl]
    exec [info nameofexecutable] $script $file 300
    set pairs [includePairs $file]
    list [regexp {, 300 bits$} [lindex [split [readText $file] \n] 0]] [format %.0f [expr {[lindex $pairs end-1] * 1e12}]] \
        [catch {exec [info nameofexecutable] $script $file 0}] [catch {exec [info nameofexecutable] $script $file}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] long]
} -result {1 30000 1 1}

# ngspice must read the include as one source whose level is each bit at mid-bit
# and halfway across each edge's middle.
test eye-write-4 {ngspice reads the committed include as the pattern} -body {
    set folder [file join [temporaryDirectory] eye_include]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* include check\n.include [file join $root benches tia_eye_bits.inc]\nrbits bits 0 1k\n.control\ntran 1p 18n\nwrdata bits.txt v(bits)\n.endc\n.end"
    close $channel
    lassign [dict get [::diopter::pool::run [list [list $folder run.sp]] 1] $folder] status output
    lassign [dict get [::diopter::eye::readWaveforms [file join $folder bits.txt] bits] bits] times values
    set wrong {}
    for {set k 0} {$k < 180} {incr k} {
        set middle [levelAt $times $values [expr {($k + 0.5) * 100e-12}]]
        if {abs($middle - [lindex $bits $k]) > 1e-6} {
            lappend wrong $k
        }
        if {$k > 0 && [lindex $bits $k] != [lindex $bits $k-1]} {
            set edge [levelAt $times $values [expr {$k * 100e-12 + 10e-12}]]
            if {abs($edge - 0.5) > 1e-6} {
                lappend wrong edge$k
            }
        }
    }
    list $status $wrong
} -cleanup {
    file delete -force $folder
} -result {0 {}}

# measure on stand-ins

# Ideal steps through a lag of 10 ps at 100 ps. Sampled at the end of a bit, the
# least one is an isolated one, 1 - exp(-10), and the greatest zero exp(-10), so
# the height is 1 - 2 exp(-10) = 0.999909 at phase 100 ps, within 2 exp(-20) for
# the history. A bit's sample crosses the middle tau ln 2 = 6.93 ps after the
# bit starts and again 6.93 ps after it ends, so the eye is open from 7 to 106 ps
# on the grid, 100 ps wide.
test eye-measure-1 {bits through a first-order lag give the hand height, phase and width} {
    set eye [measureOf [firstOrder $bits 100e-12 10e-12 1e-12 18000] $bits 100e-12 5e-9 127]
    list [expr {abs([dict get $eye height] - (1.0 - 2.0 * exp(-10.0))) < 1e-8}] \
        [format %.3f [expr {[dict get $eye phase] * 1e12}]] [format %.3f [expr {[dict get $eye width] * 1e12}]] \
        [dict get $eye ones] [dict get $eye zeros]
} {1 100.000 100.000 64 63}

# The bench's own source shape, with 25 ps edges. From 25 to 100 ps every bit is
# clean, so the height is 1 from the first of them. Before that a one after a zero
# is at phi / 25 and a zero after a one at 1 - phi / 25, which cross at 12.5 ps,
# and after 100 ps they cross again at 112.5, so the eye is open over 13 to 112.
test eye-measure-2 {the pwl source itself gives a height of 1 at the end of its edge, 100 wide} {
    summary [measureOf [pwlWave $bits 100 25] $bits 100 5000 127 1]
} {1.000000 25.000000 100.000000 1.000000 0.000000}

# Levels 0.1 and 0.9, rising edges of 40 and falling edges of 20, period 100.
# Before 20 a one after a zero is at 0.1 + 0.02 phi and a zero after a one at
# 0.9 - 0.04 phi, so the height is 0.06 phi - 0.8, open from 13.33. From 20 to
# 40 the zeros are down and the height is 0.02 phi, and from 40 to 100 it is 0.8.
# Past 100 the next bit's edges give 0.8 - 0.06 (phi - 100), shut at 113.33. The
# best is 0.8 from 40, and the eye is open over 14 to 113.
test eye-measure-3 {slow rises and fast falls give the best phase at the end of the rise and the hand width} {
    set eye [measureOf [edgeWave $bits 100 40 20 0.1 0.9] $bits 100 5000 127 1]
    list {*}[summary $eye] [dict get $eye ones] [dict get $eye zeros]
} {0.800000 40.000000 100.000000 0.900000 0.100000 64 63}

test eye-measure-4 {an inverted output is shut everywhere: height -1 at the first phase, no width} {
    lassign [pwlWave $bits 100 25] times values
    summary [::diopter::eye::measure $times [lmap value $values {expr {1 - $value}}] $bits 100 5000 127 1]
} {-1.000000 0.000000 0.000000 0.000000 1.000000}

test eye-measure-5 {the default step is 1 ps} {
    set eye [measureOf [pwlWave $bits 100e-12 25e-12] $bits 100e-12 5e-9 127]
    summary $eye 1e12
} {1.000000 25.000000 100.000000 1.000000 0.000000}

# polarity

set lag [firstOrder $bits 100e-12 10e-12 1e-12 18000]

# The lag stand-in negated, and mirrored about 0.68 V as a common-source stage's
# output would be, read as inverted
test eye-polarity-1 {an inverted copy read as inverted gives the plain one's height, phase and width} {
    lassign $lag times values
    set plain [::diopter::eye::measure $times $values $bits 100e-12 5e-9 127]
    set negated [::diopter::eye::measure $times [lmap value $values {expr {-$value}}] $bits 100e-12 5e-9 127 1e-12 inverted]
    set mirrored [::diopter::eye::measure $times [lmap value $values {expr {0.68 - $value}}] $bits 100e-12 5e-9 127 1e-12 inverted]
    set shape {height phase width}
    list [expr {[lmap name $shape {dict get $negated $name}] eq [lmap name $shape {dict get $plain $name}]}] \
        [expr {abs([dict get $mirrored height] - [dict get $plain height]) < 1e-12}] \
        [expr {[dict get $mirrored phase] == [dict get $plain phase]}] [expr {[dict get $mirrored width] == [dict get $plain width]}] \
        [expr {abs([dict get $plain height] - (1.0 - 2.0 * exp(-10.0))) < 1e-8}] \
        [format %.3f [expr {[dict get $plain phase] * 1e12}]] [format %.3f [expr {[dict get $plain width] * 1e12}]]
} {1 1 1 1 1 100.000 100.000}

# eye-measure-4's shut eye, read as inverted. The levels are those of the negative.
test eye-polarity-2 {the inverted pwl source read as inverted gives the plain source's eye} {
    lassign [pwlWave $bits 100 25] times values
    set eye [::diopter::eye::measure $times [lmap value $values {expr {1 - $value}}] $bits 100 5000 127 1 inverted]
    list {*}[summary $eye] [dict get $eye polarity]
} {1.000000 25.000000 100.000000 0.000000 -1.000000 inverted}

test eye-polarity-3 {plain is the default and gives the same eye as plain given} {
    lassign [pwlWave $bits 100 25] times values
    set default [::diopter::eye::measure $times $values $bits 100 5000 127 1]
    set given [::diopter::eye::measure $times $values $bits 100 5000 127 1 plain]
    list [expr {$default eq $given}] [dict get $default polarity] [format %.6f [dict get $default mean_one]] \
        [format %.6f [dict get $default mean_zero]]
} {1 plain 1.000000 0.000000}

test eye-polarity-4 {a polarity other than plain or inverted fails} {
    lmap polarity {Inverted invert negative {} {plain inverted}} {
        codeOf {measureOf [pwlWave $bits 100 25] $bits 100 5000 127 1 $polarity}
    }
} {{DIOPTER EYE POLARITY} {DIOPTER EYE POLARITY} {DIOPTER EYE POLARITY} {DIOPTER EYE POLARITY} {DIOPTER EYE POLARITY}}

# sense

proc senseOf {meanOne meanZero polarity} {
    codeOf {::diopter::eye::checkSense [dict create mean_one $meanOne mean_zero $meanZero polarity $polarity]}
}

test eye-sense-1 {ones a hair above the zeros pass and a hair below fail, read either way} {
    set zero 1.2e-3
    set hair 1e-15
    lmap polarity {plain inverted} {
        list [senseOf [expr {$zero + $hair}] $zero $polarity] [senseOf $zero $zero $polarity] \
            [senseOf [expr {$zero - $hair}] $zero $polarity] [senseOf [expr {-$zero - $hair}] [expr {-$zero}] $polarity]
    }
} {{ok ok {DIOPTER EYE SENSE} {DIOPTER EYE SENSE}} {ok ok {DIOPTER EYE SENSE} {DIOPTER EYE SENSE}}}

test eye-sense-2 {the message names the polarity read and the one the waveform looks to have} {
    lmap polarity {plain inverted} {
        catch {::diopter::eye::checkSense [dict create mean_one 0 mean_zero 1 polarity $polarity]} message
        set message
    }
} {{eye: read plain, the ones sit below the zeros on average, so the waveform looks inverted} {eye: read inverted, the ones sit below the zeros on average, so the waveform looks plain}}

# Ones at 0.5 + DELTA and zeros at 0.5, clean at phase 60
test eye-sense-3 {a waveform whose ones sit a hair above or below its zeros passes or fails} {
    lmap delta {1e-9 -1e-9} {
        set levels [lmap bit $bits {expr {$bit ? 0.5 + $delta : 0.5}}]
        codeOf {::diopter::eye::checkSense [measureOf [triangleWave $levels 100 -40] $bits 100 5000 127 1]}
    }
} {ok {DIOPTER EYE SENSE}}

test eye-sense-4 {a plain waveform read as inverted and an inverted one read plain fail, and each read right passes} {
    lassign $lag times values
    set inverted [lmap value $values {expr {0.68 - $value}}]
    lmap {wave polarity} [list $values plain $values inverted $inverted plain $inverted inverted] {
        codeOf {::diopter::eye::checkSense [::diopter::eye::measure $times $wave $bits 100e-12 5e-9 127 1e-12 $polarity]}
    }
} {ok {DIOPTER EYE SENSE} {DIOPTER EYE SENSE} ok}

# The inverted lag read plain is least shut at phase 0, where each sample is the
# bit before, and its ones and zeros differ most at 100 ps, the plain eye's best.
test eye-sense-5 {a waveform read the wrong way is judged where its means differ most, not at its best phase} {
    lassign $lag times values
    set eye [::diopter::eye::measure $times [lmap value $values {expr {0.68 - $value}}] $bits 100e-12 5e-9 127]
    list [format %.3f [expr {[dict get $eye phase] * 1e12}]] [format %.3f [expr {[dict get $eye mean_phase] * 1e12}]] \
        [expr {[dict get $eye mean_one] < [dict get $eye mean_zero] - 0.99}]
} {0.000 100.000 1}

# limits

test eye-limit-1 {100 bits after settling pass and 99 fail} {
    set waveform [pwlWave $bits 100 25]
    list [format %.6f [dict get [measureOf $waveform $bits 100 5000 100 1] height]] [codeOf {measureOf $waveform $bits 100 5000 99 1}]
} {1.000000 {DIOPTER EYE COUNT}}

# 100 bits from bit 50 at 100 need samples up to 149 * 100 + 200 = 15100.
test eye-limit-2 {a waveform that ends at the window's end passes and one a step earlier fails} {
    lassign [pwlWave [lrange $bits 0 150] 100 25] times values
    set early [lreplace $times end end 15099]
    list [lindex $times end] [format %.6f [dict get [::diopter::eye::measure $times $values $bits 100 5000 100 1] height]] \
        [codeOf {::diopter::eye::measure $early $values $bits 100 5000 100 1}]
} {15100 1.000000 {DIOPTER EYE WINDOW}}

# From bit 0, 100 bits need (99 + 2) * 100e-12, which rounds to
# 1.0100000000000001e-8, just past the 1.01000000e-08 that wrdata prints.
test eye-limit-3 {in seconds, an end printed at the window's end reaches it and one a step earlier does not} {
    lassign [pwlWave [lrange $bits 0 150] 100e-12 25e-12] times values
    set exact [lreplace $times end end 1.51000000e-08]
    set early [lreplace $times end end 1.50990000e-08]
    lassign [pwlWave [lrange $bits 0 100] 100e-12 25e-12] shortTimes shortValues
    set rounded [lreplace $shortTimes end end 1.01000000e-08]
    list [format %.6f [dict get [::diopter::eye::measure $exact $values $bits 100e-12 5e-9 100] height]] \
        [codeOf {::diopter::eye::measure $early $values $bits 100e-12 5e-9 100}] \
        [expr {(99 + 2) * 100e-12 > 1.01000000e-08}] \
        [format %.6f [dict get [::diopter::eye::measure $rounded $shortValues $bits 100e-12 0 100] height]] \
        [codeOf {::diopter::eye::measure [lreplace $rounded end end 1.00990000e-08] $shortValues $bits 100e-12 0 100}]
} {1.000000 {DIOPTER EYE WINDOW} 1 1.000000 {DIOPTER EYE WINDOW}}

test eye-limit-4 {a waveform that starts at the first bit sampled passes and one a step later fails} {
    lassign [sampled [pwlWave $bits 100 25] 1 18000] times values
    list [format %.6f [dict get [::diopter::eye::measure [lrange $times 5000 end] [lrange $values 5000 end] $bits 100 5000 127 1] height]] \
        [codeOf {::diopter::eye::measure [lrange $times 5001 end] [lrange $values 5001 end] $bits 100 5000 127 1}]
} {1.000000 {DIOPTER EYE WINDOW}}

# Settling at 5 ns samples bits from 50 on. The glitch holds the output at half
# its swing over 199 ps, ending 1 ps before 5 ns or starting 1 ps after it. After
# it, bit 50 reads 0.5 at every phase from 2 to 198 ps, which limits the height
# to 0.5.
test eye-limit-5 {a glitch just before the settling time leaves the eye alone and the same glitch just after it does not} {
    set clean [sampled [pwlWave $bits 100e-12 25e-12] 1e-12 18000]
    lassign $clean times values
    set before [lreplace $values 4801 4999 {*}[lrepeat 199 0.5]]
    set after [lreplace $values 5001 5199 {*}[lrepeat 199 0.5]]
    set reference [::diopter::eye::measure $times $values $bits 100e-12 5e-9 127]
    set early [::diopter::eye::measure $times $before $bits 100e-12 5e-9 127]
    set late [::diopter::eye::measure $times $after $bits 100e-12 5e-9 127]
    list [summary $reference 1e12] [expr {[summary $early 1e12] eq [summary $reference 1e12]}] \
        [format %.6f [dict get $late height]]
} {{1.000000 25.000000 100.000000 1.000000 0.000000} 1 0.500000}

# Bit 50, a zero, is raised to 0.2 on a stand-in that is clean at phase 60 only,
# so the height is 0.8 while bit 50 is in the window and 1 once it is not.
test eye-limit-6 {a settling time just past a bit boundary starts a bit later, in any unit} {
    set levels [levelsWith $bits 50 0.2]
    set heights [lmap settle {4900.001 5000 5000.001} {
        format %.6f [dict get [measureOf [triangleWave $levels 100 -40] $bits 100 $settle 100 1] height]
    }]
    lappend heights {*}[lmap settle {5e-9 5.00001e-9} {
        format %.6f [dict get [measureOf [triangleWave $levels 100e-12 -40e-12] $bits 100e-12 $settle 100] height]
    }]
} {0.800000 0.800000 1.000000 0.800000 1.000000}

# 57 * 100e-12 rounds to 5.7000000000000006e-9, whose ratio to the period is just
# over 57. Bit 57, a one, is lowered to 0.7 to show where the window starts.
test eye-limit-7 {a settling time of a whole number of periods that rounds up still starts at that bit} {
    set waveform [triangleWave [levelsWith $bits 57 0.7] 100e-12 -40e-12]
    set settle [expr {57 * 100e-12}]
    list [expr {$settle / 100e-12 > 57}] \
        [format %.6f [dict get [measureOf $waveform $bits 100e-12 $settle 100] height]] \
        [format %.6f [dict get [measureOf $waveform $bits 100e-12 [expr {$settle + 1e-15}] 100] height]]
} {1 0.700000 1.000000}

# worst and best in either order

set firstOne [lsearch -start 50 $bits 1]
set firstZero [lsearch -start 50 $bits 0]
set lastOne [lindex [lsearch -all [lrange $bits 0 176] 1] end]
set lastZero [lindex [lsearch -all [lrange $bits 0 176] 0] end]

# Each bit is clean at phase 60 only (delay -40), so a one set to 0.7 is the
# least one and a zero set to 0.2 the greatest zero, wherever it lies. At a
# fraction a of a period from 60, a one reads (1 - a) of its level plus a of its
# neighbour's, and the greatest zero is a. The first one (bit 51) has zeros on
# both sides, reads 0.7 (1 - a) and is open while a < 0.7 / 1.7, 41 steps either
# side: 83 wide. The last one (bit 176) follows a one, so on that side it reads
# 0.7 + 0.3 a, the other ones' 1 - a bind and it is open for 49 steps: 91 wide.
test eye-order-1 {a low one first or last in the window sets the height} {
    lmap index [list $firstOne $lastOne] {
        summary [measureOf [triangleWave [levelsWith $bits $index 0.7] 100 -40] $bits 100 5000 127 1]
    }
} {{0.700000 60.000000 83.000000 0.700000 0.000000} {0.700000 60.000000 91.000000 0.700000 0.000000}}

test eye-order-2 {a high zero first or last in the window sets the height} {
    lmap index [list $firstZero $lastZero] {
        lrange [summary [measureOf [triangleWave [levelsWith $bits $index 0.2] 100 -40] $bits 100 5000 127 1]] 0 1
    }
} {{0.800000 60.000000} {0.800000 60.000000}}

test eye-order-3 {a low one or high zero just outside the window changes nothing} {
    set outside {}
    foreach index {49 177} {
        set level [expr {[lindex $bits $index] ? 0.7 : 0.2}]
        lappend outside [summary [measureOf [triangleWave [levelsWith $bits $index $level] 100 -40] $bits 100 5000 127 1]]
    }
    set outside
} {{1.000000 60.000000 99.000000 1.000000 0.000000} {1.000000 60.000000 99.000000 1.000000 0.000000}}

# With delay D each bit is clean at phase 100 + D, and a bit's sample moves to
# its neighbour's level over one period either side, so the height is
# 1 - 2 |phi - 100 - D| / 100, open for 49 grid steps either side: 99 wide.
test eye-order-4 {the best phase is found early in the grid and late in it} {
    lmap delay {-50 50} {
        summary [measureOf [triangleWave $bits 100 $delay] $bits 100 5000 127 1]
    }
} {{1.000000 50.000000 99.000000 1.000000 0.000000} {1.000000 150.000000 99.000000 1.000000 0.000000}}

test eye-order-5 {an eye open at the grid's end is cut there} {
    summary [measureOf [triangleWave $bits 100 90] $bits 100 5000 127 1]
} {1.000000 190.000000 59.000000 1.000000 0.000000}

# The pwl source's flat top runs from 25 to 100. Every one is lifted by DELTA at
# phase 60 only, so 60 is the best once DELTA is past the tie of a billionth of
# the span, and 25 stays the best under it.
test eye-order-6 {a later phase higher by more than the tie wins, and one higher by less does not} {
    lassign [sampled [pwlWave $bits 100 25] 1 18000] times values
    lmap delta {1e-6 1e-12} {
        set lifted $values
        for {set k 0} {$k < 180} {incr k} {
            if {[lindex $bits $k]} {
                set index [expr {$k * 100 + 60}]
                lset lifted $index [expr {[lindex $lifted $index] + $delta}]
            }
        }
        set eye [::diopter::eye::measure $times $lifted $bits 100 5000 127 1]
        list [dict get $eye phase] [format %.3g [expr {[dict get $eye height] - 1.0}]]
    }
} {{60 1e-06} {25 0}}

# refusals

set good [pwlWave $bits 100 25]
lassign $good goodTimes goodValues

test eye-refuse-1 {a count that is not whole, a negative settling time and a period or step of 0 or below fail} {
    list [codeOf {measureOf $good $bits 100 5000 127.5 1}] [codeOf {measureOf $good $bits 100 5000 many 1}] \
        [codeOf {measureOf $good $bits 100 -0.001 127 1}] [codeOf {measureOf $good $bits 0 5000 127 1}] \
        [codeOf {measureOf $good $bits -100 5000 127 1}] [codeOf {measureOf $good $bits 100 5000 127 0}] \
        [codeOf {measureOf $good $bits 100 5000 127 -1}]
} {{DIOPTER EYE COUNT} {DIOPTER EYE COUNT} {DIOPTER EYE SETTLE} {DIOPTER EYE PERIOD} {DIOPTER EYE PERIOD} {DIOPTER EYE STEP} {DIOPTER EYE STEP}}

test eye-refuse-2 {lists of unequal length in both orders and a single point fail} {
    list [codeOf {::diopter::eye::measure [lrange $goodTimes 0 end-1] $goodValues $bits 100 5000 127 1}] \
        [codeOf {::diopter::eye::measure $goodTimes [lrange $goodValues 0 end-1] $bits 100 5000 127 1}] \
        [codeOf {::diopter::eye::measure {0} {1} $bits 100 5000 127 1}] \
        [codeOf {::diopter::eye::measure {} {} $bits 100 5000 127 1}]
} {{DIOPTER EYE LENGTH} {DIOPTER EYE LENGTH} {DIOPTER EYE SHORT} {DIOPTER EYE SHORT}}

test eye-refuse-3 {a value or time that is NaN, infinite, past a double's range, hex or text fails} {
    lmap {where text} {values nan values inf values -Inf values 1e400 values 0x1 values high times nan times 1e400x} {
        set times $goodTimes
        set values $goodValues
        lset $where 3 $text
        codeOf {::diopter::eye::measure $times $values $bits 100 5000 127 1}
    }
} {{DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER} {DIOPTER EYE NUMBER}}

test eye-refuse-4 {a time equal to the one before or under it fails} {
    list [codeOf {::diopter::eye::measure [lreplace $goodTimes 3 3 [lindex $goodTimes 2]] $goodValues $bits 100 5000 127 1}] \
        [codeOf {::diopter::eye::measure [lreplace $goodTimes 3 3 [expr {[lindex $goodTimes 2] - 1}]] $goodValues $bits 100 5000 127 1}]
} {{DIOPTER EYE ORDER} {DIOPTER EYE ORDER}}

# Bits 50 to 176 need 177 bits.
test eye-refuse-5 {177 bits pass for bits 50 to 176, 176 fail, and so does a bit that is not 0 or 1} {
    list [format %.6f [dict get [measureOf $good [lrange $bits 0 176] 100 5000 127 1] height]] \
        [codeOf {measureOf $good [lrange $bits 0 175] 100 5000 127 1}] \
        [codeOf {measureOf $good [lreplace $bits 3 3 2] 100 5000 127 1}]
} {1.000000 {DIOPTER EYE BITS} {DIOPTER EYE BITS}}

test eye-refuse-6 {a window of ones only or zeros only fails, and one zero among ones passes} {
    set ones [lrepeat 180 1]
    set oneZero [lreplace $ones 176 176 0]
    list [codeOf {::diopter::eye::measure {0 20000} {1 1} $ones 100 5000 127 1}] \
        [codeOf {::diopter::eye::measure {0 20000} {0 0} [lrepeat 180 0] 100 5000 127 1}] \
        [dict get [measureOf [pwlWave $oneZero 100 25] $oneZero 100 5000 127 1] zeros]
} {{DIOPTER EYE LEVELS} {DIOPTER EYE LEVELS} 1}

# waveform files

test eye-read-1 {a wrdata file reads into each name's times and values} -body {
    set file [makeFile " 0.0e+00  1.0e-03  0.0e+00  2.0e-03 \n 1.0e-12  1.5e-03  1.0e-12  2.5e-03 \n" eye_good.txt]
    ::diopter::eye::readWaveforms $file {out10 out50}
} -cleanup {
    removeFile eye_good.txt
} -result {out10 {{0.0e+00 1.0e-12} {1.0e-03 1.5e-03}} out50 {{0.0e+00 1.0e-12} {2.0e-03 2.5e-03}}}

test eye-read-2 {garbled, short, missing columns, disagreeing times, NaN and a missing file fail} {
    set names {out10 out50 out100 out200}
    list {*}[lmap name {garbled short columns times nan} {
        codeOf {::diopter::eye::readWaveforms [file join $here cases eye_$name.txt] $names}
    }] [codeOf {::diopter::eye::readWaveforms [file join $here cases eye_no_such_file.txt] $names}]
} {{DIOPTER EYE GARBLED} {DIOPTER EYE SHORT} {DIOPTER EYE GARBLED} {DIOPTER EYE GARBLED} {DIOPTER EYE GARBLED} {DIOPTER EYE MISSING}}

test eye-read-3 {a file with fewer waveforms than names fails} {
    codeOf {::diopter::eye::readWaveforms [file join $here cases eye_garbled.txt] {out10 out50 out100 out200 out400}}
} {DIOPTER EYE GARBLED}

# post script

# The lag stand-in scaled to 1, 5, 10 and 20 mV: 1 - 2 exp(-10) of each, 100 ps wide
test eye-post-1 {the post script prints each height in mV and width in ps} -body {
    set folder [file join [temporaryDirectory] post_good]
    file delete -force $folder
    file mkdir $folder
    lassign [firstOrder $bits 100e-12 10e-12 1e-12 18000] times values
    set channel [open [file join $folder eye.txt] w]
    foreach time $times value $values {
        set row {}
        foreach scale {1e-3 5e-3 10e-3 20e-3} {
            append row [format " %.8e  %.8e " $time [expr {$value * $scale}]]
        }
        puts $channel $row
    }
    close $channel
    postRun $folder
} -cleanup {
    file delete -force $folder
} -result {0 {eye10_mv = 0.9999
width10_ps = 100.0
eye50_mv = 4.9995
width50_ps = 100.0
eye100_mv = 9.9991
width100_ps = 100.0
eye200_mv = 19.9982
width200_ps = 100.0} {}}

test eye-post-2 {the post script fails with a message and no figure on every bad file and a missing one} {
    lmap name {garbled short columns times nan missing} {
        postCase $name
    }
} {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test eye-post-3 {the post script fails without SIGNOFF_DIR or a file, and on a file named that is missing} -body {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : {}}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set script [file join $root benches eye_post.tcl]
    set unset [catch {exec [info nameofexecutable] $script 2>@1} message]
    set missing [lindex [postRun [temporaryDirectory] [file join $here cases eye_no_such_file.txt]] 0]
    list $unset [string match "*SIGNOFF_DIR*" $message] $missing
} -cleanup {
    if {$saved ne {}} {
        set ::env(SIGNOFF_DIR) $saved
    }
} -result {1 1 1}

test eye-post-4 {a file named on the command line takes the place of SIGNOFF_DIR's} -body {
    set folder [file join [temporaryDirectory] post_named]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $here cases eye_garbled.txt] [file join $folder eye.txt]
    lassign [postRun $folder [file join $here cases eye_short.txt]] code output errors
    list $code [string match "*eye_short.txt*" $errors]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test eye-post-5 {the post script reads an inverted copy with --inverted as the plain one without it} -body {
    set folder [file join [temporaryDirectory] post_inverted]
    writeScaled $folder $lag {1e-3 5e-3 10e-3 20e-3}
    set plain [postRun $folder]
    writeScaled $folder $lag {-1e-3 -5e-3 -10e-3 -20e-3}
    set inverted [postRun $folder --inverted]
    list [expr {$inverted eq $plain}] [lindex $inverted 0] [llength [split [lindex $inverted 1] \n]]
} -cleanup {
    file delete -force $folder
} -result {1 0 8}

test eye-post-6 {a plain file read --inverted and an inverted one read plain fail with the polarity named and no figure} -body {
    set folder [file join [temporaryDirectory] post_sense]
    set results {}
    foreach {scales options} {{1e-3 5e-3 10e-3 20e-3} --inverted {-1e-3 -5e-3 -10e-3 -20e-3} {}} {
        writeScaled $folder $lag $scales
        lassign [postRun $folder {*}$options] code output errors
        lappend results [list $code [regexp {eye|width} $output] [regexp {out10: eye: read (plain|inverted),} $errors -> polarity] $polarity]
    }
    set results
} -cleanup {
    file delete -force $folder
} -result {{1 0 1 inverted} {1 0 1 plain}}

test eye-post-7 {one waveform of the wrong sense among four fails the whole file} -body {
    set folder [file join [temporaryDirectory] post_one_wrong]
    writeScaled $folder $lag {1e-3 5e-3 10e-3 -20e-3}
    lassign [postRun $folder] code output errors
    list $code [regexp {eye|width} $output] [string match "eye_post: out200: *read plain*" [string trim $errors]]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test eye-post-8 {with --inverted every bad file and a missing one still fail with a message and no figure} {
    lmap name {garbled short columns times nan missing} {
        postCase $name --inverted
    }
} {{1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1} {1 0 1}}

test eye-post-9 {--currents 10 reads one waveform and prints its height and width only, either polarity} -body {
    set folder [file join [temporaryDirectory] post_one]
    writeScaled $folder $lag 2.5e-3
    set plain [postRun $folder --currents 10]
    writeScaled $folder $lag -2.5e-3
    list $plain [postRun $folder --inverted --currents 10] [postRun $folder --currents 10 --inverted [file join $folder eye.txt]]
} -cleanup {
    file delete -force $folder
} -result {{0 {eye10_mv = 2.4998
width10_ps = 100.0} {}} {0 {eye10_mv = 2.4998
width10_ps = 100.0} {}} {0 {eye10_mv = 2.4998
width10_ps = 100.0} {}}}

test eye-post-10 {a --currents list whose count differs from the file's waveforms fails} -body {
    set folder [file join [temporaryDirectory] post_count]
    set results {}
    writeScaled $folder $lag 1e-3
    foreach options {{} {--currents {10 50}}} {
        lassign [postRun $folder {*}$options] code output errors
        lappend results [list $code [regexp {eye|width} $output] [string match "*GARBLED*" $errors] [string match "*expected * columns*" $errors]]
    }
    writeScaled $folder $lag {1e-3 5e-3 10e-3 20e-3}
    foreach options {{--currents 10} {--currents {10 50 100}} {--currents {10 50 100 200 400}}} {
        lassign [postRun $folder {*}$options] code output errors
        lappend results [list $code [regexp {eye|width} $output] [string match "*GARBLED*" $errors] [string match "*expected * columns*" $errors]]
    }
    set results
} -cleanup {
    file delete -force $folder
} -result {{1 0 0 1} {1 0 0 1} {1 0 0 1} {1 0 0 1} {1 0 0 1}}

test eye-post-11 {an unknown option, a missing, empty, repeated or unwhole --currents and two files fail with the usage} -body {
    set folder [file join [temporaryDirectory] post_usage]
    writeScaled $folder $lag 1e-3
    set file [file join $folder eye.txt]
    lmap options [list --invert --plain --currents {--currents {}} {--currents {10 10}} {--currents 1.5} \
            {--currents 010} {--currents ten} [list $file $file]] {
        lassign [postRun $folder {*}$options] code output errors
        list $code [regexp {eye|width} $output] [string match "usage: *" $errors]
    }
} -cleanup {
    file delete -force $folder
} -result {{2 0 1} {2 0 1} {2 0 1} {2 0 1} {2 0 1} {2 0 1} {2 0 1} {2 0 1} {2 0 1}}

cleanupTests
