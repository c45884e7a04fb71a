# The kit's unsalicided p+ poly resistor (rppd) at its typical corner

namespace eval ::diopter::resistor {
    # Body and heads of the kit's model, read off ngspice runs of 2 um wide
    # devices 2 and 4 um long at -25, 27 and 90 C. The body is rsh on the width
    # grown by 12 nm, and each head 35 ohm um. The heads fall with temperature
    # while the body rises, so the two keep their own coefficients.
    variable sheet 260.0
    variable widthGrowth 0.012
    variable head 35.0
    variable bodyTc1 1.70e-4
    variable bodyTc2 4.0e-7
    variable headTc1 -9.50e-4
    variable nominal 27.0

    # Every resistor of ours is drawn this wide (um).
    variable width 2.0
}

# Body and heads (ohm per um of length, and ohm) of a device W um wide at TEMP (C)
proc ::diopter::resistor::parts {w temp} {
    variable sheet
    variable widthGrowth
    variable head
    variable bodyTc1
    variable bodyTc2
    variable headTc1
    variable nominal
    set rise [expr {$temp - $nominal}]
    set body [expr {$sheet / ($w + $widthGrowth) * (1 + $bodyTc1 * $rise + $bodyTc2 * $rise * $rise)}]
    set heads [expr {2 * $head / $w * (1 + $headTc1 * $rise)}]
    return [list $body $heads]
}

# Resistance (ohm) of a device W um wide and L um long at TEMP (C)
proc ::diopter::resistor::value {w l temp} {
    if {!([string is double -strict $w] && $w > 0) || !([string is double -strict $l] && $l > 0)} {
        error "diopter: a resistor needs a positive width and length, not $w and $l" {} {DIOPTER RESISTOR SIZE}
    }
    lassign [parts $w $temp] body heads
    return [expr {$body * $l + $heads}]
}

# Length (um) that gives R ohm at TEMP in a device W um wide
proc ::diopter::resistor::length {r w temp} {
    lassign [parts $w $temp] body heads
    if {$r <= $heads} {
        error "diopter: $r ohm is under the heads' own [format %.1f $heads] ohm at $w um" {} {DIOPTER RESISTOR SIZE}
    }
    return [expr {($r - $heads) / $body}]
}
