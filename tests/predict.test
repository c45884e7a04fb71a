source [file join [file dirname [file normalize [info script]]] common.tcl]

proc pointCase {name} {
    return [codeOf [list ::diopter::predict::readPoint [file join $::here cases point_$name.txt]]]
}

# Resistive stand-in values of every device: gm, gmb and every capacitance zero
proc standIn {conductances} {
    set devices {}
    foreach device [::diopter::tia::devices] {
        set values [dict create id 0.0 gm 0.0 gmb 0.0 gds 1e-12]
        foreach name {cgg cgd cgs cdg cdd cds csg csd css} {
            dict set values $name 0.0
        }
        if {[dict exists $conductances $device]} {
            dict set values gds [dict get $conductances $device]
        }
        dict set devices $device $values
    }
    return $devices
}

# linear algebra
test predict-1 {a real system by hand} {
    lmap value [::diopter::predict::linearSolve {{2 1} {1 3}} {3 5}] {format %.6f $value}
} {0.800000 1.400000}

test predict-2 {a singular real system fails} {
    codeOf {::diopter::predict::linearSolve {{1 2} {2 4}} {1 2}}
} {DIOPTER PREDICT SINGULAR}

test predict-3 {a complex system by hand} {
    # (1 + j) x = 2 gives x = 1 - j, and 2 y = 4 j gives y = 2 j.
    set solution [::diopter::predict::complexSolve {{{1 1} {0 0}} {{0 0} {2 0}}} {{2 0} {0 4}}]
    lmap value [concat {*}$solution] {format %.6f $value}
} {1.000000 -1.000000 0.000000 2.000000}

test predict-4 {a complex system that needs a row swap} {
    set solution [::diopter::predict::complexSolve {{{0 0} {1 0}} {{1 0} {0 0}}} {{3 0} {5 0}}]
    lmap value [concat {*}$solution] {format %.1f $value}
} {5.0 0.0 3.0 0.0}

# device stamp
test predict-5 {the stamp conserves current and charge} {
    set values {gm 2e-3 gds 1e-4 gmb 3e-4 cgg 10e-15 cgd 3e-15 cgs 6e-15 cdg 4e-15 cdd 5e-15 cds -1e-15 csg 7e-15 csd 0.5e-15 css 9e-15}
    set stamp [::diopter::predict::stamp $values 1e9]
    set largest 0.0
    foreach column {d g s b} {
        foreach part {0 1} {
            set sum 0.0
            foreach row {d g s b} {
                set sum [expr {$sum + [lindex [dict get $stamp [list $row $column]] $part]}]
            }
            set largest [expr {max($largest, abs($sum))}]
        }
    }
    # The drain takes gm from the gate and -omega Cdg, and the gate omega Cgg.
    list [expr {$largest < 1e-18}] [lmap part [dict get $stamp {d g}] {format %.3g $part}] \
        [format %.3g [lindex [dict get $stamp {g g}] 1]] [format %.3g [lindex [dict get $stamp {d s}] 0]]
} {1 {0.002 -4e-06} 1e-05 -0.0024}

# network
test predict-6 {a resistive stand-in gives its hand-computed impedances} {
    # M1 puts 100 ohm from in to vss, M2 1 kohm from in to out and M3 1 kohm
    # from out to vdd, so Zin = 100 || 2000 and out takes half of V(in).
    set devices [standIn {M1 0.01 M2 1e-3 M3 1e-3 M4 1e-3 M5 1e-3 M6 1e-3 M7 1e-3 M8 1e-3}]
    set volts [::diopter::predict::network $devices 1.0]
    list [format %.3f [lindex [dict get $volts in] 0]] [format %.3f [lindex [dict get $volts out] 0]]
} {95.238 47.619}

test predict-7 {drain noise across the input is input-referred as it is} {
    set devices [standIn {M1 0.01 M2 1e-3 M3 1e-3 M4 1e-3 M5 1e-3 M6 1e-3 M7 1e-3 M8 1e-3}]
    set noise [dict create M1 1e-22 M2 0 M3 0 M4 0 M5 0 M6 0 M7 0 M8 0]
    format %.4f [::diopter::predict::inputNoise $devices $noise]
} 10.0000

# response shape
test predict-8 {a single pole gives its own bandwidth and no peaking} {
    set frequencies {}
    set magnitudes {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {1e6 * pow(10.0, $step / 100.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {-10 * log10(1 + pow($frequency / 5e9, 2))}]
    }
    lassign [::diopter::predict::shape $frequencies $magnitudes] bandwidth peaking
    list [expr {abs($bandwidth / 5e9 - 1) < 0.002}] $peaking
} {1 0.0}

test predict-9 {the peaking is the greatest rise, early in the list} {
    expr {[lindex [::diopter::predict::shape {1 2 3 4} {0 3 1 -5}] 1] == 3}
} 1

test predict-10 {the peaking is the greatest rise, late in the list} {
    expr {[lindex [::diopter::predict::shape {1 2 3 4} {0 1 3 -5}] 1] == 3}
} 1

test predict-11 {a response that never falls by 3 dB fails} {
    codeOf {::diopter::predict::shape {1 2 3} {0 -1 -2.9}}
} {DIOPTER PREDICT BANDWIDTH}

test predict-12 {a response of one point fails} {
    codeOf {::diopter::predict::shape {1} {0}}
} {DIOPTER PREDICT RESPONSE}

# bias
test predict-13 {M2's source sits at in, so its VBS is -V(in)} {
    dict map {name value} [::diopter::predict::bias M2 nmos {vdd 1.2 vss 0 in 0.46 n2 1.06 n3 0.93 out 0.65 g3 0.65}] {format %.3f $value}
} {vgs 0.600 vds 0.190 vbs -0.460}

test predict-14 {a pmos is seen from its source} {
    dict map {name value} [::diopter::predict::bias M3 pmos {vdd 1.2 vss 0 in 0.46 n2 1.06 n3 0.93 out 0.65 g3 0.65}] {format %.3f $value}
} {vgs 0.550 vds 0.550 vbs -0.000}

# point file
test predict-15 {the point file of the first cut reads} {
    set point [::diopter::predict::readPoint [file join $here cases point_good.txt]]
    list [dict get $point corner] [dict get $point devices M2 gm_id] [dict get $point devices M4 r] [dict size [dict get $point devices]]
} {tt 12.6481 464.3 8}

test predict-16 {a missing device fails} {
    pointCase missing_device
} {DIOPTER POINT DEVICE}

test predict-17 {a garbled gm/ID fails} {
    pointCase garbled
} {DIOPTER POINT GARBLED}

test predict-18 {M1 with another current than M2 fails} {
    pointCase branch
} {DIOPTER POINT BRANCH}

test predict-19 {a point without its corner fails} {
    pointCase no_corner
} {DIOPTER POINT CORNER}

test predict-20 {a device of the wrong type fails} {
    pointCase swapped_type
} {DIOPTER SIZES TYPE}

test predict-21 {a triode device without a resistance fails} {
    pointCase no_resistance
} {DIOPTER POINT GARBLED}

test predict-22 {a missing point file fails} {
    pointCase nothing
} {DIOPTER DATA MISSING}

# symbols
test predict-23 {cin3, cgs3 and gamma by hand} {
    set values [standIn {}]
    dict set values M2 css 30e-15
    dict set values M5 cgg 60e-15
    dict set values M1 cdd 5e-15
    dict set values M3 cgg 50e-15
    dict set values M3 cgd 20e-15
    dict set values M4 cdg 4e-15
    dict set values M4 gds 2e-3
    foreach {device gm} {M1 1e-3 M2 4e-3 M3 3e-3 M5 2e-3 M7 1e-3} {
        dict set values $device gm $gm
    }
    set fourKT [expr {4 * 1.380649e-23 * 300.15}]
    set noise [dict create M1 [expr {$fourKT * 1e-3}] M2 [expr {$fourKT * 4e-3 * 0.5}] M3 [expr {$fourKT * 3e-3}] \
        M5 [expr {$fourKT * 2e-3}] M7 [expr {$fourKT * 1e-3}] M4 0 M6 0 M8 0]
    set symbols [::diopter::predict::symbols $values $noise {name tt process tt vdd 1.2 temp 27}]
    # gamma is (1 + 2 + 3 + 2 + 1) / (1 + 4 + 3 + 2 + 1) of the devices' 4kT gm.
    list [near [dict get $symbols cin3] 295e-15] [near [dict get $symbols cgs3] 34e-15] \
        [near [dict get $symbols gamma] [expr {9.0 / 11}]] [near [dict get $symbols rds4] 500]
} {1 1 1 1}

# the check's verdict on one corner
set simulated {v_in 0.46 v_n2 1.06 v_n3 0.93 v_out 0.65 i_branch_ua 300 i_a1_ua 300 i_a2_ua 170 idd_ma 0.77
    zt_ohm 230 zin_ohm 74 bw_ghz 6 peaking_db 1.8 noise_pa 19.6 l1_nh 2.2}
set predicted {v_in 0.46 v_n2 1.06 v_n3 0.93 v_out 0.65 i_branch_ua 300 i_a1_ua 300 i_a2_ua 170 idd_ma 0.77
    zt_ohm 230 zin_ohm 74 bw_ghz 6 peaking_db 1.8 noise_pa 19.6 rin3_ohm 74 zt_rel_ohm 230 f3db_ghz 6 noise_rel_pa 19.6 l1_nh 2.2}

test predict-24 {a node voltage just past 30 mV misses and one just under does not} {
    list [::diopter::prediction::misses [dict replace $predicted v_n3 0.9601] $simulated] \
        [::diopter::prediction::misses [dict replace $predicted v_n3 0.9599] $simulated]
} {{{v_n3 0.9601 0.93}} {}}

test predict-25 {a figure just past 30 % misses, above and below} {
    list [::diopter::prediction::misses [dict replace $predicted bw_ghz 7.81] $simulated] \
        [::diopter::prediction::misses [dict replace $predicted bw_ghz 4.19] $simulated] \
        [::diopter::prediction::misses [dict replace $predicted bw_ghz 7.79] $simulated]
} {{{bw_ghz 7.81 6}} {{bw_ghz 4.19 6}} {}}

test predict-25a {a peaking just past 0.6 dB misses, above and below, and a flat response is judged too} {
    list [::diopter::prediction::misses [dict replace $predicted peaking_db 2.41] $simulated] \
        [::diopter::prediction::misses [dict replace $predicted peaking_db 1.19] $simulated] \
        [::diopter::prediction::misses [dict replace $predicted peaking_db 2.39] $simulated] \
        [::diopter::prediction::misses [dict replace $predicted peaking_db 0.59] [dict replace $simulated peaking_db 0]] \
        [::diopter::prediction::misses [dict replace $predicted peaking_db 0.61] [dict replace $simulated peaking_db 0]]
} {{{peaking_db 2.41 1.8}} {{peaking_db 1.19 1.8}} {} {} {{peaking_db 0.61 0}}}

test predict-26 {a relation is judged against the simulated figure it stands for} {
    ::diopter::prediction::misses [dict replace $predicted f3db_ghz 9.0] $simulated
} {{f3db_ghz 9.0 6}}

test predict-26a {a relation that misses is not judged where it is skipped, and a network figure still is} {
    list [::diopter::prediction::misses [dict replace $predicted f3db_ghz 9.0] $simulated $::diopter::prediction::relations] \
        [::diopter::prediction::misses [dict replace $predicted f3db_ghz 9.0 bw_ghz 7.81] $simulated $::diopter::prediction::relations]
} {{} {{bw_ghz 7.81 6}}}

test predict-27 {a missing figure fails} {
    codeOf {::diopter::prediction::misses [dict remove $predicted l1_nh] $simulated}
} {DIOPTER PREDICTION MISSING}

test predict-28 {a simulated figure of zero fails} {
    codeOf {::diopter::prediction::misses $predicted [dict replace $simulated zin_ohm 0]}
} {DIOPTER PREDICTION ZERO}

test predict-29 {the pending list gives the prediction labels only} {
    set file [makeFile "diopter:predict:ff:f3db_ghz  a listed miss\ndiopter:tables:p02  another kind\ndiopter:predict:ss_cold:noise_rel_pa  a second\n" pending_predict.txt]
    ::diopter::acceptance::listed $file diopter:predict {\w+:\w+}
} {ff:f3db_ghz ss_cold:noise_rel_pa}

test predict-30 {the reference deck measures every figure the check compares} -body {
    set corner {name tt process tt vdd 1.2 temp 27}
    set sizes [::diopter::tia::readSizes [file join $root design tia sizes.txt]]
    set deck [::diopter::prediction::deck $corner [file join $root cells tia.spice] $sizes]
    lmap name $::diopter::prediction::simulated {regexp -line "^echo \"$name = " $deck}
} -cleanup {
    ::diopter::tia::use base
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

# wiring and the adjoint network
test predict-31 {a wiring capacitance from in to out sets the hand-computed admittance} {
    # With only M1's 10 mS to ground at in and M3's 1 mS at out, 10 fF from in to
    # out gives Y(in, out) = -j omega 10 fF, and 5 fF to vss adds to Y(in, in) alone.
    set devices [standIn {M1 0.01 M3 1e-3}]
    lassign [::diopter::predict::matrices $devices {{in out} 10e-15 {in vss} 5e-15}] conductance capacitance
    list [format %.3g [lindex $capacitance 0 3]] [format %.3g [lindex $capacitance 3 0]] \
        [format %.3g [lindex $capacitance 0 0]] [format %.3g [lindex $capacitance 3 3]]
} {-1e-14 -1e-14 2.15e-13 4e-14}

test predict-32 {the adjoint solve gives the transfers that injections at each node give} {
    set devices [standIn {M1 0.01 M2 1e-3 M3 1e-3 M4 1e-3 M5 1e-3 M6 1e-3 M7 1e-3 M8 1e-3}]
    dict set devices M2 gm 5e-3
    dict set devices M2 cgs 20e-15
    dict set devices M2 css 30e-15
    set matrices [::diopter::predict::matrices $devices {{in out} 4e-15}]
    set adjoint [::diopter::predict::solveNetwork $matrices 3e9 {out 1.0} 1]
    set worst 0.0
    foreach node {in n2 n3 out g3} transfer $adjoint {
        set direct [lindex [::diopter::predict::solveNetwork $matrices 3e9 [list $node 1.0]] 3]
        set worst [expr {max($worst, [::diopter::predict::magnitude [::diopter::predict::subtract $direct $transfer]])}]
    }
    # Every transfer is of the order of 100 ohm.
    list [expr {$worst < 1e-9}] [expr {[::diopter::predict::magnitude [lindex $adjoint 0]] > 10}]
} {1 1}

test predict-33 {drain noise across the input is input-referred as it is with wiring at the input too} {
    set devices [standIn {M1 0.01 M2 1e-3 M3 1e-3 M4 1e-3 M5 1e-3 M6 1e-3 M7 1e-3 M8 1e-3}]
    set bare [::diopter::predict::inputNoise $devices [dict create M1 1e-22 M2 0 M3 0 M4 0 M5 0 M6 0 M7 0 M8 0] {{in vss} 100e-15}]
    format %.4f $bare
} 10.0000

# the grid of a point's widths
test predict-34 {a point names the grid of its widths, and one that names none was written on the first grid} {
    list [dict get [::diopter::predict::readPoint [file join $here cases point_grid_full.txt]] grid] \
        [dict get [::diopter::predict::readPoint [file join $here cases point_good.txt]] grid]
} {full first}

test predict-35 {a point that names an unknown grid fails} {
    pointCase grid_unknown
} {DIOPTER POINT GRID}

# reversed devices
test predict-36 {a reversed device is looked up at VGD, VSD and VBD, by hand} {
    set point [::diopter::predict::mirrored {vgs 0.4 vds -0.2 vbs -0.5}]
    lmap name {vgs vds vbs} {format %.4f [dict get $point $name]}
} {0.6000 0.2000 -0.3000}

test predict-37 {a device with its drain at 0 and its source at 0.6 V carries the current of its mirror, from the table by hand} {
    set table [::diopter::tables::parse [readText [file join $here cases table_nmos_tt.txt]] table nmos tt]
    set point [::diopter::predict::mirrored {vgs 0.0 vds -0.6 vbs -0.6}]
    format %.4g [::diopter::predict::current $table 10.0 0.13 $point]
} {0.0002573}

cleanupTests
