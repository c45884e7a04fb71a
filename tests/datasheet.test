source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $here cases]
set work [file join $root build tests datasheet]
file delete -force $work
file mkdir $work
cd $root

# A spec folder holding VALUES (a case file) beside the cases' table.md
proc specFolder {name values} {
    set folder [file join $::work $name]
    file mkdir $folder
    file copy -force [file join $::cases $values] [file join $folder values.csv]
    file copy -force [file join $::cases datasheet_table.md] [file join $folder table.md]
    return $folder
}

proc datasheet {spec {report -}} {
    return [::diopter::datasheet::text tests/cases/datasheet_tia.toml tests/cases/datasheet_limits.toml \
        tests/cases/datasheet_pending $spec $report abc1234 "signoff run signoff/tia.toml"]
}

# The cells of the list-table line that starts with ``ROW``, in the table after HEADING
proc tableLine {text heading row} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    set first [lsearch -exact -start $start $lines "   * - ``$row``"]
    set cells [list $row]
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {![regexp {^     - (.*)$} $line -> cell]} {
            break
        }
        lappend cells $cell
    }
    return $cells
}

set good [specFolder good datasheet_values.csv]

# failing inputs
test datasheet-missing-row {a values.csv without a row of the limits at one corner fails} -body {
    codeOf {datasheet [specFolder missing datasheet_missing.csv]}
} -result {DIOPTER DATASHEET MISSING}

test datasheet-garbled-number {a garbled number fails} -body {
    codeOf {datasheet [specFolder garbled datasheet_garbled.csv]}
} -result {DIOPTER DATA GARBLED}

test datasheet-unknown-row {a row that the limits do not know fails} -body {
    codeOf {datasheet [specFolder unknown datasheet_unknown.csv]}
} -result {DIOPTER DATASHEET UNKNOWN}

test datasheet-missing-values {a spec folder without values.csv fails} -body {
    codeOf {datasheet [file join $work nothing]}
} -result {DIOPTER DATA MISSING}

test datasheet-missing-table {a spec folder without table.md fails} -body {
    set folder [file join $work no_table]
    file mkdir $folder
    file copy -force [file join $cases datasheet_values.csv] [file join $folder values.csv]
    codeOf {datasheet $folder}
} -result {DIOPTER DATA MISSING}

test datasheet-missing-report {a report.json that is named but missing fails} -body {
    codeOf {datasheet $good [file join $work none.json]}
} -result {DIOPTER DATA MISSING}

test datasheet-report-no-area {a report.json without the area fails} -body {
    codeOf {datasheet $good tests/cases/datasheet_report_no_area.json}
} -result {DIOPTER DATASHEET COLUMN}

test datasheet-resistor-corner {a corner that names its resistor corner fails, as the conditions give typical resistors} -body {
    set limits [file join $work limits_res.toml]
    set channel [open $limits w]
    puts -nonewline $channel [string map [list "name = \"ss\"\n" "name = \"ss\"\nres = \"bcs\"\n"] \
        [readText [file join $cases datasheet_limits.toml]]]
    close $channel
    codeOf {::diopter::datasheet::text tests/cases/datasheet_tia.toml $limits tests/cases/datasheet_pending \
        $good - abc1234 "signoff run signoff/tia.toml"}
} -result {DIOPTER DATASHEET CORNER}

test datasheet-command-fails {the command exits non-zero with one line on stderr} -body {
    set folder [specFolder command datasheet_missing.csv]
    set status [catch {exec [info nameofexecutable] bin/diopter datasheet tests/cases/datasheet_tia.toml \
        tests/cases/datasheet_limits.toml tests/cases/datasheet_pending $folder - [file join $work command.rst] \
        abc1234 "signoff run signoff/tia.toml"} message options]
    list $status [lindex [dict get $options -errorcode] 0] [llength [split [string trim $message] \n]] \
        [file exists [file join $work command.rst]]
} -result {1 CHILDSTATUS 1 0}

# least and greatest
test datasheet-extremes-rising {the least at the first corner, the greatest at the last} -body {
    ::diopter::datasheet::extremes {{tt 1.5} {ss 2} {ff 3.25}}
} -result {{tt 1.5} {ff 3.25}}

test datasheet-extremes-falling {the greatest at the first corner, the least at the last} -body {
    ::diopter::datasheet::extremes {{tt 3.25} {ss 2} {ff 1.5}}
} -result {{ff 1.5} {tt 3.25}}

test datasheet-corner-line {the corner table gives least, typical and greatest with their corners} -body {
    lrange [tableLine [datasheet $good] Specification gain] 3 6
} -result {{11.0 (tt)} 11.0 {13.25 (ff)} dB}

test datasheet-stretch-line {the stretch row falls from the first corner to the last} -body {
    lrange [tableLine [datasheet $good] "Stretch goals" speed] 3 7
} -result {{2.0 (ff)} 4.5 {4.5 (tt)} ns {met (stretch)}}

test datasheet-samples-apart {the samples' range stays out of the corners' and stands in its own table} -body {
    set text [datasheet $good]
    list [lrange [tableLine $text Specification gain] 3 5] \
        [lrange [tableLine $text Specification gain_mismatch] 3 4]
} -result {{{11.0 (tt)} 11.0 {13.25 (ff)}} {{10.5 (tt sample 1)} {14.0 (tt sample 2)}}}

test datasheet-resistors {the conditions give the resistors as typical and name the res_bcs case} -body {
    set text [datasheet $good]
    list [string match "*\n   * - Resistors\n     - typical (res_typ)\n*" $text] \
        [string match "*45.82 dBohm at ff_cold*diopter:crossing:zt_res_bcs*" $text]
} -result {1 1}

test datasheet-run-named {the first line names the run and says the file is generated} -body {
    set first [lindex [split [datasheet $good] \n] 0]
    list [string match "*Generated*" $first] [string match "*abc1234*" $first] \
        [string match "*signoff run signoff/tia.toml*" $first]
} -result {1 1 1}

test datasheet-area {the area and wiring come from report.json} -body {
    regexp {covers 1234.5 um2, and the extraction gives 56.7 fF} [datasheet $good tests/cases/datasheet_report.json]
} -result 1

test datasheet-pending {only tia and diopter rows of the pending file are listed} -body {
    set text [datasheet $good]
    list [string match "*``tia:spec:gain``*" $text] [string match "*other:row*" $text]
} -result {1 0}

# A second reading: the least of each row straight from the CSV, against the datasheet
proc leastInCsv {file row} {
    set values {}
    foreach line [lrange [split [string trim [readText $file]] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row} {
            lappend values [lindex $fields 2]
        }
    }
    return [lindex [lsort -real $values] 0]
}

test datasheet-second-reading {the datasheet's least of a row equals the least in values.csv} -body {
    set text [datasheet $good]
    set shown [lindex [tableLine $text Specification gain_mismatch] 3]
    expr {[lindex $shown 0] == [leastInCsv [file join $good values.csv] gain_mismatch]}
} -result 1

cleanupTests
