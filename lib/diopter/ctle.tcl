# The source-degenerated CTLE after the TIA

namespace eval ::diopter::ctle {
    variable ports {in out vdd vss}

    # Each element with its type and terminals: drain, gate, source and bulk
    # for a transistor, plus and minus for a resistor or capacitor. M1's gate
    # is coupled through CC and biased from M2, a replica of one of M1's
    # fingers with RB as its share of RS, fed from vdd through RREF.
    variable elements {
        M1   {nmos  {out g s vss}}
        M2   {nmos  {bias bias sb vss}}
        RL   {rppd  {vdd out}}
        RS   {rppd  {s vss}}
        CS   {cmim  {s vss}}
        CC   {cmim  {in g}}
        RG1  {rhigh {g gb}}
        RG2  {rhigh {gb bias}}
        RB   {rppd  {sb vss}}
        RREF {rppd  {vdd bias}}
    }
}

proc ::diopter::ctle::names {} {
    variable elements
    return [dict keys $elements]
}

proc ::diopter::ctle::types {} {
    variable elements
    return [dict map {name element} $elements {lindex $element 0}]
}

proc ::diopter::ctle::terminals {name} {
    variable elements
    return [lindex [dict get $elements $name] 1]
}

proc ::diopter::ctle::readSizes {file} {
    set sizes [::diopter::sizes::read $file [names]]
    ::diopter::sizes::checkTypes $sizes [types] $file
    return $sizes
}
