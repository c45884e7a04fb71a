# Cross-check of the bench figures at tt, 27 C, on the schematic

namespace eval ::diopter::crosscheck {
    variable probe {@n.xdut.x%s.n%s[%s]}

    # Each limit is abs + rel * |check|.
    variable tolerances {
        idd       {abs 0    rel 0.01}
        zin_hand  {abs 0    rel 0.30}
        zin_dc    {abs 0    rel 0.01}
        zt_dc     {abs 0.1  rel 0}
        bw        {abs 0.1  rel 0}
        peaking   {abs 0.1  rel 0}
        noise     {abs 0    rel 0.01}
        noise_total {abs 0  rel 0.02}
        startup   {abs 0.01 rel 0.01}
        rise      {abs 0    rel 0.25}
        overshoot {abs 0    rel 0.35}
        eye       {abs 0    rel 0.20}
        cin_hand  {abs 0    rel 0.25}
        boost_hand {abs 1.0 rel 0}
    }

    variable inputStep 2e-6
    variable sineAmplitude 2e-6
    variable sineSettle 20e-9
    variable lowFrequency 1e6
    variable bandLow 1e8
    variable bandHigh 5e9
    variable bitPeriod 100e-12
    variable bitEdge 20e-12
    variable eyeCurrent 200e-6
    variable stepStart 1e-9
    variable stepStop 5e-9

    variable results {}
}

proc ::diopter::crosscheck::fail {kind message} {
    error "crosscheck: $message" {} [list DIOPTER CROSSCHECK $kind]
}

# Output parsing

# Reads the columns that ngspice's wrdata writes, as a list of rows of doubles.
proc ::diopter::crosscheck::readColumns {file count} {
    if {![file readable $file]} {
        fail MISSING "ngspice wrote no $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != $count} {
            fail GARBLED "$file:$lineNumber: expected $count columns"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail GARBLED "$file:$lineNumber: not a number: $value"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        fail MISSING "$file holds fewer than two rows"
    }
    return $rows
}

# Numerics

proc ::diopter::crosscheck::trapezoid {xs ys} {
    set sum 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set width [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
        set sum [expr {$sum + $width * ([lindex $ys $i] + [lindex $ys $i-1]) / 2.0}]
    }
    return $sum
}

# Root mean square of a noise density (A/rtHz) over the band that the rows cover, in pA/rtHz
proc ::diopter::crosscheck::rmsDensity {rows} {
    set frequencies {}
    set squares {}
    foreach row $rows {
        lassign $row frequency density
        lappend frequencies $frequency
        lappend squares [expr {$density * $density}]
    }
    set band [expr {[lindex $frequencies end] - [lindex $frequencies 0]}]
    if {$band <= 0} {
        fail GARBLED "the noise density does not cover a rising band of frequencies"
    }
    return [expr {sqrt([trapezoid $frequencies $squares] / $band) * 1e12}]
}

# Amplitude of the sine of known FREQUENCY in the samples, from a least-squares fit
# of offset, cosine and sine. The fit needs no whole number of periods, so the
# operating point does not leak into the amplitude.
proc ::diopter::crosscheck::sineAmplitude {times values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} cc cs c1 ss s1 n yc ys y1
    foreach time $times value $values {
        set cosine [expr {cos($omega * $time)}]
        set sine [expr {sin($omega * $time)}]
        set cc [expr {$cc + $cosine * $cosine}]
        set cs [expr {$cs + $cosine * $sine}]
        set c1 [expr {$c1 + $cosine}]
        set ss [expr {$ss + $sine * $sine}]
        set s1 [expr {$s1 + $sine}]
        set n [expr {$n + 1.0}]
        set yc [expr {$yc + $value * $cosine}]
        set ys [expr {$ys + $value * $sine}]
        set y1 [expr {$y1 + $value}]
    }
    set denominator [determinant $cc $cs $c1 $cs $ss $s1 $c1 $s1 $n]
    if {abs($denominator) < 1e-12 * $n * $n * $n} {
        fail GARBLED "too few samples to fit a sine at $frequency Hz"
    }
    set a [expr {[determinant $yc $cs $c1 $ys $ss $s1 $y1 $s1 $n] / $denominator}]
    set b [expr {[determinant $cc $yc $c1 $cs $ys $s1 $c1 $y1 $n] / $denominator}]
    return [expr {hypot($a, $b)}]
}

proc ::diopter::crosscheck::determinant {a b c d e f g h i} {
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc ::diopter::crosscheck::slope {x1 y1 x2 y2} {
    if {$x2 == $x1} {
        fail GARBLED "a slope over a zero step"
    }
    return [expr {($y2 - $y1) / ($x2 - $x1)}]
}

# Overshoot in % of the second-order low pass whose peaking is PEAKINGDB:
# 1 / (2 zeta sqrt(1 - zeta^2)) is the peak, exp(-pi zeta / sqrt(1 - zeta^2)) the overshoot.
proc ::diopter::crosscheck::secondOrderOvershoot {peakingDb} {
    if {$peakingDb <= 0} {
        fail GARBLED "a response with no peaking has no second-order damping to compare"
    }
    set peak [expr {pow(10.0, $peakingDb / 20.0)}]
    set zetaSquared [expr {(1.0 - sqrt(1.0 - 1.0 / ($peak * $peak))) / 2.0}]
    set zeta [expr {sqrt($zetaSquared)}]
    return [expr {100.0 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zetaSquared))}]
}

# Linear interpolation of a sampled waveform; before the first sample it holds the first value.
proc ::diopter::crosscheck::valueAt {times values time} {
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time > [lindex $times end]} {
        fail GARBLED "the waveform ends at [lindex $times end] s, before $time s"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Inner eye height of a unipolar bit stream through a linear system, from its
# response to a step of the full current at START. One bit is the step less the
# same step a period later; the eye is its main cursor less the magnitudes of
# every other cursor, at the best of the sampling delays on a 1 ps grid over
# three periods. Returns the height and the settled swing of the step.
proc ::diopter::crosscheck::linearEye {times values start period} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail GARBLED "the step waveform has [llength $times] times and [llength $values] values"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times $i-1]} {
            fail GARBLED "the step waveform's times do not rise at sample $i"
        }
    }
    set end [lindex $times end]
    if {$end < $start + 10.0 * $period} {
        fail GARBLED "the step waveform ends [format %.3g [expr {$end - $start}]] s after the step, under ten bits"
    }
    set before [valueAt $times $values $start]
    set step [expr {[valueAt $times $values $end] - $before}]
    set grid 1e-12
    set best -Inf
    for {set delay 0.0} {$delay < 3.0 * $period} {set delay [expr {$delay + $grid}]} {
        set height 0.0
        for {set k [expr {-int($delay / $period)}]} {$start + $delay + ($k + 1) * $period <= $end} {incr k} {
            set time [expr {$start + $delay + $k * $period}]
            set cursor [expr {[valueAt $times $values $time] - [valueAt $times $values [expr {$time - $period}]]}]
            if {$k == 0} {
                set height [expr {$height + $cursor}]
            } else {
                set height [expr {$height - abs($cursor)}]
            }
        }
        if {$height > $best} {
            set best $height
        }
    }
    return [list $best $step]
}

# Input resistance by hand: 1 / (gm2 (1 + A1) + gm1 A1 A2)
proc ::diopter::crosscheck::zinHand {op} {
    foreach name {gm1 gm2 gm5 gds5 gds6 gm7 gds7 gds8} {
        if {![dict exists $op $name]} {
            fail MISSING "the operating point lacks $name"
        }
        set $name [dict get $op $name]
    }
    set a1 [expr {$gm5 / ($gds5 + $gds6)}]
    set a2 [expr {$gm7 / ($gds7 + $gds8)}]
    return [expr {1.0 / ($gm2 * (1.0 + $a1) + $gm1 * $a1 * $a2)}]
}

# Comparisons

# Returns a dict of bench, check, tolerance, pass, off and limit for BENCH against
# CHECK under the tolerance NAME.
proc ::diopter::crosscheck::compare {name bench check} {
    variable tolerances
    if {![dict exists $tolerances $name]} {
        fail TOLERANCE "no tolerance named $name"
    }
    set tolerance [dict get $tolerances $name]
    set limit [expr {[dict get $tolerance abs] + [dict get $tolerance rel] * abs($check)}]
    set off [expr {abs($bench - $check)}]
    return [dict create bench $bench check $check tolerance $name \
        pass [expr {$off <= $limit}] off $off limit $limit note ""]
}

# The transimpedance must be positive (out rises with input current) before its dB are compared.
proc ::diopter::crosscheck::compareZt {ztDbohm slopeOhm} {
    if {$slopeOhm == 0} {
        fail GARBLED "dV(out)/dI is exactly 0"
    }
    set verdict [compare zt_dc $ztDbohm [expr {20.0 * log10(abs($slopeOhm))}]]
    if {$slopeOhm < 0} {
        dict set verdict pass 0
        dict set verdict note "dV(out)/dI is [format %.4g $slopeOhm] ohm, so out falls with input current"
    }
    return $verdict
}

# Decks and runs

# CELLS are names under cells/ or paths of netlists.
proc ::diopter::crosscheck::header {root title {cells tia}} {
    set lines [list \
        "* $title" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".temp 27" \
        ".param vdd=1.2"]
    foreach cell $cells {
        if {[file extension $cell] ne ".spice"} {
            set cell [file join $root cells $cell.spice]
        }
        lappend lines ".include $cell"
    }
    lappend lines ".control" "set num_threads=1" ".endc" ""
    return [join $lines \n]
}

# The bench deck without its title line
proc ::diopter::crosscheck::benchBody {file} {
    if {![file readable $file]} {
        fail MISSING "cannot read the bench deck $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file join [file dirname [file normalize $file]] $name]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Supply, photocurrent source, cell and loads as every bench has them
proc ::diopter::crosscheck::fixture {source} {
    return [join [list \
        "vdd vdd 0 {vdd}" \
        "iin 0 in $source" \
        "xdut in out vdd 0 tia" \
        "cpd in 0 200f" \
        "cload out 0 30f" \
        ""] \n]
}

proc ::diopter::crosscheck::requireTools {} {
    if {[catch {
        ::diopter::spice::ngspice
        ::diopter::spice::kitRoot
    } message]} {
        fail TOOL $message
    }
}

# Writes DECK into its own folder under DIR beside the kit's .spiceinit, runs ngspice
# on it and returns the log's text, which is also kept as NAME.log in that folder.
proc ::diopter::crosscheck::run {dir name deck} {
    requireTools
    set folder [file join $dir $name]
    file delete -force $folder
    ::diopter::spice::writeDeck $folder $name.sp $deck
    lassign [dict get [::diopter::pool::run [list [list $folder $name.sp]] 1] $folder] status text

    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $text
    close $channel
    if {$status != 0} {
        set last [lindex [split [string trim $text] \n] end]
        fail NGSPICE "ngspice failed on $folder/$name.sp: $last"
    }
    return $text
}

proc ::diopter::crosscheck::runBench {root dir bench required {circuit tia} {cells tia} {name ""}} {
    set file [file join $root benches ${circuit}_$bench.sp]
    set deck "[header $root "bench $bench at tt, 27 C" $cells][benchBody $file]"
    if {$name eq ""} {
        set name bench_$bench
    }
    set text [run $dir $name $deck]
    return [::diopter::spice::figures $text $required [file join $dir $name $name.log]]
}

# The eye bench, then its post script on the waveforms that it wrote
proc ::diopter::crosscheck::runEye {root dir} {
    runBench $root $dir eye {}
    set waveforms [file join $dir bench_eye eye.txt]
    set script [file join $root benches eye_post.tcl]
    if {[catch {exec [info nameofexecutable] $script $waveforms 2>@1} text]} {
        fail POST "the eye post script failed: [lindex [split [string trim $text] \n] end]"
    }
    set required {}
    foreach amplitude {10 50 100 200} {
        lappend required eye${amplitude}_mv width${amplitude}_ps
    }
    return [::diopter::spice::figures $text $required $script]
}

proc ::diopter::crosscheck::runOwn {dir name deck required} {
    set text [run $dir $name $deck]
    return [::diopter::spice::figures $text $required [file join $dir $name $name.log]]
}

# Operating point with device probes: supply-side currents, gm and gds, the output
proc ::diopter::crosscheck::opDeck {root} {
    variable probe
    set lines [list "set numdgt=12" "op"]
    set names {}
    dict for {device nodes} [::diopter::tia::connections] {
        set model [::diopter::sizes::model [dict get $::diopter::tia::types $device]]
        set index [string range $device 1 end]
        foreach quantity {ids gm gds} {
            set name $quantity$index
            lappend lines "let $name = [format $probe [string tolower $device] $model $quantity]"
            lappend names $name
        }
    }
    lappend lines "let out_v = v(out)"
    lappend names out_v
    lappend lines "print [join $names]"
    return "[header $root "operating point with device probes"][fixture {dc 0}]
.control
[join $lines \n]
.endc
.end
"
}

proc ::diopter::crosscheck::dcDeck {root} {
    variable inputStep
    return "[header $root "input current sweep"][fixture {dc 0}]
.options reltol=1e-6
.control
set numdgt=12
dc iin -$inputStep $inputStep $inputStep
let vin_low = v(in)\[0\]
let vin_high = v(in)\[2\]
let vout_low = v(out)\[0\]
let vout_high = v(out)\[2\]
print vin_low vin_high vout_low vout_high
.endc
.end
"
}

proc ::diopter::crosscheck::noiseDeck {root} {
    variable bandLow
    variable bandHigh
    return "[header $root "input-referred noise density"][fixture {dc 0 ac 1}]
.control
noise v(out) iin lin 981 $bandLow $bandHigh
setplot noise1
wrdata density.txt inoise_spectrum
let points = length(frequency)
print points
setplot noise2
let total_pa = inoise_total / sqrt($bandHigh - $bandLow) * 1e12
print total_pa
.endc
.end
"
}

proc ::diopter::crosscheck::rampDeck {root} {
    return "[header $root "supply ramp from zero"]vramp vdd 0 pwl(0 0 10n {vdd})
iin 0 in dc 0
xdut in out vdd 0 tia
cpd in 0 200f
cload out 0 30f
.control
set numdgt=12
tran 10p 200n 0 100p
let last = length(time) - 1
let out_end = v(out)\[last\]
print out_end
.endc
.end
"
}

# The step has the eye's full current and its bit edge, so that a bit is
# this response less itself one period later.
proc ::diopter::crosscheck::stepDeck {root} {
    variable eyeCurrent
    variable bitEdge
    variable stepStart
    variable stepStop
    set top [expr {$stepStart + $bitEdge}]
    return "[header $root "step of the eye's peak-to-peak current"][fixture "pwl(0 0 $stepStart 0 $top $eyeCurrent)"]
.control
tran 1p $stepStop 0 1p
wrdata step.txt v(out)
let points = length(time)
print points
.endc
.end
"
}

# Samples are kept from the end of the settling time, for ten periods.
proc ::diopter::crosscheck::sineDeck {root frequency} {
    variable sineAmplitude
    variable sineSettle
    set period [expr {1.0 / $frequency}]
    set start [expr {max($sineSettle, 2.0 * $period)}]
    set stop [expr {$start + 10.0 * $period}]
    set step [expr {$period / 200.0}]
    return "[header $root "sine input at [format %.6g $frequency] Hz"][fixture "dc 0 sin(0 $sineAmplitude $frequency)"]
.control
tran $step $stop $start $step
wrdata sine.txt v(out)
let points = length(time)
print points
.endc
.end
"
}

# Gain of the sine run NAME at FREQUENCY, in ohm
proc ::diopter::crosscheck::sineGain {dir runs name frequency} {
    variable sineAmplitude
    figures $runs $name
    set times {}
    set values {}
    foreach row [readColumns [file join $dir $name sine.txt] 2] {
        lassign $row time value
        lappend times $time
        lappend values $value
    }
    return [expr {[sineAmplitude $times $values $frequency] / $sineAmplitude}]
}

# The cross-check

# SCRIPT returns a verdict from compare. An error in it, such as a run that failed or
# a missing figure, fails the comparison with its message.
proc ::diopter::crosscheck::record {figure unit against script} {
    variable results
    if {[catch {uplevel 1 $script} verdict]} {
        lappend results [dict create figure $figure pass 0 error $verdict]
        return
    }
    lappend results [dict merge [dict create against $against] $verdict [dict create figure $figure unit $unit]]
}

proc ::diopter::crosscheck::formatResult {result} {
    variable tolerances
    set word [expr {[dict get $result pass] ? "pass" : "FAIL"}]
    if {[dict exists $result error]} {
        return [format "%-4s  %-17s cannot run: %s" $word [dict get $result figure] [dict get $result error]]
    }
    set tolerance [dict get $tolerances [dict get $result tolerance]]
    set unit [dict get $result unit]
    set absolute [dict get $tolerance abs]
    set relative [expr {100.0 * [dict get $tolerance rel]}]
    set check [dict get $result check]
    if {$absolute == 0 && $check != 0} {
        set off "[format %.3f [expr {100.0 * [dict get $result off] / abs($check)}]]% of [format %g $relative]%"
    } else {
        set off "[format %.3g [dict get $result off]] of [format %g $absolute] $unit"
        if {$relative > 0} {
            append off " + [format %g $relative]%"
        }
    }
    set line [format "%-4s  %-17s %-8s bench %-12s check %-12s off %-24s %s" $word \
        [dict get $result figure] $unit [format %.6g [dict get $result bench]] [format %.6g $check] \
        $off [dict get $result against]]
    if {[dict get $result note] ne ""} {
        append line " ([dict get $result note])"
    }
    return $line
}

# Devices whose source is vdd, or a node that a resistor feeds from vdd
proc ::diopter::crosscheck::supplyDevices {} {
    set sources vdd
    dict for {resistor terminals} [::diopter::tia::resistors] {
        if {[lindex $terminals 0] eq "vdd"} {
            lappend sources [lindex $terminals 1]
        }
    }
    set devices {}
    dict for {device nodes} [::diopter::tia::connections] {
        if {[lindex $nodes 2] in $sources} {
            lappend devices $device
        }
    }
    return $devices
}

# Runs NAME on DECK and keeps its figures in RUNS, or the error that stopped it
proc ::diopter::crosscheck::keep {runsVariable name script} {
    upvar 1 $runsVariable runs
    if {[catch {uplevel 1 $script} figures]} {
        dict set runs $name [dict create error $figures]
    } else {
        dict set runs $name $figures
    }
}

proc ::diopter::crosscheck::figures {runs name} {
    if {![dict exists $runs $name]} {
        fail MISSING "no $name run"
    }
    set figures [dict get $runs $name]
    if {[dict exists $figures error]} {
        error [dict get $figures error] {} {DIOPTER CROSSCHECK RUN}
    }
    return $figures
}

proc ::diopter::crosscheck::figure {runs name key} {
    set figures [figures $runs $name]
    if {![dict exists $figures $key]} {
        fail MISSING "figure $key is missing from the $name run"
    }
    return [dict get $figures $key]
}

proc ::diopter::crosscheck::checkBand {rows} {
    variable bandLow
    variable bandHigh
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first - $bandLow) > 1e-6 * $bandLow || abs($last - $bandHigh) > 1e-6 * $bandHigh} {
        fail GARBLED "the noise density runs from $first to $last Hz, not from $bandLow to $bandHigh Hz"
    }
}

# Runs every comparison for the project at ROOT, prints a line for each and returns
# the number that failed.
proc ::diopter::crosscheck::main {root} {
    variable results
    variable inputStep
    variable lowFrequency
    variable eyeCurrent
    variable stepStart
    variable bitPeriod
    set results {}
    set started [clock milliseconds]
    requireTools

    set dir [file join $root build crosscheck tt]
    file delete -force $dir
    file mkdir $dir

    # bench decks behind our own header
    set benches {}
    foreach {bench required} {
        op      {idd_ma}
        ac      {zt_dbohm bw_ghz peaking_db peak_ghz zin_ohm}
        noise   {irn_avg_pa}
        startup {err_mv}
        step    {rise_ps overshoot_pct}
    } {
        keep benches $bench {runBench $root $dir $bench $required}
    }
    keep benches eye {runEye $root $dir}

    # own decks
    set own {}
    keep own op {runOwn $dir op [opDeck $root] {ids3 ids6 ids8 gm1 gm2 gm5 gds5 gds6 gm7 gds7 gds8 out_v}}
    keep own dc {runOwn $dir dc [dcDeck $root] {vin_low vin_high vout_low vout_high}}
    keep own noise {runOwn $dir noise [noiseDeck $root] {points total_pa}}
    keep own ramp {runOwn $dir ramp [rampDeck $root] {out_end}}
    keep own step {runOwn $dir step [stepDeck $root] {points}}
    keep own sine_low {runOwn $dir sine_low [sineDeck $root $lowFrequency] {points}}
    foreach {name key} {sine_bw bw_ghz sine_peak peak_ghz} {
        keep own $name {
            set frequency [expr {[figure $benches ac $key] * 1e9}]
            dict merge [runOwn $dir $name [sineDeck $root $frequency] {points}] [dict create frequency $frequency]
        }
    }

    # comparisons
    record op.idd_ma mA "sum of ids of [join [supplyDevices] {, }]" {
        set sum 0.0
        foreach device [supplyDevices] {
            set sum [expr {$sum + [figure $own op ids[string range $device 1 end]]}]
        }
        compare idd [figure $benches op idd_ma] [expr {$sum * 1e3}]
    }
    record ac.zin_ohm ohm "1/(gm2(1+A1) + gm1 A1 A2) from the operating point" {
        compare zin_hand [figure $benches ac zin_ohm] [zinHand [figures $own op]]
    }
    record ac.zin_ohm ohm "dV(in)/dI of a DC sweep" {
        set low [figure $own dc vin_low]
        set high [figure $own dc vin_high]
        compare zin_dc [figure $benches ac zin_ohm] [slope -$inputStep $low $inputStep $high]
    }
    record ac.zt_dbohm dBohm "dV(out)/dI of a DC sweep" {
        set low [figure $own dc vout_low]
        set high [figure $own dc vout_high]
        compareZt [figure $benches ac zt_dbohm] [slope -$inputStep $low $inputStep $high]
    }
    record ac.bw_ghz dB "gain of a sine at bw_ghz over 1 MHz must be -3 dB" {
        set frequency [figure $own sine_bw frequency]
        set gain [sineGain $dir $own sine_bw $frequency]
        set reference [sineGain $dir $own sine_low $lowFrequency]
        set verdict [compare bw -3.0 [expr {20.0 * log10($gain / $reference)}]]
        dict set verdict against "gain of a sine at [format %.6g [expr {$frequency / 1e9}]] GHz over 1 MHz must be -3 dB"
        set verdict
    }
    record ac.peaking_db dB "gain of a sine at peak_ghz over 1 MHz" {
        set frequency [figure $own sine_peak frequency]
        set gain [sineGain $dir $own sine_peak $frequency]
        set reference [sineGain $dir $own sine_low $lowFrequency]
        set verdict [compare peaking [figure $benches ac peaking_db] [expr {20.0 * log10($gain / $reference)}]]
        dict set verdict against "gain of a sine at [format %.6g [expr {$frequency / 1e9}]] GHz over 1 MHz"
        set verdict
    }
    record noise.irn_avg_pa pA/rtHz "trapezoid of the written density over 0.1 to 5 GHz" {
        figures $own noise
        set rows [readColumns [file join $dir noise density.txt] 2]
        checkBand $rows
        compare noise [figure $benches noise irn_avg_pa] [rmsDensity $rows]
    }
    record noise.irn_avg_pa pA/rtHz "ngspice's integrated inoise_total over the band, on the schematic" {
        compare noise_total [figure $benches noise irn_avg_pa] [figure $own noise total_pa]
    }
    record startup.err_mv mV "|v(out) after a ramp - v(out) at the operating point|" {
        set difference [expr {abs([figure $own ramp out_end] - [figure $own op out_v]) * 1e3}]
        compare startup [figure $benches startup err_mv] $difference
    }

    record step.rise_ps ps "0.35 / bw_ghz of the ac bench" {
        compare rise [figure $benches step rise_ps] [expr {350.0 / [figure $benches ac bw_ghz]}]
    }
    record step.overshoot_pct % "second-order overshoot for the ac bench's peaking_db" {
        compare overshoot [figure $benches step overshoot_pct] [secondOrderOvershoot [figure $benches ac peaking_db]]
    }
    record eye.eye200_mv mV "Z_T x 200 uA less the intersymbol loss of a 200 uA step" {
        figures $own step
        set times {}
        set values {}
        foreach row [readColumns [file join $dir step step.txt] 2] {
            lassign $row time value
            lappend times $time
            lappend values $value
        }
        lassign [linearEye $times $values $stepStart $bitPeriod] height swing
        set zt [expr {pow(10.0, [figure $benches ac zt_dbohm] / 20.0)}]
        set check [expr {($zt * $eyeCurrent - ($swing - $height)) * 1e3}]
        compare eye [figure $benches eye eye200_mv] $check
    }

    set failures 0
    foreach result $results {
        puts [formatResult $result]
        if {![dict get $result pass]} {
            incr failures
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "crosscheck: %d comparisons, %d failed, %.0f s, runs in %s" \
        [llength $results] $failures $seconds $dir]
    return $failures
}
