# LVS of the TIA's layout with the kit's own KLayout deck, beside signoff's Magic and netgen LVS

namespace eval ::diopter::klvs {
    # Seconds that the deck may run before it counts as hung
    variable timeout 600

    variable statuses {1 match 0 unpaired X mismatch W {other parameters} S skipped}
    variable mosModels {sg13_lv_nmos sg13_lv_pmos}
    variable resistorModels {rppd}
}

proc ::diopter::klvs::fail {kind message} {
    error "diopter: klvs: $message" {} [list DIOPTER KLVS $kind]
}

proc ::diopter::klvs::readFile {file what} {
    if {![file isfile $file]} {
        fail MISSING "no $what at $file"
    }
    set text [::diopter::datafile::text $file]
    if {[string trim $text] eq ""} {
        fail EMPTY "the $what $file is empty"
    }
    return $text
}

# The deck reads MOS devices as M and resistors as R elements, where our
# schematic calls the kit's models as subcircuits (XM1, XR3). The copy keeps
# every instance name, node and parameter. Returns {pins devices}.
proc ::diopter::klvs::schematic {netlist cdl cell} {
    variable mosModels
    variable resistorModels
    set text [readFile $netlist schematic]

    set lines {}
    set pins {}
    set devices {}
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            lappend lines $line
            continue
        }
        set where "$netlist:$number"
        switch -glob -- $state,$first {
            before,.subckt {
                if {[string tolower [lindex $fields 1]] ne [string tolower $cell]} {
                    fail NETLIST "$where: the subcircuit is [lindex $fields 1], not $cell"
                }
                set pins [lrange $fields 2 end]
                if {[llength $pins] == 0} {
                    fail NETLIST "$where: $cell has no ports"
                }
                set state inside
                lappend lines $line
            }
            inside,.ends {
                set state after
                lappend lines $line
            }
            inside,x* {
                set name [lindex $fields 0]
                set parameters [lsearch -all -inline -glob [lrange $fields 1 end] *=*]
                set positional [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
                set model [string tolower [lindex $positional end]]
                set nodes [lrange $positional 0 end-1]
                if {$model in $mosModels && [llength $nodes] == 4} {
                    set element M
                } elseif {$model in $resistorModels && [llength $nodes] == 3} {
                    set element R
                } else {
                    fail NETLIST "$where: no CDL form for $name on $model with [llength $nodes] nodes"
                }
                lappend devices $name
                lappend lines [join [list $element$name {*}$nodes $model {*}$parameters]]
            }
            default {
                fail NETLIST "$where: unparsed line: [string trim $line]"
            }
        }
    }
    if {$state ne "after"} {
        fail NETLIST "$netlist: no complete subcircuit $cell"
    }
    if {[llength $devices] == 0} {
        fail NETLIST "$netlist: $cell has no devices"
    }

    set channel [open $cdl w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return [list $pins $devices]
}

# Writes the layout of CELL flattened to OUT. The deck purges devices whose
# terminals all sit on one net before it flattens the device cells, so in deep
# mode the shorted dummies beside M1, M5 and M7 would stay as extra devices.
proc ::diopter::klvs::flatten {gds cell out python} {
    if {![file isfile $gds]} {
        fail MISSING "no GDS at $gds"
    }
    set script {
import sys
import klayout.db as db
source, cell, out = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
tops = [top.name for top in layout.top_cells()]
if tops != [cell]:
    sys.exit(f"top cells {tops} in {source}, not [{cell}]")
layout.top_cell().flatten(True)
layout.write(out)
}
    if {[catch {exec $python -c $script $gds $cell $out 2>@1} output]} {
        fail FLATTEN "cannot flatten $gds with $python: [lindex [split [string trim $output] \n] end]"
    }
}

# Tokens of an lvsdb text, with its comment lines left out
proc ::diopter::klvs::tokens {text source} {
    regsub -all -line {^[ \t]*#.*$} $text {} text
    set pattern {[^\s()'"]*\(|\)|'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|[^\s()'"]+}
    set tokens {}
    set position 0
    foreach range [regexp -all -indices -inline $pattern $text] {
        lassign $range first last
        if {[string trim [string range $text $position $first-1]] ne ""} {
            fail GARBLED "$source: unreadable text at character $position"
        }
        lappend tokens [string range $text $first $last]
        set position [expr {$last + 1}]
    }
    if {[string trim [string range $text $position end]] ne ""} {
        fail GARBLED "$source: unreadable text at character $position"
    }
    return $tokens
}

# Items up to the next unmatched closing bracket, each {leaf VALUE} or
# {node KEY ITEMS}. A key is the word right before its bracket, and an empty
# group such as () is a node with no key.
proc ::diopter::klvs::items {tokens indexName source} {
    upvar 1 $indexName index
    set result {}
    while {$index < [llength $tokens]} {
        set token [lindex $tokens $index]
        if {$token eq ")"} {
            return $result
        }
        incr index
        if {[string index $token end] ne "("} {
            if {[string index $token 0] in {' \"}} {
                set token [subst -nocommands -novariables [string range $token 1 end-1]]
            }
            lappend result [list leaf $token]
            continue
        }

        set key [string range $token 0 end-1]
        set children [items $tokens index $source]
        if {[lindex $tokens $index] ne ")"} {
            fail GARBLED "$source: the group ${key}( is not closed"
        }
        incr index
        lappend result [list node $key $children]
    }
    return $result
}

proc ::diopter::klvs::tree {text source} {
    if {![string match "#%lvsdb-klayout*" $text]} {
        fail GARBLED "$source: not a KLayout lvsdb (no #%lvsdb-klayout header)"
    }
    set tokens [tokens $text $source]
    set index 0
    set result [items $tokens index $source]
    if {$index != [llength $tokens]} {
        fail GARBLED "$source: a closing bracket without its group"
    }
    return $result
}

proc ::diopter::klvs::nodes {items key} {
    set result {}
    foreach item $items {
        if {[lindex $item 0] eq "node" && [lindex $item 1] eq $key} {
            lappend result [lindex $item 2]
        }
    }
    return $result
}

# A name or index that may be absent, written as ()
proc ::diopter::klvs::value {item source} {
    lassign $item type key children
    if {$type eq "leaf"} {
        return $key
    }
    if {$key eq "" && [llength $children] == 0} {
        return ""
    }
    fail GARBLED "$source: ${key}( where a name or index belongs"
}

# Names of the nets, pins and devices of the schematic circuit CELL, by index
proc ::diopter::klvs::schematicNames {tree cell source} {
    set names {}
    foreach section [nodes $tree H] {
        foreach circuit [nodes $section X] {
            if {![string equal -nocase [value [lindex $circuit 0] $source] $cell]} {
                continue
            }
            # Pins go by their order, where nets and devices carry their index.
            foreach kind {N P D} {
                set order 0
                foreach entry [nodes $circuit $kind] {
                    set index [expr {$kind eq "P" ? $order : [value [lindex $entry 0] $source]}]
                    incr order
                    set label [lindex [nodes $entry I] 0]
                    if {[llength $label] == 1} {
                        dict set names $kind,$index [value [lindex $label 0] $source]
                    }
                }
            }
        }
    }
    return $names
}

# Reads the cross-reference of LVSDB for CELL and returns {pairs problems}: a
# count of the pairs by kind and of paired ports, and one line per problem.
proc ::diopter::klvs::crossReference {lvsdb cell} {
    variable statuses
    set tree [tree [readFile $lvsdb report] $lvsdb]
    set sections [nodes $tree Z]
    if {[llength $sections] != 1} {
        fail GARBLED "$lvsdb: [llength $sections] cross-reference sections Z(, not one"
    }
    set names [schematicNames $tree $cell $lvsdb]
    set kinds {N net P pin D device X circuit}

    set problems {}
    set pairs [dict create N 0 P 0 D 0 X 0 ports 0]
    set found 0
    foreach item [lindex $sections 0] {
        if {[lindex $item 0] ne "node" || [lindex $item 1] ne "X"} {
            fail GARBLED "$lvsdb: [lindex $item 1] in the cross-reference, where circuits belong"
        }
        set circuit [lindex $item 2]
        lassign [lmap part [lrange $circuit 0 2] {value $part $lvsdb}] layoutName schematicName status
        if {![dict exists $statuses $status]} {
            fail GARBLED "$lvsdb: circuit $layoutName has the status '$status'"
        }
        if {[string equal -nocase $layoutName $cell] && [string equal -nocase $schematicName $cell]} {
            incr found
        }
        if {$status ne "1"} {
            lappend problems "circuit $layoutName/$schematicName: [dict get $statuses $status]"
        }

        foreach part [lrange $circuit 3 end] {
            lassign $part type key children
            if {$type ne "node" || $key ni {L Z}} {
                fail GARBLED "$lvsdb: [lindex $part 1] in circuit $layoutName, where its log or pairs belong"
            }
            if {$key eq "L"} {
                foreach message $children {
                    lassign $message type key entry
                    set severity [value [lindex $entry 0] $lvsdb]
                    set text [lindex [nodes $entry B] 0]
                    if {$type ne "node" || $key ne "M" || $severity ni {E W I} || [llength $text] != 1} {
                        fail GARBLED "$lvsdb: unreadable log entry in circuit $layoutName"
                    }
                    if {$severity eq "E"} {
                        lappend problems [value [lindex $text 0] $lvsdb]
                    }
                }
                continue
            }
            foreach pair $children {
                lassign $pair type kind entry
                if {$type ne "node" || ![dict exists $kinds $kind] || [llength $entry] != 3} {
                    fail GARBLED "$lvsdb: unreadable pair in circuit $layoutName"
                }
                lassign [lmap part $entry {value $part $lvsdb}] layoutIndex schematicIndex status
                if {![dict exists $statuses $status]} {
                    fail GARBLED "$lvsdb: a pair in circuit $layoutName has the status '$status'"
                }
                if {$status ne "1"} {
                    if {[dict exists $names $kind,$schematicIndex]} {
                        set label [dict get $names $kind,$schematicIndex]
                    } elseif {$schematicIndex eq ""} {
                        set label "layout $layoutIndex, in no schematic"
                    } else {
                        set label "schematic $schematicIndex"
                    }
                    lappend problems "[dict get $kinds $kind] $label: [dict get $statuses $status]"
                    continue
                }
                dict incr pairs $kind
                if {$kind eq "P" && $schematicIndex ne ""} {
                    dict incr pairs ports
                }
            }
        }
    }
    if {$found != 1} {
        fail GARBLED "$lvsdb: no pair of circuits $cell in the cross-reference"
    }
    return [list $pairs $problems]
}

# The deck's verdict from its log, match or mismatch
proc ::diopter::klvs::logVerdict {log} {
    set text [readFile $log "deck log"]
    set matches [regexp -all {INFO : Congratulations! Netlists match\.} $text]
    set mismatches [regexp -all {ERROR : Netlists don't match} $text]
    if {$matches == 1 && $mismatches == 0} {
        return match
    }
    if {$matches == 0 && $mismatches == 1} {
        return mismatch
    }
    fail GARBLED "$log: no single verdict ($matches matches and $mismatches mismatches)"
}

# Judges one run: the log and the lvsdb must both give a match, with every
# port of the schematic paired. Returns a one-line summary or fails.
proc ::diopter::klvs::verdict {lvsdb log cell pins} {
    lassign [crossReference $lvsdb $cell] pairs problems
    set said [logVerdict $log]
    if {[dict get $pairs ports] != [llength $pins]} {
        lappend problems "[dict get $pairs ports] of [llength $pins] ports paired"
    }
    if {[dict get $pairs D] == 0} {
        lappend problems "no devices paired"
    }
    if {$said eq "mismatch" && [llength $problems] == 0} {
        lappend problems "the deck's log says the netlists don't match"
    }
    if {[llength $problems] > 0} {
        set shown [lrange $problems 0 4]
        if {[llength $problems] > 5} {
            lappend shown "[expr {[llength $problems] - 5}] more"
        }
        fail MISMATCH "$cell does not match ([join $shown {; }])"
    }
    return [format "%s matches: %d devices, %d nets and %d of %d ports paired" $cell \
        [dict get $pairs D] [dict get $pairs N] [dict get $pairs ports] [llength $pins]]
}

proc ::diopter::klvs::deck {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            fail TOOL "$name is not set"
        }
    }
    set deck [file join $::env(PDK_ROOT) $::env(PDK) libs.tech klayout tech lvs run_lvs.py]
    if {![file isfile $deck]} {
        fail TOOL "no KLayout LVS deck at $deck"
    }
    return $deck
}

# Runs the kit's deck on GDS against NETLIST in FOLDER and returns its summary with the run time.
proc ::diopter::klvs::run {gds netlist folder {cell tia}} {
    variable timeout
    set start [clock milliseconds]
    set deck [deck]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    foreach tool [list $python klayout timeout] {
        if {[auto_execok $tool] eq ""} {
            fail TOOL "no $tool on the PATH"
        }
    }

    # Fresh run, so no earlier report is read
    set layout [file join $folder layout $cell.gds]
    set cdl [file join $folder $cell.cdl]
    set results [file join $folder run]
    set output [file join $folder deck.txt]
    file delete -force [file dirname $layout] $cdl $results $output
    file mkdir [file dirname $layout] $results
    lassign [schematic $netlist $cdl $cell] pins
    flatten $gds $cell $layout $python

    set command [list timeout $timeout $python $deck --layout=$layout --netlist=$cdl \
        --run_dir=$results --topcell=$cell --run_mode=deep]
    if {[catch {exec {*}$command >& $output} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            fail TIMEOUT "the deck ran past $timeout s (output in $output)"
        }
        fail CRASH "the deck exited with [expr {[string is integer -strict $code] ? $code : $message}] (output in $output)"
    }

    set summary [verdict [file join $results $cell.lvsdb] [file join $results $cell.log] $cell $pins]
    return [format "%s, in %.1f s" $summary [expr {([clock milliseconds] - $start) / 1000.0}]]
}
