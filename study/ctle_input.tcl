#!/usr/bin/env tclsh
# Input candidates of the CTLE, run in the chain at every corner
# Usage: tclsh study/ctle_input.tcl FOLDER EXTRACTED

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require diopter

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh study/ctle_input.tcl FOLDER EXTRACTED"
    exit 2
}
lassign $argv folder extracted
set folder [file normalize $folder]
set extracted [file normalize $extracted]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "study: $message"
    exit 1
}

# Hand sizings at tt
# Each was sized with `diopter lookup build/tables` at tt for a DC gain of
# about 5 dB, a flat response to 5 GHz into 30 fF and at most 2.0 mA. Columns:
# device, type, w_um, l_um, nf, terminals (drain gate source bulk, or plus
# minus), reason.
set candidates {
    A {
        about "PMOS common-source input, gate on the TIA's output, source at vdd"
        gain M1 pin M1 gate ctle_in drain out saturated {M1}
        sizes {
            {M1 pmos 125.00 0.13 25 {out in vdd vdd}
                "VSG is M3's plus R3's drop (0.527 V at tt), which gives gm/ID 11.4 at 8.0 uA/um, and 1.0 mA gives 11.4 mS"}
            {RL rppd 4.00 2.37 1 {out vss}
                "171 ohm makes gm (RL || ro) 1.78 (5 dB) at gm/gds 20.7, with the pole at 10.6 GHz on 30 fF and 66 fF of drain"}
        }
        notes {
            "L is 0.13 um rather than M3's 0.22 um, because at 0.22 um the drain's own capacitance holds the pole under 7 GHz at any width."
            "There is no degeneration, because its drop comes off a VSG that the TIA sets, which lowers ID/W and widens M1."
        }
    }
    B {
        about "NMOS common-source input behind a PMOS source follower that shifts the TIA's output up"
        gain M1 pin M2 gate ctle_in drain {} saturated {M1 M2 M3 M4}
        sizes {
            {M2 pmos 112.70 0.13 23 {vss in ls ls}
                "follower at gm/ID 24, the least VSG (0.371 V) at a usable ID/W, which puts ls at 1.044 V at tt, with 60 uA and 1.44 mS"}
            {M3 pmos 52.80 0.13 12 {ls pb vdd vdd}
                "the follower's current source at gm/ID 20 for the least VDSsat (0.14 V), against the 0.156 V it has at tt"}
            {M4 pmos 13.20 0.13 3 {pb pb vdd vdd}
                "a quarter of M3 as its reference, 15 uA"}
            {RR rhigh 0.50 15.75 1 {pb vss}
                "51 kohm, (1.2 V - 0.43 V) / 15 uA"}
            {M1 nmos 5.00 0.13 2 {out ls vss vss}
                "its gate at 1.04 V leaves no room for degeneration, so it runs at gm/ID 2.9 and 269 uA/um, with 1.34 mA and 3.9 mS"}
            {RL rppd 2.00 3.89 1 {vdd out}
                "537 ohm, the most that leaves M1 50 mV over its VDSsat of 0.43 V, gives 3.8 dB with gm/gds 9.2 and a follower gain near 0.9"}
        }
    }
    C {
        about "NMOS common-source input biased from its own reference through a coupling capacitor (cells/ctle.spice)"
        gain M1 pin M1 gate xdut.g drain out saturated {M1 M2}
    }
    D {
        about "NMOS differential pair with a mirrored tail, one gate on the TIA's output and one on a divider, output at M1's drain"
        gain M1 pin M1 gate ctle_in drain out saturated {M1 M2 M3 M4}
        sizes {
            {M1 nmos 130.00 0.13 26 {out in t vss}
                "gm/ID 18 (VGS 0.457 V at VBS -0.2 V) leaves the tail 0.22 V at tt, with 0.45 mA and 8.1 mS"}
            {M2 nmos 130.00 0.13 26 {d2 ref t vss}
                "matches M1"}
            {RL1 rppd 2.00 3.93 1 {vdd out}
                "543 ohm makes gm (RL || ro) / 2 1.78 (5 dB) at gm/gds 18.8, with the pole at 3.1 GHz, and gm/ID 18 holds it under 4.2 GHz at any width"}
            {RL2 rppd 2.00 3.93 1 {vdd d2}
                "matches RL1"}
            {M3 nmos 550.00 0.26 110 {t nb vss vss}
                "tail at gm/ID 20 for the least VDSsat (0.13 V), 9.2 times M4 for 0.9 mA, because at its 0.22 V of VDS it carries 13 % less per width than M4"}
            {M4 nmos 60.00 0.26 12 {nb nb vss vss}
                "the tail's reference, 110 uA at gm/ID 19"}
            {RREF rppd 2.00 59.30 1 {vdd nb}
                "7.7 kohm, (1.2 V - 0.35 V) / 110 uA"}
            {RD1 rhigh 0.50 13.46 1 {vdd ref}
                "44 kohm over 56 kohm puts ref at 0.673 V, the TIA's output at tt"}
            {RD2 rhigh 0.50 17.23 1 {ref vss}
                "the divider's lower leg, with 12 uA through both"}
            {CREF cmim 25.82 25.82 1 {ref vss}
                "1 pF holds ref still against M2's gate"}
        }
    }
}

# Netlist of a hand-sized candidate
proc subcircuit {name sizes} {
    set rows {}
    set terminals {}
    foreach entry $sizes {
        lassign $entry device type w l nf nodes
        lappend rows [dict create device $device type $type w_um $w l_um $l nf $nf]
        dict set terminals $device $nodes
    }
    set checked [::diopter::sizes::check $rows "candidate $name" [dict keys $terminals]]
    set lines [list ".subckt ctle in out vdd vss"]
    dict for {device nodes} $terminals {
        lappend lines [::diopter::netlist::element $device $nodes [dict get $checked $device]]
    }
    lappend lines ".ends ctle"
    return [list [join $lines \n] [dict map {device size} $checked {dict get $size type}]]
}

# The hand sizing with its reasons, as lines of text
proc sizing {candidate} {
    if {![dict exists $candidate sizes]} {
        return [list "sizes of cells/ctle.spice, from design/ctle/sizes.txt"]
    }
    set lines {}
    foreach entry [dict get $candidate sizes] {
        lassign $entry device type w l nf nodes reason
        lappend lines [format "%-4s %-5s w %6.2f l %6.2f nf %3d  %-16s %s" $device $type $w $l $nf $nodes $reason]
    }
    if {[dict exists $candidate notes]} {
        lappend lines {*}[dict get $candidate notes]
    }
    return $lines
}

# The op plot is gone once the ac sweep runs, so each group is printed after its own analysis.
proc echo {linesName figures} {
    upvar 1 $linesName lines
    foreach figure $figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
}

# One run's deck
proc deck {name candidate types corner view tia} {
    global root
    set lines [list "* CTLE input candidate $name at [dict get $corner name] on the TIA's $view" \
        [::diopter::spice::header $corner] ".include $tia"]
    if {$name eq "C"} {
        lappend lines ".include [file join $root cells ctle.spice]"
    } else {
        lappend lines [lindex [subcircuit $name [dict get $candidate sizes]] 0]
    }
    lappend lines "vdd_tia vdd_tia 0 {vdd}" "vdd_ctle vdd_ctle 0 {vdd}" "iin 0 in dc 0 ac 1" "cpd in 0 200f" \
        "xtia in mid vdd_tia 0 tia" "vsense mid ctle_in 0" "xdut ctle_in out vdd_ctle 0 ctle" "cload out 0 30f"

    # Operating point
    set devices [lsort -unique [concat [dict get $candidate gain] [dict get $candidate pin] [dict get $candidate saturated]]]
    lappend lines ".control" "set num_threads=1" "op" "let v_in = v(mid)" "let idd_ma = -i(vdd_ctle) * 1e3"
    foreach device $devices {
        set model [::diopter::sizes::model [dict get $types $device]]
        set lower [string tolower $device]
        foreach probe $::diopter::ctleinput::probes {
            lappend lines "let ${lower}_$probe = @n.xdut.x$lower.n$model\[$probe\]"
        }
    }
    echo lines [concat $::diopter::ctleinput::operating [::diopter::ctleinput::probeNames $devices]]

    # The ac figures as the chain's bench takes them
    lappend lines "ac dec 200 1meg 200g" "let zt = vdb(out)" "let zt_dbohm = zt\[0\]" \
        "let peaking_db = vecmax(zt) - zt_dbohm" "let target = zt_dbohm - 3" \
        "meas ac bw_hz when vdb(out)=\$&target fall=1" "let bw_ghz = bw_hz / 1e9" \
        "let admittance = i(vsense) / v(ctle_in)" \
        "let capacitance = imag(admittance) / (2 * pi * real(frequency))" \
        "meas ac cin_f find capacitance at=5e9" "let cin_ff = cin_f * 1e15" \
        "let gain = vdb(out) - vdb(ctle_in)" "let gain_db = gain\[0\]" \
        "meas ac gain_5g find gain at=5e9" "let gain_5g_db = gain_5g"

    # The Miller factor of the device at the input, whose drain B holds at vss
    if {[dict get $candidate drain] eq ""} {
        lappend lines "let stage_5g = 0"
    } else {
        lappend lines "let stage = mag(v([dict get $candidate drain]) / v([dict get $candidate gate]))" \
            "meas ac stage_at find stage at=5e9" "let stage_5g = stage_at"
    }
    echo lines $::diopter::ctleinput::sweep
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Runs
if {[catch {::diopter::corners::read [file join $root signoff ctle.limits.toml]} corners]} {
    fail $corners
}
set views [list schematic [file join $root cells tia.spice] [lmap corner $corners {dict get $corner name}] \
    extracted $extracted {ss_cold tt ff_hot}]
if {![file readable $extracted]} {
    fail "no extracted TIA at $extracted (make layout, then signoff extract signoff/tia.toml)"
}

set jobs {}
set runs {}
dict for {name candidate} $candidates {
    if {$name eq "C"} {
        set types [::diopter::ctle::types]
    } elseif {[catch {lindex [subcircuit $name [dict get $candidate sizes]] 1} types]} {
        fail $types
    }
    foreach {view tia cornerNames} $views {
        foreach cornerName $cornerNames {
            set corner [::diopter::corners::find $corners $cornerName]
            set runFolder [file join $folder runs $name ${view}_$cornerName]
            ::diopter::spice::writeDeck $runFolder run.sp [deck $name $candidate $types $corner $view $tia]
            lappend jobs [list $runFolder run.sp]
            dict lappend runs $name [list $cornerName $view $runFolder]
        }
    }
}
set results [::diopter::pool::run $jobs 4]

# Tables
proc relative {path} {
    global root
    set inside [string length $root/]
    return [expr {[string first $root/ $path] == 0 ? [string range $path $inside end] : $path}]
}
set command "tclsh study/ctle_input.tcl [relative $folder] [relative $extracted]"
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}
set verdicts {}
dict for {name candidate} $candidates {
    set devices [lsort -unique [concat [dict get $candidate gain] [dict get $candidate pin] [dict get $candidate saturated]]]
    set rows {}
    foreach run [dict get $runs $name] {
        lassign $run cornerName view runFolder
        lassign [dict get $results $runFolder] status output
        ::diopter::datafile::write [file join $runFolder log.txt] [list $output]
        if {$status != 0} {
            fail "the run $runFolder failed, see its log.txt"
        }
        if {[catch {
            set figures [::diopter::spice::figures $output [::diopter::ctleinput::figureNames $devices] $runFolder]
            lappend rows [::diopter::ctleinput::row $figures $cornerName $view [dict get $candidate gain] \
                [dict get $candidate pin] [dict get $candidate saturated] $runFolder]
        } message]} {
            fail $message
        }
    }

    # The rule judges the table as written, so the printed figures are the ones ranked.
    set file [file join $folder $name.txt]
    set header [list "CTLE input candidate $name: [dict get $candidate about]" \
        "$command at commit $commit" \
        "TIA: cells/tia.spice on the schematic, [relative $extracted] extracted" \
        "id_ua and gm_ms of M1, headroom_mv the least VDS - VDSsat and its device" \
        "cin_ff from the ac current, cin_hand_ff as Cgs + Cgd (1 + |A(5 GHz)|) of [dict get $candidate pin]" \
        "gain_db v(out)/v(mid) at 1 MHz, boost_db its 5 GHz value over that, idd_ma the CTLE's supply" \
        "zt_dbohm, bw_ghz and peaking_db of the chain" "" "Hand sizing at tt" {*}[sizing $candidate] ""]
    ::diopter::datafile::write $file [::diopter::ctleinput::lines $rows $header]
    if {[catch {::diopter::ctleinput::judge [::diopter::ctleinput::read $file]} verdict]} {
        fail $verdict
    }
    dict set verdicts $name $verdict
    puts [::diopter::datafile::text $file]
}

# Ranking
set lines {}
set place 0
foreach name [::diopter::ctleinput::rank $verdicts] {
    lappend lines "[incr place]. [::diopter::ctleinput::summary $name [dict get $verdicts $name]]"
}
dict for {name verdict} $verdicts {
    if {![dict get $verdict ranked]} {
        lappend lines [::diopter::ctleinput::summary $name $verdict]
    }
}
lappend lines "" "[llength $jobs] runs with 4 workers, [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
::diopter::datafile::write [file join $folder ranking.txt] $lines
puts [join $lines \n]
