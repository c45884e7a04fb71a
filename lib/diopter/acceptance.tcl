# Acceptance of the device tables against direct ngspice operating points

namespace eval ::diopter::acceptance {
    variable seed 3
    variable count 20
    variable tolerance 0.03
    variable secondTolerance 0.10
    variable region {l_um {0.13 2.0} vgs {0.3 1.2} vds {0.05 1.2} vbs {-0.8 0.0}}
    variable triode {gds_w cgg_w}
}

# Random points in the design region, drawn with Tcl's own generator, so the
# same seed gives the same points on every machine.
proc ::diopter::acceptance::draw {seed count corners} {
    variable region
    expr {srand($seed)}
    set points {}
    for {set index 1} {$index <= $count} {incr index} {
        set type [expr {rand() < 0.5 ? "nmos" : "pmos"}]
        set corner [dict get [lindex $corners [expr {int(rand() * [llength $corners])}]] name]
        lassign [dict get $region l_um] low high
        set length [expr {exp(log($low) + rand() * (log($high) - log($low)))}]
        set point [dict create l_um [format %.4f $length]]
        foreach name {vgs vds vbs} {
            lassign [dict get $region $name] low high
            dict set point $name [format %.4f [expr {$low + rand() * ($high - $low)}]]
        }
        if {$type eq "pmos"} {
            dict set point vbs 0.0
        }
        lappend points [dict create label [format p%02d $index] type $type corner $corner point $point quantities all]
    }
    return $points
}

# Points at VDS = 0, where only gds/W and Cgg/W are defined, at the largest
# body bias, and in the pmos triode region where M6 sits
proc ::diopter::acceptance::fixed {} {
    variable triode
    return [list \
        [dict create label f1 type nmos corner tt point {l_um 0.14 vgs 0.6125 vds 0 vbs 0.0} quantities $triode] \
        [dict create label f2 type pmos corner ss_cold point {l_um 0.13 vgs 0.6375 vds 0 vbs 0.0} quantities $triode] \
        [dict create label f3 type nmos corner ss_cold point {l_um 0.13 vgs 0.8875 vds 0.5125 vbs -0.8} quantities all] \
        [dict create label f4 type pmos corner tt point {l_um 0.13 vgs 1.2 vds 0.085 vbs 0.0} quantities all]]
}

# Deck lines of the reference device at a case's point, with a source at each
# terminal. pmos sources are turned round, as in the sweep.
proc ::diopter::acceptance::referenceDevice {case corners title} {
    set corner [::diopter::corners::find $corners [dict get $case corner]]
    set type [dict get $case type]
    set model [dict get $::diopter::sizes::types $type]
    set point [dict get $case point]
    set lines [list "* $title [dict get $case label]" \
        ".lib [::diopter::spice::modelLibrary] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "x1 d g s b $model w=${::diopter::sweep::referenceWidth}u l=[dict get $point l_um]u ng=$::diopter::sweep::referenceFingers"]
    dict for {terminal value} [dict create g [dict get $point vgs] d [dict get $point vds] s 0 b [dict get $point vbs]] {
        if {$type eq "pmos"} {
            lappend lines "v$terminal 0 $terminal dc $value ac 0"
        } else {
            lappend lines "v$terminal $terminal 0 dc $value ac 0"
        }
    }
    return $lines
}

proc ::diopter::acceptance::deck {case corners} {
    set probes [concat $::diopter::sweep::probes fug]
    set model [dict get $::diopter::sizes::types [dict get $case type]]
    set lines [referenceDevice $case $corners "direct operating point"]
    lappend lines ".control" "set num_threads=1" "op"
    foreach probe $probes {
        lappend lines "let $probe = @n.x1.n$model\[$probe\]" "echo \"$probe = \$&$probe\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Error of each compared quantity of one case, as a dict. An entry of the
# capacitance matrix is taken relative to the diagonal of its row, because the
# transcapacitances pass through zero.
proc ::diopter::acceptance::compare {case looked direct} {
    set errors {}
    dict for {name value} $looked {
        set scale [::diopter::tables::diagonal $name]
        set reference [dict get $direct [expr {$scale eq "" ? $name : $scale}]]
        if {$reference == 0} {
            error "diopter: [dict get $case label]: the direct $name is zero, so no error can be formed" {} {DIOPTER ACCEPTANCE ZERO}
        }
        dict set errors $name [expr {abs($value - [dict get $direct $name]) / abs($reference)}]
    }
    return $errors
}

# The quantities a case compares. At VDS = 0 only gds/W and Cgg/W have a value
# of their own, and the direct point has no current to divide by.
proc ::diopter::acceptance::directValues {case probed} {
    set width $::diopter::sweep::referenceWidth
    if {[dict get $case quantities] eq "all"} {
        return [::diopter::tables::derive $probed $width]
    }
    return [dict filter [::diopter::tables::derive [dict merge $probed {ids 1 gm 0}] $width] key {*}[dict get $case quantities]]
}

# One case's entry {case errors problem} from its direct run's RESULT
proc ::diopter::acceptance::measure {case table result} {
    lassign $result status output
    if {$status} {
        error "diopter: the direct operating point [dict get $case label] failed:\n$output" {} {DIOPTER ACCEPTANCE RUN}
    }
    set probed [::diopter::spice::figures $output [concat $::diopter::sweep::probes fug]]
    set direct [directValues $case $probed]

    # A point the table cannot give is a miss of that point, and the rest still run.
    if {[catch {::diopter::tables::lookup $table [dict get $case point] [dict keys $direct]} looked options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "DIOPTER"} {
            return -options $options $looked
        }
        return [list $case {} $looked]
    }
    return [list $case [compare $case $looked $direct] ""]
}

# Runs every case and returns a list of {case errors problem}, where problem
# is the message of a lookup that failed.
proc ::diopter::acceptance::run {cases corners tables folder {deck deck} {measure measure}} {
    set jobs {}
    foreach case $cases {
        set runFolder [file join $folder [dict get $case label]]
        file delete -force $runFolder
        ::diopter::spice::writeDeck $runFolder op.sp [$deck $case $corners]
        lappend jobs [list $runFolder op.sp]
    }
    set results [::diopter::pool::run $jobs]

    # One table at a time, so that no more than one is held in memory
    set byTable {}
    foreach case $cases {
        dict lappend byTable [list [dict get $case type] [dict get $case corner]] $case
    }
    set found {}
    dict for {key group} $byTable {
        lassign $key type corner
        set table [::diopter::tables::load $tables $type $corner]
        foreach case $group {
            dict set found [dict get $case label] [$measure $case $table [dict get $results [file join $folder [dict get $case label]]]]
        }
        ::diopter::tables::forget
    }
    set measured {}
    foreach case $cases {
        lappend measured [dict get $found [dict get $case label]]
    }
    return $measured
}

# The second simulation: the operating point's quantities against AC currents
# at 100 MHz, one terminal excited at a time, and fT against the frequency
# where the short-circuit current gain falls to 1
proc ::diopter::acceptance::secondCases {} {
    return [list \
        [dict create label a1 type nmos corner tt point {l_um 0.13 vgs 0.6 vds 0.6 vbs -0.2}] \
        [dict create label a2 type pmos corner tt point {l_um 0.13 vgs 0.6 vds 0.6 vbs 0.0}]]
}

proc ::diopter::acceptance::secondDeck {case corners} {
    set model [dict get $::diopter::sizes::types [dict get $case type]]
    set lines [referenceDevice $case $corners "operating point against AC currents"]
    lappend lines ".control" "set num_threads=1" "op"
    foreach probe [concat $::diopter::sweep::probes fug] {
        lappend lines "let $probe = @n.x1.n$model\[$probe\]" "echo \"$probe = \$&$probe\""
    }
    lappend lines "let drain_dc = -i(vd)" "echo \"drain_dc = \$&drain_dc\""
    foreach excited {g d s} {
        foreach terminal {g d s b} {
            lappend lines "alter @v$terminal\[acmag\] = [expr {$terminal eq $excited}]"
        }
        lappend lines "ac lin 1 1e8 1e8"
        foreach terminal {g d s} {
            lappend lines "let c_${terminal}_$excited = imag(i(v$terminal)) / (2 * pi * 1e8)" \
                "echo \"c_${terminal}_$excited = \$&c_${terminal}_$excited\""
        }
        lappend lines "let g_d_$excited = -real(i(vd))" "echo \"g_d_$excited = \$&g_d_$excited\""
        if {$excited eq "g"} {
            lappend lines "ac dec 100 1e9 1e12" "let h21 = mag(i(vd)) / mag(i(vg))" \
                "meas ac f_unity when h21 = 1" "echo \"f_unity = \$&f_unity\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Table quantities formed from the AC currents of a second simulation
proc ::diopter::acceptance::fromCurrents {figures} {
    set width $::diopter::sweep::referenceWidth
    set scale [expr {1e15 / $width}]
    set drain [dict get $figures drain_dc]
    set gm [dict get $figures g_d_g]
    set gds [dict get $figures g_d_d]
    set values [dict create \
        id_w [expr {$drain * 1e6 / $width}] \
        gm_id [expr {$gm / $drain}] \
        gm_gds [expr {$gm / $gds}] \
        gds_w [expr {$gds * 1e6 / $width}]]
    foreach row {g d s} {
        foreach column {g d s} {
            set value [dict get $figures c_${row}_$column]
            if {$row eq $column} {
                set value [expr {-$value}]
            }
            dict set values c$row${column}_w [expr {$value * $scale}]
        }
    }
    return $values
}

# Returns a list of {label name formula measured error tolerance}.
proc ::diopter::acceptance::second {corners folder} {
    variable secondTolerance
    set jobs {}
    foreach case [secondCases] {
        set runFolder [file join $folder [dict get $case label]]
        file delete -force $runFolder
        ::diopter::spice::writeDeck $runFolder ac.sp [secondDeck $case $corners]
        lappend jobs [list $runFolder ac.sp]
    }
    set results [::diopter::pool::run $jobs]
    set expected [concat $::diopter::sweep::probes fug drain_dc f_unity]
    foreach excited {g d s} {
        foreach terminal {g d s} {
            lappend expected c_${terminal}_$excited
        }
        lappend expected g_d_$excited
    }
    set comparisons {}
    foreach case [secondCases] {
        set runFolder [file join $folder [dict get $case label]]
        lassign [dict get $results $runFolder] status output
        if {$status} {
            error "diopter: the second simulation [dict get $case label] failed:\n$output" {} {DIOPTER ACCEPTANCE RUN}
        }
        set figures [::diopter::spice::figures $output $expected]
        set formula [::diopter::tables::derive $figures $::diopter::sweep::referenceWidth]
        set measured [fromCurrents $figures]
        set label [dict get $case label]
        dict for {name value} $measured {
            set scale [::diopter::tables::diagonal $name]
            set reference [dict get $measured [expr {$scale eq "" ? $name : $scale}]]
            lappend comparisons [list $label $name [dict get $formula $name] $value \
                [expr {abs([dict get $formula $name] - $value) / abs($reference)}] $secondTolerance]
        }

        # PSP's own unity-gain frequency, and the gain crossing, which lies above
        # gm / (2 pi Cgg) by the drain's share of the gate charge
        set ft [dict get $formula ft]
        lappend comparisons [list $label ft [format %.6g $ft] [expr {[dict get $figures fug] * 1e-9}] \
            [expr {abs($ft - [dict get $figures fug] * 1e-9) / ($ft)}] 0.01]
        lappend comparisons [list $label ft_h21 [format %.6g $ft] [expr {[dict get $figures f_unity] * 1e-9}] \
            [expr {abs($ft - [dict get $figures f_unity] * 1e-9) / ($ft)}] 0.20]
    }
    return $comparisons
}

# Misses of the second simulation's comparisons {label name formula measured
# error limit}, each past its own limit, as a dict from label to {name error}
proc ::diopter::acceptance::secondMisses {comparisons} {
    set misses {}
    foreach comparison $comparisons {
        lassign $comparison label name - - error limit
        if {$error > $limit} {
            dict lappend misses $label [list $name $error]
        }
    }
    return $misses
}

# Misses of each case over TOLERANCE, as a dict from label to a list of
# {quantity error}, in the order of the cases
proc ::diopter::acceptance::misses {measured tolerance} {
    set misses {}
    foreach entry $measured {
        lassign $entry case errors problem
        if {$problem ne ""} {
            dict lappend misses [dict get $case label] [list lookup $problem]
        }
        dict for {name error} $errors {
            if {$error > $tolerance} {
                dict lappend misses [dict get $case label] [list $name $error]
            }
        }
    }
    return $misses
}

# The error that PERCENT % of VALUES do not exceed, by nearest rank, so that
# it is always one of the values
proc ::diopter::acceptance::percentile {values percent} {
    set sorted [lsort -real $values]
    set rank [expr {max(1, ([llength $sorted] * $percent + 99) / 100)}]
    return [lindex $sorted $rank-1]
}

proc ::diopter::acceptance::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}

proc ::diopter::acceptance::above {values limit} {
    return [llength [lmap value $values {expr {$value > $limit ? $value : [continue]}}]]
}

# Each quantity's {worst p99 median points above-1-% above-3-%} over the
# cases that compare it
proc ::diopter::acceptance::summary {measured} {
    set byName {}
    foreach entry $measured {
        dict for {name error} [lindex $entry 1] {
            dict lappend byName $name $error
        }
    }
    set summary {}
    foreach name $::diopter::tables::quantities {
        if {![dict exists $byName $name]} {
            continue
        }
        set errors [dict get $byName $name]
        dict set summary $name [list [tcl::mathfunc::max {*}$errors] [percentile $errors 99] [median $errors] \
            [llength $errors] [above $errors 0.01] [above $errors 0.03]]
    }
    return $summary
}

# The worst error of each case over every quantity it compares, as a dict
# from label to {quantity error}. A case without a lookup is left out.
proc ::diopter::acceptance::worstOfCases {measured} {
    set worst {}
    foreach entry $measured {
        lassign $entry case errors problem
        if {$problem ne "" || $errors eq {}} {
            continue
        }
        set pair {"" -1}
        dict for {name error} $errors {
            if {$error > [lindex $pair 1]} {
                set pair [list $name $error]
            }
        }
        dict set worst [dict get $case label] $pair
    }
    return $worst
}

# Labels of the cases whose lookup failed, which a score cannot count
proc ::diopter::acceptance::unscored {measured} {
    return [lmap entry $measured {expr {[lindex $entry 2] ne "" ? [dict get [lindex $entry 0] label] : [continue]}}]
}

# Seed and number of random points of a run from the command line's SEED and
# COUNT, either of which may be empty. Without a seed the run is the gate, whose
# draw is fixed, so a count without a seed fails.
proc ::diopter::acceptance::draft {seed given} {
    variable count
    if {$seed eq ""} {
        if {$given ne ""} {
            error "diopter: a count needs a seed, because the gate always draws $count points with seed $::diopter::acceptance::seed (give SEED=$::diopter::acceptance::seed COUNT=$given for a score of its seed)" {} {DIOPTER ACCEPTANCE COUNT}
        }
        return [list $::diopter::acceptance::seed $count]
    }
    if {![string is integer -strict $seed]} {
        error "diopter: the seed must be an integer: $seed" {} {DIOPTER ACCEPTANCE SEED}
    }
    if {$given eq ""} {
        return [list $seed $count]
    }
    if {![regexp {^[+-]?[0-9]+$} $given]} {
        error "diopter: the count must be a whole number of points: $given" {} {DIOPTER ACCEPTANCE COUNT}
    }
    # scan reads a leading zero as decimal, where expr would take it as octal
    set points [scan $given %d]
    if {$points < 1} {
        error "diopter: the count must be at least 1 point: $given" {} {DIOPTER ACCEPTANCE COUNT}
    }
    return [list $seed $points]
}

# The labels listed as misses in a pending file, from rows keyed PREFIX:LABEL
# whose label matches PATTERN
proc ::diopter::acceptance::listed {pendingFile {prefix diopter:tables} {pattern {[pfa]\d+}}} {
    set labels {}
    foreach line [split [::diopter::datafile::text $pendingFile] \n] {
        if {[regexp "^$prefix:($pattern)\\s" $line -> label]} {
            lappend labels $label
        }
    }
    return $labels
}

# Lines and failing labels for MISSES against the LISTED labels. A miss that
# is not listed fails, and so does a listed label that no longer misses. A
# scored run lists every miss and fails nothing. Rows are keyed PREFIX:LABEL.
proc ::diopter::acceptance::judge {misses listed scored {what "table acceptance"} {prefix diopter:tables}} {
    set lines {}
    set failures {}
    dict for {label missed} $misses {
        set text [join [lmap pair $missed {
            lassign $pair name error
            expr {[string is double -strict $error] ? [format "%s %.2f %%" $name [expr {$error * 100}]] : "$name: $error"}
        }] ", "]
        if {$scored} {
            lappend lines "miss $label: $text"
        } elseif {$label in $listed} {
            lappend lines "listed miss $label: $text"
        } else {
            lappend lines "MISS $label: $text"
            lappend failures $label
        }
    }
    foreach label $listed {
        if {![dict exists $misses $label]} {
            lappend lines "STALE $prefix:$label is listed but no longer misses"
            lappend failures $label
        }
    }
    if {$scored} {
        return [list $lines {}]
    }
    if {$failures ne {}} {
        lappend lines "diopter: $what failed: [llength $failures] misses are not listed, or are listed and no longer miss"
    } else {
        lappend lines "$what passed with [dict size $misses] listed misses"
    }
    return [list $lines $failures]
}

# Whole check: returns {report failures}. Without a seed it is the gate, where
# every miss must be listed and every listed row must still miss. With a seed
# it is a score of COUNT random points, which fails only where a point has no
# lookup, because that point leaves the score incomplete.
proc ::diopter::acceptance::check {limitsFile tables folder pendingFile {seed ""} {count ""}} {
    variable tolerance
    set scored [expr {$seed ne ""}]
    lassign [draft $seed $count] seed count
    set corners [::diopter::corners::read $limitsFile]
    set cases [concat [draw $seed $count $corners] [fixed]]
    set measured [run $cases $corners $tables $folder]
    set misses [misses $measured $tolerance]
    set comparisons [second $corners [file join $folder second]]
    dict for {label missed} [secondMisses $comparisons] {
        dict lappend misses $label {*}$missed
    }
    foreach comparison $comparisons {
        lassign $comparison label name formula value error limit
        lappend secondLines [format "%-3s %-8s formula %-11.5g AC %-11.5g error %6.2f %% (limit %g %%)" \
            $label $name $formula $value [expr {$error * 100}] [expr {$limit * 100}]]
    }

    # each point
    set worstOf [worstOfCases $measured]
    set lines [list "Table acceptance, seed $seed, [llength $cases] points, tolerance [expr {$tolerance * 100}] %"]
    foreach entry $measured {
        lassign $entry case errors problem
        set point [dict get $case point]
        set label [dict get $case label]
        set where [format "%-5s %-5s %-8s L %-7s VGS %-7s VDS %-7s VBS %-7s" \
            $label [dict get $case type] [dict get $case corner] \
            [dict get $point l_um] [dict get $point vgs] [dict get $point vds] [dict get $point vbs]]
        if {$problem ne ""} {
            lappend lines "$where no lookup"
            continue
        }
        lassign [dict get $worstOf $label] name worst
        lappend lines [format "%s worst %6.2f %% %s" $where [expr {$worst * 100}] $name]
    }
    lappend lines "Second simulation at tt, operating-point formulas against AC currents" {*}$secondLines

    # each quantity over the random points
    set drawn [lmap entry $measured {expr {[string match p* [dict get [lindex $entry 0] label]] ? $entry : [continue]}}]
    lappend lines "Random points, each quantity" "quantity  worst %  p99 %  median %  points  >1 %  >3 %"
    dict for {name figures} [summary $drawn] {
        lassign $figures worst high median points overOne overThree
        lappend lines [format "%-8s %8.2f %6.2f %9.2f %7d %5d %5d" $name \
            [expr {$worst * 100}] [expr {$high * 100}] [expr {$median * 100}] $points $overOne $overThree]
    }
    set worstDrawn [lmap entry $drawn {
        set label [dict get [lindex $entry 0] label]
        expr {[dict exists $worstOf $label] ? [lindex [dict get $worstOf $label] 1] : [continue]}
    }]
    lappend lines [format "random points with a quantity above 1 %%: %d, above 3 %%: %d, of %d" \
        [above $worstDrawn 0.01] [above $worstDrawn 0.03] [llength $drawn]]

    # The sized devices at their own fingers, a score in every run
    set root [file dirname [file dirname $::diopter::sweep::program]]
    set sized [runSized [drawSized $seed $count $corners [sizedDevices $root]] $corners $tables [file join $folder sized]]
    lappend lines {*}[sizedLines $sized $seed]
    set unlooked [lmap entry $sized {expr {[lindex $entry 3] ne "" ? [dict get [lindex $entry 0] label] : [continue]}}]

    set listed [expr {$scored ? {} : [listed $pendingFile]}]
    lassign [judge $misses $listed $scored] verdict failures
    lappend lines {*}$verdict
    if {$unlooked ne {}} {
        lappend lines "diopter: the sized score is incomplete, because [llength $unlooked] points have no lookup: [join $unlooked {, }]"
        lappend failures {*}$unlooked
    }
    if {$scored} {
        set unscored [unscored $measured]
        lappend lines "score: [dict size $misses] of [llength $cases] points miss 3 % (seed $seed, $count random points)"
        if {$unscored ne {}} {
            lappend lines "diopter: the score is incomplete, because [llength $unscored] points have no lookup: [join $unscored {, }]"
            set failures $unscored
        }
    }
    return [list [join $lines \n] $failures]
}
