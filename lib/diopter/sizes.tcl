# Device sizes of a block

namespace eval ::diopter::sizes {
    variable types {nmos sg13_lv_nmos pmos sg13_lv_pmos rppd rppd rhigh rhigh cmim cap_cmim}
    variable minFinger 0.3

    # Least width and length (um) of each passive device, from the kit's
    # PCell limits. Every passive is one body, so its nf is 1.
    variable passives {rppd {0.5 0.5} rhigh {0.5 0.96} cmim {1.14 1.14}}

    # The kit's largest MIM (F) and its capacitance per area (F/um2)
    variable largestMim 8e-12
    variable mimDensity 1.5e-15
}

# Returns a dict keyed by device name, each a dict of type, w, l and nf.
# Every device in EXPECTED must be present, and no other.
proc ::diopter::sizes::read {file expected} {
    set table [::diopter::datafile::read $file {device type w_um l_um nf} {w_um l_um nf}]
    return [check [dict get $table rows] $file $expected]
}

proc ::diopter::sizes::check {rows source expected} {
    variable types
    variable minFinger
    variable passives
    set sizes {}
    foreach row $rows {
        set name [dict get $row device]
        set type [dict get $row type]
        if {[dict exists $sizes $name]} {
            error "diopter: $source: $name is listed twice" {} {DIOPTER SIZES DUPLICATE}
        }
        if {$name ni $expected} {
            error "diopter: $source: unknown device $name (expected [join $expected {, }])" {} {DIOPTER SIZES DEVICE}
        }
        if {![dict exists $types $type]} {
            error "diopter: $source: $name has unknown type $type (expected [join [dict keys $types] {, }])" {} {DIOPTER SIZES TYPE}
        }
        set width [dict get $row w_um]
        set length [dict get $row l_um]
        set fingers [dict get $row nf]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "diopter: $source: $name has a finger count that is not a positive integer: $fingers" {} {DIOPTER SIZES FINGERS}
        }
        if {[dict exists $passives $type]} {
            dict set sizes $name [passive $name $type $width $length $fingers $source]
            continue
        }
        if {$length < 0.13 || $length > 10.0} {
            error "diopter: $source: $name has L = $length um, outside the kit's 0.13 to 10 um" {} {DIOPTER SIZES LENGTH}
        }
        set finger [expr {double($width) / $fingers}]
        if {$finger < $minFinger - 1e-9} {
            error "diopter: $source: $name has fingers of [format %.3f $finger] um, under $minFinger um" {} {DIOPTER SIZES FINGERS}
        }
        if {![onGrid $finger] || ![onGrid $length]} {
            error "diopter: $source: $name has a finger width or length off the 10 nm grid" {} {DIOPTER SIZES GRID}
        }
        dict set sizes $name [dict create type $type w $width l $length nf $fingers]
    }
    foreach name $expected {
        if {![dict exists $sizes $name]} {
            error "diopter: $source: device $name is missing" {} {DIOPTER SIZES DEVICE}
        }
    }
    return $sizes
}

# A resistor or capacitor is one body, at least the kit's least width and length.
proc ::diopter::sizes::passive {name type width length fingers source} {
    variable passives
    variable largestMim
    variable mimDensity
    lassign [dict get $passives $type] leastWidth leastLength
    set kind [expr {$type eq "cmim" ? "capacitor" : "resistor"}]
    if {$fingers != 1} {
        error "diopter: $source: $name is a $kind and must have nf = 1, not $fingers" {} {DIOPTER SIZES FINGERS}
    }
    if {$width < $leastWidth - 1e-9 || $length < $leastLength - 1e-9} {
        error "diopter: $source: $name is $width by $length um, under the $type's least $leastWidth by $leastLength um" {} {DIOPTER SIZES LENGTH}
    }
    if {![onGrid $width] || ![onGrid $length]} {
        error "diopter: $source: $name has a width or length off the 10 nm grid" {} {DIOPTER SIZES GRID}
    }
    if {$type eq "cmim" && $width * $length * $mimDensity > $largestMim} {
        error "diopter: $source: $name is $width by $length um, over the kit's largest MIM of [expr {$largestMim * 1e12}] pF" {} {DIOPTER SIZES LENGTH}
    }
    return [dict create type $type w $width l $length nf 1]
}

# The types are part of a circuit, so a sizes file may not swap them.
proc ::diopter::sizes::checkTypes {sizes types source} {
    dict for {name size} $sizes {
        set want [dict get $types $name]
        if {[dict get $size type] ne $want} {
            error "diopter: $source: $name must be $want, not [dict get $size type]" {} {DIOPTER SIZES TYPE}
        }
    }
}

proc ::diopter::sizes::onGrid {micrometres} {
    set steps [expr {$micrometres * 100.0}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc ::diopter::sizes::model {type} {
    variable types
    return [dict get $types $type]
}
