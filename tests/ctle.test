source [file join [file dirname [file normalize [info script]]] common.tcl]

# Hand readings

proc nearAll {values expected {relative 1e-6}} {
    foreach value $values want $expected {
        if {![near $value $want $relative]} {
            return "$value against $want"
        }
    }
    return ok
}

test ctle-hand-1 {cin by hand: Cgs + Cgd (1 + |A|) with no degeneration and a large CC} {
    nearAll [list [::diopter::ctlecheck::cinHand 10e-15 5e-15 1e-12 75 300e-15 2.0 1.0 5e9]] {25e-15}
} ok

test ctle-hand-2 {cin by hand: gm RS of 1 halves Cgs, and a CC equal to the gate halves the total} {
    nearAll [list [::diopter::ctlecheck::cinHand 10e-15 5e-15 0.01 100 1e-30 2.0 1.0 5e9] \
        [::diopter::ctlecheck::cinHand 10e-15 5e-15 0.01 100 1e-30 2.0 20e-15 5e9]] {20e-15 10e-15}
} ok

test ctle-hand-3 {boost by hand: none without CS or pole, 20 log(1 + gm RS) with CS shorting RS, -3 dB at the pole} {
    set omega [expr {2.0 * acos(-1) * 5e9}]
    list [expr {abs([::diopter::ctlecheck::boostHand 0.01 100 1e-30 500 1e-30 5e9]) < 1e-9}] \
        [nearAll [list [::diopter::ctlecheck::boostHand 0.01 100 1.0 500 1e-30 5e9] \
            [::diopter::ctlecheck::boostHand 1e-12 100 1e-30 500 [expr {1.0 / ($omega * 500)}] 5e9]] \
            [list [expr {20.0 * log10(2.0)}] [expr {-10.0 * log10(2.0)}]] 1e-4]
} {1 ok}

test ctle-hand-4 {a MIM of 10 by 20 um is 300 fF of area and 2.4 fF of edge} {
    nearAll [list [::diopter::ctlecheck::mim 10 20]] {302.4e-15}
} ok

test ctle-hand-5 {a value that is zero, negative, infinite or not a number fails} {
    lmap args {
        {0 5e-15 0.01 75 300e-15 2.0 1e-12 5e9}
        {10e-15 -5e-15 0.01 75 300e-15 2.0 1e-12 5e9}
        {10e-15 5e-15 0.01 75 300e-15 Inf 1e-12 5e9}
        {10e-15 5e-15 0.01 75x 300e-15 2.0 1e-12 5e9}
    } {
        codeOf {::diopter::ctlecheck::cinHand {*}$args}
    }
} {{DIOPTER CTLECHECK GARBLED} {DIOPTER CTLECHECK GARBLED} {DIOPTER CTLECHECK GARBLED} {DIOPTER CTLECHECK GARBLED}}

test ctle-hand-6 {the boost and the MIM refuse a value that is not a positive number} {
    list [codeOf {::diopter::ctlecheck::boostHand 0.01 100 300e-15 0 40e-15 5e9}] \
        [codeOf {::diopter::ctlecheck::boostHand 0.01 100 300e-15 500 nan 5e9}] \
        [codeOf {::diopter::ctlecheck::mim 10 -1}]
} {{DIOPTER CTLECHECK GARBLED} {DIOPTER CTLECHECK GARBLED} {DIOPTER CTLECHECK GARBLED}}

test ctle-hand-7 {the large-zero point has CS twice as wide and long, and nothing else moves} {
    set sizes [::diopter::ctle::readSizes [file join $here cases ctle_sizes_good.txt]]
    set large [::diopter::ctlecheck::largeZero $sizes]
    list [dict get $large CS w] [dict get $large CS l] [expr {[dict remove $large CS] eq [dict remove $sizes CS]}]
} {28.28 28.28 1}

# Start-up bench on the schematics at ss_cold, where the coupling network settles slowest

proc startupRun {name judge} {
    global root
    set corner [::diopter::corners::find [::diopter::corners::read [file join $root signoff ctle.limits.toml]] ss_cold]
    set body [::diopter::crosscheck::benchBody [file join $root benches ctle_startup.sp]]
    if {$judge ne ""} {
        if {![regsub -line {^\.csparam judge=.*$} $body ".csparam judge=$judge" body]} {
            error "the start-up bench has no judge line"
        }
    }
    set folder [file join [temporaryDirectory] ctle_startup_$name]
    file delete -force $folder
    ::diopter::spice::writeDeck $folder run.sp [join [list "* CTLE start-up, $name" [::diopter::spice::header $corner] \
        ".include [file join $root cells tia.spice]" ".include [file join $root cells ctle.spice]" $body] \n]
    lassign [dict get [::diopter::pool::run [list [list $folder run.sp]] 1] $folder] status output
    if {$status != 0} {
        error "ngspice failed in $folder"
    }
    file delete -force $folder
    return [dict get [::diopter::spice::figures $output err_mv] err_mv]
}

test ctle-startup-1 {the chain is within the row's 10 mV at the bench's judging time} {
    expr {[startupRun stated ""] <= 10.0}
} 1

test ctle-startup-2 {the same chain judged 200 ns after the ramp, before its gate has settled, is off by more than 10 mV} {
    expr {[startupRun early 200e-9] > 10.0}
} 1

test ctle-startup-3 {the bench judges at least ten of the coupling network's 2.05 us at ss_cold} {
    regexp -line {^\.csparam judge=(\S+)$} [readText [file join $root benches ctle_startup.sp]] -> judge
    expr {$judge >= 10 * 2.05e-6}
} 1

cleanupTests
