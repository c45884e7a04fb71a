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

# The CTLE

proc ctleNetlist {name} {
    global cases
    return [::diopter::netlist::ctle [::diopter::ctle::readSizes [file join $cases $name]] test]
}

proc ctleError {name} {
    global cases
    set out [file join [::tcltest::temporaryDirectory] ctle.spice]
    file delete $out
    set code [catch {::diopter::netlist::write [file join $cases $name] $out test ctle} message]
    return [list $code [lrange $::errorCode 0 2] [file exists $out] $message]
}

test netlist-7 {each CTLE element sits on its terminals, the resistors on the substrate} {
    set found {}
    foreach line [split [ctleNetlist ctle_sizes_good.txt] \n] {
        if {[string match X* $line]} {
            lappend found [lrange $line 0 4]
        }
    }
    set found
} {{XM1 out g s vss} {XM2 bias bias sb vss} {XRL vdd out vss rppd} {XRS s vss vss rppd} {XCS s vss cap_cmim w=14.14u} {XCC in g cap_cmim w=25.82u} {XRG1 g gb vss rhigh} {XRG2 gb bias vss rhigh} {XRB sb vss vss rppd} {XRREF vdd bias vss rppd}}

test netlist-8 {the CTLE's sizes are written as given, with no m=} {
    set text [ctleNetlist ctle_sizes_good.txt]
    regexp -line {^XM1 .*$} $text transistor
    regexp -line {^XRG2 .*$} $text resistor
    regexp -line {^XCC .*$} $text capacitor
    list [lrange $transistor 5 end] [lrange $resistor 4 end] [lrange $capacitor 3 end] [regexp {\sm\s*=} $text] \
        [regexp -line {^\.subckt .*$} $text]
} {{sg13_lv_nmos w=14.00u l=0.13u ng=7} {rhigh w=0.50u l=500.00u b=0} {cap_cmim w=25.82u l=25.82u} 0 1}

test netlist-9 {a CTLE sizes file without its degeneration capacitor gives no netlist} {
    lassign [ctleError ctle_sizes_missing_capacitor.txt] code errorCode written message
    list $code $errorCode $written [string match {*device CS is missing*} $message]
} {1 {DIOPTER SIZES DEVICE} 0 1}

test netlist-10 {a garbled length gives no netlist} {
    lrange [ctleError ctle_sizes_garbled.txt] 0 2
} {1 {DIOPTER DATA GARBLED} 0}

test netlist-11 {an unknown device type gives no netlist} {
    lassign [ctleError ctle_sizes_unknown_type.txt] code errorCode written message
    list $code $errorCode $written [string match {*RG2 has unknown type rpoly*} $message]
} {1 {DIOPTER SIZES TYPE} 0 1}

test netlist-12 {a resistor where the CTLE has its coupling capacitor gives no netlist} {
    lassign [ctleError ctle_sizes_swapped_type.txt] code errorCode written message
    list $code $errorCode $written [string match {*CC must be cmim, not rppd*} $message]
} {1 {DIOPTER SIZES TYPE} 0 1}

test netlist-13 {an unknown circuit and a missing sizes file fail on the command line} {
    set out [file join [::tcltest::temporaryDirectory] ctle.spice]
    file delete $out
    set unknown [catch {exec tclsh [file join $root bin diopter] netlist [file join $cases ctle_sizes_good.txt] $out lna} message]
    set missing [catch {exec tclsh [file join $root bin diopter] netlist [file join $cases no_such_sizes.txt] $out ctle}]
    list $unknown [string match {*unknown circuit lna*} $message] $missing [file exists $out]
} {1 1 1 0}

test netlist-14 {ngspice runs the CTLE netlist with the header's models and finds M1 saturated} -setup {
    set folder [file join [::tcltest::temporaryDirectory] ctle_op]
    file delete -force $folder
    set cell [file join $folder ctle.spice]
    file mkdir $folder
    ::diopter::netlist::write [file join $cases ctle_sizes_good.txt] $cell test ctle
    set corner {name tt process tt vdd 1.2 temp 27}
    ::diopter::spice::writeDeck $folder run.sp [join [list "* CTLE alone at tt" [::diopter::spice::header $corner] \
        ".include $cell" "vdd vdd 0 {vdd}" "vin in 0 0.67" "xdut in out vdd 0 ctle" ".control" "op" \
        "let headroom = @n.xdut.xm1.nsg13_lv_nmos\[vds\] - @n.xdut.xm1.nsg13_lv_nmos\[vdss\]" \
        {echo "headroom = $&headroom"} ".endc" ".end" ""] \n]
} -body {
    lassign [dict get [::diopter::pool::run [list [list $folder run.sp]] 1] $folder] status output
    set figures [::diopter::spice::figures $output headroom]
    list $status [expr {[dict get $figures headroom] > 0.05}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

cleanupTests
