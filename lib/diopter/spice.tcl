# ngspice decks, run folders and printed figures

namespace eval ::diopter::spice {
    variable kit ihp-sg13g2

    # A line where ngspice reports a failure: an error, a time step too small or
    # an aborted analysis. Its notes and warnings, such as "Warning: singular
    # matrix" before a gmin step that succeeds, are no failure, and nor is the
    # deck's title, which ngspice echoes as "Circuit: TITLE".
    variable failure {^\s*(fatal\s+)?error\y|\yerror:|due to error|timestep too small|simulation\(s\) aborted}
    variable title {^\s*Circuit:}
}

proc ::diopter::spice::kitRoot {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "diopter: PDK_ROOT is not set" {} {DIOPTER KIT MISSING}
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "diopter: kit $kit is not installed under $::env(PDK_ROOT)" {} {DIOPTER KIT MISSING}
    }
    return $root
}

proc ::diopter::spice::modelLibrary {} {
    return [file join [kitRoot] libs.tech ngspice models cornerMOSlv.lib]
}

# Deck lines that select the corner's MOS, resistor and MIM models,
# temperature and supply. The resistors sit at the kit's typical corner unless
# the corner names res (bcs or wcs), as the specification's corners do not,
# and the MIM always does.
proc ::diopter::spice::header {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    if {$res ni {typ bcs wcs}} {
        error "diopter: corner [dict get $corner name] has resistor corner $res (expected typ, bcs or wcs)" {} {DIOPTER SPICE CORNER}
    }
    return [join [list \
        ".lib [modelLibrary] mos_[dict get $corner process]" \
        ".lib [file join [file dirname [modelLibrary]] cornerRES.lib] res_$res" \
        ".lib [file join [file dirname [modelLibrary]] cornerCAP.lib] cap_typ" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]
}

# Makes FOLDER and puts the kit's .spiceinit beside the deck, which loads the
# PSP models through OSDI. Without it ngspice finds no sg13_lv_nmos.
proc ::diopter::spice::prepare {folder} {
    file mkdir $folder
    file copy -force [file join [kitRoot] libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
}

proc ::diopter::spice::writeDeck {folder name text} {
    prepare $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
    return [file join $folder $name]
}

# Returns the figures that a run printed as `name = number`, for the names in
# EXPECTED. Each must be there with a finite decimal number, and a failure line
# fails the run even with every figure printed. Messages name SOURCE, the log
# or run that gave TEXT, with the line.
proc ::diopter::spice::figures {text expected {source ""}} {
    variable failure
    variable title
    set figures {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set where [expr {$source eq "" ? "line $lineNumber" : "$source:$lineNumber"}]
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {$name ni $expected} {
                continue
            }
            if {[regexp -nocase {nan|inf} $value]} {
                error "diopter: $where: $name is not a finite number: $value" {} {DIOPTER SPICE GARBLED}
            }
            if {![::diopter::datafile::isNumber $value]} {
                error "diopter: $where: $name is not a number: `$value`" {} {DIOPTER SPICE GARBLED}
            }
            dict set figures $name $value
        } elseif {[regexp -nocase $failure $line] && ![regexp $title $line]} {
            error "diopter: $where: ngspice reported: [string trim $line]" {} {DIOPTER SPICE NGSPICE}
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            set where [expr {$source eq "" ? "" : "$source: "}]
            error "diopter: ${where}the run printed no $name" {} {DIOPTER SPICE MISSING}
        }
    }
    return $figures
}

# Looks along PATH each time, because auto_execok keeps what it found once.
# Returns the program's path, or "" where PATH has none.
proc ::diopter::spice::onPath {name} {
    foreach folder [split $::env(PATH) :] {
        set program [file join $folder $name]
        if {$folder ne "" && [file executable $program] && ![file isdirectory $program]} {
            return $program
        }
    }
    return ""
}

proc ::diopter::spice::ngspice {} {
    set program [onPath ngspice]
    if {$program eq ""} {
        error "diopter: ngspice is not on PATH" {} {DIOPTER SPICE TOOL}
    }
    return $program
}
