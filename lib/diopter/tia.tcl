# Topologies of the regulated-cascode TIA

namespace eval ::diopter::tia {
    variable ports {in out vdd vss}

    # Each topology gives its transistors {drain gate source bulk}, its
    # resistors {plus minus}, its DC nodes with the branch that supplies each
    # and the branch that draws from it, and the order in which the gm/ID-sized
    # devices fix the nodes at the home corner.
    variable topologies {
        base {
            devices {
                M1 {in  n3  vss vss}
                M2 {out n2  in  vss}
                M3 {out g3  vdd vdd}
                M4 {g3  vss out out}
                M5 {n2  in  vss vss}
                M6 {n2  vss vdd vdd}
                M7 {n3  n2  vss vss}
                M8 {n3  vss vdd vdd}
            }
            resistors {}
            nodes {in {M2 M1} n2 {M6 M5} n3 {M8 M7} out {M3 M2}}
            sizing {M5 in M2 n2 M1 n3 M3 g3}
        }
        degenerated {
            devices {
                M1 {in  n3  vss vss}
                M2 {out n2  in  vss}
                M3 {out g3  s3  s3}
                M4 {g3  vss out out}
                M5 {n2  in  vss vss}
                M6 {n2  vss vdd vdd}
                M7 {n3  n2  vss vss}
                M8 {n3  vss vdd vdd}
            }
            resistors {R3 {vdd s3}}
            nodes {in {M2 M1} n2 {M6 M5} n3 {M8 M7} out {M3 M2} s3 {R3 M3}}
            sizing {M5 in M2 n2 M1 n3 M3 g3}
        }
        cascode {
            devices {
                M1 {in  n3  vss vss}
                M2 {out n2  in  vss}
                M3 {out g3  vdd vdd}
                M4 {g3  vss out out}
                M5 {n5  in  vss vss}
                M6 {n2  vss vdd vdd}
                M7 {n3  n2  vss vss}
                M8 {n3  vss vdd vdd}
                M9 {n2  vdd n5  vss}
            }
            resistors {}
            nodes {in {M2 M1} n2 {M6 M9} n3 {M8 M7} out {M3 M2} n5 {M9 M5}}
            sizing {M9 n5 M5 in M2 n2 M1 n3 M3 g3}
        }
    }
    variable types {
        M1 nmos M2 nmos M3 pmos M4 pmos M5 nmos M6 pmos M7 nmos M8 pmos M9 nmos R3 rppd
    }

    # Triode devices, sized by their resistance
    variable triode {M4 M6 M8}

    variable topology base
}

proc ::diopter::tia::use {name} {
    variable topologies
    variable topology
    if {![dict exists $topologies $name]} {
        error "diopter: unknown topology $name (expected [join [dict keys $topologies] {, }])" {} {DIOPTER TIA TOPOLOGY}
    }
    set topology $name
}

proc ::diopter::tia::topology {} {
    variable topology
    return $topology
}

proc ::diopter::tia::part {key} {
    variable topologies
    variable topology
    return [dict get $topologies $topology $key]
}

# Transistors
proc ::diopter::tia::devices {} {
    return [dict keys [part devices]]
}

proc ::diopter::tia::connections {} {
    return [part devices]
}

proc ::diopter::tia::resistors {} {
    return [part resistors]
}

# Every element of a sizes file: the transistors, then the resistors
proc ::diopter::tia::elements {} {
    return [concat [devices] [dict keys [resistors]]]
}

# DC nodes, each with the branch that supplies it and the one that draws from it
proc ::diopter::tia::equations {} {
    return [part nodes]
}

proc ::diopter::tia::unknowns {} {
    return [dict keys [part nodes]]
}

# Nodes of the small-signal network: the DC nodes and g3
proc ::diopter::tia::nodes {} {
    return [concat [unknowns] g3]
}

proc ::diopter::tia::sizing {} {
    return [part sizing]
}

# gm/ID-sized devices, which must stay saturated
proc ::diopter::tia::saturated {} {
    variable triode
    return [lmap device [devices] {expr {$device in $triode ? [continue] : $device}}]
}

# Elements whose current comes from vdd, which together carry the supply current
proc ::diopter::tia::supplied {} {
    set result {}
    dict for {device terminals} [connections] {
        if {[lindex $terminals 2] eq "vdd" || [lindex $terminals 0] eq "vdd"} {
            lappend result $device
        }
    }
    dict for {resistor terminals} [resistors] {
        if {"vdd" in $terminals} {
            lappend result $resistor
        }
    }
    return $result
}

# The ports and every net of every topology
proc ::diopter::tia::nets {} {
    variable ports
    variable topologies
    set nets $ports
    dict for {name topology} $topologies {
        foreach part {devices resistors} {
            dict for {element terminals} [dict get $topology $part] {
                lappend nets {*}$terminals
            }
        }
    }
    return [lsort -unique $nets]
}

# Selects the topology whose elements are exactly NAMES, from SOURCE
proc ::diopter::tia::identify {names source} {
    variable topologies
    variable topology
    set wanted [lsort $names]
    foreach name [dict keys $topologies] {
        set topology $name
        if {[lsort [elements]] eq $wanted} {
            return $name
        }
    }
    set topology base
    error "diopter: $source: no topology has exactly the devices [join $wanted {, }]" {} {DIOPTER TIA TOPOLOGY}
}

# Reads a sizes file and selects the topology it describes. A file that fits
# none is checked against the base topology, which names the device missing
# or unknown.
proc ::diopter::tia::readSizes {file} {
    set table [::diopter::datafile::read $file {device type w_um l_um nf} {w_um l_um nf}]
    if {[catch {identify [lsort -unique [lmap row [dict get $table rows] {dict get $row device}]] $file}]} {
        use base
    }
    set sizes [::diopter::sizes::check [dict get $table rows] $file [elements]]
    checkTypes $sizes $file
    return $sizes
}

# The device types are part of the topology, so a sizes file may not swap them.
proc ::diopter::tia::checkTypes {sizes source} {
    variable types
    ::diopter::sizes::checkTypes $sizes $types $source
}
