# Each device at its own fingers: corrections to the reference device's table values

namespace eval ::diopter::geometry {
    variable probes {ids gm gds gmb vdss cgg cgd cgs cdg cdd cds csg csd css cgsol cgdol cjd cjs sid}

    # Conductances and the current scale by the ratio of own to reference per
    # width. The capacitances pass through zero, so they and VDSsat are shifted
    # by the difference instead.
    variable ratios {id gm gds gmb}
    variable shifts {vdsat cgg cgd cgs cdg cdd cds csg csd css}

    # A current under this per width (A/um) is taken as none, as at VDS = 0.
    variable leastCurrent 1e-12
}

# Checks the geometry of DEVICE, a dict of type, w, l and nf, against the
# least finger and the L axis LENGTHS of its table
proc ::diopter::geometry::check {device size lengths} {
    foreach key {type w l nf} {
        if {![dict exists $size $key]} {
            error "diopter: $device has no $key" {} {DIOPTER GEOMETRY MISSING}
        }
    }
    dict with size {}
    foreach name {w l} {
        if {![string is double -strict [set $name]] || !([set $name] > 0)} {
            error "diopter: $device has a $name that is not a positive number: [set $name]" {} {DIOPTER GEOMETRY GARBLED}
        }
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "diopter: $device has a finger count that is not a positive integer: $nf" {} {DIOPTER GEOMETRY GARBLED}
    }
    set finger [expr {double($w) / $nf}]
    if {$finger < $::diopter::sizes::minFinger - 1e-9} {
        error "diopter: $device has fingers of [format %.3f $finger] um, under the least $::diopter::sizes::minFinger um" {} {DIOPTER GEOMETRY RANGE}
    }
    if {$l < [lindex $lengths 0] - 1e-9 || $l > [lindex $lengths end] + 1e-9} {
        error "diopter: $device has L = $l um, outside the tables' [lindex $lengths 0] to [lindex $lengths end] um" {} {DIOPTER GEOMETRY RANGE}
    }
}

# Deck lines of DEVICE at its own size and of the reference device beside it,
# both on NODES (drain gate source bulk). Where the device is REVERSED the
# reference has its drain and source turned round, so that it sits as the
# tables' device does for the mirrored lookup.
proc ::diopter::geometry::instances {device size nodes {reversed 0}} {
    set model [dict get $::diopter::sizes::types [dict get $size type]]
    set name [string tolower $device]
    lassign $nodes drain gate source bulk
    set turned [expr {$reversed ? [list $source $gate $drain $bulk] : $nodes}]
    return [list \
        "x$name [join $nodes] $model w=[format %.4f [dict get $size w]]u l=[dict get $size l]u ng=[dict get $size nf]" \
        "xref_$name [join $turned] $model w=${::diopter::sweep::referenceWidth}u l=[dict get $size l]u ng=$::diopter::sweep::referenceFingers"]
}

# Control lines that print every probe of both instances of DEVICE
proc ::diopter::geometry::probeLines {device type} {
    variable probes
    set model [dict get $::diopter::sizes::types $type]
    set name [string tolower $device]
    set lines {}
    foreach instance [list $name ref_$name] {
        foreach probe $probes {
            lappend lines "let ${instance}_$probe = @n.x$instance.n$model\[$probe\]" \
                "echo \"${instance}_$probe = \$&${instance}_$probe\""
        }
    }
    return $lines
}

proc ::diopter::geometry::probeNames {device} {
    variable probes
    set name [string tolower $device]
    set names {}
    foreach instance [list $name ref_$name] {
        foreach probe $probes {
            lappend names ${instance}_$probe
        }
    }
    return $names
}

# The probes of DEVICE's own instance and of its reference from a run's FIGURES
proc ::diopter::geometry::probed {device figures} {
    variable probes
    set name [string tolower $device]
    set result {}
    foreach {key instance} [list own $name reference ref_$name] {
        set values {}
        foreach probe $probes {
            if {![dict exists $figures ${instance}_$probe]} {
                error "diopter: the run gave no ${instance}_$probe" {} {DIOPTER GEOMETRY MISSING}
            }
            dict set values $probe [dict get $figures ${instance}_$probe]
        }
        dict set result $key $values
    }
    return $result
}

# Per-width values of an operating point of a device WIDTH um wide: current
# and conductances in A/um and S/um, VDSsat in V and the capacitance matrix in
# fF/um, as the tables form it
proc ::diopter::geometry::perWidth {probed width} {
    foreach name {ids gm gds gmb vdss} {
        if {![dict exists $probed $name]} {
            error "diopter: the operating point has no $name" {} {DIOPTER GEOMETRY MISSING}
        }
    }
    set matrix [::diopter::tables::derive [dict merge $probed {ids 1 gm 0}] $width]
    set values [dict create id [expr {[dict get $probed ids] / $width}] gm [expr {[dict get $probed gm] / $width}] \
        gds [expr {[dict get $probed gds] / $width}] gmb [expr {[dict get $probed gmb] / $width}] vdsat [dict get $probed vdss]]
    foreach name {cgg cgd cgs cdg cdd cds csg csd css} {
        dict set values $name [dict get $matrix ${name}_w]
    }
    return $values
}

# Correction of a device WIDTH um wide from its own operating point OWN and the
# reference device's REFERENCE at the same bias. Where no current flows, the
# current and gm take the ratio of gds, and where the reference has no body
# transconductance gmb takes the ratio of gm. PSP reports a REVERSED device's
# channel and overlaps mirrored but its junctions on their own terminals, so
# those are turned round to match.
proc ::diopter::geometry::correction {own reference width {reversed 0}} {
    variable ratios
    variable shifts
    variable leastCurrent
    if {$reversed} {
        set own [dict replace $own cjd [dict get $own cjs] cjs [dict get $own cjd]]
    }
    set mine [perWidth $own $width]
    set theirs [perWidth $reference $::diopter::sweep::referenceWidth]
    set result {}
    if {!(abs([dict get $theirs gds]) > 0)} {
        error "diopter: the reference device has no gds, so no correction can be formed" {} {DIOPTER GEOMETRY ZERO}
    }
    dict set result gds [expr {[dict get $mine gds] / [dict get $theirs gds]}]
    if {abs([dict get $theirs id]) > $leastCurrent && abs([dict get $mine id]) > $leastCurrent} {
        dict set result id [expr {[dict get $mine id] / [dict get $theirs id]}]
        dict set result gm [expr {[dict get $mine gm] / [dict get $theirs gm]}]
    } else {
        dict set result id [dict get $result gds]
        dict set result gm [dict get $result gds]
    }
    if {abs([dict get $theirs gmb]) > 1e-3 * abs([dict get $theirs gm]) && [dict get $theirs gmb] != 0} {
        dict set result gmb [expr {[dict get $mine gmb] / [dict get $theirs gmb]}]
    } else {
        dict set result gmb [dict get $result gm]
    }
    foreach name $ratios {
        if {!([dict get $result $name] > 0)} {
            error "diopter: the $name ratio of own to reference is [dict get $result $name], where it must be positive" {} {DIOPTER GEOMETRY SIGN}
        }
    }
    foreach name $shifts {
        dict set result d$name [expr {[dict get $mine $name] - [dict get $theirs $name]}]
    }
    return $result
}

# The correction that leaves the table's values as they are
proc ::diopter::geometry::none {} {
    variable shifts
    set result {id 1.0 gm 1.0 gds 1.0 gmb 1.0}
    foreach name $shifts {
        dict set result d$name 0.0
    }
    return $result
}

# Table VALUES (a lookup's dict) at the device's own geometry. PSP reports a
# reversed device in its mirrored orientation, as the tables are looked up for
# it, so the shifts apply as they are.
proc ::diopter::geometry::apply {values correction} {
    set ratio [dict get $correction id]
    dict set values id_w [expr {[dict get $values id_w] * $ratio}]
    dict set values gm_id [expr {[dict get $values gm_id] * [dict get $correction gm] / $ratio}]
    dict set values gds_w [expr {[dict get $values gds_w] * [dict get $correction gds]}]
    dict set values vdsat [expr {[dict get $values vdsat] + [dict get $correction dvdsat]}]
    foreach name {cgg cgd cgs cdg cdd cds csg csd css} {
        dict set values ${name}_w [expr {[dict get $values ${name}_w] + [dict get $correction d$name]}]
    }
    return $values
}
