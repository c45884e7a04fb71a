package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require diopter

set cases [file join [file dirname [file normalize [info script]]] cases]
set devices [::diopter::tia::devices]

proc errorOf {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return ok
}

test sizes-1 {the committed sizes read and carry the elements of their topology} -body {
    set sizes [::diopter::tia::readSizes [file join $cases .. .. design tia sizes.txt]]
    expr {[lsort [dict keys $sizes]] eq [lsort [::diopter::tia::elements]]}
} -cleanup {
    ::diopter::tia::use base
} -result 1

test sizes-2 {a missing device fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases sizes_missing_device.txt] $devices}] 0
} {DIOPTER SIZES DEVICE}

test sizes-3 {a garbled width fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases sizes_garbled_width.txt] $devices}] 0
} {DIOPTER DATA GARBLED}

test sizes-4 {an unknown device type fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases sizes_unknown_type.txt] $devices}] 0
} {DIOPTER SIZES TYPE}

test sizes-5 {an unknown device name fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases sizes_unknown_device.txt] $devices}] 0
} {DIOPTER SIZES DEVICE}

test sizes-6 {a missing column fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases sizes_missing_column.txt] $devices}] 0
} {DIOPTER DATA COLUMN}

test sizes-7 {a missing file fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases no_such_file.txt] $devices}] 0
} {DIOPTER DATA MISSING}

test sizes-8 {a truncated row fails} {
    lindex [errorOf {::diopter::sizes::read [file join $cases sizes_truncated.txt] $devices}] 0
} {DIOPTER DATA GARBLED}

test sizes-9 {a finger of 0.30 um passes and one of 0.29 um fails} {
    set rows [list [dict create device M1 type nmos w_um 0.60 l_um 0.13 nf 2]]
    set first [errorOf {::diopter::sizes::check $rows inline M1}]
    set rows [list [dict create device M1 type nmos w_um 0.58 l_um 0.13 nf 2]]
    list [lindex $first 0] [lindex [errorOf {::diopter::sizes::check $rows inline M1}] 0]
} {ok {DIOPTER SIZES FINGERS}}

test sizes-10 {a finger off the 10 nm grid fails} {
    set rows [list [dict create device M1 type nmos w_um 1.005 l_um 0.13 nf 1]]
    lindex [errorOf {::diopter::sizes::check $rows inline M1}] 0
} {DIOPTER SIZES GRID}

test sizes-11 {a length just under the kit's 0.13 um fails} {
    set rows [list [dict create device M1 type nmos w_um 1.00 l_um 0.12 nf 1]]
    lindex [errorOf {::diopter::sizes::check $rows inline M1}] 0
} {DIOPTER SIZES LENGTH}

test sizes-12 {a device listed twice fails} {
    set rows [list [dict create device M1 type nmos w_um 1.00 l_um 0.13 nf 1] \
        [dict create device M1 type nmos w_um 2.00 l_um 0.13 nf 1]]
    lindex [errorOf {::diopter::sizes::check $rows inline M1}] 0
} {DIOPTER SIZES DUPLICATE}

test sizes-13 {a finger count of zero fails} {
    set rows [list [dict create device M1 type nmos w_um 1.00 l_um 0.13 nf 0]]
    lindex [errorOf {::diopter::sizes::check $rows inline M1}] 0
} {DIOPTER SIZES FINGERS}

test sizes-14 {an empty file fails} {
    lindex [errorOf {::diopter::datafile::parse "# only a comment\n" inline {device} {}}] 0
} {DIOPTER DATA COLUMN}

test sizes-15 {an rhigh of the kit's least 0.96 um passes and 0.95 um fails} {
    set rows [list [dict create device R1 type rhigh w_um 0.50 l_um 0.96 nf 1]]
    set first [lindex [errorOf {::diopter::sizes::check $rows inline R1}] 0]
    set rows [list [dict create device R1 type rhigh w_um 0.50 l_um 0.95 nf 1]]
    list $first [lindex [errorOf {::diopter::sizes::check $rows inline R1}] 0]
} {ok {DIOPTER SIZES LENGTH}}

test sizes-16 {a MIM side of 1.14 um passes and 1.13 um fails, in either side} {
    lmap {w l} {1.14 1.14 1.13 1.14 1.14 1.13} {
        set rows [list [dict create device C1 type cmim w_um $w l_um $l nf 1]]
        lindex [errorOf {::diopter::sizes::check $rows inline C1}] 0
    }
} {ok {DIOPTER SIZES LENGTH} {DIOPTER SIZES LENGTH}}

test sizes-17 {a MIM just under the kit's 8 pF passes and one just over fails} {
    lmap {w l} {73.02 73.02 73.04 73.04} {
        set rows [list [dict create device C1 type cmim w_um $w l_um $l nf 1]]
        lindex [errorOf {::diopter::sizes::check $rows inline C1}] 0
    }
} {ok {DIOPTER SIZES LENGTH}}

test sizes-18 {a capacitor of two fingers fails} {
    set rows [list [dict create device C1 type cmim w_um 10.00 l_um 10.00 nf 2]]
    lassign [errorOf {::diopter::sizes::check $rows inline C1}] code message
    list $code [string match {*C1 is a capacitor and must have nf = 1*} $message]
} {{DIOPTER SIZES FINGERS} 1}

test sizes-19 {the committed CTLE sizes read with the types of its circuit} {
    set sizes [::diopter::ctle::readSizes [file join $cases .. .. design ctle sizes.txt]]
    list [lsort [dict keys $sizes]] [dict get $sizes CC type] [dict get $sizes RG2 type]
} {{CC CS M1 M2 RB RG1 RG2 RL RREF RS} cmim rhigh}

cleanupTests
