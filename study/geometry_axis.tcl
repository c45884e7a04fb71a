#!/usr/bin/env tclsh
# How well a finger-width axis in the tables would interpolate, against
# devices run at their own fingers, at tt with VGS = VDS = 0.6 V
# Usage: tclsh study/geometry_axis.tcl FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh study/geometry_axis.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set corner {name tt process tt vdd 1.2 temp 27}

# An axis of single fingers, the widths between them, and finger counts at 5 um
set axis {0.3 0.5 1.0 2.0 5.0 10.0}
set between {0.4 0.7 1.4 3.2 7.0}
set counts {1 2 3 4 6 9}
set names {id_w gm_id cgg_w cdd_w css_w}

# One deck a type and length, with every device on the same held nodes
set jobs {}
set devices {}
foreach type {nmos pmos} {
    set model [dict get $::diopter::sizes::types $type]
    foreach length {0.13 0.5} {
        set label ${type}_$length
        set lines [list "* finger widths and counts of $model at L = $length um" [::diopter::spice::header $corner]]
        if {$type eq "pmos"} {
            lappend lines "vg 0 g 0.6" "vd 0 d 0.6"
        } else {
            lappend lines "vg g 0 0.6" "vd d 0 0.6"
        }
        set index 0
        set controls {}
        set wanted {}
        foreach finger [concat $axis $between] {
            dict set devices $label x$index [list $finger 1]
            incr index
        }
        foreach count $counts {
            dict set devices $label x$index [list 5.0 $count]
            incr index
        }
        dict for {instance geometry} [dict get $devices $label] {
            lassign $geometry finger count
            lappend lines "$instance d g 0 0 $model w=[expr {$finger * $count}]u l=${length}u ng=$count"
            foreach probe $::diopter::sweep::probes {
                lappend controls "let ${instance}_$probe = @n.$instance.n$model\[$probe\]" \
                    "echo \"${instance}_$probe = \$&${instance}_$probe\""
                lappend wanted ${instance}_$probe
            }
        }
        lappend lines ".control" "set num_threads=1" "op" {*}$controls ".endc" ".end"
        ::diopter::spice::writeDeck [file join $folder $label] op.sp "[join $lines \n]\n"
        lappend jobs [list [file join $folder $label] op.sp]
        dict set wantedOf $label $wanted
    }
}
set results [::diopter::pool::run $jobs]

# Per-width values of every device
set values {}
dict for {label entries} $devices {
    lassign [dict get $results [file join $folder $label]] status output
    if {$status} {
        puts stderr "study: $label failed:\n$output"
        exit 1
    }
    set figures [::diopter::spice::figures $output [dict get $wantedOf $label]]
    dict for {instance geometry} $entries {
        lassign $geometry finger count
        set probed {}
        foreach probe $::diopter::sweep::probes {
            dict set probed $probe [dict get $figures ${instance}_$probe]
        }
        dict set values $label $geometry [::diopter::tables::derive $probed [expr {$finger * $count}]]
    }
}

# Interpolation along the axis in ln W, in the logarithm for ID/W as the
# tables do, against the device run at that width
proc interpolate {label finger name} {
    global axis values
    for {set upper 1} {[lindex $axis $upper] < $finger} {incr upper} {}
    set left [lindex $axis $upper-1]
    set right [lindex $axis $upper]
    set fraction [expr {(log($finger) - log($left)) / (log($right) - log($left))}]
    set a [dict get $values $label [list $left 1] $name]
    set b [dict get $values $label [list $right 1] $name]
    if {$name eq "id_w"} {
        return [expr {exp((1 - $fraction) * log($a) + $fraction * log($b))}]
    }
    return [expr {(1 - $fraction) * $a + $fraction * $b}]
}

puts "Single fingers against the reference device's 5 um finger (per width, % off 5 um, ng = 1)"
puts [format "%-10s %6s %s" device finger [join [lmap name $names {format %8s $name}]]]
dict for {label entries} $devices {
    foreach finger [lsort -real [concat $axis $between]] {
        set cells [lmap name $names {
            format %7.1f%% [expr {([dict get $values $label [list $finger 1] $name] / [dict get $values $label {5.0 1} $name] - 1) * 100}]
        }]
        puts [format "%-10s %6.2f %s" $label $finger [join $cells]]
    }
}

puts "\nFinger counts at 5 um against two fingers (per width, % off ng = 2)"
dict for {label entries} $devices {
    foreach count $counts {
        set cells [lmap name $names {
            format %7.1f%% [expr {([dict get $values $label [list 5.0 $count] $name] / [dict get $values $label {5.0 2} $name] - 1) * 100}]
        }]
        puts [format "%-10s ng %2d %s" $label $count [join $cells]]
    }
}

puts "\nA finger-width axis at [join $axis {, }] um, interpolated in ln W between its widths (error against the device's own run)"
set worst {}
dict for {label entries} $devices {
    foreach finger $between {
        set cells {}
        foreach name $names {
            set direct [dict get $values $label [list $finger 1] $name]
            set error [expr {abs([interpolate $label $finger $name] / $direct - 1)}]
            if {![dict exists $worst $name] || $error > [dict get $worst $name]} {
                dict set worst $name $error
            }
            lappend cells [format %7.2f%% [expr {$error * 100}]]
        }
        puts [format "%-10s %6.2f %s" $label $finger [join $cells]]
    }
}
puts [format "%-17s %s" worst [join [lmap name $names {format %7.2f%% [expr {[dict get $worst $name] * 100}]}]]]
