source [file join [file dirname [file normalize [info script]]] common.tcl]

set corners [::diopter::corners::read [file join $root signoff tia.limits.toml]]

proc case {label {quantities all}} {
    return [dict create label $label type nmos corner tt point {l_um 0.13 vgs 0.6 vds 0.6 vbs 0} quantities $quantities]
}

# the draw
test acceptance-1 {the same seed draws the same points} {
    expr {[::diopter::acceptance::draw 3 20 $corners] eq [::diopter::acceptance::draw 3 20 $corners]}
} 1

test acceptance-2 {another seed draws other points} {
    expr {[::diopter::acceptance::draw 3 20 $corners] ne [::diopter::acceptance::draw 4 20 $corners]}
} 1

test acceptance-3 {every point lies in the design region, and pmos at VBS = 0} {
    set outside {}
    foreach case [::diopter::acceptance::draw 3 200 $corners] {
        set point [dict get $case point]
        dict for {name range} $::diopter::acceptance::region {
            lassign $range low high
            if {[dict get $point $name] < $low || [dict get $point $name] > $high} {
                lappend outside [dict get $case label] $name
            }
        }
        if {[dict get $case type] eq "pmos" && [dict get $point vbs] != 0} {
            lappend outside [dict get $case label] vbs
        }
    }
    set outside
} {}

test acceptance-4 {the fixed points hold VDS = 0 and the largest body bias} {
    lmap case [::diopter::acceptance::fixed] {list [dict get $case point vds] [dict get $case point vbs]}
} {{0 0.0} {0 0.0} {0.5125 -0.8} {0.085 0.0}}

# the comparison
test acceptance-5 {an error is relative to the direct value} {
    dict get [::diopter::acceptance::compare [case p01] {id_w 10.3} {id_w 10.0}] id_w
} 0.030000000000000072

test acceptance-6 {a transcapacitance is taken relative to the diagonal of its row} {
    set errors [::diopter::acceptance::compare [case p01] {cds_w -0.1 csg_w 0.7} {cds_w -0.12 cdd_w 0.7 csg_w 0.75 css_w 1.0}]
    list [near [dict get $errors cds_w] [expr {0.02 / 0.7}]] [near [dict get $errors csg_w] 0.05]
} {1 1}

test acceptance-7 {a direct value of zero fails} {
    codeOf {::diopter::acceptance::compare [case p01] {gm_gds 1} {gm_gds 0}}
} {DIOPTER ACCEPTANCE ZERO}

test acceptance-8 {an error just past 3 % misses and one just under does not} {
    set measured [list [list [case p01] {id_w 0.0301 gm_id 0.0299} ""] [list [case p02] {id_w 0.0299} ""]]
    ::diopter::acceptance::misses $measured 0.03
} {p01 {{id_w 0.0301}}}

test acceptance-9 {a lookup that failed is a miss of its point} {
    ::diopter::acceptance::misses [list [list [case p01] {} "outside the grid"]] 0.03
} {p01 {{lookup {outside the grid}}}}

test acceptance-10 {worst and median in one order} {
    set measured [list [list [case p01] {id_w 0.01} ""] [list [case p02] {id_w 0.03} ""] [list [case p03] {id_w 0.02} ""]]
    lmap index {0 2 3} {lindex [dict get [::diopter::acceptance::summary $measured] id_w] $index}
} {0.03 0.02 3}

test acceptance-11 {worst and median in the other order, with an even count} {
    set measured [list [list [case p01] {id_w 0.04} ""] [list [case p02] {id_w 0.01} ""]]
    lmap index {0 2 3} {lindex [dict get [::diopter::acceptance::summary $measured] id_w] $index}
} {0.04 0.025 2}

# the score
proc ramp {count {order ascending}} {
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values [expr {$index / 1000.0}]
    }
    return [expr {$order eq "ascending" ? $values : [lreverse $values]}]
}

test acceptance-11.1 {the 99th percentile of 200 errors is the third worst, in both orders} {
    list [::diopter::acceptance::percentile [ramp 200] 99] [::diopter::acceptance::percentile [ramp 200 descending] 99]
} {0.198 0.198}

test acceptance-11.2 {the 99th percentile of 20 errors is the worst, in both orders} {
    list [::diopter::acceptance::percentile [ramp 20] 99] [::diopter::acceptance::percentile [ramp 20 descending] 99]
} {0.02 0.02}

test acceptance-11.3 {the median of unequal errors, odd and even, in both orders} {
    list [::diopter::acceptance::median {0.03 0.01 0.02}] [::diopter::acceptance::median {0.02 0.01 0.03}] \
        [::diopter::acceptance::median {0.001 0.004 0.002 0.009}] [::diopter::acceptance::median {0.009 0.002 0.004 0.001}]
} {0.02 0.02 0.003 0.003}

test acceptance-11.4 {the summary gives the 99th percentile of 200 errors whichever way they arrive} {
    set figures {}
    foreach order {ascending descending} {
        set measured {}
        set index 0
        foreach error [ramp 200 $order] {
            lappend measured [list [case [format p%03d [incr index]]] [list gds_w $error] ""]
        }
        lappend figures [lrange [dict get [::diopter::acceptance::summary $measured] gds_w] 0 3]
    }
    set figures
} {{0.2 0.198 0.1005 200} {0.2 0.198 0.1005 200}}

test acceptance-11.5 {an error just past 1 % counts above 1 % and one just inside does not} {
    set measured [list [list [case p01] {cds_w 0.0101} ""] [list [case p02] {cds_w 0.0099} ""] \
        [list [case p03] {cds_w 0.0301} ""] [list [case p04] {cds_w 0.0299} ""]]
    lrange [dict get [::diopter::acceptance::summary $measured] cds_w] 4 5
} {3 1}

test acceptance-11.6 {each point's worst quantity, whichever comes first} {
    ::diopter::acceptance::worstOfCases [list [list [case p01] {id_w 0.02 gds_w 0.011} ""] \
        [list [case p02] {id_w 0.011 gds_w 0.02} ""] [list [case p03] {} "outside the grid"]]
} {p01 {id_w 0.02} p02 {gds_w 0.02}}

test acceptance-11.6.1 {a point without a lookup is left out of a score, which names it} {
    ::diopter::acceptance::unscored [list [list [case p01] {id_w 0.02} ""] [list [case p02] {} "outside the grid"]]
} {p02}

test acceptance-11.7 {without a seed or a count the run is the gate's own draw} {
    ::diopter::acceptance::draft "" ""
} {3 20}

test acceptance-11.8 {a seed without a count draws as many points as the gate, and a count sets them} {
    list [::diopter::acceptance::draft 7 ""] [::diopter::acceptance::draft 7 200] [::diopter::acceptance::draft 7 1] \
        [::diopter::acceptance::draft 7 0200]
} {{7 20} {7 200} {7 1} {7 200}}

foreach {number count} {9 0 10 -5 11 2x0 12 1.5 13 0x10 14 { 200}} {
    test acceptance-11.$number "a count of '$count' fails" {
        codeOf {::diopter::acceptance::draft 7 $count}
    } {DIOPTER ACCEPTANCE COUNT}
}

test acceptance-11.15 {a count without a seed fails, because the gate's draw is fixed} {
    codeOf {::diopter::acceptance::draft "" 200}
} {DIOPTER ACCEPTANCE COUNT}

test acceptance-11.16 {a bad count fails before anything runs} {
    codeOf {::diopter::acceptance::check [file join $root signoff tia.limits.toml] nowhere nowhere nowhere 7 0}
} {DIOPTER ACCEPTANCE COUNT}

test acceptance-11.17 {the command line refuses a bad count with its message and a non-zero exit} {
    set status [catch {exec [info nameofexecutable] [file join $root bin diopter] check-tables \
        [file join $root signoff tia.limits.toml] nowhere nowhere nowhere 7 -5} message]
    list $status [string match "*the count must be at least 1 point: -5*" $message]
} {1 1}

# the verdict
test acceptance-12 {the pending list gives the table labels only} {
    ::diopter::acceptance::listed [file join $here cases pending_tables.txt]
} {p02 f3 a1}

test acceptance-13 {a missing pending list fails} {
    codeOf {::diopter::acceptance::listed [file join $here cases no_pending.txt]}
} {DIOPTER DATA MISSING}

test acceptance-14 {a miss that is not listed fails} {
    lindex [::diopter::acceptance::judge {p01 {{id_w 0.05}}} {} 0] 1
} {p01}

test acceptance-15 {a listed miss passes} {
    lindex [::diopter::acceptance::judge {p01 {{id_w 0.05}}} {p01} 0] 1
} {}

test acceptance-16 {a listed point that no longer misses fails} {
    lindex [::diopter::acceptance::judge {} {p07} 0] 1
} {p07}

test acceptance-17 {a scored run prints its misses and fails nothing} {
    lassign [::diopter::acceptance::judge {p01 {{id_w 0.05}}} {} 1] lines failures
    list $lines $failures
} {{{miss p01: id_w 5.00 %}} {}}

test acceptance-18 {a seed that is not an integer fails before anything runs} {
    codeOf {::diopter::acceptance::check [file join $root signoff tia.limits.toml] nowhere nowhere nowhere 1.5}
} {DIOPTER ACCEPTANCE SEED}

# the second simulation
test acceptance-19 {quantities from AC currents by hand, with the diagonal's sign turned} {
    set figures {drain_dc 1e-4 g_d_g 1e-3 g_d_d 5e-5 c_g_g -1.4e-14 c_d_g 6e-15 c_s_g 7e-15
        c_g_d 5e-15 c_d_d -7e-15 c_s_d 1e-16 c_g_s 8e-15 c_d_s -1.6e-15 c_s_s -1.1e-14}
    set values [::diopter::acceptance::fromCurrents $figures]
    lmap {name expected} {id_w 10 gm_id 10 gm_gds 20 gds_w 5 cgg_w 1.4 cdg_w 0.6 csg_w 0.7
            cgd_w 0.5 cdd_w 0.7 csd_w 0.01 cgs_w 0.8 cds_w -0.16 css_w 1.1} {
        near [dict get $values $name] $expected
    }
} {1 1 1 1 1 1 1 1 1 1 1 1 1}

test acceptance-19.1 {a second-simulation figure just past its own limit misses and one just under does not} {
    ::diopter::acceptance::secondMisses {
        {a1 cdg_w 0.63 0.69 0.1001 0.10} {a1 cdd_w 0.68 0.69 0.0999 0.10}
        {a2 ft 14.5 14.7 0.0101 0.01} {a2 ft_h21 14.5 16.2 0.1999 0.20}
    }
} {a1 {{cdg_w 0.1001}} a2 {{ft 0.0101}}}

test acceptance-20 {the direct point at VDS = 0 gives only gds/W and Cgg/W} {
    set probed {ids 0 gm -3e-11 gds 5e-5 vdss 0.1 cgg 4e-15 cgd 1e-17 cgs 3e-15 cdg 1.3e-15
        cdd 3e-17 cds -1.4e-15 csg 2e-15 csd -6e-18 css 2.3e-15 cgsol 5e-15 cgdol 5e-15 cjd 1.8e-15 cjs 4e-15}
    lsort [dict keys [::diopter::acceptance::directValues [case f1 {gds_w cgg_w}] $probed]]
} {cgg_w gds_w}

test acceptance-21 {the direct deck turns the pmos sources round} {
    set deck [::diopter::acceptance::deck [dict replace [case p01] type pmos] $corners]
    list [regexp -line {^vg 0 g dc 0.6 ac 0$} $deck] [regexp -line {^vs 0 s dc 0 ac 0$} $deck] \
        [regexp -line {^x1 d g s b sg13_lv_pmos w=10u l=0.13u ng=2$} $deck]
} {1 1 1}

cleanupTests
