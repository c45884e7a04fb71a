# Second readings of the CTLE's bench figures at tt, 27 C, on the schematics

namespace eval ::diopter::ctlecheck {
    variable frequency 5e9
    variable load 30e-15

    # The kit's MIM per area (F/um2) and per perimeter (F/um)
    variable mimArea 1.5e-15
    variable mimPerimeter 40e-18
}

proc ::diopter::ctlecheck::fail {kind message} {
    error "ctlecheck: $message" {} [list DIOPTER CTLECHECK $kind]
}

proc ::diopter::ctlecheck::requirePositive {args} {
    foreach {name value} $args {
        if {![::diopter::datafile::isNumber $value] || !($value > 0) || $value == Inf} {
            fail GARBLED "$name must be a positive number, not $value"
        }
    }
}

# Capacitance (F) of a MIM W by L um
proc ::diopter::ctlecheck::mim {w l} {
    variable mimArea
    variable mimPerimeter
    requirePositive w $w l $l
    return [expr {$mimArea * $w * $l + $mimPerimeter * 2.0 * ($w + $l)}]
}

# 1 + gm Zs at FREQUENCY, with Zs the degeneration RS in parallel with CS,
# as {real imaginary}
proc ::diopter::ctlecheck::degeneration {gm rs cs frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set x [expr {$omega * $rs * $cs}]
    set denominator [expr {1.0 + $x * $x}]
    return [list [expr {1.0 + $gm * $rs / $denominator}] [expr {-$gm * $rs * $x / $denominator}]]
}

# Input capacitance (F) seen through CC: the gate's Cgs, lifted by the
# degeneration as Cgs / |1 + gm Zs|, and Cgd with the Miller factor 1 + |A|
# of the gate-to-drain gain, in series with CC
proc ::diopter::ctlecheck::cinHand {cgs cgd gm rs cs gain cc frequency} {
    requirePositive Cgs $cgs Cgd $cgd gm $gm RS $rs CS $cs gain $gain CC $cc frequency $frequency
    lassign [degeneration $gm $rs $cs $frequency] real imaginary
    set gate [expr {$cgs / hypot($real, $imaginary) + $cgd * (1.0 + $gain)}]
    return [expr {$gate * $cc / ($gate + $cc)}]
}

# Gain at FREQUENCY over the gain at DC (dB) of a stage with gm, the
# degeneration RS parallel CS and the output pole of RL with COUT
proc ::diopter::ctlecheck::boostHand {gm rs cs rl cout frequency} {
    requirePositive gm $gm RS $rs CS $cs RL $rl Cout $cout frequency $frequency
    lassign [degeneration $gm $rs $cs $frequency] real imaginary
    set pole [expr {2.0 * acos(-1) * $frequency * $rl * $cout}]
    return [expr {20.0 * log10((1.0 + $gm * $rs) / (hypot($real, $imaginary) * hypot(1.0, $pole)))}]
}

# Operating point of M1 in the chain, with its capacitances, and its
# gate-to-drain gain at FREQUENCY
proc ::diopter::ctlecheck::opDeck {root cells} {
    variable frequency
    set probe {@n.xdut.xm1.nsg13_lv_nmos[%s]}
    set lines [list "set numdgt=12" "op"]
    foreach quantity {gm cgs cgsol cgd cgdol cdd cjd} {
        lappend lines "let $quantity = [format $probe $quantity]"
    }
    lappend lines "print gm cgs cgsol cgd cgdol cdd cjd" "ac lin 1 $frequency $frequency" \
        "let gain = mag(v(out) / v(xdut.g))" "print gain"
    return "[::diopter::crosscheck::header $root "CTLE input device at tt" $cells]vdd_tia vdd_tia 0 {vdd}
vdd_ctle vdd_ctle 0 {vdd}
iin 0 in dc 0 ac 1
xtia in mid vdd_tia 0 tia
cpd in 0 200f
xdut mid out vdd_ctle 0 ctle
cload out 0 30f
.control
[join $lines \n]
.endc
.end
"
}

# The sizes with CS four times its area, whose boost is large enough that a
# swapped sense could not hide within the tolerance
proc ::diopter::ctlecheck::largeZero {sizes} {
    foreach side {w l} {
        dict set sizes CS $side [format %.2f [expr {2.0 * [dict get $sizes CS $side]}]]
    }
    return $sizes
}

# Runs the bench and the operating point on SIZES under DIR/LABEL, and records
# the boost and, where CIN is set, the input capacitance.
proc ::diopter::ctlecheck::point {root dir label sizes cin} {
    variable frequency
    variable load
    set folder [file join $dir $label]
    file mkdir $folder
    set cell [file join $folder ctle.spice]
    set channel [open $cell w]
    puts -nonewline $channel [::diopter::netlist::ctle $sizes "ctlecheck $label"]
    close $channel
    set cells [list tia $cell]

    set benches {}
    ::diopter::crosscheck::keep benches ac {::diopter::crosscheck::runBench $root $folder ac {cin_ff boost_db} ctle $cells}
    set own {}
    ::diopter::crosscheck::keep own op {::diopter::crosscheck::runOwn $folder op [opDeck $root $cells] {gm cgs cgsol cgd cgdol cdd cjd gain}}

    set rs [::diopter::resistor::value [dict get $sizes RS w] [dict get $sizes RS l] 27]
    set rl [::diopter::resistor::value [dict get $sizes RL w] [dict get $sizes RL l] 27]
    set cs [mim [dict get $sizes CS w] [dict get $sizes CS l]]
    set cc [mim [dict get $sizes CC w] [dict get $sizes CC l]]

    if {$cin} {
        ::diopter::crosscheck::record ac.cin_ff fF "$label: Cgs / |1 + gm Zs| + Cgd (1 + |A|) of M1 at 5 GHz, in series with CC" {
            set op [::diopter::crosscheck::figures $own op]
            set cgs [expr {[dict get $op cgs] + [dict get $op cgsol]}]
            set cgd [expr {[dict get $op cgd] + [dict get $op cgdol]}]
            set hand [cinHand $cgs $cgd [dict get $op gm] $rs $cs [dict get $op gain] $cc $frequency]
            ::diopter::crosscheck::compare cin_hand [::diopter::crosscheck::figure $benches ac cin_ff] [expr {$hand * 1e15}]
        }
    }
    ::diopter::crosscheck::record ac.boost_db dB "$label: gm, RS parallel CS and the pole of RL with 30 fF and M1's Cdd" {
        set op [::diopter::crosscheck::figures $own op]
        set cout [expr {$load + [dict get $op cdd] + [dict get $op cgdol] + [dict get $op cjd]}]
        set hand [boostHand [dict get $op gm] $rs $cs $rl $cout $frequency]
        ::diopter::crosscheck::compare boost_hand [::diopter::crosscheck::figure $benches ac boost_db] $hand
    }
}

# Runs the comparisons, prints a line for each and returns the number that failed.
proc ::diopter::ctlecheck::main {root} {
    set ::diopter::crosscheck::results {}
    ::diopter::crosscheck::requireTools

    set dir [file join $root build crosscheck ctle]
    file delete -force $dir
    file mkdir $dir
    set sizes [::diopter::ctle::readSizes [file join $root design ctle sizes.txt]]
    point $root $dir sizes $sizes 1
    point $root $dir large_zero [largeZero $sizes] 0

    set failures 0
    foreach result $::diopter::crosscheck::results {
        puts [::diopter::crosscheck::formatResult $result]
        if {![dict get $result pass]} {
            incr failures
        }
    }
    puts [format "ctlecheck: %d comparisons, %d failed, runs in %s" [llength $::diopter::crosscheck::results] $failures $dir]
    return $failures
}
