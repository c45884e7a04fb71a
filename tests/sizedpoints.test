source [file join [file dirname [file normalize [info script]]] common.tcl]

set corners [::diopter::corners::read [file join $root signoff tia.limits.toml]]
set devices [list [list tia M1 {type nmos w 4.53 l 0.13 nf 1}] [list tia M3 {type pmos w 348.3 l 0.22 nf 70}]]

test sized-1 {the committed blocks give their transistors and no passive} {
    set found [::diopter::acceptance::sizedDevices $root]
    list [llength $found] [lsort -unique [lmap entry $found {dict get [lindex $entry 2] type}]]
} {10 {nmos pmos}}

test sized-2 {the draw takes the devices in turn at their own L, and a pmos has no body bias} {
    set cases [::diopter::acceptance::drawSized 5 3 $corners $devices]
    lmap case $cases {list [dict get $case device] [dict get $case point l_um] [expr {[dict get $case type] eq "nmos" || [dict get $case point vbs] == 0}]}
} {{M1 0.13 1} {M3 0.22 1} {M1 0.13 1}}

test sized-3 {the same seed draws the same points} {
    expr {[::diopter::acceptance::drawSized 5 4 $corners $devices] eq [::diopter::acceptance::drawSized 5 4 $corners $devices]}
} 1

test sized-4 {a draw without devices fails} {
    codeOf {::diopter::acceptance::drawSized 5 4 $corners {}}
} {DIOPTER ACCEPTANCE SIZED}

test sized-5 {the deck holds the device at its own fingers beside the reference, with a pmos's sources turned round} {
    set case [lindex [::diopter::acceptance::drawSized 5 2 $corners $devices] 1]
    set deck [::diopter::acceptance::sizedDeck $case $corners]
    list [regexp {xm d g s b sg13_lv_pmos w=348.3000u l=0.22u ng=70} $deck] \
        [regexp {xref_m d g s b sg13_lv_pmos w=10u l=0.22u ng=2} $deck] [regexp {\nvg 0 g dc } $deck]
} {1 1 1}

test sized-6 {a failed run fails the point} {
    set case [lindex [::diopter::acceptance::drawSized 5 1 $corners $devices] 0]
    codeOf {::diopter::acceptance::measureSized $case {} {1 {ngspice died}}}
} {DIOPTER ACCEPTANCE RUN}

test sized-7 {a run that printed no reference probe fails the point} {
    set case [lindex [::diopter::acceptance::drawSized 5 1 $corners $devices] 0]
    set text [join [lmap name [::diopter::geometry::probeNames M] {expr {$name eq "ref_m_cjs" ? [continue] : "$name = 1e-3"}}] \n]
    codeOf {::diopter::acceptance::measureSized $case {} [list 0 $text]}
} {DIOPTER SPICE MISSING}

cleanupTests
