source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    return [file join $::here cases ctle_input_$name.txt]
}

proc verdictOf {name} {
    return [::diopter::ctleinput::judge [::diopter::ctleinput::read [case $name]]]
}

proc ranked {args} {
    set verdicts {}
    foreach name $args {
        dict set verdicts $name [verdictOf $name]
    }
    return [::diopter::ctleinput::rank $verdicts]
}

# Printed figures of one made-up run: M1 an nmos, M3 a pmos
proc figures {args} {
    set figures {v_in 0.673 idd_ma 1.1 zt_dbohm 51.5 bw_ghz 5.8 peaking_db 0.9 cin_ff 26.5
        gain_db 4.96 gain_5g_db 4.64 stage_5g -1.75}
    foreach {device vds vdss} {m1 0.6 0.27 m3 -0.4 -0.1} {
        dict set figures ${device}_ids 1e-3
        dict set figures ${device}_gm 6.3e-3
        dict set figures ${device}_vds $vds
        dict set figures ${device}_vdss $vdss
        dict set figures ${device}_cgs 6e-15
        dict set figures ${device}_cgd 0.2e-15
        dict set figures ${device}_cgsol 6.5e-15
        dict set figures ${device}_cgdol 6.2e-15
    }
    return [dict merge $figures $args]
}

proc rowOf {figures} {
    return [::diopter::ctleinput::row $figures tt schematic M1 M1 {M1 M3} run/tt]
}

# limits
test ctle-input-1 {cin of 30.00 fF and 50.0 mV of headroom are ranked} {
    dict get [verdictOf on_limits] ranked
} 1

test ctle-input-2 {cin of 30.01 fF fails at its corner} {
    dict get [verdictOf cin_past] failure
} {{ss_cold schematic} cin_ff 30.01}

test ctle-input-3 {49.9 mV of headroom fails at its corner, with its device} {
    dict get [verdictOf headroom_past] failure
} {{ss_cold schematic} headroom_mv 49.9 M3}

test ctle-input-4 {of several failing cases the first in the table's order is named} {
    set verdict [verdictOf two_failures]
    list [dict get $verdict ranked] [dict get $verdict failure]
} {0 {{ss_cold schematic} headroom_mv 40.0 M3}}

test ctle-input-5 {a candidate past a limit is left out of the ranking} {
    ranked narrow cin_past headroom_past
} narrow

# worst figures in both orders
test ctle-input-6 {the least bandwidth and greatest cin are found in the first row} {
    set worst [dict get [verdictOf least_first] worst]
    list [dict get $worst bw_ghz] [dict get $worst cin_ff]
} {{5.30 {tt schematic}} {29.00 {tt schematic}}}

test ctle-input-7 {the least bandwidth and greatest cin are found in the second row} {
    set worst [dict get [verdictOf least_second] worst]
    list [dict get $worst bw_ghz] [dict get $worst cin_ff]
} {{5.30 {ss_cold schematic}} {29.00 {ss_cold schematic}}}

test ctle-input-8 {the least headroom names its case and device} {
    dict get [verdictOf two_failures] worst headroom_mv
} {20.0 {ss_cold extracted} M3}

# ranking
test ctle-input-9 {the wider least bandwidth ranks first, given first} {
    ranked wide narrow
} {wide narrow}

test ctle-input-10 {the wider least bandwidth ranks first, given second} {
    ranked narrow wide
} {wide narrow}

test ctle-input-11 {at equal bandwidth the smaller current ranks first, given first} {
    ranked narrow hungry
} {narrow hungry}

test ctle-input-12 {at equal bandwidth the smaller current ranks first, given second} {
    ranked hungry narrow
} {narrow hungry}

test ctle-input-13 {peaking of 2.01 dB ranks behind a narrower candidate} {
    ranked peaked narrow
} {narrow peaked}

test ctle-input-14 {peaking of 2.00 dB ranks by its bandwidth} {
    ranked narrow peak_edge
} {peak_edge narrow}

# missing and garbled tables
test ctle-input-15 {a table without the bandwidth column fails} {
    codeOf {verdictOf no_bw}
} {DIOPTER DATA COLUMN}

test ctle-input-16 {a garbled cin fails} {
    codeOf {verdictOf garbled}
} {DIOPTER DATA GARBLED}

test ctle-input-17 {a bandwidth of nan fails} {
    codeOf {verdictOf nan}
} {DIOPTER DATA GARBLED}

test ctle-input-18 {a row short of a field fails} {
    codeOf {verdictOf short}
} {DIOPTER DATA GARBLED}

test ctle-input-19 {a case given twice fails} {
    codeOf {verdictOf twice}
} {DIOPTER DATA GARBLED}

test ctle-input-20 {a table with no rows fails} {
    codeOf {verdictOf empty}
} {DIOPTER DATA EMPTY}

test ctle-input-21 {a missing table fails} {
    codeOf {verdictOf absent}
} {DIOPTER DATA MISSING}

# a row from a run's figures
test ctle-input-22 {the row takes M1's current and gm and the hand cin with the Miller factor} {
    set row [rowOf [figures]]
    list [format %.1f [dict get $row id_ua]] [format %.2f [dict get $row gm_ms]] \
        [format %.3f [dict get $row cin_hand_ff]] [format %.2f [dict get $row boost_db]]
} {1000.0 6.30 30.100 -0.32}

test ctle-input-23 {the pmos with less headroom is named, on magnitudes} {
    set row [rowOf [figures]]
    list [format %.1f [dict get $row headroom_mv]] [dict get $row device]
} {300.0 M3}

test ctle-input-24 {the nmos with less headroom is named} {
    set row [rowOf [figures m1_vds 0.3]]
    list [format %.1f [dict get $row headroom_mv]] [dict get $row device]
} {30.0 M1}

test ctle-input-25 {a figure the run did not print fails, naming the run} {
    set figures [figures]
    dict unset figures m3_vdss
    list [codeOf {rowOf $figures}] [catch {rowOf $figures} message] $message
} {{DIOPTER STUDY MISSING} 1 {diopter: run/tt: the run printed no m3_vdss}}

test ctle-input-26 {a garbled figure fails} {
    codeOf {rowOf [figures cin_ff 2x.5]}
} {DIOPTER STUDY GARBLED}

test ctle-input-27 {a table written from rows reads back with the printed figures} {
    set file [file join [configure -tmpdir] ctle_input_written.txt]
    ::diopter::datafile::write $file [::diopter::ctleinput::lines [list [rowOf [figures]]] {{made-up run}}]
    set back [lindex [::diopter::ctleinput::read $file] 0]
    file delete $file
    list [dict get $back cin_ff] [dict get $back headroom_mv] [dict get $back device] [dict get $back cin_hand_ff]
} {26.50 300.0 M3 30.10}

cleanupTests
