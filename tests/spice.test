package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require diopter

proc codeOf {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 2]
    }
    return ok
}

proc errorOf {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return ok
}

# The figures of the log CASE in tests/cases, read with its name as the source
proc figuresOf {name expected} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return [::diopter::spice::figures $text $expected $name]
}

test spice-1 {printed figures are read by name} {
    ::diopter::spice::figures "noise\nidd_ma = 7.3e-01\nv_in = 0.469\nother = 3\n" {idd_ma v_in}
} {idd_ma 7.3e-01 v_in 0.469}

test spice-2 {a figure that was not printed fails} {
    codeOf {::diopter::spice::figures "idd_ma = 0.73\n" {idd_ma v_in}}
} {DIOPTER SPICE MISSING}

test spice-3 {a NaN fails} {
    codeOf {::diopter::spice::figures "idd_ma = nan\n" {idd_ma}}
} {DIOPTER SPICE GARBLED}

test spice-4 {a garbled number fails} {
    codeOf {::diopter::spice::figures "idd_ma = 0.7.3\n" {idd_ma}}
} {DIOPTER SPICE GARBLED}

test spice-5 {a kit that is not installed fails} {
    set saved $::diopter::spice::kit
    set ::diopter::spice::kit nokit
    set code [codeOf {::diopter::spice::kitRoot}]
    set ::diopter::spice::kit $saved
    set code
} {DIOPTER KIT MISSING}

test spice-6 {the header selects the corner's models, typical resistors and MIMs, temperature and supply} {
    set text [::diopter::spice::header {name ss_cold process ss vdd 1.2 temp -25}]
    list [regexp {cornerMOSlv\.lib mos_ss$} [lindex [split $text \n] 0]] \
        [regexp {cornerRES\.lib res_typ$} [lindex [split $text \n] 1]] \
        [regexp {cornerCAP\.lib cap_typ$} [lindex [split $text \n] 2]] [lrange [split $text \n] 3 end]
} {1 1 1 {{.temp -25} {.param vdd=1.2}}}

test spice-6a {a corner that names its resistors gets that corner} {
    set text [::diopter::spice::header {name ss_cold process ss vdd 1.2 temp -25 res wcs}]
    regexp {cornerRES\.lib res_wcs$} [lindex [split $text \n] 1]
} 1

test spice-6b {an unknown resistor corner fails} {
    list [catch {::diopter::spice::header {name ss_cold process ss vdd 1.2 temp -25 res high}} message] \
        [lrange $::errorCode 0 2] [string match {*resistor corner high*} $message]
} {1 {DIOPTER SPICE CORNER} 1}

test spice-7 {the pool runs every job and marks a failed run} -setup {
    set folder [file join [::tcltest::temporaryDirectory] pool]
    file delete -force $folder
    set jobs {}
    foreach {name body} {good "vx a 0 1\nrx a 0 1k\n.control\nop\necho \"x = 1\"\n.endc\n.end\n" bad "vx a 0 1\nrx a 0 1k\n.control\nop\nprint v(nosuchnode)\n.endc\n.end\n"} {
        ::diopter::spice::writeDeck [file join $folder $name] run.sp "* pool test\n$body"
        lappend jobs [list [file join $folder $name] run.sp]
    }
} -body {
    set results [::diopter::pool::run $jobs 2]
    list [lindex [dict get $results [file join $folder good]] 0] [lindex [dict get $results [file join $folder bad]] 0]
} -result {0 1}

test spice-8 {a missing ngspice fails} -setup {
    set savedPath $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    codeOf {::diopter::spice::ngspice}
} -cleanup {
    set ::env(PATH) $savedPath
} -result {DIOPTER SPICE TOOL}

# the shared parser: ngspice logs and their failures
test spice-9 {an empty, hexadecimal, cut or infinite number fails} {
    lmap value {{} 0x1f 1.5e -inf 1e400x} {
        codeOf {::diopter::spice::figures "idd_ma = $value\n" {idd_ma}}
    }
} {{DIOPTER SPICE GARBLED} {DIOPTER SPICE GARBLED} {DIOPTER SPICE GARBLED} {DIOPTER SPICE GARBLED} {DIOPTER SPICE GARBLED}}

test spice-10 {without a source the messages give the line} {
    list [errorOf {::diopter::spice::figures "noise\nidd_ma = nan\n" {idd_ma}}] \
        [errorOf {::diopter::spice::figures "noise\n" {idd_ma}}]
} {{{DIOPTER SPICE GARBLED} {diopter: line 2: idd_ma is not a finite number: nan}} {{DIOPTER SPICE MISSING} {diopter: the run printed no idd_ma}}}

test spice-11 {a garbled line of a name that is not expected is left alone} {
    ::diopter::spice::figures "bw_hz = 5.4e+09 at= 1e6\nother = nan\nidd_ma = 0.73\n" {idd_ma}
} {idd_ma 0.73}

test spice-12 {the log of a good bias run gives every figure as printed} {
    set figures [figuresOf spice_output_good.txt [::diopter::bias::figureNames]]
    list [expr {[dict size $figures] == [llength [::diopter::bias::figureNames]]}] \
        [dict get $figures idd_ma] [dict get $figures m4_gm]
} {1 0.785318 -2.44561E-11}

test spice-13 {warnings and notes of a run that succeeds are no failure} {
    figuresOf spice_output_warnings.txt {v_c}
} {v_c 0.623617}

test spice-14 {an ngspice error fails at its line, in the named log} {
    errorOf {figuresOf spice_output_op_failed.txt {v_b}}
} {{DIOPTER SPICE NGSPICE} {diopter: spice_output_op_failed.txt:3: ngspice reported: Error: Transient op failed, timestep too small}}

test spice-15 {a time step too small fails though the run printed its figure} {
    errorOf {figuresOf spice_output_timestep.txt {x_end}}
} {{DIOPTER SPICE NGSPICE} {diopter: spice_output_timestep.txt:21: ngspice reported: doAnalyses: TRAN:  Timestep too small; time = 1e-17, timestep = 2.69755e-25: cause unrecorded.}}

test spice-16 {an aborted analysis, an interruption and a fatal error fail} {
    lmap line {{op simulation(s) aborted} {    Simulation interrupted due to error!} {Fatal error: out of memory} {cp_evloop: error: no such vector}} {
        codeOf {::diopter::spice::figures "idd_ma = 0.73\n$line\n" {idd_ma}}
    }
} {{DIOPTER SPICE NGSPICE} {DIOPTER SPICE NGSPICE} {DIOPTER SPICE NGSPICE} {DIOPTER SPICE NGSPICE}}

test spice-17 {figures whose names hold err or error are figures, not failures} {
    ::diopter::spice::figures "err_mv = 2.7e-08\nerror_ua = 1\nrel.error = 0.1\n" {err_mv error_ua rel.error}
} {err_mv 2.7e-08 error_ua 1 rel.error 0.1}

test spice-18 {a deck title that names an error or a time step is no failure} {
    ::diopter::spice::figures "Circuit: * error budget, timestep too small\nidd_ma = 0.73\n" {idd_ma}
} {idd_ma 0.73}

cleanupTests
