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

test spice-6 {the header selects the corner's models, temperature and supply} {
    set text [::diopter::spice::header {name ss_cold process ss vdd 1.2 temp -25}]
    list [regexp {cornerMOSlv\.lib mos_ss$} [lindex [split $text \n] 0]] [lrange [split $text \n] 1 end]
} {1 {{.temp -25} {.param vdd=1.2}}}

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

cleanupTests
