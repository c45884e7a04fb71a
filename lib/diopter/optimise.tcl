# The optimiser: the TIA's independent set searched over every corner

namespace eval ::diopter::optimise {
    # variable, scale, least and greatest value
    variable variables {
        i_branch_ua log    20   1500
        i_a1_ua     log    20   1500
        i_a2_ua     log    10   1500
        gm_id_m1    linear 2    22
        gm_id_m2    linear 2    22
        gm_id_m3    linear 2    22
        gm_id_m5    linear 2    22
        l_m1        log    0.13 2.0
        l_m2        log    0.13 2.0
        l_m3        log    0.13 2.0
        l_m4        log    0.13 2.0
        l_m5        log    0.13 2.0
        l_m6        log    0.13 2.0
        l_m7        log    0.13 2.0
        l_m8        log    0.13 2.0
        r_m4_ohm    log    50   20000
    }

    # Candidates beside the base topology, each with its own topology and the
    # variables it adds. The trimmed TIA has the base topology, and the width
    # of M1 is set on each die by a code.
    variable candidates {
        base        {topology base        variables {}}
        degenerated {topology degenerated variables {r3_ohm log 100 2000}}
        cascode     {topology cascode     variables {gm_id_m9 linear 2 22 l_m9 log 0.13 2.0}}
        trimmed     {topology base        variables {trim_step log 0.02 0.4}}
    }
    variable candidate base

    # Trim codes, and the code that stands for M1's own width
    variable codes {0 1 2 3}
    variable middleCode 1.5

    # spec figure and the predicted figure that stands for it
    variable standIns {
        ac.zt_dbohm zt_dbohm ac.bw_ghz bw_ghz ac.peaking_db peaking_db ac.zin_ohm zin_ohm
        noise.irn_avg_pa noise_pa op.idd_ma idd_ma
    }
    variable headroom 0.05

    # Search limits tighter than the rows, so that extraction error and
    # mismatch fit inside them. The rows themselves are not changed.
    variable margins {
        ac.bw_ghz 5.3 ac.peaking_db 1.3 op.idd_ma 2.4
    }
    variable spread 1.5
    variable home tt

    # Penalty per unit of weighted violation, against the supply current in mA
    variable weight 100.0

    # Part of a limit that weighs as much as 1 dB
    variable decibel 0.122

    # A corner whose loop does not settle counts as this much violation.
    variable failed 10.0

    # Fingers near the width of the tables' reference device
    variable fingerWidth 5.0

    # Corrections taken during a search for finger counts other than the start's
    variable stepped
    array set stepped {}
}

# Candidates

proc ::diopter::optimise::useCandidate {name} {
    variable candidates
    variable candidate
    if {![dict exists $candidates $name]} {
        error "diopter: unknown candidate $name (expected [join [dict keys $candidates] {, }])" {} {DIOPTER OPTIMISE CANDIDATE}
    }
    set candidate $name
    ::diopter::tia::use [dict get $candidates $name topology]
}

# Selects the candidate whose variables are exactly NAMES, from SOURCE
proc ::diopter::optimise::identify {names source} {
    variable candidates
    set wanted [lsort $names]
    foreach name [dict keys $candidates] {
        useCandidate $name
        if {[lsort [names]] eq $wanted} {
            return $name
        }
    }
    useCandidate base
    error "diopter: $source: no candidate has exactly the variables [join $wanted {, }]" {} {DIOPTER OPTIMISE VARIABLE}
}

# Values and the unit cube

# Variables of the candidate: name, scale, least and greatest value
proc ::diopter::optimise::space {} {
    variable variables
    variable candidates
    variable candidate
    return [concat $variables [dict get $candidates $candidate variables]]
}

proc ::diopter::optimise::names {} {
    return [lmap {name scale low high} [space] {set name}]
}

# Position in the unit cube of a dict of VALUES, as a list in the order of the
# variables. A value outside its range lands outside the cube.
proc ::diopter::optimise::toCube {values} {
    set cube {}
    foreach {name scale low high} [space] {
        if {![dict exists $values $name]} {
            error "diopter: the point has no $name" {} {DIOPTER OPTIMISE VARIABLE}
        }
        set value [dict get $values $name]
        if {$scale eq "log"} {
            lappend cube [expr {log(double($value) / $low) / log(double($high) / $low)}]
        } else {
            lappend cube [expr {($value - $low) / double($high - $low)}]
        }
    }
    return $cube
}

proc ::diopter::optimise::fromCube {cube} {
    set values {}
    foreach {name scale low high} [space] position $cube {
        if {$scale eq "log"} {
            dict set values $name [expr {$low * pow(double($high) / $low, $position)}]
        } else {
            dict set values $name [expr {$low + $position * ($high - $low)}]
        }
    }
    return $values
}

# The values as they will be built: lengths on the 10 nm grid
proc ::diopter::optimise::rounded {values} {
    dict for {name value} $values {
        if {[string match l_m* $name]} {
            dict set values $name [expr {max(0.13, round($value * 100.0) / 100.0)}]
        }
    }
    return $values
}

# Point devices

# The devices of a point file from the independent set. M7's gm/ID and the
# resistances of M6 and M8 follow from the nodes, so they are filled in once the
# widths are known. The cascode M9 carries M5's current.
proc ::diopter::optimise::devices {values} {
    set branch [expr {[dict get $values i_branch_ua] * 1e-6}]
    set first [expr {[dict get $values i_a1_ua] * 1e-6}]
    set currents [dict create M1 $branch M2 $branch M3 $branch M5 $first M9 $first \
        M7 [expr {[dict get $values i_a2_ua] * 1e-6}]]
    set devices {}
    foreach device [::diopter::tia::devices] {
        set name [string tolower $device]
        set entry [dict create type [dict get $::diopter::tia::types $device] l [dict get $values l_$name] nf 1]
        if {$device in {M4 M6 M8}} {
            dict set entry r [expr {$device eq "M4" ? [dict get $values r_m4_ohm] : 1000.0}]
        } else {
            dict set entry id [dict get $currents $device]
            dict set entry gm_id [expr {[dict exists $values gm_id_$name] ? [dict get $values gm_id_$name] : 10.0}]
        }
        dict set devices $device $entry
    }
    foreach resistor [dict keys [::diopter::tia::resistors]] {
        dict set devices $resistor [dict create type rppd r [dict get $values [string tolower $resistor]_ohm] nf 1]
    }
    return $devices
}

# Finger count of a device of WIDTH (um): fingers near the reference width, each
# at least the kit's least finger width
proc ::diopter::optimise::fingers {width} {
    variable fingerWidth
    return [expr {max(1, min(int(floor($width / $::diopter::sizes::minFinger)), int(round($width / $fingerWidth))))}]
}

# Widths, fingers and the nodes at the home corner on the tables' GRID, as a
# dict of sizes and volts
proc ::diopter::optimise::design {values corners tables {grid full}} {
    variable home
    set devices [devices $values]
    set sized [::diopter::predict::widths $devices [::diopter::corners::find $corners $home] $tables {} $grid]
    set sizes {}
    dict for {device entry} $devices {
        set width [dict get $sized widths $device]
        if {!($width > 0) || $width > 1e4} {
            error "diopter: $device comes out [format %.3g $width] um wide" {} {DIOPTER OPTIMISE WIDTH}
        }
        if {[dict exists $sized lengths $device]} {
            dict set sizes $device [dict create type rppd w $width l [dict get $sized lengths $device] nf 1]
        } else {
            dict set sizes $device [dict create type [dict get $entry type] w $width l [dict get $entry l] nf [fingers $width]]
        }
    }
    return [dict create sizes $sizes volts [dict get $sized volts] devices $devices]
}

# Figures at a corner

# Drain noise densities from the thermal factors GAMMAS (a dict of device to
# PSP's sid over 4kT g, g being gm or, for a triode device, gds)
proc ::diopter::optimise::drainNoise {values gammas corner} {
    set fourKT [expr {4 * $::diopter::predict::boltzmann * ([dict get $corner temp] + 273.15)}]
    set noise {}
    foreach device [::diopter::tia::devices] {
        dict set noise $device [expr {[dict get $gammas $device] * $fourKT * [conductance $values $device]}]
    }
    foreach resistor [dict keys [::diopter::tia::resistors]] {
        dict set noise $resistor [expr {$fourKT * [dict get $values $resistor g]}]
    }
    return $noise
}

proc ::diopter::optimise::conductance {values device} {
    return [expr {$device in $::diopter::tia::triode ? [dict get $values $device gds] : [dict get $values $device gm]}]
}

# Thermal factors and geometry corrections of every device at CORNER, from
# PSP's sid and the devices' own fingers in the runs that settle the loop
proc ::diopter::optimise::calibrate {sizes start corner tables folder} {
    set dc [::diopter::predict::settle $sizes $corner $tables $start $folder]
    set geometry [dict get $dc geometry]
    set values [::diopter::predict::smallSignal $sizes [dict get $dc volts] $corner $tables $geometry]
    set sid [::diopter::predict::noiseOf [dict get $dc run] $sizes $corner]
    set fourKT [expr {4 * $::diopter::predict::boltzmann * ([dict get $corner temp] + 273.15)}]
    set gammas {}
    foreach device [::diopter::tia::devices] {
        dict set gammas $device [expr {[dict get $sid $device] / ($fourKT * [conductance $values $device])}]
    }
    return [dict create gammas $gammas geometry $geometry volts [dict get $dc volts]]
}

# Corrections for SIZES at the corner NAME of CONTEXT. A device keeps the
# correction held from the start while it has the start's finger count. With
# another count it takes one from a device run at the start's bias with these
# sizes, kept for that count, because the junctions per width step with it.
proc ::diopter::optimise::geometryAt {context name sizes} {
    variable stepped
    set geometry [dict get $context geometry $name]
    set fingers [dict get $context fingers]
    set folder [dict get $context folder]
    set wanted {}
    foreach device [::diopter::tia::devices] {
        set count [dict get $sizes $device nf]
        if {$count != [dict get $fingers $device] && ![info exists stepped([list $folder $name $device $count])]} {
            lappend wanted $device
        }
    }
    if {$wanted ne {}} {
        set corner [::diopter::corners::find [dict get $context corners] $name]
        set run [::diopter::predict::deviceRun $sizes [dict get $context volts $name] $corner [file join $folder steps $name]]
        foreach device $wanted {
            set stepped([list $folder $name $device [dict get $sizes $device nf]]) [dict get $run $device correction]
        }
    }
    foreach device [::diopter::tia::devices] {
        set count [dict get $sizes $device nf]
        if {$count != [dict get $fingers $device]} {
            dict set geometry $device $stepped([list $folder $name $device $count])
        }
    }
    return $geometry
}

# Figures of the sized design at CORNER: the spec's figures, gm2, gm3 and the
# headroom of each saturated device. NOISE is a script that takes the
# small-signal values and returns the drain noise densities. The bandwidth is
# the lower and the peaking the higher of two views, with the wells' junctions
# and without them, because sign-off's extraction leaves them out and the
# silicon has them. GEOMETRY holds the corrections to each device's fingers.
proc ::diopter::optimise::atCorner {sizes corner tables start wiring noise {geometry {}}} {
    set dc [::diopter::predict::solve $sizes $corner $tables $start $geometry]
    set volts [dict get $dc volts]
    set currents [dict get $dc currents]
    set values [::diopter::predict::smallSignal $sizes $volts $corner $tables $geometry]
    set response [::diopter::predict::response $values $wiring]
    set bare [::diopter::predict::response [::diopter::predict::withoutWells $values] $wiring]
    set figures [dict create \
        zt_dbohm [expr {20 * log10(abs([dict get $response zt_ohm]))}] \
        zt_ohm [dict get $response zt_ohm] \
        bw_ghz [expr {[::diopter::predict::worstView $response $bare bw_hz] * 1e-9}] \
        peaking_db [::diopter::predict::worstView $response $bare peaking_db] \
        bw_wells_ghz [expr {[dict get $response bw_hz] * 1e-9}] \
        bw_bare_ghz [expr {[dict get $bare bw_hz] * 1e-9}] \
        peaking_wells_db [dict get $response peaking_db] \
        peaking_bare_db [dict get $bare peaking_db] \
        zin_ohm [dict get $response zin_ohm] \
        noise_pa [::diopter::predict::inputNoise $values [{*}$noise $values] $wiring] \
        idd_ma [::diopter::predict::supplyCurrent $currents] \
        i_branch_ua [expr {[dict get $currents M2] * 1e6}] \
        gm2_ms [expr {[dict get $values M2 gm] * 1e3}] \
        gm3_ms [expr {[dict get $values M3 gm] * 1e3}] \
        gout_ms [expr {[::diopter::predict::outputConductance $values] * 1e3}]]
    foreach device [::diopter::tia::saturated] {
        dict set figures headroom_[string tolower $device] \
            [expr {[dict get $values $device vds] - [dict get $values $device vdsat]}]
    }
    foreach node [::diopter::tia::unknowns] {
        dict set figures v_$node [dict get $volts $node]
    }
    return $figures
}

# Trim

# SIZES with M1 at its width for CODE, in steps of STEP of its own width
proc ::diopter::optimise::trimmed {sizes step code} {
    variable middleCode
    set factor [expr {1.0 + $step * ($code - $middleCode)}]
    if {$factor <= 0} {
        error "diopter: trim code $code leaves M1 no width" {} {DIOPTER OPTIMISE TRIM}
    }
    dict set sizes M1 w [expr {[dict get $sizes M1 w] * $factor}]
    return $sizes
}

# Transimpedance at 1 MHz in dBohm, as a tester measures it on the die with
# a small current into in
proc ::diopter::optimise::lowTransimpedance {sizes corner tables start wiring {geometry {}}} {
    set dc [::diopter::predict::solve $sizes $corner $tables $start $geometry]
    set values [::diopter::predict::smallSignal $sizes [dict get $dc volts] $corner $tables $geometry]
    set solution [::diopter::predict::solveNetwork [::diopter::predict::matrices $values $wiring] \
        $::diopter::predict::lowFrequency {in 1.0}]
    set out [lindex $solution [lsearch -exact [::diopter::tia::nodes] out]]
    return [expr {20 * log10([::diopter::predict::magnitude $out])}]
}

# The code whose measured transimpedance lies nearest TARGET (dBohm), from
# MEASURED, a dict of code to dBohm. Of two codes equally near, the lower wins.
proc ::diopter::optimise::pickCode {measured target} {
    if {![::diopter::datafile::isNumber $target]} {
        error "diopter: the trim target is not a number: $target" {} {DIOPTER OPTIMISE TRIM}
    }
    set best {}
    foreach code [lsort -integer [dict keys $measured]] {
        set value [dict get $measured $code]
        if {![::diopter::datafile::isNumber $value]} {
            error "diopter: trim code $code measured no number: $value" {} {DIOPTER OPTIMISE TRIM}
        }
        set distance [expr {abs($value - $target)}]
        if {$best eq {} || $distance < [lindex $best 1]} {
            set best [list $code $distance]
        }
    }
    if {$best eq {}} {
        error "diopter: no trim code was measured" {} {DIOPTER OPTIMISE TRIM}
    }
    return [lindex $best 0]
}

# The code a die at CORNER takes: each code is measured and the nearest to
# TARGET wins. A code whose loop does not settle measures nothing.
proc ::diopter::optimise::trimCode {sizes step corner tables start wiring target {geometry {}}} {
    variable codes
    set measured {}
    foreach code $codes {
        if {![catch {lowTransimpedance [trimmed $sizes $step $code] $corner $tables $start $wiring $geometry} value]} {
            dict set measured $code $value
        }
    }
    return [pickCode $measured $target]
}

# Constraints

# Every constraint at every corner, as a list of dicts of constraint, corner,
# value, limit and violation (zero where it is met). FIGURES is a dict of
# corner to its figures, or to {} where the loop did not settle. A figure in dB
# is weighted per dB, every other per 12 % of its limit, which is about as much.
proc ::diopter::optimise::constraints {rows predicted} {
    variable decibel
    variable standIns
    variable headroom
    variable spread
    variable failed
    set result {}
    dict for {corner values} $predicted {
        if {$values eq {}} {
            lappend result [dict create constraint dc corner $corner value - limit - violation $failed]
            continue
        }
        foreach row $rows {
            if {![dict exists $standIns [dict get $row figure]]} {
                continue
            }
            set value [dict get $values [dict get $standIns [dict get $row figure]]]
            set limit [marginal $row]
            set excess [expr {[dict get $row bound] eq "min" ? $limit - $value : $value - $limit}]
            set scale [expr {[string match *_db* [dict get $row figure]] ? 1.0 : $decibel * abs($limit)}]
            lappend result [dict create constraint [dict get $row name] corner $corner value $value limit $limit \
                violation [expr {max(0.0, $excess / $scale)}]]
        }
        foreach device [::diopter::tia::saturated] {
            set value [dict get $values headroom_[string tolower $device]]
            lappend result [dict create constraint headroom_[string tolower $device] corner $corner value $value \
                limit $headroom violation [expr {max(0.0, ($headroom - $value) / $headroom)}]]
        }
    }
    foreach name {gm2_ms gout_ms} {
        set found [lmap values [dict values $predicted] {
            expr {$values eq {} ? [continue] : abs([dict get $values $name])}
        }]
        if {[llength $found] < 2} {
            continue
        }
        set least [tcl::mathfunc::min {*}$found]
        set ratio [expr {$least > 0 ? [tcl::mathfunc::max {*}$found] / $least : 1e3}]
        lappend result [dict create constraint spread_[string map {_ms {}} $name] corner all value $ratio limit $spread \
            violation [expr {max(0.0, ($ratio - $spread) / ($decibel * $spread))}]]
    }
    return $result
}

# The limit that the search holds for ROW: its own, or the margin where that is tighter
proc ::diopter::optimise::marginal {row} {
    variable margins
    set limit [dict get $row limit]
    set figure [dict get $row figure]
    if {![dict exists $margins $figure]} {
        return $limit
    }
    set margin [dict get $margins $figure]
    return [expr {[dict get $row bound] eq "min" ? max($limit, $margin) : min($limit, $margin)}]
}

# feasible only where there are constraints and every one is met
proc ::diopter::optimise::verdict {constraints} {
    if {$constraints eq {} || [violation $constraints] > 0} {
        return infeasible
    }
    return feasible
}

# Binding rows that the prediction has no figure for
proc ::diopter::optimise::unjudged {rows} {
    variable standIns
    return [lmap row $rows {
        expr {[dict exists $standIns [dict get $row figure]] ? [continue] : [dict get $row name]}
    }]
}

proc ::diopter::optimise::violation {constraints} {
    set sum 0.0
    foreach constraint $constraints {
        set sum [expr {$sum + [dict get $constraint violation]}]
    }
    return $sum
}

# Product of Z_T and bandwidth (THzohm) at each corner, and the spread of Z_T
proc ::diopter::optimise::product {figures} {
    set products {}
    set transimpedances {}
    dict for {corner values} $figures {
        if {$values eq {}} {
            continue
        }
        set zt [expr {pow(10.0, [dict get $values zt_dbohm] / 20.0)}]
        dict set products $corner [expr {$zt * [dict get $values bw_ghz] * 1e-3}]
        lappend transimpedances $zt
    }
    if {[llength $transimpedances] == 0} {
        return [list {} {}]
    }
    return [list $products [expr {[tcl::mathfunc::max {*}$transimpedances] / [tcl::mathfunc::min {*}$transimpedances]}]]
}

# Evaluation

# Objective and constraints of VALUES over the corners of CONTEXT: the supply
# current at the home corner in mA plus the weighted violation. A design the
# tables cannot size counts as violated at every corner.
proc ::diopter::optimise::evaluate {context values} {
    variable weight
    variable failed
    variable home
    set corners [dict get $context corners]
    if {[catch {design $values $corners [dict get $context tables]} sized]} {
        set violation [expr {$failed * [llength $corners] * 2}]
        return [dict create objective [expr {$weight * $violation}] violation $violation constraints {} figures {} \
            reason $sized]
    }
    set start [lmap node [::diopter::tia::unknowns] {dict get $sized volts $node}]
    set figures [figuresAt $context $values [dict get $sized sizes] $start]
    set constraints [constraints [dict get $context rows] $figures]
    set violation [violation $constraints]
    set current [expr {[dict get $figures $home] eq {} ? 2.5 : [dict get $figures $home idd_ma]}]
    return [dict create objective [expr {$current + $weight * $violation}] violation $violation \
        constraints $constraints figures $figures sizes [dict get $sized sizes] reason {}]
}

# Figures of SIZES at every corner of CONTEXT, as a dict of corner to figures,
# or to {} where the loop did not settle. A trimmed design takes at each
# corner the code that its own measurement picks, against the transimpedance
# that M1's own width gives at the home corner.
proc ::diopter::optimise::figuresAt {context values sizes start} {
    variable candidate
    variable home
    set tables [dict get $context tables]
    set wiring [::diopter::wiring::at [dict get $context wiring] $sizes]
    set corners [dict get $context corners]
    if {$candidate eq "trimmed"} {
        set step [dict get $values trim_step]
        if {[catch {lowTransimpedance $sizes [::diopter::corners::find $corners $home] $tables $start $wiring \
                [geometryAt $context $home $sizes]} target]} {
            return [dict create {*}[concat {*}[lmap corner $corners {list [dict get $corner name] {}}]]]
        }
    }
    set figures {}
    foreach corner $corners {
        set name [dict get $corner name]
        set noise [list ::diopter::optimise::noiseAt $context $name]
        if {[catch {
            set built $sizes
            set geometry [geometryAt $context $name $sizes]
            if {$candidate eq "trimmed"} {
                set code [trimCode $sizes $step $corner $tables $start $wiring $target $geometry]
                set built [trimmed $sizes $step $code]
            }
            set result [atCorner $built $corner $tables $start $wiring $noise $geometry]
            if {$candidate eq "trimmed"} {
                dict set result trim_code $code
            }
            set result
        } result]} {
            set result {}
        }
        dict set figures $name $result
    }
    return $figures
}

proc ::diopter::optimise::noiseAt {context name values} {
    set gammas [dict get $context gammas]
    set corner [::diopter::corners::find [dict get $context corners] $name]
    return [drainNoise $values [dict get $gammas $name] $corner]
}

# Context of a search: the corners, the binding rows, the wiring and the
# tables, with thermal factors and geometry corrections taken at START and held
# through the search. A corner whose loop does not settle at START takes the
# home corner's.
proc ::diopter::optimise::context {limitsFile tables wiringFile start folder} {
    variable home
    set corners [::diopter::corners::read $limitsFile]
    set context [dict create corners $corners rows [::diopter::corners::binding $limitsFile] tables $tables \
        wiring [::diopter::wiring::load $wiringFile] gammas {} geometry {} volts {} folder [file normalize $folder]]
    set sized [design $start $corners $tables]
    dict set context fingers [dict map {device size} [dict get $sized sizes] {dict get $size nf}]
    set startVolts [lmap node [::diopter::tia::unknowns] {dict get $sized volts $node}]
    set calibrated {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {[catch {
            dict set calibrated $name [calibrate [dict get $sized sizes] $startVolts $corner $tables \
                [file join $folder noise $name]]
        }]} {
            dict set calibrated $name {}
        }
    }
    if {[dict get $calibrated $home] eq {}} {
        error "diopter: the start point's loop does not settle at $home" {} {DIOPTER OPTIMISE START}
    }
    dict for {name value} $calibrated {
        if {$value eq {}} {
            set value [dict get $calibrated $home]
        }
        dict set context gammas $name [dict get $value gammas]
        dict set context geometry $name [dict get $value geometry]
        dict set context volts $name [dict get $value volts]
    }
    return $context
}

# Search

# Nelder-Mead in the unit cube from START, restarted from the best point until
# EVALUATIONS are spent. Returns the best evaluation with its values.
proc ::diopter::optimise::search {context start evaluations {log {}}} {
    package require math::optimize
    variable budget
    variable best
    set budget $evaluations
    set best [dict create objective Inf values $start]
    set scale 0.1
    while {$budget > 0} {
        set origin [toCube [dict get $best values]]
        if {[catch {
            ::math::optimize::nelderMead [list ::diopter::optimise::cost $context $log] $origin \
                -scale [lrepeat [llength $origin] $scale] -ftol 1e-4 -maxiter 100000
        } message options] && [lrange [dict get $options -errorcode] 0 2] ne {DIOPTER OPTIMISE SPENT}} {
            return -options $options $message
        }
        set scale [expr {max(0.02, $scale / 2)}]
    }
    return $best
}

# Objective at a position of the cube. Outside the cube the values are held
# at its faces and the distance counts as violation.
proc ::diopter::optimise::cost {context log args} {
    variable budget
    variable best
    variable weight
    if {$budget <= 0} {
        error "diopter: the evaluations are spent" {} {DIOPTER OPTIMISE SPENT}
    }
    incr budget -1
    set outside 0.0
    set held [lmap position $args {
        set outside [expr {$outside + max(0.0, -$position) + max(0.0, $position - 1.0)}]
        expr {min(1.0, max(0.0, $position))}
    }]
    set values [fromCube $held]
    set result [evaluate $context $values]
    set objective [expr {[dict get $result objective] + $weight * 10 * $outside}]
    if {$objective < [dict get $best objective]} {
        set best [dict merge $result [dict create objective $objective values $values]]
        if {$log ne {}} {
            puts $log [format "%6d %12.5f %10.5f %8.4f" $budget $objective [dict get $result violation] \
                [expr {[dict get $result figures] eq {} || [dict get $result figures tt] eq {} ? 0 : [dict get $result figures tt idd_ma]}]]
            flush $log
        }
    }
    return $objective
}

# Point files of the search

# Reads the independent set from FILE, a table of variable and value, and
# selects the candidate whose variables it gives. A set that fits no candidate
# is checked against the base one. Every variable must be given once and lie
# within its range.
proc ::diopter::optimise::readValues {file} {
    set table [::diopter::datafile::read $file {variable value} {value}]
    if {[catch {identify [lsort -unique [lmap row [dict get $table rows] {dict get $row variable}]] $file}]} {
        useCandidate base
    }
    set values {}
    foreach row [dict get $table rows] {
        set name [dict get $row variable]
        if {$name ni [names]} {
            error "diopter: $file: unknown variable $name" {} {DIOPTER OPTIMISE VARIABLE}
        }
        if {[dict exists $values $name]} {
            error "diopter: $file: $name is given twice" {} {DIOPTER OPTIMISE VARIABLE}
        }
        dict set values $name [dict get $row value]
    }
    foreach {name scale low high} [space] {
        if {![dict exists $values $name]} {
            error "diopter: $file: $name is missing" {} {DIOPTER OPTIMISE VARIABLE}
        }
        set value [dict get $values $name]
        if {$value < $low || $value > $high} {
            error "diopter: $file: $name = $value lies outside $low to $high" {} {DIOPTER OPTIMISE RANGE}
        }
    }
    return [dict create values $values header [dict get $table header]]
}

proc ::diopter::optimise::writeValues {file values header} {
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines [format "%-12s %s" variable value]
    foreach name [names] {
        lappend lines [format "%-12s %.6g" $name [dict get $values $name]]
    }
    ::diopter::datafile::write $file $lines
}

# Starting points: one row a start, one column a variable. The columns select
# the candidate.
proc ::diopter::optimise::readStarts {file} {
    set columns [dict get [::diopter::datafile::read $file start {}] columns]
    if {[catch {identify [lsearch -all -inline -not -exact $columns start] $file}]} {
        useCandidate base
    }
    set table [::diopter::datafile::read $file [concat start [names]] [names]]
    set starts {}
    foreach row [dict get $table rows] {
        set values [dict remove $row start]
        set cube [toCube $values]
        foreach name [names] position $cube {
            if {$position < -1e-9 || $position > 1 + 1e-9} {
                error "diopter: $file: start [dict get $row start] has $name = [dict get $values $name] outside its range" {} {DIOPTER OPTIMISE RANGE}
            }
        }
        lappend starts [dict get $row start] $values
    }
    return $starts
}

# Sizes

# Sizes on the kit's grid: each finger on 10 nm and at least the least finger
# width, so the total is a whole number of fingers
proc ::diopter::optimise::gridSizes {sizes} {
    dict for {device size} $sizes {
        set fingers [dict get $size nf]
        set finger [expr {max($::diopter::sizes::minFinger, round([dict get $size w] / $fingers * 100.0) / 100.0)}]
        dict set sizes $device w [format %.2f [expr {$finger * $fingers}]]
        dict set sizes $device l [format %.2f [dict get $size l]]
    }
    return $sizes
}

# Point file rows of the design: gm/ID and ID of the gm/ID-sized devices and the
# resistance of the triode devices, M7's gm/ID and R6 and R8 from the nodes
proc ::diopter::optimise::pointRows {values sized corners tables {grid full}} {
    variable home
    set corner [::diopter::corners::find $corners $home]
    set vdd [dict get $corner vdd]
    lassign [::diopter::predict::tablesFor $tables $corner $grid] nmos
    set volts [dict get $sized volts]
    set devices [dict get $sized devices]
    set biasM7 [dict merge [::diopter::predict::bias M7 nmos $volts] [dict create l_um [dict get $devices M7 l]]]
    dict set devices M7 gm_id [dict get [::diopter::tables::lookup $nmos $biasM7 gm_id] gm_id]
    dict set devices M6 r [expr {($vdd - [dict get $volts n2]) / [dict get $devices M5 id]}]
    dict set devices M8 r [expr {($vdd - [dict get $volts n3]) / [dict get $devices M7 id]}]
    set rows {}
    foreach device [::diopter::tia::elements] {
        set entry [dict get $devices $device]
        if {[dict exists $entry gm_id]} {
            set fields [list [format %.4f [dict get $entry gm_id]] [format %.2f [expr {[dict get $entry id] * 1e6}]] -]
        } else {
            set fields [list - - [format %.1f [dict get $entry r]]]
        }
        set length [dict get $sized sizes $device l]
        lappend rows [format "%-7s %-5s %5.2f %3d  %-8s %-8s %s" $device [dict get $entry type] \
            $length [dict get $sized sizes $device nf] {*}$fields]
    }
    return $rows
}

# The tables' grid that an optimum was searched on, from its header. An
# optimum that names none was searched on the first tables.
proc ::diopter::optimise::gridOf {header file} {
    set line [lsearch -inline -regexp $header {^grid\M}]
    if {$line eq ""} {
        return first
    }
    set grid [lindex $line 1]
    if {[llength $line] != 2 || [catch {::diopter::sweep::gridAxes $grid} message]} {
        error "diopter: $file: the header's grid line is not a grid: $line" {} {DIOPTER OPTIMISE GRID}
    }
    return $grid
}

# Turns the optimiser's point in OPTIMUM into a point file and a sizes file,
# on the grid that the point was searched on
proc ::diopter::optimise::size {optimumFile limitsFile tables pointFile sizesFile command} {
    variable home
    set optimum [readValues $optimumFile]
    set values [rounded [dict get $optimum values]]
    set grid [gridOf [dict get $optimum header] $optimumFile]
    set corners [::diopter::corners::read $limitsFile]
    set sized [design $values $corners $tables $grid]
    set origin "# Generated by `$command` from the optimiser's point, so rerun it rather than edit this file."
    set lines [list "# Operating point of the TIA, the input of diopter predict" $origin "# corner $home" "# grid $grid" \
        "device  type  l_um  nf  gm_id    id_ua    r_ohm" {*}[pointRows $values $sized $corners $tables $grid]]
    ::diopter::datafile::write $pointFile $lines

    set lines [list "# Sizes of the TIA from the optimiser's point" $origin \
        "# Widths are totals over nf fingers. cells/tia.spice and layout/tia.tcl read this file." \
        "device  type  w_um    l_um  nf"]
    dict for {device size} [gridSizes [dict get $sized sizes]] {
        lappend lines [format "%-7s %-5s %7.2f %5.2f %3d" $device [dict get $size type] [dict get $size w] \
            [dict get $size l] [dict get $size nf]]
    }
    ::diopter::datafile::write $sizesFile $lines

    # The sizes must read back as the layout and the netlist read them.
    ::diopter::tia::readSizes $sizesFile
    ::diopter::predict::readPoint $pointFile
}


# Runs

# One search from the values in START, written to OUT with its objective and
# violation in the header
proc ::diopter::optimise::searchJob {limitsFile tables wiringFile startFile out evaluations} {
    set start [dict get [readValues $startFile] values]
    set folder [file dirname $out]
    set context [context $limitsFile $tables $wiringFile $start $folder]
    set log [open [file join $folder search.log] w]
    set best [search $context $start $evaluations $log]
    close $log
    writeValues $out [dict get $best values] [list "Best point of one search from [file tail $startFile]" \
        "objective [dict get $best objective]" "violation [dict get $best violation]" "evaluations $evaluations"]
}

proc ::diopter::optimise::headerValue {header key file} {
    set line [lsearch -inline -regexp $header "^$key \\S+$"]
    if {$line eq "" || ![::diopter::datafile::isNumber [lindex $line 1]]} {
        error "diopter: $file: the header gives no $key" {} {DIOPTER OPTIMISE RESULT}
    }
    return [lindex $line 1]
}

# STARTS (pairs of name and values) with COUNT more drawn with SEED within
# 0.15 of the first on every side of the cube, and held inside it
proc ::diopter::optimise::drawStarts {starts seed count} {
    expr {srand($seed)}
    set first [toCube [lindex $starts 1]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend starts drawn$index [fromCube [lmap position $first {
            expr {min(1.0, max(0.0, $position + 0.3 * (rand() - 0.5)))}
        }]]
    }
    return $starts
}

# Searches from every start of STARTS and from COUNT more drawn around the
# first with SEED, each in its own process, then from the better half of the
# results again for each further round. Returns the best result.
proc ::diopter::optimise::searchAll {limitsFile tables wiringFile startsFile folder seed count evaluations rounds} {
    set starts [drawStarts [readStarts $startsFile] $seed $count]
    set results {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set jobs {}
        foreach {name values} $starts {
            set runFolder [file normalize [file join $folder round$round $name]]
            writeValues [file join $runFolder start.txt] $values [list "Start $name of round $round"]
            lappend jobs [list $runFolder {} [list [info nameofexecutable] $::diopter::sweep::program search \
                [file normalize $limitsFile] [file normalize $tables] [file normalize $wiringFile] \
                [file join $runFolder start.txt] [file join $runFolder best.txt] $evaluations]]
        }
        set finished [::diopter::pool::run $jobs]
        set ranked {}
        foreach {name values} $starts job $jobs {
            set runFolder [lindex $job 0]
            lassign [dict get $finished $runFolder] status output
            if {$status} {
                error "diopter: the search from $name in round $round failed:\n$output" {} {DIOPTER OPTIMISE RUN}
            }
            set file [file join $runFolder best.txt]
            set result [readValues $file]
            lappend ranked [list [headerValue [dict get $result header] objective $file] \
                [headerValue [dict get $result header] violation $file] round$round/$name [dict get $result values]]
        }
        set ranked [lsort -real -index 0 $ranked]
        lappend results {*}$ranked
        set starts {}
        foreach entry [lrange $ranked 0 [expr {max(1, [llength $ranked] / 2) - 1}]] {
            lappend starts [string map {/ _} [lindex $entry 2]] [lindex $entry 3]
        }
    }
    return [list [lindex [lsort -real -index 0 $results] 0] [llength $results]]
}

# Figures of the point file at every corner from diopter predict, with PSP's
# own drain noise and the wiring, as a dict of corner to figures
proc ::diopter::optimise::checkPoint {limitsFile pointFile tables wiringFile corners folder} {
    set names {zt_dbohm bw_ghz peaking_db zin_ohm noise_pa idd_ma gm2_ms gm3_ms gout_ms v_in v_n2 v_n3 v_out}
    foreach device [::diopter::tia::saturated] {
        lappend names headroom_[string tolower $device]
    }
    return [::diopter::prediction::predictAll $limitsFile $pointFile $corners $tables $folder $names $wiringFile 1]
}

# The whole optimiser: the searches, the best point sized and predicted again with
# PSP's noise, and OUT written with its status. Returns the report.
proc ::diopter::optimise::run {limitsFile tables wiringFile startsFile out folder seed count evaluations rounds command} {
    set began [clock milliseconds]
    lassign [searchAll $limitsFile $tables $wiringFile $startsFile [file join $folder search] $seed $count $evaluations $rounds] \
        best searches
    lassign $best objective estimate from values
    set values [rounded $values]

    # The point is checked as it will be built, with its lengths on the grid.
    set candidateFile [file join $folder candidate.txt]
    writeValues $candidateFile $values [list "Candidate from $from" "grid full"]
    set pointFile [file join $folder point.txt]
    size $candidateFile $limitsFile $tables $pointFile [file join $folder sizes.txt] "diopter size $candidateFile"
    set corners [::diopter::corners::read $limitsFile]

    # diopter predict knows no trim, so a trimmed point is judged as in the
    # search, with the thermal factors taken at the point itself.
    if {$::diopter::optimise::candidate eq "trimmed"} {
        set context [context $limitsFile $tables $wiringFile $values [file join $folder check]]
        set figures [dict get [evaluate $context $values] figures]
    } else {
        set figures [checkPoint $limitsFile $pointFile $tables $wiringFile $corners [file join $folder check]]
    }
    set rows [::diopter::corners::binding $limitsFile]
    set constraints [constraints $rows $figures]
    set violation [violation $constraints]
    set status [verdict $constraints]
    set seconds [expr {([clock milliseconds] - $began) / 1000}]
    writeValues $out $values [list \
        "Independent set of the TIA from the optimiser, at tt" \
        "Generated by `$command`, so rerun it rather than edit this file." \
        "status $status" \
        "grid full" \
        "violation [format %.6g $violation]" \
        "searches $searches of $evaluations evaluations each, seed $seed, $seconds s"]
    set lines [list [report $status $figures $constraints [unjudged $rows] $from $searches $evaluations $seconds]]
    lappend lines [format "the search's own estimate of the weighted violation was %.4g, with its noise from fixed thermal factors" $estimate]
    return [join $lines \n]
}

proc ::diopter::optimise::report {status figures constraints unjudged from searches evaluations seconds} {
    variable candidate
    set lines [list "Optimiser: $status for the $candidate candidate, best of $searches searches of $evaluations evaluations ($from), $seconds s"]
    lappend lines [format "%-8s %8s %7s %8s %7s %7s %7s %6s %6s %7s %7s" corner zt_dBohm bw_GHz peak_dB zin_ohm \
        noise idd_mA gm2_mS gout_mS ZtBW_THz head_mV]
    lassign [product $figures] products spreadZt
    dict for {corner values} $figures {
        if {$values eq {}} {
            lappend lines [format "%-8s the DC loop does not settle" $corner]
            continue
        }
        set least [tcl::mathfunc::min {*}[lmap device [::diopter::tia::saturated] {dict get $values headroom_[string tolower $device]}]]
        set line [format "%-8s %8.2f %7.2f %8.2f %7.1f %7.1f %7.3f %6.2f %6.2f %7.3f %7.0f" $corner \
            [dict get $values zt_dbohm] [dict get $values bw_ghz] [dict get $values peaking_db] \
            [dict get $values zin_ohm] [dict get $values noise_pa] [dict get $values idd_ma] \
            [dict get $values gm2_ms] [dict get $values gout_ms] [dict get $products $corner] [expr {$least * 1e3}]]
        if {[dict exists $values trim_code]} {
            append line "  code [dict get $values trim_code]"
        }
        lappend lines $line
    }
    if {$spreadZt ne {}} {
        lappend lines [format "Z_T spreads %.3f to 1 (%.2f dB) over the corners" $spreadZt [expr {20 * log10($spreadZt)}]]
    }
    set violated [lsearch -all -inline -not -exact [lmap constraint $constraints {
        expr {[dict get $constraint violation] > 0 ? $constraint : ""}
    }] ""]
    if {$unjudged ne {}} {
        lappend lines "not judged here, because the prediction has no figure for them: [join $unjudged {, }]"
    }
    if {$violated eq {}} {
        lappend lines "every constraint is met at every corner"
    } else {
        lappend lines "violated (weighted violation [format %.4g [violation $constraints]]):"
    }
    foreach entry $violated {
        set value [dict get $entry value]
        lappend lines [format "  %-12s %-8s %10s against %-6s weighted %.4g" [dict get $entry constraint] \
            [dict get $entry corner] [expr {$value eq "-" ? "-" : [format %.4g $value]}] [dict get $entry limit] \
            [dict get $entry violation]]
    }
    return [join $lines \n]
}
