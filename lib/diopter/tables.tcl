# Device tables: reader, cache, interpolation and inversion

namespace eval ::diopter::tables {
    variable headerKeys {device type corner process temp_c reference_w_um reference_ng kit kit_version command}
    variable cacheFormat diopter-table-cache
    variable cacheVersion 1
    variable cacheKeys {text_bytes text_crc32 device type corner header columns axes rows payload_bytes payload_crc32}
    variable loaded
    array set loaded {}
}

proc ::diopter::tables::path {folder type corner} {
    return [file join $folder "[model $type]_$corner.txt"]
}

proc ::diopter::tables::cachePath {file} {
    return "[file rootname $file].cache"
}

# Loads the table of TYPE at CORNER from FOLDER once and keeps it. The cache
# beside the text is read where there is one, and the text otherwise. A cache
# that does not match is an error rather than a reason to read the text,
# because a slow load that nobody notices would hide it.
proc ::diopter::tables::load {folder type corner} {
    variable loaded
    set file [path $folder $type $corner]
    if {![info exists loaded($file)]} {
        if {[file exists [cachePath $file]]} {
            set loaded($file) [readCache $file $type $corner]
        } else {
            set loaded($file) [read $file $type $corner]
        }
    }
    return $loaded($file)
}

# The table of TYPE at CORNER held to grid GRID (full, or a grid that
# ::diopter::sweep::gridAxes names), kept once made
proc ::diopter::tables::loadOn {folder type corner grid} {
    variable loaded
    if {$grid eq "full"} {
        return [load $folder $type $corner]
    }
    set key "[path $folder $type $corner] on $grid"
    if {![info exists loaded($key)]} {
        set loaded($key) [restrict [load $folder $type $corner] [::diopter::sweep::gridAxes $grid]]
    }
    return $loaded($key)
}

# TABLE on fewer values of some of its axes. KEPT is a dict of axis to the
# values kept, each of which must be a value of the table's own axis.
proc ::diopter::tables::restrict {table kept} {
    variable axes
    variable quantities
    set width [expr {8 * [llength $quantities]}]
    foreach name $axes {
        set full [dict get $table axes $name]
        set count($name) [llength $full]
        if {![dict exists $kept $name]} {
            set indices($name) [lsearch -all $full *]
            continue
        }
        set indices($name) {}
        foreach value [dict get $kept $name] {
            set found -1
            for {set index 0} {$index < [llength $full]} {incr index} {
                if {abs([lindex $full $index] - $value) < 1e-9} {
                    set found $index
                    break
                }
            }
            if {$found < 0} {
                error "diopter: $name = $value is not a value of the grid of [dict get $table source]" {} {DIOPTER TABLE GRID}
            }
            lappend indices($name) $found
        }
    }

    # The bulk axis is kept whole where it can be, so its rows are copied as one run.
    set grid [dict get $table grid]
    set rows {}
    set whole [expr {[llength $indices(vbs)] == $count(vbs)}]
    foreach length $indices(l_um) {
        foreach gate $indices(vgs) {
            foreach drain $indices(vds) {
                set base [expr {(($length * $count(vgs) + $gate) * $count(vds) + $drain) * $count(vbs)}]
                if {$whole} {
                    append rows [string range $grid [expr {$base * $width}] [expr {($base + $count(vbs)) * $width - 1}]]
                    continue
                }
                foreach bulk $indices(vbs) {
                    append rows [string range $grid [expr {($base + $bulk) * $width}] [expr {($base + $bulk + 1) * $width - 1}]]
                }
            }
        }
    }
    set result [dict replace $table grid $rows]
    foreach name $axes {
        dict set result axes $name [lmap index $indices($name) {lindex [dict get $table axes $name] $index}]
    }
    return $result
}

proc ::diopter::tables::forget {} {
    variable loaded
    array unset loaded
}

# Reads a table file. TYPE and CORNER, when given, must be the ones its header names.
# Returns a dict of header, source, axes (l_um vgs vds vbs, each ascending) and
# grid, the quantities of every grid point as little-endian doubles, one row
# of them per point in grid order, last axis fastest.
proc ::diopter::tables::read {file {type ""} {corner ""}} {
    if {![file readable $file]} {
        error "diopter: cannot read $file" {} {DIOPTER DATA MISSING}
    }
    set channel [open $file r]
    try {
        return [parseChannel $channel $file $type $corner]
    } finally {
        close $channel
    }
}

# The text goes through a temporary file, so that both ways in read a channel.
proc ::diopter::tables::parse {text source {type ""} {corner ""}} {
    set channel [file tempfile]
    try {
        puts -nonewline $channel $text
        seek $channel 0
        return [parseChannel $channel $source $type $corner]
    } finally {
        close $channel
    }
}

# The grid is one byte array, because an nmos table held as lists of numbers
# takes over 1.5 GB. The lines are read one at a time and never kept, because
# Tcl does not give the memory of half a million small strings back, and the
# data lines are only ever scanned, since string match and string index would
# add a wide-character copy to each one.
proc ::diopter::tables::parseChannel {channel source type corner} {
    variable axes
    variable quantities
    set header {}
    set columns {}

    # header, columns, the values of each axis and the rows in file order
    foreach name $axes {
        set seen($name) {}
    }
    set lineNumber 0
    set rowCount 0
    set packed {}
    set rowLines {}
    while {[gets $channel line] >= 0} {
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
            set finite "abs([join [lmap index [lsearch -all $columns *] {string cat {[lindex $fields } $index {]}}] { + }]) < 1e300"
            continue
        }

        # A field that is not a number leaves it and every later field empty,
        # and one field too many lands in the last. scan takes Inf, which the
        # sum then rejects, and Inf less Inf is a domain error.
        set fields [scan $line $format]
        if {[lindex $fields end] ne "" || [lindex $fields $count-1] eq ""
                || [catch {expr $finite} bounded] || !$bounded} {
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
        foreach name $axes value [lrange $fields 0 [llength $axes]-1] {
            dict set seen($name) [expr {double($value)}] 1
        }
        append packed [binary format q* [lrange $fields 0 end-1]]
        append rowLines [binary format i $lineNumber]
        incr rowCount
    }

    # header
    set header [checkHeader $header $source $type $corner]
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

    # grid position of each row
    set rowOf [lrepeat $size -1]
    set rowBytes [expr {8 * $count}]
    lassign [lmap name $axes {llength $axis($name)}] - gateCount drainCount bulkCount
    for {set row 0} {$row < $rowCount} {incr row} {
        binary scan $packed @[expr {$row * $rowBytes}]qqqq length gate drain bulk
        set index [expr {(([dict get $indexOf(l_um) $length] * $gateCount
            + [dict get $indexOf(vgs) $gate]) * $drainCount
            + [dict get $indexOf(vds) $drain]) * $bulkCount + [dict get $indexOf(vbs) $bulk]}]
        if {[lindex $rowOf $index] >= 0} {
            binary scan $rowLines @[expr {4 * $row}]i lineNumber
            error "diopter: $source:$lineNumber: the grid point $length $gate $drain $bulk is given twice" {} {DIOPTER DATA GARBLED}
        }
        lset rowOf $index $row
    }

    # grid, the rows in grid order without their axis values
    set skip [expr {8 * [llength $axes]}]
    set width [expr {8 * [llength $quantities]}]
    set grid {}
    foreach row $rowOf {
        binary scan $packed @[expr {$row * $rowBytes + $skip}]a$width values
        append grid $values
    }
    set table [dict create header $header source $source grid $grid]
    foreach name $axes {
        dict set table axes $name $axis($name)
    }
    return $table
}

# Checks the keys, device, type, corner and kit of a table's header and returns it.
proc ::diopter::tables::checkHeader {header source type corner} {
    variable headerKeys
    variable models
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
    return $header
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
    set width [llength $quantities]

    # Only the columns from the first to the last asked for are unpacked,
    # because the solver's lookups of one quantity would otherwise unpack 19
    # doubles a row.
    set first 0
    set last [expr {$width - 1}]
    if {$names ne $quantities} {
        set columns [lmap name $names {lsearch -exact $quantities $name}]
        if {-1 ni $columns} {
            set first [tcl::mathfunc::min {*}$columns]
            set last [tcl::mathfunc::max {*}$columns]
        }
    }
    set span [expr {$last - $first + 1}]
    set rows {}
    foreach corner $corners {
        binary scan $grid @[expr {([lindex $corner 0] * $width + $first) * 8}]q$span row
        lappend rows $row
    }
    set result {}
    foreach name $names {
        set column [lsearch -exact $quantities $name]
        if {$column < 0} {
            error "diopter: the table has no quantity $name" {} {DIOPTER TABLE QUANTITY}
        }
        incr column -$first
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

# The size in bytes and the crc32 of FILE, read in pieces to keep the memory low
proc ::diopter::tables::digest {file} {
    if {![file readable $file]} {
        error "diopter: cannot read $file" {} {DIOPTER DATA MISSING}
    }
    set channel [open $file r]
    fconfigure $channel -translation binary
    set size 0
    set checksum 0
    while {![eof $channel]} {
        set piece [::read $channel 4194304]
        incr size [string length $piece]
        set checksum [zlib crc32 $piece $checksum]
    }
    close $channel
    return [list $size $checksum]
}

# Writes the cache of TABLE, as read from FILE, beside FILE and returns its path.
# The cache is a line with the format, its version and the length and crc32 of
# the header, then the header as a Tcl dict, then the grid as it is held.
proc ::diopter::tables::writeCache {file table} {
    variable cacheFormat
    variable cacheVersion
    variable quantities
    set grid [dict get $table grid]
    set header [dict get $table header]
    lassign [digest $file] size checksum
    set fields [dict create text_bytes $size text_crc32 $checksum \
        device [dict get $header device] type [dict get $header type] corner [dict get $header corner] \
        header $header columns $quantities axes [dict get $table axes] \
        rows [expr {[string length $grid] / (8 * [llength $quantities])}] \
        payload_bytes [string length $grid] payload_crc32 [zlib crc32 $grid]]
    set block [encoding convertto utf-8 "[join [lmap {key value} $fields {list $key $value}] \n]\n"]
    set cache [cachePath $file]
    set channel [open $cache.part w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "$cacheFormat $cacheVersion [string length $block] [zlib crc32 $block]\n"
    puts -nonewline $channel $block
    puts -nonewline $channel $grid
    close $channel
    file rename -force $cache.part $cache
    return $cache
}

# Reads the table file FILE of TYPE at CORNER and writes its cache
proc ::diopter::tables::rewriteCache {file type corner} {
    return [writeCache $file [read $file $type $corner]]
}

# Reads the cache beside the table file FILE. TYPE and CORNER, when given, must
# be the ones it was written for. Returns the same dict as read.
proc ::diopter::tables::readCache {file {type ""} {corner ""}} {
    variable cacheFormat
    variable cacheVersion
    variable cacheKeys
    variable quantities
    variable axes
    set cache [cachePath $file]
    set remedy "Rewrite the caches with bin/diopter cache [file dirname $file]."
    if {![file readable $cache]} {
        error "diopter: cannot read $cache" {} {DIOPTER CACHE MISSING}
    }
    set channel [open $cache r]
    fconfigure $channel -translation binary
    try {
        # lead line and header
        set lead [::read $channel 128]
        set end [string first \n $lead]
        if {$end < 0 || ![regexp {^(\S+) (0|[1-9]\d*) (0|[1-9]\d*) (0|[1-9]\d*)$} [string range $lead 0 $end-1] -> format version length checksum]
                || $format ne $cacheFormat} {
            error "diopter: $cache is not a table cache. $remedy" {} {DIOPTER CACHE GARBLED}
        }
        if {$version ne $cacheVersion} {
            error "diopter: $cache has cache format $version where this reader takes $cacheVersion. $remedy" {} {DIOPTER CACHE FORMAT}
        }
        seek $channel [expr {$end + 1}]
        set block [::read $channel $length]
        if {[string length $block] != $length} {
            error "diopter: $cache is cut short in its header. $remedy" {} {DIOPTER CACHE TRUNCATED}
        }
        if {[zlib crc32 $block] != $checksum} {
            error "diopter: $cache has a damaged header (its crc32 does not match). $remedy" {} {DIOPTER CACHE GARBLED}
        }
        set fields [encoding convertfrom utf-8 $block]
        if {[catch {dict size $fields}]} {
            error "diopter: $cache has a header that is not a dict. $remedy" {} {DIOPTER CACHE GARBLED}
        }
        foreach key $cacheKeys {
            if {![dict exists $fields $key]} {
                error "diopter: $cache has no $key in its header. $remedy" {} {DIOPTER CACHE GARBLED}
            }
        }

        # what it was written for
        if {$type ne "" && [dict get $fields device] ne [model $type]} {
            error "diopter: $cache holds [dict get $fields device] where [model $type] was asked for. $remedy" {} {DIOPTER CACHE DEVICE}
        }
        if {$corner ne "" && [dict get $fields corner] ne $corner} {
            error "diopter: $cache holds corner [dict get $fields corner] where $corner was asked for. $remedy" {} {DIOPTER CACHE CORNER}
        }
        if {[dict get $fields columns] ne $quantities} {
            error "diopter: $cache holds the columns [join [dict get $fields columns]] where the reader takes [join $quantities]. $remedy" {} {DIOPTER CACHE COLUMN}
        }
        set axisValues [dict get $fields axes]
        if {[catch {dict keys $axisValues} names] || $names ne $axes
                || [catch {tcl::mathop::* {*}[lmap name $axes {llength [dict get $axisValues $name]}]} size]
                || $size != [dict get $fields rows]
                || [dict get $fields payload_bytes] != $size * 8 * [llength $quantities]} {
            error "diopter: $cache has axes, a row count and a payload size that do not agree. $remedy" {} {DIOPTER CACHE GARBLED}
        }

        # the text it was written from
        lassign [digest $file] textSize textChecksum
        if {$textSize != [dict get $fields text_bytes] || $textChecksum != [dict get $fields text_crc32]} {
            error "diopter: $cache was written from another $file than the one there now\
                ($textSize bytes and crc32 $textChecksum, where the cache was written from\
                [dict get $fields text_bytes] bytes and crc32 [dict get $fields text_crc32]). $remedy" {} {DIOPTER CACHE STALE}
        }

        # payload
        set grid [::read $channel [dict get $fields payload_bytes]]
        if {[string length $grid] != [dict get $fields payload_bytes]} {
            error "diopter: $cache is cut short, with [string length $grid] bytes of its [dict get $fields payload_bytes] of rows. $remedy" {} {DIOPTER CACHE TRUNCATED}
        }
        if {[::read $channel 1] ne ""} {
            error "diopter: $cache is longer than its header says. $remedy" {} {DIOPTER CACHE GARBLED}
        }
        if {[zlib crc32 $grid] != [dict get $fields payload_crc32]} {
            error "diopter: $cache has damaged rows (their crc32 does not match). $remedy" {} {DIOPTER CACHE CHECKSUM}
        }
    } finally {
        close $channel
    }
    set header [checkHeader [dict get $fields header] $cache $type $corner]
    set table [dict create header $header source $file grid $grid]
    dict set table axes [dict get $fields axes]
    return $table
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
