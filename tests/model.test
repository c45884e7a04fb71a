source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $here cases]

# Stand-in parameters, away from the committed fit
set standIn [dict create vin0 0.45 vout0 0.70 rin 60.0 cin 40e-15 zt0 250.0 \
    f0 5e9 q 0.9 fz 15e9 rout 300.0 idd 2e-3]

# Response rows of the model itself, as the fit deck writes them
proc standInRows {params} {
    set load $::diopter::model::load
    set rows {}
    for {set step 0} {$step <= 250} {incr step} {
        set frequency [expr {1e6 * pow(10.0, $step / 50.0)}]
        lassign [::diopter::model::response $params $frequency] zt zin
        set rout [dict get $params rout]
        set zout [::diopter::model::cdiv [list $rout 0.0] \
            [list 1.0 [expr {2.0 * acos(-1) * $frequency * $rout * $load}]]]
        lappend rows [dict create frequency $frequency zt_re [lindex $zt 0] zt_im [lindex $zt 1] \
            zin_re [lindex $zin 0] zin_im [lindex $zin 1] zout_re [lindex $zout 0] zout_im [lindex $zout 1]]
    }
    return $rows
}

proc standInOp {params} {
    return [dict create idd_a [dict get $params idd] v_in [dict get $params vin0] v_out [dict get $params vout0]]
}

# Model compiled into the scratch folder, once
proc compiledModel {} {
    set osdi [file join [temporaryDirectory] model tia.osdi]
    if {![file exists $osdi]} {
        if {[::diopter::spice::onPath openvaf] eq ""} {
            error "openvaf is not on PATH" {} {DIOPTER MODEL TOOL}
        }
        file mkdir [file dirname $osdi]
        exec openvaf [file join $::root models tia.va] -o $osdi 2>@1
    }
    return $osdi
}

proc modelLine {name params} {
    set line ".model $name tia_va"
    dict for {key value} $params {
        append line " $key=$value"
    }
    return $line
}

# The model bench with a stand-in netlist, itself the model with STANDIN's
# parameters, and the model fitted as FITTED. Returns the figures it printed.
proc benchWith {name fitted standIn} {
    set deck [readText [file join $::root benches tia_model.sp]]
    set deck [string map [list ".include models/tia_params.spice" [join [list \
        [modelLine tia_fit $fitted] \
        [modelLine tia_standin $standIn] \
        ".param vdd=1.2" \
        ".subckt tia in out vdd vss" \
        "nstandin in out vdd vss tia_standin" \
        ".ends tia"] \n]] $deck]
    set folder [file join [temporaryDirectory] model $name]
    file delete -force $folder
    file mkdir $folder
    ::diopter::datafile::write [file join $folder .spiceinit] [list "osdi [compiledModel]"]
    ::diopter::datafile::write [file join $folder run.sp] [list $deck]
    lassign [dict get [::diopter::pool::run [list [list $folder run.sp]] 1] $folder] status text
    if {$status != 0} {
        error "ngspice failed on $folder/run.sp" {} {DIOPTER MODEL NGSPICE}
    }
    set figures {}
    foreach name {zt_err_pct bw_err_pct} {
        if {[regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Fit

test model-fit-1 {the fit recovers the stand-in's parameters within 1 %} -body {
    set fitted [::diopter::model::fit [standInOp $standIn] [standInRows $standIn]]
    set off {}
    dict for {name value} $standIn {
        if {![near [dict get $fitted $name] $value 0.01]} {
            lappend off $name [dict get $fitted $name]
        }
    }
    set off
} -result {}

test model-figures-1 {bandwidth and peaking of a single pole at 1 GHz} -body {
    set frequencies {}
    set zts {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {1e6 * pow(10.0, $step / 100.0)}]
        lappend frequencies $frequency
        lappend zts [::diopter::model::cdiv {100.0 0.0} [list 1.0 [expr {$frequency / 1e9}]]]
    }
    set figures [::diopter::model::figures $frequencies $zts]
    list [near [dict get $figures bw_hz] 1e9 1e-3] [expr {abs([dict get $figures peaking_db]) < 1e-6}]
} -result {1 1}

test model-figures-2 {a response that never falls 3 dB fails} -body {
    codeOf {::diopter::model::figures {1e6 1e9 1e10} {{100.0 0.0} {90.0 0.0} {80.0 0.0}}}
} -result {DIOPTER MODEL GARBLED}

# Response and parameter files

test model-response-1 {a missing response file fails} -body {
    codeOf {::diopter::model::readResponse [file join $cases model_response_none.txt]}
} -result {DIOPTER DATA MISSING}

test model-response-2 {a garbled number in the response fails} -body {
    codeOf {::diopter::model::readResponse [file join $cases model_response_garbled.txt]}
} -result {DIOPTER DATA GARBLED}

test model-response-3 {a response without zout_im fails} -body {
    codeOf {::diopter::model::readResponse [file join $cases model_response_column.txt]}
} -result {DIOPTER DATA COLUMN}

test model-response-4 {a response of five frequencies is too short to fit} -body {
    codeOf {::diopter::model::readResponse [file join $cases model_response_short.txt]}
} -result {DIOPTER MODEL GARBLED}

test model-response-5 {frequencies that do not rise fail} -body {
    codeOf {::diopter::model::readResponse [file join $cases model_response_unsorted.txt]}
} -result {DIOPTER MODEL GARBLED}

test model-params-1 {the committed parameter file reads} -body {
    set params [::diopter::model::readParameters [file join $root models tia_params.spice]]
    lsort [dict keys $params]
} -result [lsort [::diopter::model::names]]

test model-params-2 {parameters written and read back are the same} -body {
    set file [file join [temporaryDirectory] model_params_round.spice]
    ::diopter::model::writeParameters $standIn $file "diopter fit-model test" {}
    set back [::diopter::model::readParameters $file]
    set off {}
    dict for {name value} $standIn {
        if {![near [dict get $back $name] $value 1e-5]} {
            lappend off $name
        }
    }
    set off
} -result {}

foreach {number file code} {
    3 model_params_none.spice     {DIOPTER DATA MISSING}
    4 model_params_garbled.spice  {DIOPTER MODEL GARBLED}
    5 model_params_missing.spice  {DIOPTER MODEL MISSING}
    6 model_params_unknown.spice  {DIOPTER MODEL GARBLED}
    7 model_params_unsigned.spice {DIOPTER MODEL GARBLED}
    8 model_params_nan.spice      {DIOPTER MODEL GARBLED}
    9 model_params_twice.spice    {DIOPTER MODEL GARBLED}
} {
    test model-params-$number "$file fails" -body {
        codeOf {::diopter::model::readParameters [file join $cases $file]}
    } -result $code
}

# The model bench on stand-in netlists

test model-bench-1 {a model equal to the stand-in prints both figures near 0} -body {
    set figures [benchWith equal $standIn $standIn]
    list [dict size $figures] [expr {[dict get $figures zt_err_pct] < 1e-3}] [expr {[dict get $figures bw_err_pct] < 1e-3}]
} -result {2 1 1}

foreach {number parameter offset printed} {
    2 vout0 0.019 2
    3 vout0 0.021 0
    4 vout0 -0.021 0
    5 vin0 0.019 2
    6 vin0 0.021 0
    7 vin0 -0.021 0
} {
    test model-bench-$number "$parameter off by [expr {$offset * 1e3}] mV prints $printed figures" -body {
        set fitted [dict replace $standIn $parameter [expr {[dict get $standIn $parameter] + $offset}]]
        dict size [benchWith dc_$number $fitted $standIn]
    } -result $printed
}

test model-bench-8 {a transimpedance of the opposite sign prints no figure} -body {
    dict size [benchWith sign [dict replace $standIn zt0 [expr {-[dict get $standIn zt0]}]] $standIn]
} -result 0

test model-bench-9 {a model 10.5 % high in Z_T prints 10.5 %} -body {
    set figures [benchWith zt_high [dict replace $standIn zt0 [expr {1.105 * [dict get $standIn zt0]}]] $standIn]
    near [dict get $figures zt_err_pct] 10.5 1e-3
} -result 1

test model-bench-10 {a model 10.5 % low in Z_T prints 10.5 %, not a negative figure} -body {
    set figures [benchWith zt_low $standIn [dict replace $standIn zt0 [expr {[dict get $standIn zt0] / 0.895}]]]
    near [dict get $figures zt_err_pct] 10.5 1e-3
} -result 1

# The bandwidth error against the model's own figures, with the faster and the
# slower section on either side
foreach {number scale} {11 1.12 12 0.88} {
    test model-bench-$number "f0 scaled by $scale prints the bandwidth error of the model's figures" -body {
        set fitted [dict replace $standIn f0 [expr {$scale * [dict get $standIn f0]}]]
        set expected [expr {100.0 * abs([dict get [::diopter::model::modelFigures $fitted] bw_hz]
            / [dict get [::diopter::model::modelFigures $standIn] bw_hz] - 1.0)}]
        set figures [benchWith bw_$number $fitted $standIn]
        list [expr {$expected > 5}] [expr {abs([dict get $figures bw_err_pct] - $expected) < 0.1}]
    } -result {1 1}
}

# The committed model on its own

test model-op-1 {the committed model draws idd from vdd and sits at its DC levels} -body {
    set params [::diopter::model::readParameters [file join $root models tia_params.spice]]
    set folder [file join [temporaryDirectory] model op]
    file delete -force $folder
    file mkdir $folder
    ::diopter::datafile::write [file join $folder .spiceinit] [list "osdi [compiledModel]"]
    ::diopter::datafile::write [file join $folder run.sp] [list \
        "* committed model at its operating point" \
        [modelLine tia_fit $params] \
        "vdd vdd 0 1.2" \
        "iin 0 in dc 1u" \
        "nmodel in out vdd 0 tia_fit" \
        ".control" \
        "op" \
        {echo "idd_a = $&i(vdd)"} \
        {echo "v_in = $&v(in)"} \
        {echo "v_out = $&v(out)"} \
        ".endc" \
        ".end"]
    lassign [dict get [::diopter::pool::run [list [list $folder run.sp]] 1] $folder] status text
    set figures [::diopter::spice::figures $text {idd_a v_in v_out}]
    list $status [near [expr {-[dict get $figures idd_a]}] [dict get $params idd] 1e-6] \
        [near [dict get $figures v_in] [expr {[dict get $params vin0] + 1e-6 * [dict get $params rin]}] 1e-5] \
        [near [dict get $figures v_out] [expr {[dict get $params vout0] + 1e-6 * [dict get $params zt0]}] 1e-5]
} -result {0 1 1 1}

cleanupTests
