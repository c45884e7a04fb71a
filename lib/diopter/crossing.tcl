# Figures of a signoff sim run over crossed corners, read back and tabulated

namespace eval ::diopter::crossing {}

# The run's spec/values.csv as a dict of row to a dict of its unit and its
# values by case
proc ::diopter::crossing::values {file} {
    set values {}
    dict for {row cases} [::diopter::datafile::signoffValues $file] {
        dict for {case entry} $cases {
            set unit [dict get $entry unit]

            # A schematic run would put the study's figures on the wrong netlist.
            if {[dict get $entry netlist] ne "layout"} {
                error "diopter: $file: $row at $case is on the [dict get $entry netlist] netlist, not the extracted layout" {} {DIOPTER DATA GARBLED}
            }
            if {[dict exists $values $row unit] && [dict get $values $row unit] ne $unit} {
                error "diopter: $file: $row changes its unit to $unit" {} {DIOPTER DATA GARBLED}
            }
            dict set values $row unit $unit
            dict set values $row cases $case [dict get $entry value]
        }
    }
    return $values
}

# Each binding row's worst value over CASES, the least for a min row and the
# greatest for a max row, as a dict of name, bound, limit, unit, worst, where
# and outside (the cases past the limit, in the order of CASES). A tie keeps
# the first case. count is the number of cases.
proc ::diopter::crossing::worst {rows values cases} {
    set results {}
    foreach row $rows {
        set name [dict get $row name]
        set bound [dict get $row bound]
        set limit [dict get $row limit]
        if {![dict exists $values $name]} {
            error "diopter: the run has no values of row $name" {} {DIOPTER DATA ROW}
        }
        set byCase [dict get $values $name cases]
        foreach case [dict keys $byCase] {
            if {$case ni $cases} {
                error "diopter: row $name has a value at $case, which the study did not ask for" {} {DIOPTER DATA GARBLED}
            }
        }

        set worst {}
        set where {}
        set outside {}
        foreach case $cases {
            if {![dict exists $byCase $case]} {
                error "diopter: row $name has no value at $case" {} {DIOPTER DATA ROW}
            }
            set value [dict get $byCase $case]
            if {$bound eq "min"} {
                set worse [expr {$worst eq {} || $value < $worst}]
                set past [expr {$value < $limit}]
            } else {
                set worse [expr {$worst eq {} || $value > $worst}]
                set past [expr {$value > $limit}]
            }
            if {$worse} {
                set worst $value
                set where $case
            }
            if {$past} {
                lappend outside $case
            }
        }
        lappend results [dict create name $name bound $bound limit $limit \
            unit [dict get $values $name unit] worst $worst where $where outside $outside \
            count [llength $cases]]
    }
    return $results
}

# signoff's printed verdict of each row, from lines such as
# "row bw, missed: 3.78 GHz (at least 5) at ss_wcs_1v14_m40; 40 values from
# 3.78 to 7.91, 11 outside", as a dict of row to a dict of status, value,
# where, count and past. A run of one case prints no count, and a row that
# holds no number outside.
proc ::diopter::crossing::verdicts {text source} {
    set verdicts {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {![string match "row *" $line]} {
            continue
        }
        set pattern {^row (\w+), (met|missed): (\S+) \S+ \(at (?:least|most) \S+\) at ([^;\s]+)(?:; (\d+) values from \S+ to \S+?(?:, (\d+) outside)?)?$}
        if {![regexp $pattern $line -> row status value where count past]
                || ![::diopter::datafile::isNumber $value]} {
            error "diopter: $source:$lineNumber: cannot read signoff's verdict: $line" {} {DIOPTER DATA GARBLED}
        }
        if {$count eq ""} {
            set count 1
        }
        if {$past eq ""} {
            set past [expr {$status eq "missed" && $count == 1}]
        }
        dict set verdicts $row [dict create status $status value $value where $where count $count past $past]
    }
    return $verdicts
}

# Each tabulated row against signoff's own printed verdict. The worst values
# must be the same figure, and so must the number of cases and of those
# outside the limit.
proc ::diopter::crossing::agree {results verdicts} {
    foreach result $results {
        set name [dict get $result name]
        if {![dict exists $verdicts $name]} {
            error "diopter: signoff printed no verdict for row $name" {} {DIOPTER DATA ROW}
        }
        set verdict [dict get $verdicts $name]
        set ours [dict get $result worst]
        set theirs [dict get $verdict value]
        if {abs($ours - $theirs) > 1e-6 * max(abs($ours), abs($theirs))} {
            error "diopter: row $name: worst $ours at [dict get $result where], where signoff printed $theirs at [dict get $verdict where]" {} {DIOPTER CROSSING DISAGREE}
        }
        set outside [llength [dict get $result outside]]
        set missed [expr {[dict get $verdict status] eq "missed"}]
        if {$missed != ($outside > 0) || $outside != [dict get $verdict past]} {
            error "diopter: row $name: $outside cases outside the limit, where signoff printed [dict get $verdict status] with [dict get $verdict past] outside" {} {DIOPTER CROSSING DISAGREE}
        }
        if {[dict get $verdict count] != [dict get $result count]} {
            error "diopter: row $name: [dict get $result count] cases, where signoff printed [dict get $verdict count] values" {} {DIOPTER CROSSING DISAGREE}
        }
    }
    return
}

# The table as lines of text
proc ::diopter::crossing::table {results cases} {
    set lines {}
    lappend lines [format "%-8s %-10s %10s %-8s %-18s %s" row limit worst unit where "cases outside"]
    foreach result $results {
        set limit "[expr {[dict get $result bound] eq "min" ? "min" : "max"}] [dict get $result limit]"
        lappend lines [format "%-8s %-10s %10s %-8s %-18s %d of %d" [dict get $result name] $limit \
            [dict get $result worst] [dict get $result unit] [dict get $result where] \
            [llength [dict get $result outside]] [llength $cases]]
    }
    lappend lines ""
    set any 0
    foreach result $results {
        if {[dict get $result outside] ne {}} {
            lappend lines "Outside the specification on [dict get $result name]: [join [dict get $result outside] {, }]"
            set any 1
        }
    }
    if {!$any} {
        lappend lines "Every crossed case holds every binding row."
    }
    return $lines
}
