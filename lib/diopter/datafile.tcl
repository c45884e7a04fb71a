# Whitespace tables with a header, as used by sizes, points and device tables

namespace eval ::diopter::datafile {}

# Reads FILE and returns a dict with keys header (comment lines), columns and rows.
# Each row is a dict keyed by column name. Every column in REQUIRED must be present,
# and every column in NUMERIC must parse as a double in every row.
proc ::diopter::datafile::read {file required numeric} {
    return [parse [text $file] $file $required $numeric]
}

# A plain decimal number that stays finite. Tcl's own test also takes NaN, Inf
# and hex, which a range check then lets through, and 1e400, which reads as Inf.
proc ::diopter::datafile::isNumber {value} {
    return [expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] && [string is double -strict $value]
        && abs(double($value)) < Inf}]
}

# Writes LINES to FILE, making its folder first
proc ::diopter::datafile::write {file lines} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::diopter::datafile::text {file} {
    if {![file readable $file]} {
        error "diopter: cannot read $file" {} {DIOPTER DATA MISSING}
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    return $text
}

proc ::diopter::datafile::parse {text source required numeric} {
    set header {}
    set columns {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        if {[string index $trimmed 0] eq "#"} {
            lappend header [string trim [string range $trimmed 1 end]]
            continue
        }
        if {[catch {llength $trimmed}]} {
            error "diopter: $source:$lineNumber: cannot split the line into fields" {} {DIOPTER DATA GARBLED}
        }
        if {$columns eq {}} {
            set columns $trimmed
            foreach name $required {
                if {$name ni $columns} {
                    error "diopter: $source: column $name is missing" {} {DIOPTER DATA COLUMN}
                }
            }
            continue
        }
        if {[llength $trimmed] != [llength $columns]} {
            error "diopter: $source:$lineNumber: [llength $trimmed] fields where the header has [llength $columns]" {} {DIOPTER DATA GARBLED}
        }
        set row {}
        foreach name $columns value $trimmed {
            if {$name in $numeric && ![isNumber $value]} {
                error "diopter: $source:$lineNumber: $name is not a number: $value" {} {DIOPTER DATA GARBLED}
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {$columns eq {}} {
        error "diopter: $source: no column header" {} {DIOPTER DATA COLUMN}
    }
    if {$rows eq {}} {
        error "diopter: $source: no rows" {} {DIOPTER DATA EMPTY}
    }
    return [dict create header $header columns $columns rows $rows]
}

# A sign-off run's spec/values.csv as a dict of row, then where, then a dict of
# value, unit and netlist. The datasheet and the crossing study both read it.
proc ::diopter::datafile::signoffValues {file} {
    package require csv
    set header {row where value unit netlist}
    set lines [split [string trimright [text $file] \n] \n]
    if {[::csv::split [lindex $lines 0]] ne $header} {
        error "diopter: $file: the header is not [join $header ,]" {} {DIOPTER DATA COLUMN}
    }
    set values {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [::csv::split [string trim $line]]
        if {[llength $fields] != [llength $header]} {
            error "diopter: $file:$lineNumber: [llength $fields] fields where the header has [llength $header]" {} {DIOPTER DATA GARBLED}
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq ""} {
            error "diopter: $file:$lineNumber: cannot read the row or where: $line" {} {DIOPTER DATA GARBLED}
        }
        if {![isNumber $value]} {
            error "diopter: $file:$lineNumber: $row at $where is not a number: $value" {} {DIOPTER DATA GARBLED}
        }
        if {[dict exists $values $row $where]} {
            error "diopter: $file:$lineNumber: $row at $where is given twice" {} {DIOPTER DATA GARBLED}
        }
        dict set values $row $where [dict create value $value unit $unit netlist $netlist]
    }
    if {$values eq {}} {
        error "diopter: $file: no values" {} {DIOPTER DATA EMPTY}
    }
    return $values
}
