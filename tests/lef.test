source [file join [file dirname [file normalize [info script]]] common.tcl]

set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# A tree of its own holding the layout scripts, the sizes and the library, as
# both scripts find their files from beside themselves
proc lefTree {name} {
    set tree [file join $::root build tests lef $name]
    file delete -force $tree
    file mkdir [file join $tree layout] [file join $tree design tia] [file join $tree build magic] [file join $tree build gds]
    foreach script {tia.tcl tia_lef.tcl} {
        file copy [file join $::root layout $script] [file join $tree layout $script]
    }
    file link -symbolic [file join $tree lib] [file join $::root lib]
    file copy [file join $::root design tia sizes.txt] [file join $tree design tia sizes.txt]
    return $tree
}

# Runs a Magic script in TREE's build/magic as the Makefile does. Returns {exit-code output}.
proc magicIn {tree script} {
    set here [pwd]
    cd [file join $tree build magic]
    set code [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null 2>@1} output options]
    cd $here
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    return [list $code $output]
}

# Pins and SIZE of a LEF file
proc lefSummary {file} {
    set text [readText $file]
    set pins [lmap {whole name} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $text] {set name}]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$file has no SIZE"
    }
    return [list [lsort $pins] $width $height]
}

test lef-1 {the committed LEF names the four ports and is as large as a freshly drawn layout} -body {
    set tree [lefTree fresh]
    lassign [magicIn $tree ../../layout/tia.tcl] code output
    if {![file isfile [file join $tree build gds tia.gds]]} {
        error "the layout was not drawn: $output"
    }
    set probe [file join $tree build magic bbox.tcl]
    set channel [open $probe w]
    puts $channel [join {{gds read ../gds/tia.gds} {load tia} {select top cell} {puts "bbox [box size]"} {quit -noprompt}} \n]
    close $channel
    lassign [magicIn $tree bbox.tcl] code output
    if {![regexp -line {^bbox (\S+) (\S+)$} $output -> boxWidth boxHeight]} {
        error "Magic gave no bounding box: $output"
    }
    lassign [lefSummary [file join $root lef tia.lef]] pins width height
    list $pins [expr {abs($width - $boxWidth) < 0.0005}] [expr {abs($height - $boxHeight) < 0.0005}]
} -result {{in out vdd vss} 1 1}

test lef-2 {a missing GDS fails the LEF step and removes an earlier LEF} -body {
    set tree [lefTree missing]
    file mkdir [file join $tree build lef]
    set channel [open [file join $tree build lef tia.lef] w]
    puts $channel "stale"
    close $channel
    lassign [magicIn $tree ../../layout/tia_lef.tcl] code output
    list $code [regexp {tia_lef: no layout at} $output] [file exists [file join $tree build lef tia.lef]] \
        [file exists [file join $tree build lef tia_partial.lef]]
} -result {1 1 0 0}

test lef-3 {a garbled GDS fails the LEF step and writes no LEF} -body {
    set tree [lefTree garbled]
    file copy [file join $here cases lef_garbled_gds.txt] [file join $tree build gds tia.gds]
    lassign [magicIn $tree ../../layout/tia_lef.tcl] code output
    list [expr {$code != 0}] [file exists [file join $tree build lef tia.lef]] \
        [file exists [file join $tree build lef tia_partial.lef]]
} -result {1 0 0}

cleanupTests
