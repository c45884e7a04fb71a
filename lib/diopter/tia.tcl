# Topology of the regulated-cascode TIA

namespace eval ::diopter::tia {
    variable ports {in out vdd vss}

    # device {drain gate source bulk}
    variable connections {
        M1 {in  n3  vss vss}
        M2 {out n2  in  vss}
        M3 {out g3  vdd vdd}
        M4 {g3  vss out out}
        M5 {n2  in  vss vss}
        M6 {n2  vss vdd vdd}
        M7 {n3  n2  vss vss}
        M8 {n3  vss vdd vdd}
    }
    variable types {
        M1 nmos M2 nmos M3 pmos M4 pmos M5 nmos M6 pmos M7 nmos M8 pmos
    }
}

proc ::diopter::tia::devices {} {
    variable connections
    return [dict keys $connections]
}

proc ::diopter::tia::connections {} {
    variable connections
    return $connections
}

# The device types are part of the topology, so a sizes file may not swap them.
proc ::diopter::tia::checkTypes {sizes source} {
    variable types
    dict for {name size} $sizes {
        set want [dict get $types $name]
        if {[dict get $size type] ne $want} {
            error "diopter: $source: $name must be $want, not [dict get $size type]" {} {DIOPTER SIZES TYPE}
        }
    }
}
