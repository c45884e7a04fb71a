source [file join [file dirname [file normalize [info script]]] common.tcl]

set trimmed [file join $here cases table_nmos_tt.txt]
set text [readText $trimmed]
set table [::diopter::tables::parse $text $trimmed nmos tt]

proc at {length gate drain bulk {names {}}} {
    return [::diopter::tables::lookup $::table [dict create l_um $length vgs $gate vds $drain vbs $bulk] $names]
}

proc parseEdited {from to args} {
    set edited [string map [list $from $to] $::text]
    if {$edited eq $::text} {
        error "the edit $from changed nothing"
    }
    return [codeOf [list ::diopter::tables::parse $edited case {*}$args]]
}

# interpolation
test tables-1 {a grid point gives the stored row} {
    set values [at 0.13 0.6 0.6 0 {id_w gm_id cgg_w cds_w}]
    list [near [dict get $values id_w] 25.733] [near [dict get $values gm_id] 9.6599] \
        [near [dict get $values cgg_w] 1.4163] [near [dict get $values cds_w] -0.14413]
} {1 1 1 1}

test tables-2 {ID/W is interpolated in its logarithm and gm/ID linearly, midway in VGS} {
    set values [at 0.13 0.5875 0.6 0 {id_w gm_id cgg_w}]
    list [near [dict get $values id_w] [expr {sqrt(20.006 * 25.733)}]] \
        [near [dict get $values gm_id] [expr {(10.492 + 9.6599) / 2}]] \
        [near [dict get $values cgg_w] [expr {(1.3949 + 1.4163) / 2}]]
} {1 1 1}

test tables-3 {L is interpolated in ln L} {
    set values [at [expr {sqrt(0.13 * 0.15)}] 0.6 0.6 0 {id_w gm_id}]
    list [near [dict get $values id_w] [expr {sqrt(25.733 * 31.145)}]] \
        [near [dict get $values gm_id] [expr {(9.6599 + 8.8127) / 2}]]
} {1 1}

test tables-3.1 {the capacitance matrix is interpolated in L itself, the other columns in ln L} {
    set fraction [expr {log(0.14 / 0.13) / log(0.15 / 0.13)}]
    set values [at 0.14 0.6 0.6 0 {cgg_w cds_w id_w gm_id}]
    list [near [dict get $values cgg_w] [expr {(1.4163 + 1.5821) / 2}]] \
        [near [dict get $values cds_w] [expr {(-0.14413 - 0.21281) / 2}]] \
        [near [dict get $values id_w] [expr {exp((1 - $fraction) * log(25.733) + $fraction * log(31.145))}]] \
        [near [dict get $values gm_id] [expr {(1 - $fraction) * 9.6599 + $fraction * 8.8127}]]
} {1 1 1 1}

test tables-3.2 {a bracket carries both weights, and one grid value has weight 1 in each} {
    set weights {}
    foreach {name value} {vgs 0.58 l_um 0.14} {
        lappend weights [lmap step [::diopter::tables::bracket $table $name $value] {
            list [lindex $step 0] {*}[lmap weight [lrange $step 1 2] {format %.4f $weight}]
        }]
    }
    list [::diopter::tables::bracket $table l_um 0.15] {*}$weights
} {{{1 1.0 1.0}} {{0 0.8000 0.8000} {1 0.2000 0.2000}} {{0 0.4821 0.5000} {1 0.5179 0.5000}}}

test tables-4 {two axes at once weigh the four corners} {
    # VGS 0.58 and VDS 0.605 are each a fifth of the way along their cells.
    set expected [expr {0.64 * 10.492 + 0.16 * 9.6599 + 0.16 * 10.433 + 0.04 * 9.6111}]
    near [dict get [at 0.13 0.58 0.605 0 gm_id] gm_id] $expected
} 1

test tables-5 {a zero at VDS = 0 turns the logarithmic interpolation linear} {
    set values [at 0.13 0.6 0.3 0 {id_w gds_w gm_id}]
    list [near [dict get $values id_w] [expr {25.733 / 2}]] \
        [near [dict get $values gds_w] [expr {sqrt(255.39 * 13.326)}]] \
        [near [dict get $values gm_id] [expr {(7.7651 + 9.6599) / 2}]]
} {1 1 1}

test tables-6 {VBS is an axis of its own} {
    near [dict get [at 0.13 0.6 0.6 -0.05 id_w] id_w] [expr {sqrt(25.733 * 23.036)}]
} 1

test tables-7 {the grid's own edges are inside} {
    list [codeOf {at 0.15 0.575 0.625 -0.1}] [codeOf {at 0.13 0.6 0 0}]
} {ok ok}

foreach {number name low high} {
    8 l_um 0.1299 0.1501
    9 vgs 0.5749 0.6001
    10 vds -0.0001 0.6251
    11 vbs -0.1001 0.0001
} {
    foreach {edge value} [list below $low above $high] {
        set point [dict create l_um 0.14 vgs 0.58 vds 0.61 vbs -0.05]
        dict set point $name $value
        test tables-$number-$edge "a lookup just $edge the $name axis fails" {
            codeOf {::diopter::tables::lookup $table $point}
        } {DIOPTER TABLE RANGE}
    }
}

test tables-12 {a point without an axis fails} {
    codeOf {::diopter::tables::lookup $table {l_um 0.13 vgs 0.6 vds 0.6}}
} {DIOPTER TABLE POINT}

test tables-13 {a point whose value is not a number fails} {
    codeOf {::diopter::tables::lookup $table {l_um 0.13 vgs 0.6x vds 0.6 vbs 0}}
} {DIOPTER TABLE POINT}

test tables-14 {an unknown quantity fails} {
    codeOf {at 0.13 0.6 0.6 0 gm_over_id}
} {DIOPTER TABLE QUANTITY}

# inversion
test tables-15 {gm/ID at a grid value gives that VGS} {
    near [dict get [::diopter::tables::invert $table 10.492 0.13 0.6 0] vgs] 0.575
} 1

test tables-16 {gm/ID midway gives VGS midway and ID/W there} {
    set values [::diopter::tables::invert $table [expr {(10.492 + 9.6599) / 2}] 0.13 0.6 0]
    list [near [dict get $values vgs] 0.5875] [near [dict get $values id_w] [expr {sqrt(20.006 * 25.733)}]]
} {1 1}

test tables-17 {gm/ID out of the table's reach fails} {
    list [codeOf {::diopter::tables::invert $table 12 0.13 0.6 0}] \
        [codeOf {::diopter::tables::invert $table 9.5 0.13 0.6 0}]
} {{DIOPTER TABLE RANGE} {DIOPTER TABLE RANGE}}

test tables-18 {gm/ID that is not a positive number fails} {
    list [codeOf {::diopter::tables::invert $table 0 0.13 0.6 0}] [codeOf {::diopter::tables::invert $table ten 0.13 0.6 0}]
} {{DIOPTER TABLE POINT} {DIOPTER TABLE POINT}}

# reader
test tables-19 {the trimmed table reads as a 2 x 2 x 3 x 2 grid} {
    lmap name {l_um vgs vds vbs} {llength [dict get $table axes $name]}
} {2 2 3 2}

test tables-20 {a missing column fails} {
    parseEdited " css_w " " "
} {DIOPTER DATA COLUMN}

test tables-21 {a garbled number fails} {
    parseEdited " 25.733 " " 25.7x3 "
} {DIOPTER DATA GARBLED}

test tables-22 {a NaN fails} {
    parseEdited " 25.733 " " nan "
} {DIOPTER DATA GARBLED}

test tables-23 {an infinite value fails} {
    parseEdited " 25.733 " " inf "
} {DIOPTER DATA GARBLED}

test tables-24 {a file cut short by whole rows fails} {
    set lines [split [string trim $text] \n]
    codeOf {::diopter::tables::parse [join [lrange $lines 0 end-1] \n] case}
} {DIOPTER DATA TRUNCATED}

test tables-25 {a file cut in the middle of a row fails} {
    codeOf {::diopter::tables::parse [string range [string trim $text] 0 end-20] case}
} {DIOPTER DATA GARBLED}

test tables-26 {an unknown device fails} {
    parseEdited "device sg13_lv_nmos" "device sg13_lv_zmos"
} {DIOPTER TABLE DEVICE}

test tables-27 {a kit that is not on this machine fails} {
    parseEdited "# kit ihp-sg13g2" "# kit nokit"
} {DIOPTER KIT MISSING}

test tables-28 {an nmos table asked for as pmos fails} {
    codeOf {::diopter::tables::parse $text case pmos}
} {DIOPTER TABLE DEVICE}

test tables-29 {a table of another corner fails} {
    codeOf {::diopter::tables::parse $text case nmos ss}
} {DIOPTER TABLE CORNER}

test tables-30 {a header without the command that made it fails} {
    parseEdited "# command " "# commando "
} {DIOPTER DATA COLUMN}

test tables-31 {a grid point given twice fails} {
    parseEdited "0.13 0.575 0.000 -0.100" "0.13 0.575 0.000 0.000"
} {DIOPTER DATA GARBLED}

test tables-32 {a table with a header and no rows fails} {
    set lines [split $text \n]
    set header [lsearch -all -inline -regexp $lines {^(#|l_um )}]
    codeOf {::diopter::tables::parse [join $header \n] case}
} {DIOPTER DATA EMPTY}

test tables-33 {a missing file fails} {
    codeOf {::diopter::tables::read [file join $here cases no_such_table.txt]}
} {DIOPTER DATA MISSING}

test tables-34 {a type that does not name the device fails} {
    parseEdited "# type nmos" "# type pmos"
} {DIOPTER TABLE DEVICE}

test tables-35 {columns out of their order fail} {
    parseEdited "cj_db_w cj_sb_w" "cj_sb_w cj_db_w"
} {DIOPTER DATA COLUMN}

test tables-36 {an unknown device type fails} {
    codeOf {::diopter::tables::model zmos}
} {DIOPTER TABLE DEVICE}

# quantities from an operating point
set probed {ids 1e-4 gm 1e-3 gds 5e-5 vdss 0.2 cgg 4e-15 cgd 1e-17 cgs 3e-15 cdg 1.3e-15
    cdd 3e-17 cds -1.4e-15 csg 2e-15 csd -6e-18 css 2.3e-15 cgsol 5e-15 cgdol 5e-15 cjd 1.8e-15 cjs 4e-15}

test tables-37 {the quantities of a 10 um device by hand} {
    set values [::diopter::tables::derive $probed 10]
    lmap {name expected} [list id_w 10 gm_id 10 gm_gds 20 gds_w 5 cgg_w 1.4 \
        ft [expr {1e-3 / (2 * 3.14159265358979 * 14e-15) / 1e9}] \
        cgd_w 0.501 cgs_w 0.8 cdg_w 0.63 cdd_w 0.683 cds_w -0.14 csg_w 0.7 csd_w -0.0006 css_w 1.13 \
        cov_gs_w 0.5 cov_gd_w 0.5 cj_db_w 0.18 cj_sb_w 0.4 vdsat 0.2] {
        near [dict get $values $name] $expected
    }
} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test tables-38 {an operating point with no current fails} {
    codeOf {::diopter::tables::derive [dict replace $probed ids 0] 10}
} {DIOPTER TABLE SIGN}

test tables-39 {at VDS = 0 the current terms are zero and gm/ID is its limit} {
    set values [::diopter::tables::deriveAtZero [dict replace $probed ids 0 gm -3e-11] [dict replace $probed gm 2e-3] 10]
    list [dict get $values id_w] [dict get $values gm_gds] [dict get $values ft] \
        [near [dict get $values gm_id] 20] [near [dict get $values gds_w] 5]
} {0 0 0 1 1}

test tables-40 {an operating point without a quantity fails} {
    codeOf {::diopter::tables::derive [dict remove $probed cjs] 10}
} {DIOPTER TABLE MISSING}

test tables-41 {the grid is one byte array of 19 doubles a point, which holds a full nmos table in 74 MB} {
    set grid [dict get [::diopter::tables::parse $text $trimmed nmos tt] grid]
    set representation [tcl::unsupported::representation $grid]
    list [lindex $representation 3] [string length $grid] [expr {[string length $grid] / 24}] \
        [string match "*no string representation*" $representation]
} {bytearray 3648 152 1}

test tables-42 {a lookup of a few quantities gives the values that a lookup of all gives} {
    set all [at 0.14 0.58 0.61 -0.05]
    set few [at 0.14 0.58 0.61 -0.05 {css_w id_w}]
    list [expr {[dict get $few css_w] == [dict get $all css_w]}] [expr {[dict get $few id_w] == [dict get $all id_w]}] \
        [expr {[dict get $all css_w] != [dict get $all id_w]}]
} {1 1 1}

# a table held to fewer values of its axes
test tables-43 {a table held to one VGS and one VBS gives the full table's rows there} {
    set held [::diopter::tables::restrict $table {vgs {0.6} vbs {0}}]
    set point {l_um 0.14 vgs 0.6 vds 0.61 vbs 0}
    list [lmap name {l_um vgs vds vbs} {llength [dict get $held axes $name]}] \
        [expr {[::diopter::tables::lookup $held $point] eq [::diopter::tables::lookup $table $point]}] \
        [string length [dict get $held grid]]
} {{2 1 3 1} 1 912}

test tables-44 {a held table has no grid value between its kept ones} {
    set held [::diopter::tables::restrict $table {vgs {0.6}}]
    codeOf {::diopter::tables::lookup $held {l_um 0.13 vgs 0.59 vds 0.6 vbs 0}}
} {DIOPTER TABLE RANGE}

test tables-45 {a kept value that is not on the table's axis fails} {
    codeOf {::diopter::tables::restrict $table {vgs {0.6 0.5875}}}
} {DIOPTER TABLE GRID}

proc offAxis {values axis} {
    lmap value $values {
        set near 0
        foreach other $axis {
            if {abs($other - $value) < 1e-9} {
                set near 1
                break
            }
        }
        expr {$near ? [continue] : $value}
    }
}

test tables-46 {the first grid's values are values of the present grid} {
    set first [::diopter::sweep::gridAxes first]
    list [llength [dict get $first l_um]] [llength [dict get $first vgs]] [llength [dict get $first vds]] \
        [offAxis [dict get $first l_um] $::diopter::sweep::lengths] [offAxis [dict get $first vgs] [::diopter::sweep::gateAxis]] \
        [offAxis [dict get $first vds] [::diopter::sweep::drainAxis]]
} {20 49 55 {} {} {}}

test tables-47 {the full grid keeps every axis, and an unknown grid fails} {
    list [::diopter::sweep::gridAxes full] [codeOf {::diopter::sweep::gridAxes nokit}]
} {{} {DIOPTER TABLE GRID}}

cleanupTests
