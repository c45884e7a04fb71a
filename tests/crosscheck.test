package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require diopter

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
set acFigures {zt_dbohm bw_ghz peaking_db peak_ghz zin_ohm}

proc errorOf {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return ok
}

proc textOf {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads a log through the shared parser that the crosscheck runs use
proc parseCase {name required} {
    set file [file join $::cases $name]
    return [::diopter::spice::figures [textOf $file] $required $name]
}

# Runs bin/diopter with ARGS and returns its exit code, stdout and stderr.
proc diopterRun {args} {
    set errors [makeFile {} diopter.stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin diopter] {*}$args 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set result [list $code $output [textOf $errors]]
    removeFile diopter.stderr
    return $result
}

# tolerances
set number 0
foreach row [dict get [::diopter::datafile::read [file join $cases crosscheck_margins.txt] \
        {comparison bench check expect} {bench check}] rows] {
    incr number
    dict with row {
        test crosscheck-margin-$number "$comparison: bench $bench against check $check must $expect" {
            expr {[dict get [::diopter::crosscheck::compare $comparison $bench $check] pass] ? "pass" : "fail"}
        } $expect
    }
}

test crosscheck-zt-1 {a rising output passes on its dB} {
    dict get [::diopter::crosscheck::compareZt 46.8248 219.4017] pass
} 1

test crosscheck-zt-2 {an output that falls with input current fails at the same magnitude} {
    dict get [::diopter::crosscheck::compareZt 46.8248 -219.4017] pass
} 0

test crosscheck-record-1 {a comparison that cannot run fails with its reason} -setup {
    set ::diopter::crosscheck::results {}
} -body {
    ::diopter::crosscheck::record ac.bw_ghz dB sine {
        ::diopter::crosscheck::fail MISSING "figure bw_ghz is missing from the ac run"
    }
    set result [lindex $::diopter::crosscheck::results 0]
    list [dict get $result pass] \
        [string match {FAIL  ac.bw_ghz *cannot run: *figure bw_ghz is missing*} [::diopter::crosscheck::formatResult $result]]
} -cleanup {
    set ::diopter::crosscheck::results {}
} -result {0 1}

# numerics
test crosscheck-trapezoid-1 {the band average of the density matches the trapezoid by hand} {
    set rows [::diopter::crosscheck::readColumns [file join $cases crosscheck_density.txt] 2]
    set hand [expr {sqrt((2.0e9 * (30.0**2 + 40.0**2) / 2 + 2.9e9 * (40.0**2 + 20.0**2) / 2) / 4.9e9)}]
    expr {abs([::diopter::crosscheck::rmsDensity $rows] - $hand) < 1e-9 * $hand}
} 1

test crosscheck-trapezoid-2 {a density that stops short of 5 GHz fails} {
    set rows [::diopter::crosscheck::readColumns [file join $cases crosscheck_density_short.txt] 2]
    lindex [errorOf {::diopter::crosscheck::checkBand $rows}] 0
} {DIOPTER CROSSCHECK GARBLED}

test crosscheck-trapezoid-3 {a garbled density fails} {
    lindex [errorOf {::diopter::crosscheck::readColumns [file join $cases crosscheck_density_garbled.txt] 2}] 0
} {DIOPTER CROSSCHECK GARBLED}

test crosscheck-sine-1 {the fit finds the amplitude over a part period on an offset} {
    set frequency 5e9
    set times {}
    set values {}
    for {set i 0} {$i < 1733} {incr i} {
        set time [expr {20e-9 + $i * 1.1e-12}]
        lappend times $time
        lappend values [expr {0.6 + 3e-4 * cos(2 * acos(-1) * $frequency * $time + 0.7)}]
    }
    format %.9f [expr {[::diopter::crosscheck::sineAmplitude $times $values $frequency] / 3e-4}]
} 1.000000000

# second-order overshoot and the linear eye

# Q = 1 is zeta = 0.5: the peak is 1/(2 x 0.5 x sqrt(0.75)) = 1.1547 (1.2494 dB)
# and the overshoot exp(-pi x 0.5 / sqrt(0.75)) = 16.303 %.
test crosscheck-overshoot-1 {the overshoot of a Q = 1 low pass from its peaking} {
    expr {abs([::diopter::crosscheck::secondOrderOvershoot 1.2494] - 16.303) < 0.01}
} 1

test crosscheck-overshoot-2 {more peaking gives more overshoot} {
    expr {[::diopter::crosscheck::secondOrderOvershoot 3.0] > [::diopter::crosscheck::secondOrderOvershoot 2.0]}
} 1

test crosscheck-overshoot-3 {a flat response has no damping to compare} -body {
    ::diopter::crosscheck::secondOrderOvershoot 0
} -returnCodes error -match glob -result {*no peaking*}

# A first-order step A (1 - exp(-t/tau)) with exp(-T/tau) = a = 1/4. The bit is
# best sampled at its end, where the main cursor is A (1 - a) and the cursors
# after it sum to A a, so the inner eye is A (1 - 2a) = A/2.
proc firstOrderStep {amplitude sense {bits 30}} {
    set period 100e-12
    set tau [expr {$period / log(4.0)}]
    set start 1e-9
    set times {}
    set values {}
    for {set i 0} {$i <= 10000 + int($bits * 1000)} {incr i} {
        set time [expr {$i * 1e-13}]
        lappend times $time
        if {$time < $start} {
            lappend values 0.6
        } else {
            lappend values [expr {0.6 + $sense * $amplitude * (1.0 - exp(-($time - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

test crosscheck-eye-1 {the linear eye of a first-order step is half its swing} {
    lassign [firstOrderStep 0.010 1] times values
    lassign [::diopter::crosscheck::linearEye $times $values 1e-9 100e-12] height swing
    list [expr {abs($height - 0.005) < 2e-6}] [expr {abs($swing - 0.010) < 1e-9}]
} {1 1}

test crosscheck-eye-2 {an output that falls with the input current has a shut eye} {
    lassign [firstOrderStep 0.010 -1] times values
    expr {[lindex [::diopter::crosscheck::linearEye $times $values 1e-9 100e-12] 0] < 0}
} 1

test crosscheck-eye-3 {a step that ends under ten bits after its start fails} -body {
    lassign [firstOrderStep 0.010 1 9.9] times values
    ::diopter::crosscheck::linearEye $times $values 1e-9 100e-12
} -returnCodes error -match glob -result {*under ten bits*}

test crosscheck-eye-4 {a step of exactly ten bits is measured} {
    lassign [firstOrderStep 0.010 1 10] times values
    expr {abs([lindex [::diopter::crosscheck::linearEye $times $values 1e-9 100e-12] 0] - 0.005) < 0.0005}
} 1

test crosscheck-eye-5 {times that do not rise fail} -body {
    ::diopter::crosscheck::linearEye {0 1e-9 1e-9 3e-9} {0 0 1 1} 0 100e-12
} -returnCodes error -match glob -result {*do not rise*}

test crosscheck-eye-6 {unequal lists fail} -body {
    ::diopter::crosscheck::linearEye {0 1e-9 2e-9} {0 0} 0 100e-12
} -returnCodes error -match glob -result {*3 times and 2 values*}

test crosscheck-slope-1 {the slope of a sweep} {
    format %.6f [::diopter::crosscheck::slope -2e-6 0.456 2e-6 0.45632]
} 80.000000

test crosscheck-zin-1 {the input resistance by hand} {
    set op {gm1 1e-3 gm2 2e-3 gm5 4e-3 gds5 1e-3 gds6 1e-3 gm7 1e-3 gds7 0.25e-3 gds8 0.25e-3}
    format %.6f [::diopter::crosscheck::zinHand $op]
} 100.000000

test crosscheck-supply-1 {the supply-side devices are those with their source at vdd} {
    ::diopter::crosscheck::supplyDevices
} {M3 M6 M8}

# decks
test crosscheck-deck-1 {the header names the corner, temperature, supply and cell} {
    set lines [split [::diopter::crosscheck::header /project title] \n]
    list [lindex $lines 0] [lrange $lines 1 6] [lindex $lines 7]
} {{* title} {{.lib cornerMOSlv.lib mos_tt} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.temp 27} {.param vdd=1.2} {.include /project/cells/tia.spice}} .control}

test crosscheck-deck-1a {the chain's header includes both cells in order} {
    lsearch -all -inline [split [::diopter::crosscheck::header /project title {tia ctle}] \n] .include*
} {{.include /project/cells/tia.spice} {.include /project/cells/ctle.spice}}

test crosscheck-deck-2 {the operating point probes the supply-side currents of the schematic} {
    set deck [::diopter::crosscheck::opDeck /project]
    list [string match {*let ids3 = @n.xdut.xm3.nsg13_lv_pmos\[ids\]*} $deck] \
        [string match {*let gds8 = @n.xdut.xm8.nsg13_lv_pmos\[gds\]*} $deck] \
        [string match {*let gm1 = @n.xdut.xm1.nsg13_lv_nmos\[gm\]*} $deck]
} {1 1 1}

test crosscheck-deck-3 {the bench body loses its title line and keeps the rest} {
    set body [::diopter::crosscheck::benchBody [file join $root benches tia_ac.sp]]
    list [string match {\**} $body] [string match {*iin 0 in dc 0 ac 1*} $body]
} {0 1}

# output parser
test crosscheck-parse-1 {a clean log gives every figure} {
    set figures [parseCase crosscheck_output_good.txt $acFigures]
    list [dict get $figures zt_dbohm] [dict get $figures zin_ohm]
} {47.562 86.7011}

test crosscheck-parse-2 {a garbled figure line fails at its line} {
    errorOf {parseCase crosscheck_output_garbled.txt $acFigures}
} {{DIOPTER SPICE GARBLED} {diopter: crosscheck_output_garbled.txt:18: zin_ohm is not a number: `8.67011e+`}}

test crosscheck-parse-3 {a missing figure fails} {
    errorOf {parseCase crosscheck_output_missing.txt $acFigures}
} {{DIOPTER SPICE MISSING} {diopter: crosscheck_output_missing.txt: the run printed no peak_ghz}}

test crosscheck-parse-4 {a NaN fails at its line} {
    errorOf {parseCase crosscheck_output_nan.txt $acFigures}
} {{DIOPTER SPICE GARBLED} {diopter: crosscheck_output_nan.txt:16: peaking_db is not a finite number: nan}}

test crosscheck-parse-5 {an ngspice error fails even with every figure printed} {
    errorOf {parseCase crosscheck_output_error.txt {zt_dbohm}}
} {{DIOPTER SPICE NGSPICE} {diopter: crosscheck_output_error.txt:13: ngspice reported: Error: measure  bw_hz  when(WHEN) : out of interval}}

test crosscheck-parse-6 {the runs read their logs through the shared parser} {
    list [info commands ::diopter::crosscheck::parseFigures] \
        [string match {*::diopter::spice::figures $text $required*} [info body ::diopter::crosscheck::runBench]] \
        [string match {*::diopter::spice::figures $text $required*} [info body ::diopter::crosscheck::runOwn]]
} {{} 1 1}

# missing simulator
test crosscheck-ngspice-1 {the command fails when ngspice is not on PATH} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) [makeDirectory no-ngspice]
} -body {
    set failed [catch {exec [info nameofexecutable] [file join $root bin diopter] crosscheck} message]
    list $failed [string match {*ngspice is not on PATH*} $message]
} -cleanup {
    set ::env(PATH) $savedPath
    removeDirectory no-ngspice
} -result {1 1}

# command line
test crosscheck-help-1 {--help prints the usage on stdout and exits 0} {
    lassign [diopterRun --help] code output errors
    list $code [string match "usage: diopter *" $output] [string match "*diopter crosscheck*" $output] $errors
} {0 1 1 {}}

test crosscheck-help-2 {-h and help print the same usage as --help} {
    set help [diopterRun --help]
    list [expr {[diopterRun -h] eq $help}] [expr {[diopterRun help] eq $help}]
} {1 1}

test crosscheck-help-3 {an unknown command prints the same usage on stderr and exits 2} {
    lassign [diopterRun nosuchcommand] code output errors
    list $code $output [expr {[string trimright $errors] eq [string trimright [lindex [diopterRun --help] 1]]}]
} {2 {} 1}

test crosscheck-help-4 {no command, or help with an argument, exits 2 with the usage on stderr} {
    lmap arguments {{} {help extra} {netlist}} {
        lassign [diopterRun {*}$arguments] code output errors
        list $code $output [string match "usage: diopter *" $errors]
    }
} {{2 {} 1} {2 {} 1} {2 {} 1}}

cleanupTests
