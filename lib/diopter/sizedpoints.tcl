# The table check's second score: the sized devices at their own fingers

namespace eval ::diopter::acceptance {
    # Quantities that the geometry correction carries
    variable sizedQuantities {id_w gm_id gds_w vdsat cgg_w cgd_w cgs_w cdg_w cdd_w cds_w csg_w csd_w css_w}

    # Largest move (V) of VGS and VDS between the bias where a correction is
    # taken and the bias where it is used, as the optimiser holds it
    variable carried 0.05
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
# its own L and a random corner and bias of the design region, with a second
# bias up to the carried move away where its correction is taken
proc ::diopter::acceptance::drawSized {seed count corners devices} {
    variable region
    variable carried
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
        set near $point
        foreach name {vgs vds} {
            lassign [dict get $region $name] low high
            set moved [expr {[dict get $point $name] + $carried * (2 * rand() - 1)}]
            dict set near $name [format %.4f [expr {min($high, max($low, $moved))}]]
        }
        lappend cases [dict create label [format s%02d $index] block $block device $device size $size \
            type $type corner $corner point $point near $near quantities all]
    }
    return $cases
}

# The device at its own size beside the reference device, at the case's bias
# (instances xm and xref_m) and at the near bias (xn and xref_n)
proc ::diopter::acceptance::sizedDeck {case corners} {
    set corner [::diopter::corners::find $corners [dict get $case corner]]
    set type [dict get $case type]
    set lines [list "* [dict get $case block] [dict get $case device] at its own fingers, point [dict get $case label]" \
        ".lib [::diopter::spice::modelLibrary] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"]
    set controls {}
    foreach {instance key suffix} {M point {} N near 2} {
        set point [dict get $case $key]
        dict for {terminal value} [dict create g [dict get $point vgs] d [dict get $point vds] s 0 b [dict get $point vbs]] {
            if {$type eq "pmos"} {
                lappend lines "v$terminal$suffix 0 $terminal$suffix dc $value"
            } else {
                lappend lines "v$terminal$suffix $terminal$suffix 0 dc $value"
            }
        }
        lappend lines {*}[::diopter::geometry::instances $instance [dict get $case size] [list d$suffix g$suffix s$suffix b$suffix]]
        lappend controls {*}[::diopter::geometry::probeLines $instance $type]
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$controls ".endc" ".end"
    return "[join $lines \n]\n"
}

# Errors of one sized case from its run's RESULT: the table as it stands, the
# table with the correction taken at the same bias, and the table with the
# correction taken at the near bias, each against the device's own operating
# point. Returns {case plain corrected problem carried}.
proc ::diopter::acceptance::measureSized {case table result} {
    variable sizedQuantities
    lassign $result status output
    if {$status} {
        error "diopter: the sized point [dict get $case label] failed:\n$output" {} {DIOPTER ACCEPTANCE RUN}
    }
    set figures [::diopter::spice::figures $output [concat [::diopter::geometry::probeNames M] [::diopter::geometry::probeNames N]]]
    set probed [::diopter::geometry::probed M $figures]
    set near [::diopter::geometry::probed N $figures]
    set width [dict get $case size w]
    set direct [::diopter::tables::derive [dict get $probed own] $width]
    if {[catch {::diopter::tables::lookup $table [dict get $case point]} looked options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "DIOPTER"} {
            return -options $options $looked
        }
        return [list $case {} {} $looked {}]
    }
    set correction [::diopter::geometry::correction [dict get $probed own] [dict get $probed reference] $width]
    set corrected [::diopter::geometry::apply $looked $correction]
    set moved [::diopter::geometry::correction [dict get $near own] [dict get $near reference] $width]
    set carried [::diopter::geometry::apply $looked $moved]
    return [list $case [compare $case [dict filter $looked key {*}$sizedQuantities] $direct] \
        [compare $case [dict filter $corrected key {*}$sizedQuantities] $direct] "" \
        [compare $case [dict filter $carried key {*}$sizedQuantities] $direct]]
}

# Runs the sized cases and returns a list of {case plain corrected problem carried}.
proc ::diopter::acceptance::runSized {cases corners tables folder} {
    return [run $cases $corners $tables $folder sizedDeck measureSized]
}

# Report lines of the sized score: each quantity's worst, 99th-percentile and
# median error with the table as it stands, with the correction taken at the
# same bias and with the correction carried from the near bias
proc ::diopter::acceptance::sizedLines {measured seed} {
    variable carried
    set views {}
    foreach slot {1 2 4} {
        lappend views [summary [lmap entry $measured {list [lindex $entry 0] [lindex $entry $slot] [lindex $entry 3]}]]
    }
    set lines [list "Sized devices at their own fingers, seed $seed, [llength $measured] points (a score)" \
        "each cell worst / p99 / median %: the reference device, corrected at the same bias, corrected from a bias up to [expr {round($carried * 1000)}] mV away in VGS and VDS"]
    dict for {name figures} [lindex $views 0] {
        set cells {}
        foreach view $views {
            lassign [dict get $view $name] worst p99 median
            lappend cells [format "%6.2f %6.2f %6.2f" [expr {$worst * 100}] [expr {$p99 * 100}] [expr {$median * 100}]]
        }
        lappend lines [format "%-8s %s  %s  %s %5d" $name {*}$cells [lindex $figures 3]]
    }
    foreach entry $measured {
        if {[lindex $entry 3] ne ""} {
            lappend lines "no lookup at [dict get [lindex $entry 0] label]: [lindex $entry 3]"
        }
    }
    return $lines
}
