# Corners from the [[corner]] tables of a limits file

namespace eval ::diopter::corners {
    variable processes {tt ss ff sf fs}
    variable resistors {typ bcs wcs}
}

# Returns a list of dicts with name, process, vdd and temp, and res where the
# corner names its resistor corner, in the file's order. Only the [[corner]]
# tables are read, and only these keys.
proc ::diopter::corners::read {file} {
    return [parse [::diopter::datafile::text $file] $file]
}

proc ::diopter::corners::parse {text source} {
    set corners [lmap table [tables $text $source corner] {finish $table $source}]
    if {$corners eq {}} {
        error "diopter: $source: no \[\[corner\]\] tables" {} {DIOPTER DATA EMPTY}
    }
    return $corners
}

# Every [[KIND]] table of a limits file, as a list of dicts of its keys. A value
# is a quoted string, a number, true or false, or a list of quoted strings.
proc ::diopter::corners::tables {text source kind} {
    set found {}
    set current {}
    set inside 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "diopter: $source:$lineNumber: cannot read the line: $line" {} {DIOPTER DATA GARBLED}
        }
        if {[regexp {^"([^"]*)"$} $value -> unquoted]} {
            set value $unquoted
        } elseif {[regexp {^\[\s*((?:"[^"]*"\s*,?\s*)*)\]$} $value -> items]} {
            set value [regexp -all -inline {[^",\s][^"]*(?=")} $items]
        } elseif {$value ni {true false} && ![string is double -strict $value]} {
            error "diopter: $source:$lineNumber: $key is neither a quoted string, a number, a truth value nor a list: $value" {} {DIOPTER DATA GARBLED}
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend found $current
    }
    return $found
}

# Rows of the specification with a plain limit at every corner: no samples, no
# stretch and no corner list. Each is a dict of name, figure, bound (min or
# max) and limit.
proc ::diopter::corners::binding {file} {
    set source $file
    set rows {}
    foreach table [tables [::diopter::datafile::text $file] $source spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "diopter: $source: a spec row has no $key" {} {DIOPTER DATA COLUMN}
            }
        }
        if {[dict exists $table samples] || [dict exists $table corners] ||
                ([dict exists $table stretch] && [dict get $table stretch] eq "true")} {
            continue
        }
        set bounds [lmap bound {min max} {expr {[dict exists $table $bound] ? $bound : [continue]}}]
        if {[llength $bounds] != 1} {
            error "diopter: $source: spec row [dict get $table name] needs exactly one of min and max" {} {DIOPTER DATA COLUMN}
        }
        set bound [lindex $bounds 0]
        set limit [dict get $table $bound]
        if {![string is double -strict $limit]} {
            error "diopter: $source: spec row [dict get $table name] has a $bound that is not a number: $limit" {} {DIOPTER DATA GARBLED}
        }
        lappend rows [dict create name [dict get $table name] figure [dict get $table figure] bound $bound limit $limit]
    }
    if {$rows eq {}} {
        error "diopter: $source: no binding spec rows" {} {DIOPTER DATA EMPTY}
    }
    return $rows
}

proc ::diopter::corners::finish {corner source} {
    variable processes
    variable resistors
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "diopter: $source: a corner has no $key" {} {DIOPTER DATA COLUMN}
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni $processes} {
        error "diopter: $source: corner $name has unknown process [dict get $corner process]" {} {DIOPTER DATA GARBLED}
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "diopter: $source: corner $name has a $key that is not a number" {} {DIOPTER DATA GARBLED}
        }
    }
    set finished [dict create name $name process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp]]
    if {[dict exists $corner res]} {
        if {[dict get $corner res] ni $resistors} {
            error "diopter: $source: corner $name has unknown resistor corner [dict get $corner res]" {} {DIOPTER DATA GARBLED}
        }
        dict set finished res [dict get $corner res]
    }
    return $finished
}

proc ::diopter::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "diopter: no corner named $name" {} {DIOPTER CORNER UNKNOWN}
}
