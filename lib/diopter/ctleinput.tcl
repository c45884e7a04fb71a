# Tables of the CTLE input study and the rule that ranks its candidates

namespace eval ::diopter::ctleinput {
    variable columns {corner view v_in id_ua gm_ms headroom_mv device cin_ff cin_hand_ff
        gain_db boost_db zt_dbohm bw_ghz peaking_db idd_ma}
    variable text {corner view device}
    variable formats {v_in %.3f id_ua %.1f gm_ms %.2f headroom_mv %.1f cin_ff %.2f cin_hand_ff %.2f
        gain_db %.2f boost_db %.2f zt_dbohm %.2f bw_ghz %.2f peaking_db %.2f idd_ma %.3f}

    # Operating-point values of each probed device
    variable probes {ids gm vds vdss cgs cgd cgsol cgdol}

    # Figures of the operating point and of the ac sweep, in the units of the table
    variable operating {v_in idd_ma}
    variable sweep {zt_dbohm bw_ghz peaking_db cin_ff gain_db gain_5g_db stage_5g}

    variable cinLimit 30.0
    variable headroomLimit 50.0
    variable peakingLimit 2.0
}

proc ::diopter::ctleinput::numeric {} {
    variable columns
    variable text
    return [lmap name $columns {expr {$name in $text ? [continue] : $name}}]
}

proc ::diopter::ctleinput::probeNames {devices} {
    variable probes
    set names {}
    foreach device $devices {
        foreach probe $probes {
            lappend names [string tolower $device]_$probe
        }
    }
    return $names
}

# Every name a run prints for DEVICES
proc ::diopter::ctleinput::figureNames {devices} {
    variable operating
    variable sweep
    return [concat $operating $sweep [probeNames $devices]]
}

proc ::diopter::ctleinput::probed {figures device probe} {
    return [dict get $figures [string tolower $device]_$probe]
}

# One table row from the printed FIGURES of a run. GAIN is the common-source
# device, PIN the device whose gate the CTLE's input drives, SATURATED every
# device that must be saturated. SOURCE names the run in messages.
proc ::diopter::ctleinput::row {figures corner view gain pin saturated source} {
    foreach name [figureNames [lsort -unique [concat $gain $pin $saturated]]] {
        if {![dict exists $figures $name]} {
            error "diopter: $source: the run printed no $name" {} {DIOPTER STUDY MISSING}
        }
        if {![::diopter::datafile::isNumber [dict get $figures $name]]} {
            error "diopter: $source: $name is not a number: [dict get $figures $name]" {} {DIOPTER STUDY GARBLED}
        }
    }

    # pmos probes are negative, so the margin is taken on magnitudes
    set least {}
    foreach device $saturated {
        set margin [expr {(abs([probed $figures $device vds]) - abs([probed $figures $device vdss])) * 1e3}]
        if {$least eq {} || $margin < $least} {
            set least $margin
            set starved $device
        }
    }
    if {$least eq {}} {
        error "diopter: $source: no saturated device is named" {} {DIOPTER STUDY MISSING}
    }

    set cgs [expr {[probed $figures $pin cgs] + [probed $figures $pin cgsol]}]
    set cgd [expr {[probed $figures $pin cgd] + [probed $figures $pin cgdol]}]
    set hand [expr {($cgs + $cgd * (1 + abs([dict get $figures stage_5g]))) * 1e15}]

    return [dict create corner $corner view $view v_in [dict get $figures v_in] \
        id_ua [expr {abs([probed $figures $gain ids]) * 1e6}] gm_ms [expr {[probed $figures $gain gm] * 1e3}] \
        headroom_mv $least device $starved cin_ff [dict get $figures cin_ff] cin_hand_ff $hand \
        gain_db [dict get $figures gain_db] \
        boost_db [expr {[dict get $figures gain_5g_db] - [dict get $figures gain_db]}] \
        zt_dbohm [dict get $figures zt_dbohm] bw_ghz [dict get $figures bw_ghz] \
        peaking_db [dict get $figures peaking_db] idd_ma [dict get $figures idd_ma]]
}

# The rows as a whitespace table under the HEADER comment lines
proc ::diopter::ctleinput::lines {rows header} {
    variable columns
    variable formats
    set lines [lmap line $header {string trimright "# $line"}]
    lappend lines [string trimright [join [lmap name $columns {format %-11s $name}] " "]]
    foreach row $rows {
        set fields {}
        foreach name $columns {
            set value [dict get $row $name]
            if {[dict exists $formats $name]} {
                set value [format [dict get $formats $name] $value]
            }
            lappend fields [format %-11s $value]
        }
        lappend lines [string trimright [join $fields " "]]
    }
    return $lines
}

proc ::diopter::ctleinput::read {file} {
    variable columns
    set table [::diopter::datafile::read $file $columns [numeric]]
    set cases {}
    foreach row [dict get $table rows] {
        set case "[dict get $row corner] [dict get $row view]"
        if {$case in $cases} {
            error "diopter: $file: $case is given twice" {} {DIOPTER DATA GARBLED}
        }
        lappend cases $case
    }
    return [dict get $table rows]
}

# The verdict on one candidate's rows: ranked, the first failing case (in the
# rows' order, cin before headroom) with its figure and value, and the worst
# cin, headroom, bandwidth, peaking and current, each with its case. A tie
# keeps the first case.
proc ::diopter::ctleinput::judge {rows} {
    variable cinLimit
    variable headroomLimit
    if {$rows eq {}} {
        error "diopter: a candidate with no rows cannot be judged" {} {DIOPTER DATA EMPTY}
    }
    set failure {}
    set worst {}
    foreach row $rows {
        set case "[dict get $row corner] [dict get $row view]"
        if {$failure eq {}} {
            if {[dict get $row cin_ff] > $cinLimit} {
                set failure [list $case cin_ff [dict get $row cin_ff]]
            } elseif {[dict get $row headroom_mv] < $headroomLimit} {
                set failure [list $case headroom_mv [dict get $row headroom_mv] [dict get $row device]]
            }
        }
        foreach {name sense} {cin_ff greatest headroom_mv least bw_ghz least peaking_db greatest idd_ma greatest} {
            set value [dict get $row $name]
            if {![dict exists $worst $name] ||
                    ($sense eq "least" ? $value < [lindex [dict get $worst $name] 0] : $value > [lindex [dict get $worst $name] 0])} {
                set entry [list $value $case]
                if {$name eq "headroom_mv"} {
                    lappend entry [dict get $row device]
                }
                dict set worst $name $entry
            }
        }
    }
    return [dict create ranked [expr {$failure eq {}}] failure $failure worst $worst]
}

# Names of the ranked candidates of VERDICTS (name to judge's verdict), best
# first: peaking within its limit at every case before any that passes it,
# then the greater least bandwidth, then the smaller greatest current.
proc ::diopter::ctleinput::rank {verdicts} {
    set ranked [dict keys [dict filter $verdicts script {name verdict} {dict get $verdict ranked}]]
    return [lsort -command [list ::diopter::ctleinput::compare $verdicts] $ranked]
}

proc ::diopter::ctleinput::compare {verdicts first second} {
    variable peakingLimit
    set keys {}
    foreach name [list $first $second] {
        set worst [dict get $verdicts $name worst]
        lappend keys [list [expr {[lindex [dict get $worst peaking_db] 0] > $peakingLimit}] \
            [expr {-[lindex [dict get $worst bw_ghz] 0]}] [lindex [dict get $worst idd_ma] 0]]
    }
    foreach a [lindex $keys 0] b [lindex $keys 1] {
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

# A verdict as one line of text
proc ::diopter::ctleinput::summary {name verdict} {
    set worst [dict get $verdict worst]
    lassign [dict get $worst cin_ff] cin cinCase
    lassign [dict get $worst headroom_mv] headroom headroomCase device
    lassign [dict get $worst bw_ghz] bw bwCase
    lassign [dict get $worst peaking_db] peaking peakingCase
    lassign [dict get $worst idd_ma] idd iddCase
    set line [format "%s: cin %.2f fF (%s), headroom %.1f mV on %s (%s), bw %.2f GHz (%s), peaking %.2f dB (%s), idd %.3f mA (%s)" \
        $name $cin $cinCase $headroom $device $headroomCase $bw $bwCase $peaking $peakingCase $idd $iddCase]
    if {![dict get $verdict ranked]} {
        lassign [dict get $verdict failure] case figure value device
        set what [expr {$figure eq "cin_ff" ? "cin $value fF" : "headroom $value mV on $device"}]
        append line ", not ranked: first fails at $case on $what"
    }
    return $line
}
