# ngspice decks, run folders and printed figures

namespace eval ::diopter::spice {
    variable kit ihp-sg13g2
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

# Deck lines that select the corner's MOS models, temperature and supply
proc ::diopter::spice::header {corner} {
    return [join [list \
        ".lib [modelLibrary] mos_[dict get $corner process]" \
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

# Returns the figures that a run printed as `name = number`. Every name in
# EXPECTED must be there with a finite number, and an error or a NaN fails.
proc ::diopter::spice::figures {text expected} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $expected} {
                continue
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "diopter: $name is not a finite number: $value" {} {DIOPTER SPICE GARBLED}
            }
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "diopter: the run printed no $name" {} {DIOPTER SPICE MISSING}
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
