source [file join [file dirname [file normalize [info script]]] common.tcl]

set corners [::diopter::corners::read [file join $root signoff tia.limits.toml]]
set tt [::diopter::corners::find $corners tt]

test sweep-1 {VGS runs from 0 to 1.2 V in 25 mV, and in 12.5 mV from 0.3 to 0.65 V} {
    set axis [::diopter::sweep::gateAxis]
    list [llength $axis] [lrange $axis 0 1] [lrange $axis 12 14] [lrange $axis 39 41] [lindex $axis end] \
        [llength [::diopter::sweep::gateAxis fine]]
} {63 {0.000 0.025} {0.300 0.3125 0.325} {0.6375 0.650 0.675} 1.200 14}

test sweep-2 {VDS runs in 10 mV steps to 0.1 V, in 12.5 mV to 0.3 V, then in 25 mV to 1.2 V} {
    set axis [::diopter::sweep::drainAxis]
    list [llength $axis] [lrange $axis 0 1] [lrange $axis 10 12] [lrange $axis 25 27] [lindex $axis end]
} {63 {0.000 0.010} {0.100 0.1125 0.125} {0.2875 0.300 0.325} 1.200}

test sweep-3 {the nmos deck sweeps nine VBS planes over twenty-nine lengths, each VDS range and the limit once per VGS sweep} {
    set deck [::diopter::sweep::deck nmos $tt]
    list [regexp -all -line {^x\d+ d g 0 b sg13_lv_nmos w=10u l=\S+u ng=2$} $deck] \
        [regexp -all -line {^alter vb dc=} $deck] [regexp -line {^vg g 0 0$} $deck] [regexp -line {^\.temp 27$} $deck] \
        [regexp -all -line {^dc vg 0.3125 0.6375 0.025 vd } $deck] [regexp -all -line {^dc vg 0 1.2 0.025$} $deck] \
        [regexp -all -line {^wrdata plane8_mid_fine.txt all$} $deck]
} {29 9 1 1 27 9 1}

test sweep-3.1 {a grid voltage keeps a fourth decimal only where it needs one} {
    lmap value {0.575 0.3125 0 1.2 0.1125} {::diopter::sweep::gridValue $value}
} {0.575 0.3125 0.000 1.200 0.1125}

test sweep-4 {the pmos deck turns its sources round and sweeps VBS = 0 alone} {
    set deck [::diopter::sweep::deck pmos $tt]
    list [regexp -all -line {^alter vb dc=} $deck] [regexp -line {^vg 0 g 0$} $deck] [regexp -line {^vd 0 d 0$} $deck]
} {1 1 1}

test sweep-5 {a corner whose process cornerMOSlv.lib lacks fails} {
    codeOf {::diopter::sweep::checkProcesses [list [dict create name odd process zz vdd 1.2 temp 27]]}
} {DIOPTER KIT CORNER}

test sweep-6 {the nine locked corners are all in cornerMOSlv.lib} {
    codeOf {::diopter::sweep::checkProcesses $corners}
} ok

test sweep-7 {a kit that is not on this machine fails before anything runs} {
    set saved $::diopter::spice::kit
    set ::diopter::spice::kit nokit
    set code [codeOf {::diopter::sweep::build [list $tt] [file join [temporaryDirectory] nokit] test}]
    set ::diopter::spice::kit $saved
    set code
} {DIOPTER KIT MISSING}

test sweep-8 {a sweep file with fewer points than swept fails} {
    codeOf {::diopter::sweep::sweepColumns [file join $here cases sweep_short.txt] 3}
} {DIOPTER SWEEP GARBLED}

test sweep-9 {a garbled sweep file fails} {
    codeOf {::diopter::sweep::sweepColumns [file join $here cases sweep_garbled.txt] 2}
} {DIOPTER SWEEP GARBLED}

test sweep-9.1 {a NaN in a sweep file fails where the sweep is read} {
    codeOf {::diopter::sweep::sweepColumns [file join $here cases sweep_nan.txt] 2}
} {DIOPTER SWEEP GARBLED}

test sweep-9.2 {the VDS axis is the three ranges of the sweep, merged in order} {
    list [llength [::diopter::sweep::drainAxis low]] [llength [::diopter::sweep::drainAxis mid]] \
        [llength [::diopter::sweep::drainAxis high]] \
        [expr {[lsort -real [concat [::diopter::sweep::drainAxis low] [::diopter::sweep::drainAxis mid] \
            [::diopter::sweep::drainAxis high]]] eq [::diopter::sweep::drainAxis]}]
} {11 8 44 1}

test sweep-10 {a missing sweep file fails} {
    codeOf {::diopter::sweep::sweepColumns [file join $here cases no_sweep.txt] 2}
} {DIOPTER SWEEP MISSING}

test sweep-11 {a sweep file without a device's column fails} {
    set columns [::diopter::sweep::sweepColumns [file join $here cases sweep_short.txt] 2]
    codeOf {::diopter::sweep::probed $columns sweep_short.txt sg13_lv_nmos 0 0}
} {DIOPTER SWEEP MISSING}

test sweep-12 {the header names the device, corner, reference and command} {
    set header [::diopter::sweep::header nmos $tt "diopter tables limits out"]
    lmap key {device corner temp_c reference_w_um reference_ng kit command} {
        lindex [lsearch -inline -glob $header "$key *"] 1
    }
} {sg13_lv_nmos tt 27 10 2 ihp-sg13g2 diopter}

test sweep-13 {the worker count ignores the single thread that each run is given} {
    set before [::diopter::pool::cores]
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    set after [::diopter::pool::cores]
    if {$saved eq ""} {
        unset ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $saved
    }
    expr {$before == $after}
} 1

cleanupTests
