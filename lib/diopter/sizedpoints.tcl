# The table check's second score: the sized devices at their own fingers

namespace eval ::diopter::acceptance {
    # Quantities that the geometry correction carries
    variable sizedQuantities {id_w gm_id gds_w vdsat cgg_w cgd_w cgs_w cdg_w cdd_w cds_w csg_w csd_w css_w}
}

# The transistors of the committed blocks, as a list of {block device size}
proc ::diopter::acceptance::sizedDevices {root} {
    set devices {}
    foreach {block reader} {tia ::diopter::tia::readSizes ctle ::diopter::ctle::readSizes} {
        set sizes [$reader [file join $root design $block sizes.txt]]
        dict for {device size} $sizes {
            if {[dict get $size type] in {nmos pmos}} {
                lappend devices [list $block $device $size]
            }
        }
    }
    return $devices
}

# COUNT points drawn with SEED, each a device of DEVICES (taken in turn) at
# its own L and a random corner and bias of the design region
proc ::diopter::acceptance::drawSized {seed count corners devices} {
    variable region
    if {[llength $devices] == 0} {
        error "diopter: there are no sized devices to score" {} {DIOPTER ACCEPTANCE SIZED}
    }
    expr {srand($seed)}
    set cases {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [lindex $devices [expr {($index - 1) % [llength $devices]}]] block device size
        set type [dict get $size type]
        set corner [dict get [lindex $corners [expr {int(rand() * [llength $corners])}]] name]
        set point [dict create l_um [dict get $size l]]
        foreach name {vgs vds vbs} {
            lassign [dict get $region $name] low high
            dict set point $name [format %.4f [expr {$low + rand() * ($high - $low)}]]
        }
        if {$type eq "pmos"} {
            dict set point vbs 0.0
        }
        lappend cases [dict create label [format s%02d $index] block $block device $device size $size \
            type $type corner $corner point $point quantities all]
    }
    return $cases
}

# The device at its own size beside the reference device, at the case's bias
proc ::diopter::acceptance::sizedDeck {case corners} {
    set corner [::diopter::corners::find $corners [dict get $case corner]]
    set type [dict get $case type]
    set point [dict get $case point]
    set lines [list "* [dict get $case block] [dict get $case device] at its own fingers, point [dict get $case label]" \
        ".lib [::diopter::spice::modelLibrary] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"]
    dict for {terminal value} [dict create g [dict get $point vgs] d [dict get $point vds] s 0 b [dict get $point vbs]] {
        if {$type eq "pmos"} {
            lappend lines "v$terminal 0 $terminal dc $value"
        } else {
            lappend lines "v$terminal $terminal 0 dc $value"
        }
    }
    lappend lines {*}[::diopter::geometry::instances M [dict get $case size] {d g s b}]
    lappend lines ".control" "set num_threads=1" "op" {*}[::diopter::geometry::probeLines M $type] ".endc" ".end"
    return "[join $lines \n]\n"
}

# Errors of one sized case from its run's RESULT: the table as it stands, and
# the table with the correction taken in the same run, each against the
# device's own operating point. Returns {case plain corrected problem}.
proc ::diopter::acceptance::measureSized {case table result} {
    variable sizedQuantities
    lassign $result status output
    if {$status} {
        error "diopter: the sized point [dict get $case label] failed:\n$output" {} {DIOPTER ACCEPTANCE RUN}
    }
    set probed [::diopter::geometry::probed M [::diopter::spice::figures $output [::diopter::geometry::probeNames M]]]
    set width [dict get $case size w]
    set direct [::diopter::tables::derive [dict get $probed own] $width]
    if {[catch {::diopter::tables::lookup $table [dict get $case point]} looked options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "DIOPTER"} {
            return -options $options $looked
        }
        return [list $case {} {} $looked]
    }
    set correction [::diopter::geometry::correction [dict get $probed own] [dict get $probed reference] $width]
    set corrected [::diopter::geometry::apply $looked $correction]
    return [list $case [compare $case [dict filter $looked key {*}$sizedQuantities] $direct] \
        [compare $case [dict filter $corrected key {*}$sizedQuantities] $direct] ""]
}

# Runs the sized cases and returns a list of {case plain corrected problem}.
proc ::diopter::acceptance::runSized {cases corners tables folder} {
    return [run $cases $corners $tables $folder sizedDeck measureSized]
}

# Report lines of the sized score: each quantity's worst, 99th-percentile and
# median error with the table as it stands and with the correction
proc ::diopter::acceptance::sizedLines {measured seed} {
    set plain [lmap entry $measured {list [lindex $entry 0] [lindex $entry 1] [lindex $entry 3]}]
    set corrected [lmap entry $measured {list [lindex $entry 0] [lindex $entry 2] [lindex $entry 3]}]
    set lines [list "Sized devices at their own fingers, seed $seed, [llength $measured] points (a score)" \
        "quantity   reference device: worst %   p99 %  median %   corrected: worst %   p99 %  median %  points"]
    set first [summary $plain]
    set second [summary $corrected]
    dict for {name figures} $first {
        lassign $figures worst p99 median points
        lassign [dict get $second $name] worstCorrected p99Corrected medianCorrected
        lappend lines [format "%-8s %27.2f %7.2f %9.2f %20.2f %7.2f %9.2f %7d" $name \
            [expr {$worst * 100}] [expr {$p99 * 100}] [expr {$median * 100}] \
            [expr {$worstCorrected * 100}] [expr {$p99Corrected * 100}] [expr {$medianCorrected * 100}] $points]
    }
    foreach entry $measured {
        if {[lindex $entry 3] ne ""} {
            lappend lines "no lookup at [dict get [lindex $entry 0] label]: [lindex $entry 3]"
        }
    }
    return $lines
}
