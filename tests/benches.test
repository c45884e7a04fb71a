package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require diopter

# Runs the ac bench on a stand-in cell made of ideal elements, with no kit models.
proc acBench {standin} {
    global here root
    set folder [file join [::tcltest::temporaryDirectory] ac_[file rootname [file tail $standin]]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root benches tia_ac.sp] r]
    set bench [read $channel]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel "* ac bench on $standin\n.param vdd=1.2\n.include [file join $here cases $standin]"
    puts -nonewline $channel [join [lrange [split $bench \n] 1 end] \n]
    close $channel
    set jobs [list [list $folder run.sp]]
    lassign [dict get [::diopter::pool::run $jobs 1] $folder] status output
    if {$status != 0} {
        error "the ac bench failed on $standin"
    }
    return [::diopter::spice::figures $output {zt_dbohm bw_ghz peaking_db zin_ohm}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test benches-1 {a flat response prints a peaking of exactly 0} {
    dict get [acBench standin_flat.spice] peaking_db
} 0

test benches-2 {a flat response gives the hand values of zt, bw and zin} {
    set figures [acBench standin_flat.spice]
    list [near [dict get $figures zt_dbohm] 46.0206 0.001] [near [dict get $figures bw_ghz] 7.958 0.04] \
        [near [dict get $figures zin_ohm] 100.0 0.01]
} {1 1 1}

test benches-3 {a Q = 1 response gives its hand peaking and bandwidth} {
    set figures [acBench standin_peaked.spice]
    list [near [dict get $figures peaking_db] 1.249 0.01] [near [dict get $figures bw_ghz] 2.544 0.013] \
        [near [dict get $figures zt_dbohm] 46.0206 0.001]
} {1 1 1}

cleanupTests
