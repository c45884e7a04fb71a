# Device tables: reader, interpolation and inversion

namespace eval ::diopter::tables {
    variable headerKeys {device type corner process temp_c reference_w_um reference_ng kit kit_version command}
    variable cache
    array set cache {}
}

proc ::diopter::tables::path {folder type corner} {
    return [file join $folder "[model $type]_$corner.txt"]
}

# Loads the table of TYPE at CORNER from FOLDER once and keeps it.
proc ::diopter::tables::load {folder type corner} {
    variable cache
    set file [path $folder $type $corner]
    if {![info exists cache($file)]} {
        set cache($file) [read $file $type $corner]
    }
    return $cache($file)
}

proc ::diopter::tables::forget {} {
    variable cache
    array unset cache
}

# Reads a table file. TYPE and CORNER, when given, must be the ones its header names.
# Returns a dict of header, source, axes (l_um vgs vds vbs, each ascending) and
# grid, a flat list of table lines indexed by grid position, last axis fastest.
proc ::diopter::tables::read {file {type ""} {corner ""}} {
    return [parse [::diopter::datafile::text $file] $file $type $corner]
}

# Each row is kept as its own line of text, because an nmos table held as lists
# of numbers takes over 1.5 GB. The data lines are only ever scanned, since
# string match and string index would add a wide-character copy to each one.
proc ::diopter::tables::parse {text source {type ""} {corner ""}} {
    variable axes
    variable headerKeys
    variable models
    set header {}
    set columns {}
    set lines [split $text \n]
    set text {}

    # header, columns, and the values of each axis
    foreach name $axes {
        set seen($name) {}
    }
    set lineNumber 0
    set rowCount 0
    foreach line $lines {
        incr lineNumber
        if {[scan $line %c first] == 1 && $first == 35} {
            set line [string trim [string range $line 1 end]]
            set space [string first " " $line]
            if {$space > 0} {
                dict set header [string range $line 0 $space-1] [string trim [string range $line $space end]]
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {$columns eq {}} {
            if {[catch {llength $line}]} {
                error "diopter: $source:$lineNumber: cannot split the line into fields" {} {DIOPTER DATA GARBLED}
            }
            set columns [string trim $line]
            foreach name [columns] {
                if {$name ni $columns} {
                    error "diopter: $source: column $name is missing" {} {DIOPTER DATA COLUMN}
                }
            }
            if {$columns ne [columns]} {
                error "diopter: $source: the columns are not [join [columns]]" {} {DIOPTER DATA COLUMN}
            }
            set count [llength $columns]
            set format "[string repeat {%g } $count]%s"
            set names [lmap name $columns {string cat field_ $name}]
            set finite "abs([join [lmap name $names {string cat {$} $name}] { + }]) < 1e300"
            continue
        }

        # A field that is not a number stops the scan short, and one extra
        # lands in the last field. scan takes Inf, which the sum then rejects.
        if {[scan $line $format {*}$names extra] != $count || ![expr $finite]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $count} {
                error "diopter: $source:$lineNumber: [llength $fields] fields where the header has $count" {} {DIOPTER DATA GARBLED}
            }
            foreach name $columns value $fields {
                if {![string is double -strict $value] || [string match -nocase {*[in]*} $value]} {
                    error "diopter: $source:$lineNumber: $name is not a number: $value" {} {DIOPTER DATA GARBLED}
                }
            }
            error "diopter: $source:$lineNumber: cannot read the line as $count numbers" {} {DIOPTER DATA GARBLED}
        }
        foreach name $axes {
            dict set seen($name) [expr {double([set field_$name])}] 1
        }
        incr rowCount
    }

    # header
    foreach key $headerKeys {
        if {![dict exists $header $key]} {
            error "diopter: $source: the header has no $key" {} {DIOPTER DATA COLUMN}
        }
    }
    set device [dict get $header device]
    if {$device ni [dict values $models]} {
        error "diopter: $source: unknown device $device" {} {DIOPTER TABLE DEVICE}
    }
    if {![dict exists $models [dict get $header type]] || [dict get $models [dict get $header type]] ne $device} {
        error "diopter: $source: type [dict get $header type] does not name device $device" {} {DIOPTER TABLE DEVICE}
    }
    if {$type ne "" && [model $type] ne $device} {
        error "diopter: $source holds $device where [model $type] was asked for" {} {DIOPTER TABLE DEVICE}
    }
    if {$corner ne "" && [dict get $header corner] ne $corner} {
        error "diopter: $source holds corner [dict get $header corner] where $corner was asked for" {} {DIOPTER TABLE CORNER}
    }
    set kit [dict get $header kit]
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "diopter: $source was made with kit $kit, which is not installed here" {} {DIOPTER KIT MISSING}
    }
    if {$columns eq {}} {
        error "diopter: $source: no column header" {} {DIOPTER DATA COLUMN}
    }
    if {$rowCount == 0} {
        error "diopter: $source: no rows" {} {DIOPTER DATA EMPTY}
    }

    # axes
    set size 1
    foreach name $axes {
        set axis($name) [lsort -real [dict keys $seen($name)]]
        set indexOf($name) {}
        foreach value $axis($name) {
            dict set indexOf($name) $value [dict size $indexOf($name)]
        }
        set size [expr {$size * [llength $axis($name)]}]
    }
    if {$rowCount != $size} {
        error "diopter: $source: $rowCount points where the grid of [join [lmap name $axes {llength $axis($name)}] { x }] needs $size, so the file is truncated or has extra rows" {} {DIOPTER DATA TRUNCATED}
    }
    if {[lindex $axis(l_um) 0] <= 0} {
        error "diopter: $source: L must be positive" {} {DIOPTER DATA GARBLED}
    }

    # grid
    set grid [lrepeat $size {}]
    lassign [lmap name $axes {llength $axis($name)}] - gateCount drainCount bulkCount
    set lineNumber 0
    set started 0
    foreach line $lines {
        incr lineNumber
        if {([scan $line %c first] == 1 && $first == 35) || [string trim $line] eq ""} {
            continue
        }
        if {!$started} {
            set started 1
            continue
        }
        scan $line "%g %g %g %g" length gate drain bulk
        set index [expr {(([dict get $indexOf(l_um) [expr {double($length)}]] * $gateCount
            + [dict get $indexOf(vgs) [expr {double($gate)}]]) * $drainCount
            + [dict get $indexOf(vds) [expr {double($drain)}]]) * $bulkCount + [dict get $indexOf(vbs) [expr {double($bulk)}]]}]
        if {[lindex $grid $index] ne {}} {
            error "diopter: $source:$lineNumber: the grid point $length $gate $drain $bulk is given twice" {} {DIOPTER DATA GARBLED}
        }
        lset grid $index $line
    }
    set table [dict create header $header source $source grid $grid]
    foreach name $axes {
        dict set table axes $name $axis($name)
    }
    return $table
}

# Positions and weights along one axis, as a list of {index weight plain}. A
# point outside the axis is an error, never an extrapolation. L is interpolated
# in ln L, and plain is the weight in L itself, which the capacitances take.
proc ::diopter::tables::bracket {table name value} {
    set axis [dict get $table axes $name]
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set tolerance 1e-9
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        error "diopter: $name = $value is outside the table's grid ($low to $high) in [dict get $table source]" {} {DIOPTER TABLE RANGE}
    }
    set count [llength $axis]
    if {$count == 1} {
        return [list [list 0 1.0 1.0]]
    }
    set upper 1
    while {$upper < $count - 1 && [lindex $axis $upper] < $value - $tolerance} {
        incr upper
    }
    set left [lindex $axis $upper-1]
    set right [lindex $axis $upper]
    set plain [expr {min(1.0, max(0.0, ($value - $left) / ($right - $left)))}]
    if {$name eq "l_um"} {
        set fraction [expr {(log($value) - log($left)) / (log($right) - log($left))}]
    } else {
        set fraction $plain
    }
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    if {$fraction < 1e-9} {
        return [list [list [expr {$upper - 1}] 1.0 1.0]]
    }
    if {$fraction > 1 - 1e-9} {
        return [list [list $upper 1.0 1.0]]
    }
    return [list [list [expr {$upper - 1}] [expr {1 - $fraction}] [expr {1 - $plain}]] [list $upper $fraction $plain]]
}

# Interpolates QUANTITIES at POINT, a dict of l_um, vgs, vds and vbs. ID/W,
# gm/gds, fT and gds/W are interpolated in their logarithms, and linearly
# wherever a grid value on the way is not positive. Each corner carries two
# weights, in ln L and in L, and the capacitance matrix takes the second,
# because its channel part grows in proportion to L.
proc ::diopter::tables::lookup {table point {names {}}} {
    variable axes
    variable quantities
    variable logarithmic
    variable matrix
    if {$names eq {}} {
        set names $quantities
    }
    set corners {{0 1.0 1.0}}
    foreach name $axes {
        if {![dict exists $point $name]} {
            error "diopter: the lookup point has no $name" {} {DIOPTER TABLE POINT}
        }
        set value [dict get $point $name]
        if {![string is double -strict $value]} {
            error "diopter: the lookup point's $name is not a number: $value" {} {DIOPTER TABLE POINT}
        }
        set size [llength [dict get $table axes $name]]
        set next {}
        foreach corner $corners {
            lassign $corner index weight plain
            foreach step [bracket $table $name $value] {
                lassign $step position share plainShare
                lappend next [list [expr {$index * $size + $position}] [expr {$weight * $share}] [expr {$plain * $plainShare}]]
            }
        }
        set corners $next
    }
    set grid [dict get $table grid]
    set rows {}
    foreach corner $corners {
        lappend rows [lindex $grid [lindex $corner 0]]
    }
    set result {}
    foreach name $names {
        set column [lsearch -exact $quantities $name]
        if {$column < 0} {
            error "diopter: the table has no quantity $name" {} {DIOPTER TABLE QUANTITY}
        }
        incr column [llength $axes]
        set values {}
        set positive 1
        foreach row $rows {
            set value [lindex $row $column]
            if {$value <= 0} {
                set positive 0
            }
            lappend values $value
        }
        set slot [expr {[dict exists $matrix $name] ? 2 : 1}]
        set sum 0.0
        if {$positive && $name in $logarithmic} {
            foreach corner $corners value $values {
                set sum [expr {$sum + [lindex $corner $slot] * log($value)}]
            }
            set sum [expr {exp($sum)}]
        } else {
            foreach corner $corners value $values {
                set sum [expr {$sum + [lindex $corner $slot] * $value}]
            }
        }
        dict set result $name $sum
    }
    return $result
}

# Finds VGS and ID/W for a given gm/ID at L, VDS and VBS. gm/ID is taken on the
# gate axis's grid and the crossing nearest strong inversion is solved on the
# interpolant, which is linear in VGS between two grid values.
proc ::diopter::tables::invert {table target length drain bulk} {
    if {![string is double -strict $target] || $target <= 0} {
        error "diopter: gm/ID must be a positive number: $target" {} {DIOPTER TABLE POINT}
    }
    set gates [dict get $table axes vgs]
    set values {}
    foreach gate $gates {
        lappend values [dict get [lookup $table [dict create l_um $length vgs $gate vds $drain vbs $bulk] gm_id] gm_id]
    }
    for {set index [expr {[llength $gates] - 1}]} {$index > 0} {incr index -1} {
        set high [lindex $values $index]
        set low [lindex $values $index-1]
        if {($target - $high) * ($target - $low) <= 0 && $high != $low} {
            set fraction [expr {($target - $low) / ($high - $low)}]
            set gate [expr {[lindex $gates $index-1] + $fraction * ([lindex $gates $index] - [lindex $gates $index-1])}]
            set point [dict create l_um $length vgs $gate vds $drain vbs $bulk]
            return [dict merge [dict create vgs $gate] [lookup $table $point]]
        }
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    error "diopter: gm/ID = $target is not reached at L = $length um, VDS = $drain V, VBS = $bulk V (the table spans [format %.3g $least] to [format %.3g $greatest])" {} {DIOPTER TABLE RANGE}
}
