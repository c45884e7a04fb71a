# Device table columns and the quantities formed from an operating point

namespace eval ::diopter::tables {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable axes {l_um vgs vds vbs}
    variable quantities {id_w gm_id gm_gds ft gds_w vdsat cgg_w cgd_w cgs_w cdg_w cdd_w cds_w csg_w csd_w css_w cov_gs_w cov_gd_w cj_db_w cj_sb_w}
    variable logarithmic {id_w gm_gds ft gds_w}
    variable matrix {cgg_w g cgd_w g cgs_w g cdg_w d cdd_w d cds_w d csg_w s csd_w s css_w s}
}

proc ::diopter::tables::model {type} {
    variable models
    if {![dict exists $models $type]} {
        error "diopter: unknown device type $type (expected nmos or pmos)" {} {DIOPTER TABLE DEVICE}
    }
    return [dict get $models $type]
}

proc ::diopter::tables::columns {} {
    variable axes
    variable quantities
    return [concat $axes $quantities]
}

# The diagonal entry of the capacitance matrix row that NAME is in, or ""
proc ::diopter::tables::diagonal {name} {
    variable matrix
    if {![dict exists $matrix $name]} {
        return ""
    }
    return [dict get {g cgg_w d cdd_w s css_w} [dict get $matrix $name]]
}

# Table quantities from the PSP operating-point values of a device WIDTH um wide.
# PSP gives the intrinsic matrix (cxy = -dQx/dVy off the diagonal) apart from the
# gate overlaps and the junctions, so they are added back here. Each entry is then
# what the circuit sees, with the bulk as the reference terminal.
proc ::diopter::tables::derive {probed width} {
    foreach name {ids gm gds vdss cgg cgd cgs cdg cdd cds csg csd css cgsol cgdol cjd cjs} {
        if {![dict exists $probed $name]} {
            error "diopter: the operating point has no $name" {} {DIOPTER TABLE MISSING}
        }
        set $name [dict get $probed $name]
    }
    set scale [expr {1e15 / $width}]
    set gateTotal [expr {$cgg + $cgsol + $cgdol}]
    if {$ids <= 0 || $gds <= 0 || $gateTotal <= 0} {
        error "diopter: the operating point has ID = $ids A, gds = $gds S and Cgg = $gateTotal F, where each must be positive" {} {DIOPTER TABLE SIGN}
    }
    return [dict create \
        id_w [expr {$ids * 1e6 / $width}] \
        gm_id [expr {$gm / $ids}] \
        gm_gds [expr {$gm / $gds}] \
        ft [expr {$gm / (2 * acos(-1) * $gateTotal) * 1e-9}] \
        gds_w [expr {$gds * 1e6 / $width}] \
        vdsat $vdss \
        cgg_w [expr {$gateTotal * $scale}] \
        cgd_w [expr {($cgd + $cgdol) * $scale}] \
        cgs_w [expr {($cgs + $cgsol) * $scale}] \
        cdg_w [expr {($cdg + $cgdol) * $scale}] \
        cdd_w [expr {($cdd + $cgdol + $cjd) * $scale}] \
        cds_w [expr {$cds * $scale}] \
        csg_w [expr {($csg + $cgsol) * $scale}] \
        csd_w [expr {$csd * $scale}] \
        css_w [expr {($css + $cgsol + $cjs) * $scale}] \
        cov_gs_w [expr {$cgsol * $scale}] \
        cov_gd_w [expr {$cgdol * $scale}] \
        cj_db_w [expr {$cjd * $scale}] \
        cj_sb_w [expr {$cjs * $scale}]]
}

# At VDS = 0 no current flows, so ID/W, gm/gds and fT are set to exactly zero
# (PSP gives gm near -3e-11 S there) and gm/ID to its limit, which LIMIT holds
# from a point at VDS = 1 mV.
proc ::diopter::tables::deriveAtZero {probed limit width} {
    set values [derive [dict merge $probed {ids 1 gm 0}] $width]
    dict set values id_w 0
    dict set values gm_gds 0
    dict set values ft 0
    dict set values gm_id [dict get [derive $limit $width] gm_id]
    return $values
}

proc ::diopter::tables::formatRow {values} {
    variable quantities
    set fields {}
    foreach name $quantities {
        lappend fields [format %.5g [dict get $values $name]]
    }
    return [join $fields]
}
