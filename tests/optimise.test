source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [file join $root signoff tia.limits.toml]
set rows [::diopter::corners::binding $limits]

# Figures of one corner that meet every row with room to spare
proc passing {args} {
    set figures [dict create zt_dbohm 47.0 bw_ghz 6.0 peaking_db 1.0 zin_ohm 80.0 noise_pa 20.0 idd_ma 1.0 \
        gm2_ms 4.0 gm3_ms 4.0 gout_ms 4.0 headroom_m1 0.1 headroom_m2 0.1 headroom_m3 0.1 headroom_m5 0.1 headroom_m7 0.1]
    return [dict merge $figures $args]
}

# Constraints that are violated, as a sorted list of constraint:corner
proc violated {figures} {
    set found {}
    foreach constraint [::diopter::optimise::constraints $::rows $figures] {
        if {[dict get $constraint violation] > 0} {
            lappend found [dict get $constraint constraint]:[dict get $constraint corner]
        }
    }
    return [lsort $found]
}

proc caseFile {name} {
    return [file join $::here cases $name]
}

# binding rows
test optimise-1 {the locked limits give the binding rows without samples, stretch or corner lists} {
    lmap row $rows {dict get $row name}
} {zt bw noise idd peaking zin startup}

test optimise-2 {a row with both a least and a greatest value fails} {
    codeOf {::diopter::corners::binding [caseFile limits_two_bounds.toml]}
} {DIOPTER DATA COLUMN}

test optimise-3 {a row whose limit is a word fails} {
    codeOf {::diopter::corners::binding [caseFile limits_garbled_limit.toml]}
} {DIOPTER DATA GARBLED}

test optimise-4 {a missing limits file fails} {
    codeOf {::diopter::corners::binding [caseFile nothing.toml]}
} {DIOPTER DATA MISSING}

# constraints just past each limit
test optimise-5 {figures with room to spare meet every constraint} {
    list [violated [dict create tt [passing] ss [passing]]] \
        [::diopter::optimise::verdict [::diopter::optimise::constraints $rows [dict create tt [passing]]]]
} {{} feasible}

foreach {number figure under over constraint} {
    6  zt_dbohm   45.99 46.01 zt
    7  bw_ghz     5.29  5.31  bw
    8  noise_pa   35.01 34.99 noise
    9  idd_ma     2.401 2.399 idd
    10 peaking_db 1.31  1.29  peaking
    11 zin_ohm    120.1 119.9 zin
    12 headroom_m2 0.049 0.051 headroom_m2
    13 headroom_m7 0.049 0.051 headroom_m7
} {
    test optimise-$number "$constraint just past its limit or margin fails and just inside passes" {
        list [violated [dict create ss_cold [passing $figure $under]]] [violated [dict create ss_cold [passing $figure $over]]]
    } [list $constraint:ss_cold {}]
}

test optimise-14 {a gm2 spread just past 1.5 to 1 fails, in both orders of the corners} {
    list [violated [dict create tt [passing gm2_ms 4.0] ff [passing gm2_ms 6.04]]] \
        [violated [dict create tt [passing gm2_ms 6.04] ff [passing gm2_ms 4.0]]] \
        [violated [dict create tt [passing gm2_ms 4.0] ff [passing gm2_ms 5.96]]]
} {spread_gm2:all spread_gm2:all {}}

test optimise-15 {the output conductance's spread is taken from the greatest and least of three corners} {
    set constraint [lindex [lsearch -all -inline -index 1 [::diopter::optimise::constraints $rows \
        [dict create tt [passing gout_ms 5.0] ss [passing gout_ms 3.0] ff [passing gout_ms 6.3]]] spread_gout] 0]
    format %.3f [dict get $constraint value]
} 2.100

test optimise-16 {a corner whose loop does not settle counts as violated} {
    violated [dict create tt [passing] ss_cold {}]
} {dc:ss_cold}

test optimise-17 {violations are weighted per dB and per 12 % of the limit} {
    set constraints [::diopter::optimise::constraints $rows [dict create tt [passing zt_dbohm 45.0 bw_ghz 4.0 headroom_m1 0.0]]]
    lmap constraint $constraints {
        expr {[dict get $constraint violation] > 0 ? "[dict get $constraint constraint]=[format %.2f [dict get $constraint violation]]" : [continue]}
    }
} {zt=1.00 bw=2.01 headroom_m1=1.00}

test optimise-18 {a spec out of reach is infeasible and its row is reported with corner and figure} {
    set reach [::diopter::corners::binding [caseFile limits_out_of_reach.toml]]
    set figures [dict create tt [passing]]
    set constraints [::diopter::optimise::constraints $reach $figures]
    set report [::diopter::optimise::report [::diopter::optimise::verdict $constraints] $figures $constraints {} start 1 3 0]
    list [::diopter::optimise::verdict $constraints] [regexp {zt\s+tt\s+47 against 80} $report] [regexp {^Optimiser: infeasible} $report]
} {infeasible 1 1}

test optimise-19a {the margins tighten bw, peaking and idd, and the rows keep their own limits} {
    set found {}
    foreach row $rows {
        lappend found [dict get $row name]=[dict get $row limit]/[::diopter::optimise::marginal $row]
    }
    set found
} {zt=46/46 bw=5/5.3 noise=35/35 idd=2.5/2.4 peaking=2/1.3 zin=120/120 startup=10/10}

test optimise-19b {a row tighter than its margin keeps its own limit, on either bound} {
    list [::diopter::optimise::marginal {name bw figure ac.bw_ghz bound min limit 6}] \
        [::diopter::optimise::marginal {name peaking figure ac.peaking_db bound max limit 1.2}]
} {6 1.2}

test optimise-19c {the worse view is the lower bandwidth and the higher peaking, in either order} {
    set wells {bw_hz 4.5e9 peaking_db 2.0}
    set bare {bw_hz 4.8e9 peaking_db 3.5}
    list [::diopter::predict::worstView $wells $bare bw_hz] [::diopter::predict::worstView $bare $wells bw_hz] \
        [::diopter::predict::worstView $wells $bare peaking_db] [::diopter::predict::worstView $bare $wells peaking_db]
} {4.5e9 4.5e9 3.5 3.5}

test optimise-19d {a figure with no worse view defined fails} {
    codeOf {::diopter::predict::worstView {zin_ohm 1} {zin_ohm 2} zin_ohm}
} {DIOPTER PREDICT VIEW}

test optimise-19e {without wells every junction is 0 and the rest is kept} {
    set values [::diopter::predict::withoutWells {M3 {gm 0.01 cwell 69e-15} M1 {gm 0.002} R3 {g 0.003}}]
    list [dict get $values M3 cwell] [dict get $values M3 gm] [dict exists $values M1 cwell] [dict get $values R3 g]
} {0.0 0.01 0 0.003}

test optimise-19 {no constraint at all is never feasible} {
    ::diopter::optimise::verdict {}
} infeasible

test optimise-20 {rows that the prediction has no figure for are named} {
    ::diopter::optimise::unjudged $rows
} startup

# worst figures of the report
test optimise-21 {the report gives the least headroom of a corner, in both orders} {
    set one [::diopter::optimise::report feasible [dict create tt [passing headroom_m1 0.06 headroom_m7 0.2]] {} {} start 1 1 0]
    set two [::diopter::optimise::report feasible [dict create tt [passing headroom_m1 0.2 headroom_m7 0.06]] {} {} start 1 1 0]
    list [regexp {\m60$} [lindex [split $one \n] 2]] [regexp {\m60$} [lindex [split $two \n] 2]]
} {1 1}

test optimise-22 {the Z_T spread is the greatest over the least, in both orders} {
    set low [passing zt_dbohm 46.0]
    set high [passing zt_dbohm 52.0]
    list [format %.4f [lindex [::diopter::optimise::product [dict create tt $low ff $high]] 1]] \
        [format %.4f [lindex [::diopter::optimise::product [dict create tt $high ff $low]] 1]]
} {1.9953 1.9953}

test optimise-44 {a Z_T printed as a whole number of dB is taken as it is} {
    format %.4f [dict get [lindex [::diopter::optimise::product [dict create ff [passing zt_dbohm 46 bw_ghz 5.0]]] 0] ff]
} 0.9976

test optimise-23 {the Z_T x BW product of a corner by hand} {
    # 200 ohm at 46.0206 dB times 5 GHz is 1 THz ohm.
    format %.4f [dict get [lindex [::diopter::optimise::product [dict create tt [passing zt_dbohm 46.0206 bw_ghz 5.0]]] 0] tt]
} 1.0000

# unit cube
test optimise-24 {values survive the unit cube, on log and linear scales} {
    set values [dict get [::diopter::optimise::readValues [caseFile optimum_good.txt]] values]
    set back [::diopter::optimise::fromCube [::diopter::optimise::toCube $values]]
    set worst 0.0
    dict for {name value} $values {
        set worst [expr {max($worst, abs([dict get $back $name] - $value) / $value)}]
    }
    list [expr {$worst < 1e-12}] [lindex [::diopter::optimise::toCube $values] 0]
} [list 1 [expr {log(300 / 20.0) / log(1500 / 20.0)}]]

test optimise-25 {lengths are put on the 10 nm grid and never under 0.13 um} {
    set values [::diopter::optimise::rounded {l_m1 0.3449 l_m2 0.1301 i_a1_ua 123.456}]
    list [dict get $values l_m1] [dict get $values l_m2] [dict get $values i_a1_ua]
} {0.34 0.13 123.456}

# point files
test optimise-26 {a good point file reads} {
    dict get [::diopter::optimise::readValues [caseFile optimum_good.txt]] values gm_id_m5
} 15

test optimise-27 {a value at the edge of its range reads} {
    dict get [::diopter::optimise::readValues [caseFile optimum_edge.txt]] values i_branch_ua
} 1500

foreach {number name code} {
    28 garbled    {DIOPTER DATA GARBLED}
    29 missing    {DIOPTER OPTIMISE VARIABLE}
    30 past_range {DIOPTER OPTIMISE RANGE}
    31 unknown    {DIOPTER OPTIMISE VARIABLE}
    32 twice      {DIOPTER OPTIMISE VARIABLE}
    33 nothing    {DIOPTER DATA MISSING}
    46 nan        {DIOPTER DATA GARBLED}
    47 inf        {DIOPTER DATA GARBLED}
    48 hex        {DIOPTER DATA GARBLED}
} {
    test optimise-$number "a point file that is $name fails" {
        codeOf [list ::diopter::optimise::readValues [caseFile optimum_$name.txt]]
    } $code
}

test optimise-34 {a point file round-trips} {
    set values [dict get [::diopter::optimise::readValues [caseFile optimum_good.txt]] values]
    set file [file join $root build tests optimise point.txt]
    ::diopter::optimise::writeValues $file $values {{a note}}
    set again [::diopter::optimise::readValues $file]
    list [expr {[dict get $again values] eq $values}] [dict get $again header]
} {1 {{a note}}}

test optimise-35 {the committed starts read, as the candidate that their columns give} -body {
    set starts [::diopter::optimise::readStarts [file join $root design tia starts.txt]]
    list [dict keys $starts] [dict get $starts first_cut r_m4_ohm] $::diopter::optimise::candidate
} -cleanup {
    ::diopter::optimise::useCandidate base
} -result {{degenerated_run base_run first_cut budget attempt3_first} 464.3 degenerated}

test optimise-36 {a start cut short fails} {
    codeOf {::diopter::optimise::readStarts [caseFile starts_garbled.txt]}
} {DIOPTER DATA GARBLED}

test optimise-37 {a start outside a range fails} {
    codeOf {::diopter::optimise::readStarts [caseFile starts_past_range.txt]}
} {DIOPTER OPTIMISE RANGE}

test optimise-38 {a search result without its objective fails} {
    codeOf {::diopter::optimise::headerValue {{violation 0}} objective result.txt}
} {DIOPTER OPTIMISE RESULT}

test optimise-45 {drawn starts repeat with their seed and lie within 0.15 of the first start, inside the cube} {
    set starts [::diopter::optimise::readStarts [file join $root design tia starts.txt]]
    set one [::diopter::optimise::drawStarts $starts 1 4]
    set again [::diopter::optimise::drawStarts $starts 1 4]
    set other [::diopter::optimise::drawStarts $starts 2 4]
    set first [::diopter::optimise::toCube [lindex $starts 1]]
    set farthest 0.0
    set inside 1
    foreach {name values} [lrange $one [llength $starts] end] {
        foreach position [::diopter::optimise::toCube $values] origin $first {
            set farthest [expr {max($farthest, abs($position - $origin))}]
            set inside [expr {$inside && $position >= -1e-12 && $position <= 1 + 1e-12}]
        }
    }
    list [expr {[llength $one] - [llength $starts]}] [expr {$one eq $again}] [expr {$one ne $other}] \
        [expr {$farthest <= 0.15 + 1e-9}] $inside [lindex $one [llength $starts]]
} {8 1 1 1 1 drawn1}
::diopter::optimise::useCandidate base

test optimise-49 {a data file is written with its folder and reads back} {
    set file [file join $root build tests optimise written deep lines.txt]
    file delete -force [file join $root build tests optimise written]
    ::diopter::datafile::write $file {{# note} {name value} {a 1.5}}
    dict get [lindex [dict get [::diopter::datafile::read $file {name value} {value}] rows] 0] value
} 1.5

# sizes
test optimise-39 {fingers near 5 um, never under the least finger width} {
    list [::diopter::optimise::fingers 12.0] [::diopter::optimise::fingers 0.64] [::diopter::optimise::fingers 0.25] \
        [::diopter::optimise::fingers 2.4] [::diopter::optimise::fingers 47.6]
} {2 1 1 1 10}

test optimise-40 {widths land on whole fingers of the 10 nm grid} {
    set sizes [::diopter::optimise::gridSizes {M1 {type nmos w 12.345 l 0.3 nf 2} M7 {type nmos w 0.25 l 0.13 nf 1}}]
    list [dict get $sizes M1 w] [dict get $sizes M1 l] [dict get $sizes M7 w]
} {12.34 0.30 0.30}

test optimise-41 {the devices of a point carry one branch current and M4's resistance} {
    set devices [::diopter::optimise::devices [dict get [::diopter::optimise::readValues [caseFile optimum_good.txt]] values]]
    list [dict get $devices M1 id] [dict get $devices M3 id] [dict get $devices M4 r] [dict get $devices M8 l] \
        [dict get $devices M3 type]
} {0.0003 0.0003 500 0.5 pmos}

# missing inputs of a search
test optimise-42 {a search without its wiring file fails} {
    codeOf {::diopter::optimise::context $limits [file join $root build tables] [caseFile nothing.txt] {} [file join $root build tests optimise]}
} {DIOPTER WIRING MISSING}

test optimise-43 {a design without its tables fails} {
    set values [dict get [::diopter::optimise::readValues [caseFile optimum_good.txt]] values]
    codeOf {::diopter::optimise::design $values [::diopter::corners::read $limits] [caseFile no_tables]}
} {DIOPTER DATA MISSING}

# the grid an optimum was searched on
test optimise-44 {an optimum that names no grid was searched on the first grid, and one that names full on the full grid} {
    list [::diopter::optimise::gridOf {{Independent set} {status feasible}} optimum.txt] \
        [::diopter::optimise::gridOf {{status feasible} {grid full}} optimum.txt]
} {first full}

test optimise-45 {an optimum whose grid line is garbled or names an unknown grid fails} {
    list [codeOf {::diopter::optimise::gridOf {{grid}} optimum.txt}] [codeOf {::diopter::optimise::gridOf {{grid full first}} optimum.txt}] \
        [codeOf {::diopter::optimise::gridOf {{grid nokit}} optimum.txt}]
} {{DIOPTER OPTIMISE GRID} {DIOPTER OPTIMISE GRID} {DIOPTER OPTIMISE GRID}}

# corrections for another finger count during a search
proc stepContext {} {
    set sizes [::diopter::tia::readSizes [file join $::root design tia sizes.txt]]
    set marked [dict merge [::diopter::geometry::none] {id 7.0}]
    set geometry [dict create tt [dict map {device size} $sizes {set marked}]]
    set volts {vdd 1.2 vss 0.0 in 0.435 n2 1.035 n3 0.764 out 0.674 g3 0.674 s3 1.11}
    return [list $sizes [dict create corners [::diopter::corners::read [file join $::root signoff tia.limits.toml]] \
        geometry $geometry volts [dict create tt $volts] folder [file join [::tcltest::temporaryDirectory] steps] \
        fingers [dict map {device size} $sizes {dict get $size nf}]]]
}

test optimise-46 {a design with the start's finger counts keeps the held corrections} {
    lassign [stepContext] sizes context
    lsort -unique [lmap device [::diopter::tia::devices] {dict get [::diopter::optimise::geometryAt $context tt $sizes] $device id}]
} {7.0}

test optimise-47 {a device with another finger count takes a correction of its own, once for that count} {
    lassign [stepContext] sizes context
    dict set sizes M2 nf 4
    set first [::diopter::optimise::geometryAt $context tt $sizes]
    file delete -force [file join [dict get $context folder] steps]
    set again [::diopter::optimise::geometryAt $context tt $sizes]
    list [expr {[dict get $first M2 id] != 7.0}] [dict get $first M1 id] [expr {[dict get $again M2] eq [dict get $first M2]}] \
        [file exists [file join [dict get $context folder] steps]]
} {1 7.0 1 0}

cleanupTests
