package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require diopter

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]

proc sizesOf {file} {
    return [::diopter::sizes::read $file [::diopter::tia::devices]]
}

test netlist-1 {each device sits on the nodes of the topology} {
    set text [::diopter::netlist::tia [sizesOf [file join $cases sizes_good.txt]] test]
    set found {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend found [lrange $line 0 5]
        }
    }
    set found
} {{XM1 in n3 vss vss sg13_lv_nmos} {XM2 out n2 in vss sg13_lv_nmos} {XM3 out g3 vdd vdd sg13_lv_pmos} {XM4 g3 vss out out sg13_lv_pmos} {XM5 n2 in vss vss sg13_lv_nmos} {XM6 n2 vss vdd vdd sg13_lv_pmos} {XM7 n3 n2 vss vss sg13_lv_nmos} {XM8 n3 vss vdd vdd sg13_lv_pmos}}

test netlist-2 {widths, lengths and fingers are written as given} {
    set text [::diopter::netlist::tia [sizesOf [file join $cases sizes_good.txt]] test]
    regexp -line {^XM2 .*$} $text line
    lrange $line 6 end
} {w=12.50u l=0.20u ng=5}

test netlist-3 {no instance carries m=} {
    set text [::diopter::netlist::tia [sizesOf [file join $cases sizes_good.txt]] test]
    regexp {\sm\s*=} $text
} 0

test netlist-4 {the subcircuit has the four ports in order} {
    set text [::diopter::netlist::tia [sizesOf [file join $cases sizes_good.txt]] test]
    regexp -line {^\.subckt .*$} $text line
    set line
} {.subckt tia in out vdd vss}

test netlist-5 {a pmos written where the topology has an nmos fails} {
    set sizes [sizesOf [file join $cases sizes_swapped_type.txt]]
    list [catch {::diopter::tia::checkTypes $sizes swapped} message] [lrange $::errorCode 0 2]
} {1 {DIOPTER SIZES TYPE}}

test netlist-6 {the command line exits non-zero on a missing device} {
    set out [file join [::tcltest::temporaryDirectory] tia.spice]
    list [catch {exec tclsh [file join $root bin diopter] netlist [file join $cases sizes_missing_device.txt] $out} message] \
        [string match {*device M8 is missing*} $message] [file exists $out]
} {1 1 0}

cleanupTests
