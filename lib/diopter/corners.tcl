# Corners from the [[corner]] tables of a limits file

namespace eval ::diopter::corners {
    variable processes {tt ss ff sf fs}
}

# Returns a list of dicts with name, process, vdd and temp, in the file's order.
# Only the [[corner]] tables are read, and only their four keys.
proc ::diopter::corners::read {file} {
    return [parse [::diopter::datafile::text $file] $file]
}

proc ::diopter::corners::parse {text source} {
    set corners {}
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
                lappend corners [finish $current $source]
            }
            set inside [expr {$line eq {[[corner]]}}]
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
        } elseif {![string is double -strict $value]} {
            error "diopter: $source:$lineNumber: $key is neither a quoted string nor a number: $value" {} {DIOPTER DATA GARBLED}
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish $current $source]
    }
    if {$corners eq {}} {
        error "diopter: $source: no \[\[corner\]\] tables" {} {DIOPTER DATA EMPTY}
    }
    return $corners
}

proc ::diopter::corners::finish {corner source} {
    variable processes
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
    return [dict create name $name process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp]]
}

proc ::diopter::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "diopter: no corner named $name" {} {DIOPTER CORNER UNKNOWN}
}
