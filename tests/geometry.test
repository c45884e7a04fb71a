source [file join [file dirname [file normalize [info script]]] common.tcl]

set trimmed [file join $here cases table_nmos_tt.txt]
set table [::diopter::tables::parse [readText $trimmed] $trimmed nmos tt]
set lengths $::diopter::sweep::lengths
set sized {type nmos w 2.27 l 0.13 nf 1}

# geometry check
test geometry-1 {a device at its own fingers inside the tables passes} {
    list [codeOf {::diopter::geometry::check M1 $sized $lengths}] \
        [codeOf {::diopter::geometry::check M5 {type nmos w 45 l 2.0 nf 9} $lengths}]
} {ok ok}

test geometry-2 {a geometry without its finger count fails} {
    codeOf {::diopter::geometry::check M1 [dict remove $sized nf] $lengths}
} {DIOPTER GEOMETRY MISSING}

test geometry-3 {a garbled width, length or finger count fails} {
    list [codeOf {::diopter::geometry::check M1 [dict replace $sized w 2.2x7] $lengths}] \
        [codeOf {::diopter::geometry::check M1 [dict replace $sized l {}] $lengths}] \
        [codeOf {::diopter::geometry::check M1 [dict replace $sized nf 1.5] $lengths}] \
        [codeOf {::diopter::geometry::check M1 [dict replace $sized nf 0] $lengths}] \
        [codeOf {::diopter::geometry::check M1 [dict replace $sized w -2.27] $lengths}]
} {{DIOPTER GEOMETRY GARBLED} {DIOPTER GEOMETRY GARBLED} {DIOPTER GEOMETRY GARBLED} {DIOPTER GEOMETRY GARBLED} {DIOPTER GEOMETRY GARBLED}}

test geometry-4 {a finger just under the least fails and one at it passes} {
    list [codeOf {::diopter::geometry::check M1 [dict replace $sized w 0.59 nf 2] $lengths}] \
        [codeOf {::diopter::geometry::check M1 [dict replace $sized w 0.60 nf 2] $lengths}]
} {{DIOPTER GEOMETRY RANGE} ok}

test geometry-5 {an L just outside the tables' axis fails on either side} {
    list [codeOf {::diopter::geometry::check M1 [dict replace $sized l 0.129] $lengths}] \
        [codeOf {::diopter::geometry::check M1 [dict replace $sized l 2.001] $lengths}]
} {{DIOPTER GEOMETRY RANGE} {DIOPTER GEOMETRY RANGE}}

# corrections by hand
set reference {ids 1e-4 gm 1e-3 gds 5e-5 gmb 2e-4 vdss 0.2 cgg 4e-15 cgd 1e-17 cgs 3e-15 cdg 1.3e-15
    cdd 3e-17 cds -1.4e-15 csg 2e-15 csd -6e-18 css 2.3e-15 cgsol 5e-15 cgdol 5e-15 cjd 1.8e-15 cjs 4e-15}

# Half the width with 80 % of the current per width, 1.2 times the gm per
# width, twice the gds per width and the same capacitances on half the width
set own [dict merge $reference {ids 4e-5 gm 6e-4 gds 5e-5 gmb 1e-4 vdss 0.21 cjd 1.8e-15}]

test geometry-6 {the ratios and shifts of a device half the reference's width, by hand} {
    set correction [::diopter::geometry::correction $own $reference 5]
    list [near [dict get $correction id] 0.8] [near [dict get $correction gm] 1.2] [near [dict get $correction gds] 2.0] \
        [near [dict get $correction gmb] 1.0] [near [dict get $correction dvdsat] 0.01] \
        [near [dict get $correction dcdd] 0.683] [near [dict get $correction dcss] 1.13] [near [dict get $correction dcgg] 1.4]
} {1 1 1 1 1 1 1 1}

test geometry-7 {the correction carries the table's values to the device's own, by hand} {
    set correction [::diopter::geometry::correction $own $reference 5]
    set values [::diopter::geometry::apply {id_w 10 gm_id 10 gds_w 5 vdsat 0.2 cgg_w 1.4 cgd_w 0.5 cgs_w 0.8
        cdg_w 0.63 cdd_w 0.683 cds_w -0.14 csg_w 0.7 csd_w 0 css_w 1.13} $correction]
    list [near [dict get $values id_w] 8] [near [dict get $values gm_id] 15] [near [dict get $values gds_w] 10] \
        [near [dict get $values vdsat] 0.21] [near [dict get $values cdd_w] 1.366] [near [dict get $values css_w] 2.26]
} {1 1 1 1 1 1}

test geometry-9 {with no current the current and gm take the ratio of gds} {
    set correction [::diopter::geometry::correction [dict merge $own {ids 0 gm 0}] [dict merge $reference {ids 0 gm 0}] 5]
    list [near [dict get $correction id] 2.0] [near [dict get $correction gm] 2.0]
} {1 1}

test geometry-10 {without body transconductance in the reference gmb takes the ratio of gm} {
    near [dict get [::diopter::geometry::correction $own [dict merge $reference {gmb 0}] 5] gmb] 1.2
} 1

test geometry-11 {a negative ratio fails} {
    codeOf {::diopter::geometry::correction [dict merge $own {gm -6e-4}] $reference 5}
} {DIOPTER GEOMETRY SIGN}

test geometry-12 {an operating point without gmb fails} {
    codeOf {::diopter::geometry::correction [dict remove $own gmb] $reference 5}
} {DIOPTER GEOMETRY MISSING}

test geometry-13 {a run that printed no reference probe fails} {
    set figures {}
    foreach name [::diopter::geometry::probeNames M1] {
        dict set figures $name 1e-3
    }
    codeOf {::diopter::geometry::probed M1 [dict remove $figures ref_m1_cjs]}
} {DIOPTER GEOMETRY MISSING}

test geometry-14 {the correction that changes nothing leaves a lookup as it is} {
    set values [::diopter::tables::lookup $table {l_um 0.13 vgs 0.6 vds 0.6 vbs 0}]
    expr {[::diopter::geometry::apply $values [::diopter::geometry::none]] eq $values}
} 1

# Against ngspice: a single 2.27 um finger and nine fingers of 5 um, each beside
# the reference device at VGS = VDS = 0.6 V, tt. The table's row there is the
# reference device, so the corrected row must give the device's own values.
proc directRun {label size} {
    set folder [file join [::tcltest::temporaryDirectory] geometry $label]
    set lines [list "* $label beside the reference device" [::diopter::spice::header {name tt process tt vdd 1.2 temp 27}] \
        "vg g 0 0.6" "vd d 0 0.6"]
    lappend lines {*}[::diopter::geometry::instances M1 $size {d g 0 0}]
    lappend lines ".control" "set num_threads=1" "op" {*}[::diopter::geometry::probeLines M1 nmos] ".endc" ".end"
    ::diopter::spice::writeDeck $folder op.sp "[join $lines \n]\n"
    lassign [dict get [::diopter::pool::run [list [list $folder op.sp]] 1] $folder] status output
    if {$status} {
        error "ngspice failed in $folder"
    }
    return [::diopter::geometry::probed M1 [::diopter::spice::figures $output [::diopter::geometry::probeNames M1]]]
}

proc ownErrors {size} {
    set probed [directRun [dict get $size nf] $size]
    set correction [::diopter::geometry::correction [dict get $probed own] [dict get $probed reference] [dict get $size w]]
    set corrected [::diopter::geometry::apply [::diopter::tables::lookup $::table {l_um 0.13 vgs 0.6 vds 0.6 vbs 0}] $correction]
    set direct [::diopter::tables::derive [dict get $probed own] [dict get $size w]]
    set errors {}
    foreach name {id_w gm_id gds_w vdsat cgg_w cgd_w cgs_w cdg_w cdd_w cds_w csg_w csd_w css_w} {
        set scale [::diopter::tables::diagonal $name]
        set against [dict get $direct [expr {$scale eq "" ? $name : $scale}]]
        dict set errors $name [expr {abs([dict get $corrected $name] - [dict get $direct $name]) / abs($against)}]
    }
    return [list $correction $errors]
}

test geometry-15 {one finger of 2.27 um: 15.8 % less ID/W than the reference, and the corrected row within 0.1 % of ngspice} {
    lassign [ownErrors $sized] correction errors
    list [expr {abs([dict get $correction id] - 0.842) < 0.005}] \
        [expr {[tcl::mathfunc::max {*}[dict values $errors]] < 1e-3}]
} {1 1}

test geometry-16 {nine fingers of 5 um: the current of the reference, less source junction per width, and the corrected row within 0.1 % of ngspice} {
    lassign [ownErrors {type nmos w 45 l 0.13 nf 9}] correction errors
    list [expr {abs([dict get $correction id] - 1.0) < 0.005}] [expr {[dict get $correction dcss] < -0.05}] \
        [expr {[tcl::mathfunc::max {*}[dict values $errors]] < 1e-3}]
} {1 1 1}

test geometry-17 {a reversed device, with the reference turned round, is corrected to its own mirrored row} {
    # drain at 0, source at 0.6 V: the mirror sits at VGS = VDS = 0.6 V, VBS = 0
    set size {type nmos w 2.27 l 0.13 nf 1}
    set folder [file join [::tcltest::temporaryDirectory] geometry reversed]
    set lines [list "* a single 2.27 um finger with its drain and source turned round" \
        [::diopter::spice::header {name tt process tt vdd 1.2 temp 27}] "vg g 0 0.6" "vs s 0 0.6"]
    lappend lines {*}[::diopter::geometry::instances M1 $size {0 g s 0} 1]
    lappend lines ".control" "set num_threads=1" "op" {*}[::diopter::geometry::probeLines M1 nmos] ".endc" ".end"
    ::diopter::spice::writeDeck $folder op.sp "[join $lines \n]\n"
    lassign [dict get [::diopter::pool::run [list [list $folder op.sp]] 1] $folder] status output
    set probed [::diopter::geometry::probed M1 [::diopter::spice::figures $output [::diopter::geometry::probeNames M1]]]
    set correction [::diopter::geometry::correction [dict get $probed own] [dict get $probed reference] 2.27 1]
    set point [::diopter::predict::mirrored {vgs 0.0 vds -0.6 vbs -0.6}]
    set corrected [::diopter::geometry::apply [::diopter::tables::lookup $table [dict merge $point {l_um 0.13}]] $correction]
    set own [dict get $probed own]
    set direct [::diopter::tables::derive [dict replace $own cjd [dict get $own cjs] cjs [dict get $own cjd]] 2.27]
    set worst 0.0
    foreach name {id_w gm_id gds_w cdd_w css_w cdg_w csg_w} {
        set scale [::diopter::tables::diagonal $name]
        set against [dict get $direct [expr {$scale eq "" ? $name : $scale}]]
        set worst [expr {max($worst, abs([dict get $corrected $name] - [dict get $direct $name]) / abs($against))}]
    }
    expr {$worst < 1e-3}
} 1

cleanupTests
