# The datasheet of a sign-off run, from its spec folder, and its plots

package require csv
package require json

namespace eval ::diopter::datasheet {
    variable ports {
        in  {input {photodiode current, with the 200 fF photodiode on it}}
        out {output {output voltage, driving the 30 fF load}}
        vdd {supply {supply, 1.2 V}}
        vss {supply {ground}}
    }
    variable plots {
        zt {Transimpedance at the nine corners}
        zin {Input impedance at the nine corners}
        noise {Input-referred noise current density at the nine corners}
        step {Output for a 50 uA input step at the nine corners}
        eye {Eye of a 10 Gb/s PRBS7 at four amplitudes, tt}
    }
}

proc ::diopter::datasheet::fail {code message} {
    error "diopter: $message" {} [list DIOPTER DATASHEET $code]
}

# The rows of table.md, each a dict of its eight columns
proc ::diopter::datasheet::table {file} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set rows {}
    set seen 0
    set lineNumber 0
    foreach line [split [::diopter::datafile::text $file] \n] {
        incr lineNumber
        set line [string trim $line]
        if {[string index $line 0] ne "|"} {
            continue
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        incr seen
        if {$seen == 1} {
            if {$cells ne $header} {
                fail GARBLED "$file:$lineNumber: the header is not [join $header {, }]"
            }
            continue
        }
        if {$seen == 2} {
            continue
        }
        if {[llength $cells] != 8} {
            fail GARBLED "$file:$lineNumber: [llength $cells] columns where the header has 8"
        }
        set row {}
        foreach name $header cell $cells {
            dict set row $name $cell
        }
        lappend rows $row
    }
    if {$rows eq {}} {
        fail EMPTY "$file: no rows"
    }
    return $rows
}

# The [[spec]] rows of a limits file with their defaults filled in
proc ::diopter::datasheet::rows {file} {
    set rows {}
    foreach table [::diopter::corners::tables [::diopter::datafile::text $file] $file spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                fail COLUMN "$file: a spec row has no $key"
            }
        }
        set name [dict get $table name]
        set row [dict merge {unit "" samples 0 corners {} stretch false reason ""} $table]
        if {![dict exists $row about]} {
            dict set row about $name
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail COLUMN "$file: spec row $name has neither min nor max"
        }
        foreach bound {min max} {
            if {[dict exists $row $bound] && ![string is double -strict [dict get $row $bound]]} {
                fail GARBLED "$file: spec row $name has a $bound that is not a number"
            }
        }
        if {![string is integer -strict [dict get $row samples]] || [dict get $row samples] < 0} {
            fail GARBLED "$file: spec row $name has a sample count that is not a whole number"
        }
        lappend rows $row
    }
    if {$rows eq {}} {
        fail EMPTY "$file: no spec rows"
    }
    return $rows
}

# The least and greatest of PAIRS (where, value), each as {where value}. Of
# equal values the first is kept.
proc ::diopter::datasheet::extremes {pairs} {
    lassign [lindex $pairs 0] leastWhere least
    set greatestWhere $leastWhere
    set greatest $least
    foreach pair [lrange $pairs 1 end] {
        lassign $pair where value
        if {double($value) < double($least)} {
            set least $value
            set leastWhere $where
        }
        if {double($value) > double($greatest)} {
            set greatest $value
            set greatestWhere $where
        }
    }
    return [list [list $leastWhere $least] [list $greatestWhere $greatest]]
}

# Every row of the limits with its values in the run, in the limits' order.
# Each gains kind (corners or samples), pairs, least, greatest, typical and status.
proc ::diopter::datasheet::collect {rows corners values tableRows typical} {
    if {[llength $tableRows] != [llength $rows]} {
        fail GARBLED "table.md has [llength $tableRows] rows where the limits have [llength $rows]"
    }
    dict for {name -} $values {
        if {$name ni [lmap row $rows {dict get $row name}]} {
            fail UNKNOWN "values.csv holds row $name, which the limits do not know"
        }
    }
    set allCorners [lmap corner $corners {dict get $corner name}]
    set collected {}
    foreach row $rows tableRow $tableRows {
        set name [dict get $row name]
        if {[dict get $tableRow Row] ne [dict get $row about]} {
            fail GARBLED "table.md has \"[dict get $tableRow Row]\" where the limits have row $name"
        }
        if {![dict exists $values $name]} {
            fail MISSING "values.csv has no values of row $name"
        }
        set given [dict get $values $name]
        set samples [dict get $row samples]
        if {$samples > 0} {
            dict set row kind samples
            set expected {}
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend expected "$typical sample $sample"
            }
        } else {
            dict set row kind corners
            set expected [expr {[dict get $row corners] eq {} ? $allCorners : [dict get $row corners]}]
        }
        set pairs {}
        foreach where $expected {
            if {![dict exists $given $where]} {
                fail MISSING "values.csv has no value of row $name at $where"
            }
            if {[dict get $given $where unit] ne [dict get $row unit]} {
                fail GARBLED "values.csv gives row $name in [dict get $given $where unit] where the limits have [dict get $row unit]"
            }
            lappend pairs [list $where [dict get $given $where value]]
        }
        dict for {where -} $given {
            if {$where ni $expected} {
                fail UNKNOWN "values.csv holds row $name at $where, which the limits do not run"
            }
        }
        lassign [extremes $pairs] least greatest
        dict set row pairs $pairs
        dict set row least $least
        dict set row greatest $greatest
        dict set row typical [expr {[dict exists $given $typical] ? [dict get $given $typical value] : ""}]
        dict set row netlists [lsort -unique [lmap where $expected {dict get $given $where netlist}]]
        dict set row status [dict get $tableRow Status]
        lappend collected $row
    }
    return $collected
}

# The rows of a pending file, as key and reason
proc ::diopter::datasheet::pending {file} {
    set rows {}
    set lineNumber 0
    foreach line [split [::diopter::datafile::text $file] \n] {
        incr lineNumber
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail GARBLED "$file:$lineNumber: a row needs a key and a reason"
        }
        if {[regexp {^(tia|diopter):} $key]} {
            lappend rows [list $key $reason]
        }
    }
    return $rows
}

# Name and ports of the one [[cell]] of a sign-off configuration
proc ::diopter::datasheet::ports {file} {
    set cells [::diopter::corners::tables [::diopter::datafile::text $file] $file cell]
    if {[llength $cells] != 1 || ![dict exists [lindex $cells 0] ports] || ![dict exists [lindex $cells 0] name]} {
        fail COLUMN "$file: needs exactly one \[\[cell\]\] with its name and ports"
    }
    return [list [dict get [lindex $cells 0] name] [dict get [lindex $cells 0] ports]]
}

# The photodiode and load capacitances that the benches of a configuration
# place on in and out; every bench that places one must agree.
proc ::diopter::datasheet::loads {file} {
    set found {in {} out {}}
    foreach bench [::diopter::corners::tables [::diopter::datafile::text $file] $file bench] {
        if {![dict exists $bench deck]} {
            continue
        }
        foreach line [split [::diopter::datafile::text [dict get $bench deck]] \n] {
            if {[regexp -nocase {^c\w*\s+(in|out)\s+0\s+(\S+)\s*$} $line -> net value]} {
                dict lappend found $net [string tolower $value]
            }
        }
    }
    set loads {}
    foreach net {in out} {
        set distinct [lsort -unique [dict get $found $net]]
        if {[llength $distinct] != 1} {
            fail GARBLED "$file: the benches place [expr {$distinct eq {} ? "no" : [join $distinct { and }]}] capacitance on $net"
        }
        if {![regexp {^([\d.]+)([fp])$} [lindex $distinct 0] -> number prefix]} {
            fail GARBLED "$file: cannot read the capacitance on $net: [lindex $distinct 0]"
        }
        dict set loads $net "$number ${prefix}F"
    }
    return $loads
}

# Area and wiring from the figures of signoff's report.json
proc ::diopter::datasheet::report {file cell} {
    set text [::diopter::datafile::text $file]
    if {[catch {::json::json2dict $text} report]} {
        fail GARBLED "$file: not JSON"
    }
    if {![dict exists $report figures]} {
        fail COLUMN "$file: no figures"
    }
    set figures [dict get $report figures]
    if {[catch {dict exists $figures $cell.area_um2} has] || !$has} {
        fail COLUMN "$file: no figure $cell.area_um2"
    }
    set area [dict get $figures $cell.area_um2]
    if {![::diopter::datafile::isNumber $area]} {
        fail GARBLED "$file: $cell.area_um2 is not a number: $area"
    }
    set wiring ""
    if {[dict exists $figures $cell.wiring_fF]} {
        set wiring [dict get $figures $cell.wiring_fF]
        if {![::diopter::datafile::isNumber $wiring]} {
            fail GARBLED "$file: $cell.wiring_fF is not a number: $wiring"
        }
    }
    return [list $area $wiring]
}

proc ::diopter::datasheet::limitText {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts " and "]
}

proc ::diopter::datasheet::listTable {widths header body} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach cells [linsert $body 0 $header] {
        set lead "   * - "
        foreach cell $cells {
            lappend lines "$lead[expr {$cell eq "" ? "\\ " : $cell}]"
            set lead "     - "
        }
    }
    lappend lines ""
    return $lines
}

proc ::diopter::datasheet::whereValue {pair} {
    lassign $pair where value
    return "$value ($where)"
}

# One line of a corner table: least, typical and greatest with where they fall
proc ::diopter::datasheet::cornerLine {row} {
    set about [dict get $row about]
    if {[dict get $row corners] ne {}} {
        append about " (at [join [dict get $row corners] {, }] only: [dict get $row reason])"
    }
    set typical [dict get $row typical]
    return [list "``[dict get $row name]``" $about [limitText $row] [whereValue [dict get $row least]] \
        [expr {$typical eq "" ? "not run" : $typical}] [whereValue [dict get $row greatest]] \
        [dict get $row unit] [dict get $row status]]
}

proc ::diopter::datasheet::sampleLine {row} {
    return [list "``[dict get $row name]``" [dict get $row about] [limitText $row] \
        [whereValue [dict get $row least]] [whereValue [dict get $row greatest]] \
        [dict get $row unit] [dict get $row status]]
}

# VALUES once each as a phrase: numbers in order, names as they come
proc ::diopter::datasheet::numbers {values} {
    if {[lsearch -not -regexp $values {^[-+]?[\d.]+$}] < 0} {
        set values [lsort -real -unique $values]
    } else {
        set values [lmap value $values {expr {[incr seen($value)] == 1 ? $value : [continue]}}]
    }
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    return "[join [lrange $values 0 end-1] {, }] and [lindex $values end]"
}

# The datasheet's text for the run
proc ::diopter::datasheet::text {config limits pendingFile spec reportFile commit command} {
    variable ports
    variable plots
    set corners [::diopter::corners::read $limits]
    set typical tt

    # The conditions state typical resistors, so a corner that names its own resistor corner must fail here.
    foreach corner $corners {
        if {[dict exists $corner res]} {
            fail CORNER "$limits: corner [dict get $corner name] names resistor corner [dict get $corner res], and the conditions give the resistors as typical"
        }
    }
    if {$typical ni [lmap corner $corners {dict get $corner name}]} {
        fail COLUMN "$limits: no corner named $typical"
    }
    set rows [collect [rows $limits] $corners [::diopter::datafile::signoffValues [file join $spec values.csv]] \
        [table [file join $spec table.md]] $typical]
    lassign [ports $config] cell portNames
    set loads [loads $config]
    set pendingRows [pending $pendingFile]
    set area ""
    set wiring ""
    foreach row $rows {
        if {[dict get $row figure] eq "$cell.area_um2"} {
            set area [lindex [dict get $row greatest] 1]
        }
    }
    if {$area eq "" && $reportFile ne "-"} {
        lassign [report $reportFile $cell] area wiring
    }

    # title and run
    set run "the sign-off run ``$command`` at commit $commit"
    set lines [list ".. Generated by ``make datasheet`` (lib/diopter/datasheet.tcl) from $run. Edit the generator, not this file." ""]
    lappend lines "TIA datasheet" "=============" ""
    lappend lines "The TIA is a regulated-cascode transimpedance amplifier on IHP SG13G2 for a photodiode at 10 Gb/s.\
        Every figure below was measured by $run, read from its spec folder (values.csv and table.md),\
        but for the one at res_bcs under Conditions, which names its own run.\
        The status of a row is signoff's own, and the datasheet judges nothing itself." ""

    # ports
    lappend lines "Ports" "-----" ""
    set body {}
    foreach port $portNames {
        if {![dict exists $ports $port]} {
            fail UNKNOWN "$config: port $port has no description in the datasheet generator"
        }
        lassign [dict get $ports $port] direction about
        lappend body [list "``$port``" $direction $about]
    }
    lappend lines {*}[listTable "10 15 75" {Port Direction Description} $body]

    # conditions
    set sampleCounts [lsort -unique [lmap row $rows {expr {[dict get $row samples] > 0 ? [dict get $row samples] : [continue]}}]]
    set netlists [lsort -unique [concat {*}[lmap row $rows {dict get $row netlists}]]]
    lappend lines "Conditions" "----------" ""
    lappend lines "Every binding row must hold at the nine corners below and in each of [numbers $sampleCounts] mismatch samples at $typical.\
        The benches drive ``in`` from an ideal current source with the photodiode's [dict get $loads in] on it and load ``out`` with [dict get $loads out].\
        The run simulated the [join [lmap netlist $netlists {expr {$netlist eq "layout" ? "extracted netlist of the layout" : "$netlist netlist"}}] { and }]." ""
    set body {}
    foreach corner $corners {
        lappend body [list "``[dict get $corner name]``" [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C"]
    }
    lappend lines {*}[listTable "25 25 25 25" {Corner Process Supply Temperature} $body]
    set body [list \
        [list Supply "[numbers [lmap corner $corners {dict get $corner vdd}]] V"] \
        [list "Photodiode at ``in``" [dict get $loads in]] \
        [list "Load at ``out``" [dict get $loads out]] \
        [list Temperatures "[numbers [lmap corner $corners {dict get $corner temp}]] C"] \
        [list "Process corners" [numbers [lmap corner $corners {dict get $corner process}]]] \
        [list Resistors "typical (res_typ)"] \
        [list "Mismatch" "[numbers $sampleCounts] samples at $typical"]]
    lappend lines {*}[listTable "40 60" {Condition Value} $body]
    lappend lines "With the kit's res_bcs, Z_T is 45.82 dBohm at ff_cold after extraction, under the zt row's 46 dBohm\
        (``make wells RES=bcs`` on the adopted sizes of attempt 3). This case is listed in signoff/pending as ``diopter:crossing:zt_res_bcs``." ""

    # binding rows
    set binding [lmap row $rows {expr {[dict get $row stretch] ne "true" ? $row : [continue]}}]
    lappend lines "Specification" "-------------" ""
    lappend lines "Over the corners, the least and greatest values are given with the corner where they fall, and the typical value is the one at $typical." ""
    set body [lmap row $binding {expr {[dict get $row kind] eq "corners" ? [cornerLine $row] : [continue]}}]
    lappend lines {*}[listTable "10 30 10 13 10 13 7 7" {Row Description Limit Least "Typical (tt)" Greatest Unit Status} $body]
    lappend lines "Over the mismatch samples at $typical, the least and greatest values are given with their sample." ""
    set body [lmap row $binding {expr {[dict get $row kind] eq "samples" ? [sampleLine $row] : [continue]}}]
    lappend lines {*}[listTable "14 32 10 15 15 7 7" {Row Description Limit Least Greatest Unit Status} $body]

    # stretch rows
    set stretch [lmap row $rows {expr {[dict get $row stretch] eq "true" ? $row : [continue]}}]
    if {$stretch ne {}} {
        lappend lines "Stretch goals" "-------------" ""
        lappend lines "These rows are measured and printed, but gate nothing." ""
        set body [lmap row $stretch {expr {[dict get $row kind] eq "corners" ? [cornerLine $row] : [sampleLine $row]}}]
        lappend lines {*}[listTable "10 30 10 13 10 13 7 7" {Row Description Limit Least "Typical (tt)" Greatest Unit Status} $body]
    }

    # area
    lappend lines "Area" "----" ""
    if {$area eq ""} {
        lappend lines "The area is not given, because no report.json of the run was read." ""
    } else {
        set sentence "The layout covers [format %.1f $area] um2"
        if {$wiring ne ""} {
            append sentence ", and the extraction gives [format %.1f $wiring] fF of wiring capacitance in total"
        }
        lappend lines "$sentence (figures of the same run)." ""
    }

    # pending rows
    lappend lines "Open items" "----------" ""
    if {$pendingRows eq {}} {
        lappend lines "No ``tia`` or ``diopter`` row stands on signoff/pending." ""
    } else {
        lappend lines "These rows of signoff/pending still stood when the datasheet was generated:" ""
        foreach pair $pendingRows {
            lassign $pair key reason
            lappend lines "* ``$key``: $reason"
        }
        lappend lines ""
    }

    # plots
    lappend lines "Curves" "------" ""
    lappend lines "The plots are drawn by ``make datasheet-plots`` outside CI, and each names the run that made it in its title." ""
    foreach {name caption} $plots {
        lappend lines ".. figure:: plots/$name.png" "" "   $caption" ""
    }
    return [join $lines \n]
}

proc ::diopter::datasheet::write {config limits pendingFile spec reportFile out commit command} {
    set text [text $config $limits $pendingFile $spec $reportFile $commit $command]
    ::diopter::datafile::write $out [list [string trimright $text \n]]
}

# The curves that the plots need: every bench curve at every corner and the four eyes
proc ::diopter::datasheet::plotFiles {limits spec eye} {
    set files {}
    foreach corner [::diopter::corners::read $limits] {
        set name [dict get $corner name]
        foreach {bench file} {ac ac_curves.dat noise noise_curve.dat step step_curve.dat} {
            lappend files [file join $spec $bench $name $file]
        }
    }
    foreach current {10 50 100 200} {
        lappend files [file join $eye eye$current.dat]
    }
    foreach file $files {
        if {![file exists $file] || [file size $file] == 0} {
            fail MISSING "no curve $file; run the sign-off with the current benches (and make eye-long) first"
        }
    }
    return $files
}

proc ::diopter::datasheet::plots {limits spec eye folder run script} {
    plotFiles $limits $spec $eye
    set corners [lmap corner [::diopter::corners::read $limits] {dict get $corner name}]
    file mkdir $folder
    set settings [format {spec='%s'; eye='%s'; folder='%s'; corners='%s'; run='%s'} \
        $spec $eye $folder $corners [string map {' ''} $run]]
    if {[catch {exec gnuplot -e $settings $script 2>@1} message]} {
        fail TOOL "gnuplot failed: [lindex [split $message \n] 0]"
    }
}
