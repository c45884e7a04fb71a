source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests klvs]
file delete -force $work
file mkdir $work

# The layout of the committed sizes, drawn in a tree of its own as in layout.test
proc drawLayout {} {
    set tree [file join $::work tree]
    file mkdir [file join $tree layout] [file join $tree design tia] [file join $tree build magic] [file join $tree build gds]
    file copy [file join $::root layout tia.tcl] [file join $tree layout tia.tcl]
    file link -symbolic [file join $tree lib] [file join $::root lib]
    file copy [file join $::root design tia sizes.txt] [file join $tree design tia sizes.txt]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd [file join $tree build magic]
    catch {exec magic -dnull -noconsole -rcfile $rc ../../layout/tia.tcl < /dev/null 2>@1}
    cd $here
    return [file join $tree build gds tia.gds]
}
set gds [drawLayout]
set netlist [file join $root cells tia.spice]

# Runs the runner on the kit KIT, under KIT_ROOT where one is given
proc klvs {gds netlist name {kit ihp-sg13g2} {kitRoot ""}} {
    set saved [list $::env(PDK) $::env(PDK_ROOT)]
    set ::env(PDK) $kit
    if {$kitRoot ne ""} {
        set ::env(PDK_ROOT) $kitRoot
    }
    try {
        return [::diopter::klvs::run $gds $netlist [file join $::work $name]]
    } finally {
        lassign $saved ::env(PDK) ::env(PDK_ROOT)
    }
}

# The error code and message of a failing SCRIPT, or ok and its result
proc outcome {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 2] $message]
    }
    return [list ok $message]
}

# A copy of the committed netlist with MAP applied to its text
proc netlistCopy {name map} {
    set text [readText $::netlist]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map $map changes nothing in $::netlist"
    }
    set file [file join $::work $name.spice]
    set channel [open $file w]
    puts -nonewline $channel $changed
    close $channel
    return $file
}

# The width that M5 has in the committed netlist, for the half-width copy
proc m5Line {} {
    regexp -line {^XM5 .*$} [readText $::netlist] line
    return $line
}
proc halfWidth {line} {
    regexp {w=([0-9.]+)u} $line - width
    return [string map [list "w=${width}u" [format "w=%.2fu" [expr {$width / 2}]]] $line]
}

# A stub deck under a made-up kit, with BODY as its Python
proc stubKit {body} {
    set kitRoot [file join $::work kits [incr ::stubs]]
    set folder [file join $kitRoot nokit libs.tech klayout tech lvs]
    file mkdir $folder
    set channel [open [file join $folder run_lvs.py] w]
    puts $channel $body
    close $channel
    return $kitRoot
}
set stubs 0

proc caseFile {name} {
    return [file join $::here cases $name]
}

# A copy of the matching report with MAP applied to its text
proc reportCopy {name map} {
    set text [readText [caseFile klvs_match.lvsdb]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map $map changes nothing in the matching report"
    }
    set file [file join $::work $name.lvsdb]
    set channel [open $file w]
    puts -nonewline $channel $changed
    close $channel
    return $file
}

set pins {in out vdd vss}

# Whole runs of the deck

test klvs-1 {the committed netlist matches the layout of the committed sizes} {
    regexp {^tia matches: 9 devices, 8 nets and 4 of 4 ports paired, in [0-9.]+ s$} [klvs $gds $netlist real]
} 1

test klvs-2 {a copy with M5 at half width fails on M5's size} -body {
    set copy [netlistCopy m5_half [list [m5Line] [halfWidth [m5Line]]]]
    lassign [outcome {klvs $gds $copy m5_half}] code message
    list $code [regexp {device XM5: other parameters} $message]
} -result {{DIOPTER KLVS MISMATCH} 1}

test klvs-3 {a copy with the port in renamed to inp fails on the port} -body {
    set copy [netlistCopy port_renamed {".subckt tia in " ".subckt tia inp " " in " " inp "}]
    lassign [outcome {klvs $gds $copy port_renamed}] code message
    list $code [regexp {Port mismatch 'in' vs\. 'INP'} $message]
} -result {{DIOPTER KLVS MISMATCH} 1}

test klvs-4 {a missing GDS fails} {
    codeOf {klvs [file join $work none.gds] $netlist no_gds}
} {DIOPTER KLVS MISSING}

test klvs-5 {a missing netlist fails} {
    codeOf {klvs $gds [file join $work none.spice] no_netlist}
} {DIOPTER KLVS MISSING}

test klvs-6 {a netlist line of no known form fails} -body {
    set copy [netlistCopy include {".ends tia" ".include other.spice\n.ends tia"}]
    codeOf {klvs $gds $copy include}
} -result {DIOPTER KLVS NETLIST}

test klvs-7 {a device of a model that the copy has no form for fails} -body {
    set copy [netlistCopy hv_model {"XM7 n3 n2 vss vss sg13_lv_nmos" "XM7 n3 n2 vss vss sg13_hv_nmos"}]
    codeOf {klvs $gds $copy hv_model}
} -result {DIOPTER KLVS NETLIST}

test klvs-8 {the made-up kit nokit has no deck and fails} {
    codeOf {klvs $gds $netlist no_kit nokit}
} {DIOPTER KLVS TOOL}

test klvs-9 {a deck that crashes fails} -body {
    set kitRoot [stubKit "import sys\nsys.exit(3)"]
    lassign [outcome {klvs $gds $netlist crash nokit $kitRoot}] code message
    list $code [regexp {exited with 3} $message]
} -result {{DIOPTER KLVS CRASH} 1}

test klvs-10 {a deck that runs past the time-out fails} -body {
    set kitRoot [stubKit "import time\ntime.sleep(20)"]
    set ::diopter::klvs::timeout 1
    codeOf {klvs $gds $netlist hung nokit $kitRoot}
} -cleanup {
    set ::diopter::klvs::timeout 600
} -result {DIOPTER KLVS TIMEOUT}

test klvs-11 {a deck that leaves no report fails} -body {
    set kitRoot [stubKit "pass"]
    codeOf {klvs $gds $netlist no_report nokit $kitRoot}
} -result {DIOPTER KLVS MISSING}

# The reader on reports in tests/cases

test klvs-12 {a matching report and log pass} {
    ::diopter::klvs::verdict [caseFile klvs_match.lvsdb] [caseFile klvs_log_match.txt] tia $pins
} {tia matches: 9 devices, 8 nets and 4 of 4 ports paired}

test klvs-13 {a garbled report fails} {
    codeOf {::diopter::klvs::verdict [caseFile klvs_garbled.lvsdb] [caseFile klvs_log_match.txt] tia $pins}
} {DIOPTER KLVS GARBLED}

test klvs-14 {an empty report fails} {
    codeOf {::diopter::klvs::verdict [caseFile klvs_empty.lvsdb] [caseFile klvs_log_match.txt] tia $pins}
} {DIOPTER KLVS EMPTY}

test klvs-15 {a report without its header fails} -body {
    set report [reportCopy no_header {"#%lvsdb-klayout" "#"}]
    codeOf {::diopter::klvs::verdict $report [caseFile klvs_log_match.txt] tia $pins}
} -result {DIOPTER KLVS GARBLED}

test klvs-16 {a pair of unknown status fails} -body {
    set report [reportCopy unknown_status {"D(1 5 1)" "D(1 5 Q)"}]
    codeOf {::diopter::klvs::verdict $report [caseFile klvs_log_match.txt] tia $pins}
} -result {DIOPTER KLVS GARBLED}

test klvs-17 {a matching report with a mismatching log fails} {
    codeOf {::diopter::klvs::verdict [caseFile klvs_match.lvsdb] [caseFile klvs_log_mismatch.txt] tia $pins}
} {DIOPTER KLVS MISMATCH}

test klvs-18 {a matching log with a device of other parameters in the report fails} -body {
    set report [reportCopy m5_other {"D(1 5 1)" "D(1 5 W)"}]
    outcome {::diopter::klvs::verdict $report [caseFile klvs_log_match.txt] tia $pins}
} -result {{DIOPTER KLVS MISMATCH} {diopter: klvs: tia does not match (device XM5: other parameters)}}

test klvs-19 {a matching log with an error in the circuit's log fails} -body {
    set report [reportCopy port_error [list " X(tia TIA 1\n" " X(tia TIA 1\n  L(\n   M(E B('Port mismatch'))\n  )\n"]]
    codeOf {::diopter::klvs::verdict $report [caseFile klvs_log_match.txt] tia $pins}
} -result {DIOPTER KLVS MISMATCH}

test klvs-20 {three of the four ports paired fails} -body {
    set report [reportCopy three_ports {"P(0 3 1)" "P(0 () 1)"}]
    outcome {::diopter::klvs::verdict $report [caseFile klvs_log_match.txt] tia $pins}
} -result {{DIOPTER KLVS MISMATCH} {diopter: klvs: tia does not match (3 of 4 ports paired)}}

test klvs-21 {a schematic port left without its layout pin fails on the port} -body {
    set report [reportCopy unpaired_port {"P(0 3 1)" "P(() 3 0)"}]
    outcome {::diopter::klvs::verdict $report [caseFile klvs_log_match.txt] tia $pins}
} -result {{DIOPTER KLVS MISMATCH} {diopter: klvs: tia does not match (pin VSS: unpaired; 3 of 4 ports paired)}}

test klvs-22 {a log without its verdict fails} -body {
    set log [file join $work no_verdict.txt]
    set channel [open $log w]
    puts $channel [join [lrange [split [readText [caseFile klvs_log_match.txt]] \n] 0 1] \n]
    close $channel
    codeOf {::diopter::klvs::verdict [caseFile klvs_match.lvsdb] $log tia $pins}
} -result {DIOPTER KLVS GARBLED}

test klvs-22a {an empty log fails} {
    codeOf {::diopter::klvs::verdict [caseFile klvs_match.lvsdb] [caseFile klvs_empty.lvsdb] tia $pins}
} {DIOPTER KLVS EMPTY}

test klvs-23 {a log with both verdicts fails} -body {
    set log [file join $work both.txt]
    set channel [open $log w]
    puts -nonewline $channel [readText [caseFile klvs_log_match.txt]][readText [caseFile klvs_log_mismatch.txt]]
    close $channel
    codeOf {::diopter::klvs::verdict [caseFile klvs_match.lvsdb] $log tia $pins}
} -result {DIOPTER KLVS GARBLED}

test klvs-24 {a report of another cell fails} {
    codeOf {::diopter::klvs::verdict [caseFile klvs_match.lvsdb] [caseFile klvs_log_match.txt] other $pins}
} {DIOPTER KLVS GARBLED}

cleanupTests
