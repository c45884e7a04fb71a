# Device table sweeps: decks, runs and table files

namespace eval ::diopter::sweep {
    variable program [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bin diopter]
    variable lengths {0.13 0.14 0.15 0.16 0.17 0.18 0.19 0.20 0.22 0.24 0.27 0.30 0.33 0.36 0.40 0.45 0.50 0.57 0.65 0.72 0.80 0.90 1.00 1.15 1.30 1.45 1.60 1.80 2.00}
    variable referenceWidth 10
    variable referenceFingers 2
    variable planes {nmos {0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8} pmos {0}}
    variable probes {ids gm gds vdss cgg cgd cgs cdg cdd cds csg csd css cgsol cgdol cjd cjs}

    # The axes of the first tables, before the finer steps, the voltages as
    # {name start stop step} runs. Every one of their values is a value of the
    # present grid, so a sizing made on the first tables can be made again on these.
    variable grids {
        first {
            l_um {0.13 0.15 0.18 0.20 0.22 0.24 0.27 0.30 0.33 0.40 0.50 0.65 0.80 1.00 1.15 1.30 1.45 1.60 1.80 2.00}
            vgs {{coarse 0 1.2 0.025}}
            vds {{low 0 0.1 0.01} {high 0.125 1.2 0.025}}
        }
    }
}

# The axes of grid NAME, as a dict of axis to values: full for the tables' own
# grid, which keeps every axis whole, or a grid of the grids variable
proc ::diopter::sweep::gridAxes {name} {
    variable grids
    if {$name eq "full"} {
        return {}
    }
    if {![dict exists $grids $name]} {
        error "diopter: unknown grid $name (expected full or [join [dict keys $grids] {, }])" {} {DIOPTER TABLE GRID}
    }
    set result {}
    dict for {axis spec} [dict get $grids $name] {
        dict set result $axis [expr {$axis eq "l_um" ? $spec : [runValues $spec]}]
    }
    return $result
}

# The VGS sweeps of each VDS range, each {name start stop step}: 0 to 1.2 V
# in 25 mV, and the midpoints between 0.3 and 0.65 V, where the device leaves
# weak inversion and every curve bends most
proc ::diopter::sweep::gateSweeps {} {
    return {{coarse 0 1.2 0.025} {fine 0.3125 0.6375 0.025}}
}

# A grid voltage as the tables write it, with a fourth decimal only where it
# needs one (0.575, 0.3125)
proc ::diopter::sweep::gridValue {value} {
    set text [format %.4f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# The values of the runs {name start stop step} of RUNS, of the one named
# WHICH or of all of them, in ascending order
proc ::diopter::sweep::runValues {runs {which {}}} {
    set axis {}
    foreach run $runs {
        lassign $run name start stop step
        if {$which ne {} && $name ne $which} {
            continue
        }
        set count [expr {round(($stop - $start) / $step)}]
        for {set index 0} {$index <= $count} {incr index} {
            lappend axis [gridValue [expr {$start + $index * $step}]]
        }
    }
    return [lsort -real $axis]
}

# The VGS values of one sweep, or of all of them in ascending order
proc ::diopter::sweep::gateAxis {{which {}}} {
    return [runValues [gateSweeps] $which]
}

# The DC sweeps of a VBS plane, each {name vds-start vds-stop vds-step}: VDS
# from 0 in 10 mV steps to 0.1 V and in 25 mV to 1.2 V, and the midpoints
# from 0.1 to 0.3 V in a sweep of their own. In weak inversion gds turns there
# from its exponential fall to channel-length modulation, too sharply for 25 mV.
proc ::diopter::sweep::ranges {} {
    return {{low 0 0.1 0.01} {mid 0.1125 0.2875 0.025} {high 0.125 1.2 0.025}}
}

# The VDS values of one range, or of all of them in ascending order
proc ::diopter::sweep::drainAxis {{which {}}} {
    return [runValues [ranges] $which]
}

# The wrdata file of one VBS plane, VDS range (or limit) and VGS sweep
proc ::diopter::sweep::sweepFile {plane range gate} {
    return plane${plane}_${range}_$gate.txt
}

proc ::diopter::sweep::tableName {type corner} {
    return "[::diopter::tables::model $type]_[dict get $corner name].txt"
}

# Checks each corner's process against the sections of cornerMOSlv.lib.
proc ::diopter::sweep::checkProcesses {corners} {
    set text [::diopter::datafile::text [::diopter::spice::modelLibrary]]
    set sections [regexp -all -inline -line -nocase {^\.lib\s+(\S+)} $text]
    set names {}
    foreach {- name} $sections {
        lappend names [string tolower $name]
    }
    foreach corner $corners {
        if {"mos_[dict get $corner process]" ni $names} {
            error "diopter: cornerMOSlv.lib has no section mos_[dict get $corner process] for corner [dict get $corner name]" {} {DIOPTER KIT CORNER}
        }
    }
}

proc ::diopter::sweep::deck {type corner} {
    variable lengths
    variable referenceWidth
    variable referenceFingers
    variable planes
    variable probes
    set model [::diopter::tables::model $type]
    set lines [list "* $model table sweep at [dict get $corner name]" \
        ".lib [::diopter::spice::modelLibrary] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"]
    set index 0
    foreach length $lengths {
        lappend lines "x$index d g 0 b $model w=${referenceWidth}u l=${length}u ng=$referenceFingers"
        incr index
    }

    # pmos sources are turned round, so every swept value is a source-referred magnitude
    if {$type eq "pmos"} {
        lappend lines "vg 0 g 0" "vd 0 d 0" "vb 0 b 0"
    } else {
        lappend lines "vg g 0 0" "vd d 0 0" "vb b 0 0"
    }

    set saves {v(g) v(d) v(b)}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        foreach probe $probes {
            lappend saves "@n.x$index.n$model\[$probe\]"
        }
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save [join $saves]"
    set plane 0
    foreach bulk [dict get $planes $type] {
        lappend lines "alter vb dc=$bulk"
        foreach range [ranges] {
            lassign $range name start stop step
            foreach sweep [gateSweeps] {
                lassign $sweep gate gateStart gateStop gateStep
                lappend lines "dc vg $gateStart $gateStop $gateStep vd $start $stop $step" "wrdata [sweepFile $plane $name $gate] all"
            }
        }
        lappend lines "alter vd dc=0.001"
        foreach sweep [gateSweeps] {
            lassign $sweep gate gateStart gateStop gateStep
            lappend lines "dc vg $gateStart $gateStop $gateStep" "wrdata [sweepFile $plane limit $gate] all"
        }
        incr plane
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Reads one wrdata file into a dict of column name to list of values.
proc ::diopter::sweep::readColumns {file} {
    if {![file readable $file]} {
        error "diopter: the sweep wrote no $file" {} {DIOPTER SWEEP MISSING}
    }
    set lines [split [string trim [::diopter::datafile::text $file]] \n]
    set names [lindex $lines 0]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[llength $line] != [llength $names]} {
            error "diopter: $file:$lineNumber: [llength $line] fields where the header has [llength $names]" {} {DIOPTER SWEEP GARBLED}
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase {*[in]*} $value]} {
                error "diopter: $file:$lineNumber: $name is not a finite number: $value" {} {DIOPTER SWEEP GARBLED}
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Checks that a sweep file holds COUNT points and returns its columns.
proc ::diopter::sweep::sweepColumns {file count} {
    set columns [readColumns $file]
    foreach name {g d b} {
        if {![dict exists $columns $name] || [llength [dict get $columns $name]] != $count} {
            error "diopter: $file does not hold the $count points of the sweep" {} {DIOPTER SWEEP GARBLED}
        }
    }
    return $columns
}

# The probed values of instance INDEX at POINT of a sweep's columns
proc ::diopter::sweep::probed {columns file model index point} {
    variable probes
    set values {}
    foreach probe $probes {
        set name "@n.x$index.n$model\[$probe\]"
        if {![dict exists $columns $name]} {
            error "diopter: $file has no column $name" {} {DIOPTER SWEEP MISSING}
        }
        dict set values $probe [lindex [dict get $columns $name] $point]
    }
    return $values
}

# Table lines of one VBS plane from its sweeps in FOLDER, each VDS range and
# the 1 mV limit swept once per VGS sweep. ngspice steps the gate fastest, and
# the swept voltages are checked against the axes point by point.
proc ::diopter::sweep::plane {folder plane type bulk} {
    variable lengths
    variable referenceWidth
    set model [::diopter::tables::model $type]
    set sign [expr {$type eq "pmos" ? -1.0 : 1.0}]

    # each gate value of the table, with its sweep and its place there
    set sources {}
    foreach sweep [gateSweeps] {
        set gate [lindex $sweep 0]
        set gateCount($gate) 0
        foreach value [gateAxis $gate] {
            lappend sources [list $value $gate $gateCount($gate)]
            incr gateCount($gate)
        }
        set limitFile($gate) [file join $folder [sweepFile $plane limit $gate]]
        set limit($gate) [sweepColumns $limitFile($gate) $gateCount($gate)]
    }
    set sources [lsort -real -index 0 $sources]

    set lines {}
    foreach range [ranges] {
        set name [lindex $range 0]
        set drains [drainAxis $name]
        foreach gate [array names gateCount] {
            set file($gate) [file join $folder [sweepFile $plane $name $gate]]
            set columns($gate) [sweepColumns $file($gate) [expr {$gateCount($gate) * [llength $drains]}]]
        }
        set index 0
        foreach length $lengths {
            set drainPosition 0
            foreach drain $drains {
                foreach source $sources {
                    lassign $source value gate gatePosition
                    set point [expr {$drainPosition * $gateCount($gate) + $gatePosition}]
                    if {abs($sign * [lindex [dict get $columns($gate) g] $point] - $value) > 1e-6
                            || abs($sign * [lindex [dict get $columns($gate) d] $point] - $drain) > 1e-6
                            || abs($sign * [lindex [dict get $columns($gate) b] $point] - $bulk) > 1e-6} {
                        error "diopter: $file($gate): point $point was not swept at VGS $value, VDS $drain, VBS $bulk" {} {DIOPTER SWEEP GARBLED}
                    }
                    set values [probed $columns($gate) $file($gate) $model $index $point]
                    if {$drain == 0} {
                        set values [::diopter::tables::deriveAtZero $values \
                            [probed $limit($gate) $limitFile($gate) $model $index $gatePosition] $referenceWidth]
                    } else {
                        set values [::diopter::tables::derive $values $referenceWidth]
                    }
                    lappend lines "$length $value $drain $bulk [::diopter::tables::formatRow $values]"
                }
                incr drainPosition
            }
            incr index
        }
    }
    return $lines
}

proc ::diopter::sweep::header {type corner command} {
    variable referenceWidth
    variable referenceFingers
    set kit $::diopter::spice::kit
    return [list \
        "diopter device table" \
        "device [::diopter::tables::model $type]" \
        "type $type" \
        "corner [dict get $corner name]" \
        "process [dict get $corner process]" \
        "temp_c [dict get $corner temp]" \
        "reference_w_um $referenceWidth" \
        "reference_ng $referenceFingers" \
        "kit $kit" \
        "kit_version [kitVersion]" \
        "command $command" \
        "units l_um um, vgs vds vbs vdsat V (pmos as source-referred magnitudes), id_w uA/um, gm_id 1/V, ft GHz, gds_w uS/um, c*_w fF/um" \
        "caps cxy = -dQx/dVy off the diagonal and dQx/dVx on it, bulk as reference, with the overlaps (cov_*) and junctions (cj_*) of the reference device folded in" \
        "zero_vds ID/W, gm/gds and fT are 0 at VDS = 0, and gm/ID there is its limit, taken at VDS = 1 mV"]
}

# The kit's changelog date and a digest of the MOS corner library
proc ::diopter::sweep::kitVersion {} {
    set changelog [file join [::diopter::spice::kitRoot] CHANGELOG.md]
    set release unknown
    if {[file readable $changelog]} {
        set channel [open $changelog r]
        set text [read $channel]
        close $channel
        regexp -line {^## \[([^\]]+)\] - (\S+)} $text -> name date
        if {[info exists date]} {
            set release "$name $date"
        }
    }
    set digest [lindex [exec md5sum [::diopter::spice::modelLibrary]] 0]
    return "changelog [string map {{ } _} $release], cornerMOSlv.lib md5 $digest"
}

# Runs JOBS in the pool and fails with each failed folder's last lines.
proc ::diopter::sweep::runAll {jobs workers what} {
    set failed {}
    dict for {runFolder result} [::diopter::pool::run $jobs $workers] {
        lassign $result status output
        if {$status} {
            lappend failed "$runFolder: [join [lrange [split [string trim $output] \n] end-2 end] \n]"
        }
    }
    if {$failed ne {}} {
        error "diopter: $what:\n[join $failed \n]" {} {DIOPTER SWEEP RUN}
    }
}

# Writes one table per device type and corner into FOLDER and returns their paths.
proc ::diopter::sweep::build {corners folder command {workers 0}} {
    variable planes
    ::diopter::spice::kitRoot
    checkProcesses $corners
    file mkdir $folder
    set jobs {}
    foreach corner $corners {
        foreach type {nmos pmos} {
            set runFolder [file join $folder runs [dict get $corner name]_$type]
            file delete -force $runFolder
            ::diopter::spice::writeDeck $runFolder sweep.sp [deck $type $corner]
            lappend jobs [list $runFolder sweep.sp]
        }
    }
    runAll $jobs $workers "the table sweeps failed"

    # Each table is written by its own tclsh, so the conversion shares the cores too.
    set jobs {}
    set written {}
    foreach corner $corners {
        foreach type {nmos pmos} {
            set runFolder [file join $folder runs [dict get $corner name]_$type]
            set path [file normalize [file join $folder [tableName $type $corner]]]
            lappend jobs [list $runFolder {} [list [info nameofexecutable] $::diopter::sweep::program table-file \
                $type [dict get $corner name] [dict get $corner process] [dict get $corner temp] $path $command]]
            lappend written $path
        }
    }
    runAll $jobs $workers "the tables could not be written"
    return $written
}

# Writes the table of TYPE at CORNER from the sweeps in the current folder to
# PATH, deletes the sweeps' output and writes the table's cache from the file.
proc ::diopter::sweep::writeTable {type corner path command} {
    variable planes
    set lines {}
    foreach line [header $type $corner $command] {
        lappend lines "# $line"
    }
    lappend lines [join [::diopter::tables::columns]]
    set plane 0
    foreach bulk [dict get $planes $type] {
        lappend lines {*}[plane [pwd] $plane $type [format %.3f $bulk]]
        incr plane
    }
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    unset lines

    # An old cache beside the new text would be refused, so it goes first.
    file delete [::diopter::tables::cachePath $path]
    file rename -force $path.part $path
    file delete {*}[glob -nocomplain plane*.txt]
    ::diopter::tables::rewriteCache $path $type [dict get $corner name]
}

# Rewrites the cache of every table in FOLDER from its text, one tclsh per
# table in the pool, and returns the caches' paths. Each job runs in the
# table's own run folder of the sweep.
proc ::diopter::sweep::writeCaches {folder {workers 0}} {
    set jobs {}
    set written {}
    dict for {type model} $::diopter::tables::models {
        foreach path [lsort [glob -nocomplain -types f -directory $folder ${model}_*.txt]] {
            set path [file normalize $path]
            set corner [string range [file rootname [file tail $path]] [string length ${model}_] end]
            set runFolder [file join $folder runs ${corner}_$type]
            file mkdir $runFolder
            lappend jobs [list $runFolder {} [list [info nameofexecutable] $::diopter::sweep::program cache-file $type $corner $path]]
            lappend written [::diopter::tables::cachePath $path]
        }
    }
    if {$jobs eq {}} {
        error "diopter: $folder holds no device tables" {} {DIOPTER DATA MISSING}
    }
    runAll $jobs $workers "the caches could not be written"
    return $written
}
