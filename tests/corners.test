package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require diopter

set cases [file join $here cases]

proc codeOf {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 2]
    }
    return ok
}

test corners-1 {the locked limits give the nine corners in order} {
    set corners [::diopter::corners::read [file join [file dirname $here] signoff tia.limits.toml]]
    lmap corner $corners {dict get $corner name}
} {tt tt_cold tt_hot ss ss_cold ss_hot ff ff_cold ff_hot}

test corners-2 {a corner keeps its process, supply and temperature} {
    set corners [::diopter::corners::read [file join [file dirname $here] signoff tia.limits.toml]]
    set corner [::diopter::corners::find $corners ss_cold]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} {ss 1.2 -25}

test corners-3 {a corner without a temperature fails} {
    codeOf {::diopter::corners::read [file join $cases corners_no_temp.toml]}
} {DIOPTER DATA COLUMN}

test corners-4 {an unknown process fails} {
    codeOf {::diopter::corners::read [file join $cases corners_bad_process.toml]}
} {DIOPTER DATA GARBLED}

test corners-5 {a temperature that is no number fails} {
    codeOf {::diopter::corners::read [file join $cases corners_garbled_temp.toml]}
} {DIOPTER DATA GARBLED}

test corners-6 {a file with no corners fails} {
    codeOf {::diopter::corners::parse "kind = \"analog\"\n\[\[spec\]\]\nname = \"zt\"\n" inline}
} {DIOPTER DATA EMPTY}

test corners-7 {an unknown corner name fails} {
    set corners [::diopter::corners::read [file join [file dirname $here] signoff tia.limits.toml]]
    codeOf {::diopter::corners::find $corners nokit_corner}
} {DIOPTER CORNER UNKNOWN}

test corners-7a {a corner keeps its resistor corner where it names one, and has none otherwise} {
    set corners [::diopter::corners::parse "\[\[corner\]\]\nname = \"ff_cold\"\nprocess = \"ff\"\nvdd = 1.2\ntemp = -25\nres = \"bcs\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n" inline]
    list [dict get [lindex $corners 0] res] [dict exists [lindex $corners 1] res]
} {bcs 0}

test corners-7b {an unknown resistor corner fails} {
    codeOf {::diopter::corners::parse "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\nres = \"high\"\n" inline}
} {DIOPTER DATA GARBLED}

test corners-7c {a resistor corner that is read reaches the deck's header} {
    set corners [::diopter::corners::parse "\[\[corner\]\]\nname = \"ff_cold\"\nprocess = \"ff\"\nvdd = 1.2\ntemp = -25\nres = \"bcs\"\n" inline]
    regexp {cornerRES\.lib res_bcs$} [lindex [split [::diopter::spice::header [lindex $corners 0]] \n] 1]
} 1

test corners-8 {keys of other tables are not read as corner keys} {
    set corners [::diopter::corners::parse "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\[\[spec\]\]\nname = \"zt\"\nmin = 46\n" inline]
    list [llength $corners] [dict get [lindex $corners 0] name]
} {1 tt}

test corners-9 {a spec table keeps lists of quoted names and truth values} {
    set tables [::diopter::corners::tables "\[\[spec\]\]\nname = \"bw_tt\"\ncorners = \[\"tt\", \"ss_cold\"\]\nstretch = true\n" inline spec]
    list [dict get [lindex $tables 0] corners] [dict get [lindex $tables 0] stretch]
} {{tt ss_cold} true}

test corners-10 {a list of unquoted names fails} {
    codeOf {::diopter::corners::tables "\[\[spec\]\]\ncorners = \[tt\]\n" inline spec}
} {DIOPTER DATA GARBLED}

test corners-11 {a truth value other than true or false fails} {
    codeOf {::diopter::corners::tables "\[\[spec\]\]\nstretch = yes\n" inline spec}
} {DIOPTER DATA GARBLED}

cleanupTests
