# The prediction check: the tool's predictions against ngspice on the same schematic

namespace eval ::diopter::prediction {
    variable relative 0.30
    variable voltage 0.030
    variable voltages {v_in v_n2 v_n3 v_out}

    # The peaking is 0 dB on a flat response, so it is held to 30 % of its
    # 2 dB row rather than to 30 % of itself.
    variable decibels {peaking_db}
    variable decibel 0.6
    # predicted figure, and the simulated figure it is judged against
    variable pairs {
        v_in v_in v_n2 v_n2 v_n3 v_n3 v_out v_out
        i_branch_ua i_branch_ua i_a1_ua i_a1_ua i_a2_ua i_a2_ua idd_ma idd_ma
        zt_ohm zt_ohm zin_ohm zin_ohm bw_ghz bw_ghz peaking_db peaking_db noise_pa noise_pa
        rin3_ohm zin_ohm zt_rel_ohm zt_ohm f3db_ghz bw_ghz noise_rel_pa noise_pa l1_nh l1_nh
    }
    variable simulated {v_in v_n2 v_n3 v_out i_branch_ua i_a1_ua i_a2_ua idd_ma zt_dbohm zin_ohm bw_ghz peaking_db l1_nh}

    # The paper's relations know no resistor at M3's source, so with one they
    # are printed and not judged.
    variable relations {rin3_ohm zt_rel_ohm f3db_ghz noise_rel_pa}
}

# ngspice on the schematic at CORNER: the operating point and the AC response.
# L1 is formed by its relation from ngspice's own operating point, because an AC
# measurement at out also sees the output node's capacitance, whose C/gm3^2 is
# larger than L1 itself.
proc ::diopter::prediction::deck {corner netlist sizes} {
    set m3 {@n.xdut.xm3.nsg13_lv_pmos[%s]}
    set m4 {@n.xdut.xm4.nsg13_lv_pmos[%s]}
    foreach name {gm cgg cgsol cgd} {
        set $name [format $m3 $name]
    }
    set lines [list "* TIA prediction reference at [dict get $corner name]" [::diopter::spice::header $corner] \
        ".include [file normalize $netlist]" \
        "vdd vdd 0 {vdd}" "iin 0 in dc 0 ac 1" "xdut in out vdd 0 tia" "cpd in 0 200f" "cload out 0 30f" \
        ".control" "set num_threads=1" "op" \
        "let v_in = v(in)" "let v_n2 = v(xdut.n2)" "let v_n3 = v(xdut.n3)" "let v_out = v(out)" \
        "let idd_ma = -i(vdd) * 1e3" \
        "let i_branch_ua = @n.xdut.xm2.nsg13_lv_nmos\[ids\] * 1e6" \
        "let i_a1_ua = @n.xdut.xm5.nsg13_lv_nmos\[ids\] * 1e6" \
        "let i_a2_ua = @n.xdut.xm7.nsg13_lv_nmos\[ids\] * 1e6" \
        "let cgs3 = $cgg + $cgsol - $cgd + [format $m4 cdg] + [format $m4 cgdol]" \
        "let l1_nh = cgs3 / $gm * (1 / [format $m4 gds] - 1 / $gm) * 1e9"]
    foreach name {v_in v_n2 v_n3 v_out idd_ma i_branch_ua i_a1_ua i_a2_ua l1_nh} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "ac dec 40 1meg 200g" "let zt = vdb(out)" "let zt_dbohm = zt\[0\]" "let zin_ohm = mag(v(in))\[0\]" \
        "let peaking_db = vecmax(zt) - zt_dbohm" "let target = zt_dbohm - 3" \
        "meas ac bw_hz when vdb(out)=\$&target fall=1" "let bw_ghz = bw_hz / 1e9"
    foreach name {zt_dbohm zin_ohm peaking_db bw_ghz} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The input-referred noise runs alone, so that its spectrum lands in the plot noise1.
proc ::diopter::prediction::noiseDeck {corner netlist} {
    return [join [list "* TIA input-referred noise at [dict get $corner name]" [::diopter::spice::header $corner] \
        ".include [file normalize $netlist]" \
        "vdd vdd 0 {vdd}" "iin 0 in dc 0 ac 1" "xdut in out vdd 0 tia" "cpd in 0 200f" "cload out 0 30f" \
        ".control" "set num_threads=1" "noise v(out) iin dec 40 1e8 5e9" "setplot noise1" \
        "wrdata density.txt inoise_spectrum" ".endc" ".end" ""] \n]
}

# Runs the reference at every corner and returns a dict of corner to figures.
proc ::diopter::prediction::simulate {corners netlist sizesFile folder} {
    variable simulated
    set sizes [::diopter::tia::readSizes $sizesFile]
    ::diopter::tia::checkTypes $sizes $sizesFile
    set jobs {}
    foreach corner $corners {
        set runFolder [file join $folder [dict get $corner name]]
        file delete -force $runFolder
        ::diopter::spice::writeDeck $runFolder reference.sp [deck $corner $netlist $sizes]
        ::diopter::spice::writeDeck $runFolder/noise noise.sp [noiseDeck $corner $netlist]
        lappend jobs [list $runFolder reference.sp] [list $runFolder/noise noise.sp]
    }
    set results [::diopter::pool::run $jobs]
    set table {}
    foreach corner $corners {
        set runFolder [file join $folder [dict get $corner name]]
        foreach job [list $runFolder $runFolder/noise] {
            if {[lindex [dict get $results $job] 0]} {
                error "diopter: the reference run in $job failed:\n[lindex [dict get $results $job] 1]" {} {DIOPTER PREDICTION RUN}
            }
        }
        set figures [::diopter::spice::figures [lindex [dict get $results $runFolder] 1] $simulated]
        dict set figures zt_ohm [expr {pow(10, [dict get $figures zt_dbohm] / 20)}]
        set rows [::diopter::crosscheck::readColumns [file join $runFolder noise density.txt] 2]
        dict set figures noise_pa [::diopter::crosscheck::rmsDensity $rows]
        dict set table [dict get $corner name] $figures
    }
    return $table
}

# Misses of one corner, as a list of {figure predicted simulated}. A node
# voltage must lie within 30 mV, the peaking within 0.6 dB and every other
# figure within 30 %. The figures of SKIPPED are not judged.
proc ::diopter::prediction::misses {predicted simulated {skipped {}}} {
    variable pairs
    variable voltages
    variable relative
    variable voltage
    variable decibels
    variable decibel
    set found {}
    foreach {name against} $pairs {
        if {$name in $skipped} {
            continue
        }
        foreach source {predicted simulated} key [list $name $against] {
            if {![dict exists [set $source] $key]} {
                error "diopter: the $source figures have no $key" {} {DIOPTER PREDICTION MISSING}
            }
        }
        set value [dict get $predicted $name]
        set reference [dict get $simulated $against]
        if {$name in $voltages} {
            set missed [expr {abs($value - $reference) > $voltage}]
        } elseif {$name in $decibels} {
            set missed [expr {abs($value - $reference) > $decibel}]
        } elseif {$reference == 0} {
            error "diopter: the simulated $against is zero" {} {DIOPTER PREDICTION ZERO}
        } else {
            set missed [expr {abs($value - $reference) > $relative * abs($reference)}]
        }
        if {$missed} {
            lappend found [list $name $value $reference]
        }
    }
    return $found
}

# Whole check: returns {report failures}. Every miss must be listed and every
# listed row must still miss.
proc ::diopter::prediction::check {limitsFile pointFile netlist sizesFile tables folder pendingFile} {
    variable pairs
    set corners [::diopter::corners::read $limitsFile]
    set point [::diopter::predict::readPoint $pointFile]
    set simulated [simulate $corners $netlist $sizesFile [file join $folder reference]]
    set predictedAll [predictAll $limitsFile $pointFile $corners $tables [file join $folder predicted]]
    set lines [list "Prediction check: point [file tail $pointFile] at [dict get $point corner], schematic $netlist"]
    set skipped {}
    if {[::diopter::tia::resistors] ne {}} {
        variable relations
        set skipped $relations
        lappend lines "not judged, because the paper's relations know no resistor in M3's source: [join $skipped {, }]"
    }
    set misses {}
    foreach corner $corners {
        set name [dict get $corner name]
        set predicted [dict get $predictedAll $name]
        lappend lines "$name" [format "  %-12s %10s %-12s %10s" predicted "" ngspice ""]
        foreach {figure against} $pairs {
            lappend lines [format "  %-12s %10.4g %-12s %10.4g" $figure [dict get $predicted $figure] $against [dict get $simulated $name $against]]
        }
        foreach miss [misses $predicted [dict get $simulated $name] $skipped] {
            lassign $miss figure value reference
            dict lappend misses $name:$figure [list $figure [format "predicted %.4g, ngspice %.4g" $value $reference]]
        }
    }
    lassign [::diopter::acceptance::judge $misses \
        [::diopter::acceptance::listed $pendingFile diopter:predict {\w+:\w+}] 0 "prediction check" diopter:predict] verdict failures
    lappend lines {*}$verdict
    return [list [join $lines \n] $failures]
}

# Predictions at every corner, each in its own tclsh so that the table loads
# share the cores. Returns a dict of corner to predicted figures, the check's
# own or NAMES, with the wiring of WIRINGFILE where one is given. With
# UNSETTLED set, a corner whose DC loop does not settle gets {} rather than
# failing the whole run.
proc ::diopter::prediction::predictAll {limitsFile pointFile corners tables folder {names {}} {wiringFile ""} {unsettled 0}} {
    variable pairs
    if {$names eq {}} {
        set names [lsort -unique [dict keys $pairs]]
    }
    set wiring [expr {$wiringFile eq "" ? {} : [list [file normalize $wiringFile]]}]
    set jobs {}
    foreach corner $corners {
        set runFolder [file normalize [file join $folder [dict get $corner name]]]
        file mkdir $runFolder
        lappend jobs [list $runFolder {} [list [info nameofexecutable] $::diopter::sweep::program predict \
            [file normalize $limitsFile] [file normalize $pointFile] [dict get $corner name] [file normalize $tables] {*}$wiring]]
    }
    set results [::diopter::pool::run $jobs]
    set table {}
    foreach corner $corners job $jobs {
        lassign [dict get $results [lindex $job 0]] status output
        if {$status && $unsettled && [string match "*did not converge*" $output]} {
            dict set table [dict get $corner name] {}
            continue
        }
        if {$status} {
            error "diopter: the prediction at [dict get $corner name] failed:\n$output" {} {DIOPTER PREDICTION RUN}
        }
        dict set table [dict get $corner name] [::diopter::spice::figures $output $names]
    }
    return $table
}
