source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs study/well_junctions.tcl on a stand-in netlist and wells file. Every
# case here must stop before ngspice runs. Returns {exit-code stderr}.
proc junctions {extracted wells} {
    set folder [file join [::tcltest::temporaryDirectory] wells]
    file delete -force $folder
    set errors [file join [::tcltest::temporaryDirectory] wells.err]
    set failed [catch {exec [info nameofexecutable] [file join $::root study well_junctions.tcl] \
        [file join $::here cases $extracted] [file join $::here cases $wells] $folder 2> $errors} output]
    set message [readText $errors]
    file delete $errors
    return [list $failed $message]
}

# M3 of attempt 2's sizes, 112 fingers of 0.17 um and 4.98 um: 112 x 0.55 +
# 0.92 = 62.52 um wide and 4.98 + 1.42 = 6.40 um high, as the layout gives it
test wells-1 {the well's outline scales with the fingers by hand at one point} {
    lmap side [::diopter::well::box 557.76 0.17 112] {format %.2f $side}
} {62.52 6.40}

test wells-2 {a missing wells file fails} {
    lassign [junctions wells_extracted.spice nothing.txt] failed message
    list $failed [expr {$message ne ""}]
} {1 1}

test wells-3 {a garbled outline fails} {
    lassign [junctions wells_extracted.spice wells_garbled.txt] failed message
    list $failed [regexp {bottom_um} $message]
} {1 1}

test wells-4 {a well of no height fails} {
    lassign [junctions wells_extracted.spice wells_flat.txt] failed message
    list $failed [regexp {the well on s3 is 62\.520 by 0\.000 um} $message]
} {1 1}

test wells-5 {a well on a net that the netlist lacks fails} {
    lassign [junctions wells_extracted.spice wells_unknown_net.txt] failed message
    list $failed [regexp {has no node of net n9} $message]
} {1 1}

test wells-6 {a netlist without its .ends fails} {
    lassign [junctions wells_extracted_noends.spice wells_square.txt] failed message
    list $failed [regexp {has no \.ends} $message]
} {1 1}

cleanupTests
