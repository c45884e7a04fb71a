package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Each planted fault must still apply to the tree as it is, or signoff's
# faults check would fail on a stale patch rather than on the fault.
proc dryRun {patch} {
    global root
    return [catch {exec patch -p1 --dry-run --batch --directory $root --input $patch} output]
}

set number 0
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    incr number
    test faults-$number "[file tail $patch] says that it is a deliberate test bug and applies to the tree" {
        set channel [open $patch r]
        set first [gets $channel]
        close $channel
        list [string match -nocase "deliberate test bug*" $first] [dryRun $patch]
    } {1 0}
}

# A fault in the sizes must still give a netlist, or its build fails before
# the fault reaches a bench.
proc patchedSizes {patch circuit} {
    global root
    set copy [file join [temporaryDirectory] faulted_sizes.txt]
    file copy -force [file join $root design $circuit sizes.txt] $copy
    exec patch --batch --quiet --input $patch $copy
    return $copy
}

foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    if {![regexp -line {^\+\+\+ b/design/(tia|ctle)/sizes\.txt} [tcltest::viewFile $patch] -> circuit]} {
        continue
    }
    incr number
    test faults-$number "the sizes of [file tail $patch] give a netlist" -body {
        set sizes [patchedSizes $patch $circuit]
        lappend auto_path [file join $root lib]
        package require diopter
        ::diopter::netlist::write $sizes [file join [temporaryDirectory] faulted.spice] "diopter netlist faulted" $circuit
        file exists [file join [temporaryDirectory] faulted.spice]
    } -cleanup {
        file delete [file join [temporaryDirectory] faulted_sizes.txt] [file join [temporaryDirectory] faulted.spice]
    } -result 1
}

test faults-grid-1 {sizes whose finger is off the 10 nm grid give no netlist} -body {
    set sizes [makeFile "device  type  w_um    l_um  nf\nM1      nmos     4.54  0.13   1\nM2      nmos    25.10  0.15   5\nM3      pmos   348.60  0.22  70\nM4      pmos    44.55  0.13   9\nM5      nmos    21.78  0.25   4\nM6      pmos     6.91  0.13   1\nM7      nmos     3.61  0.13   1\nM8      pmos    16.80  0.33   3\nR3      rppd     2.00  1.61   1\n" offgrid_sizes.txt]
    lappend auto_path [file join $root lib]
    package require diopter
    list [catch {::diopter::netlist::write $sizes [file join [temporaryDirectory] offgrid.spice] "diopter netlist offgrid"}] [lrange $::errorCode 0 2]
} -cleanup {
    removeFile offgrid_sizes.txt
} -result {1 {DIOPTER SIZES GRID}}

test faults-stale-1 {a patch whose context is gone does not apply} -setup {
    set stale [makeFile "Deliberate test bug: stale context.\n\n--- a/design/tia/sizes.txt\n+++ b/design/tia/sizes.txt\n@@ -1,3 +1,3 @@\n no such line one\n-no such line two\n+no such line 2\n no such line three\n" stale.patch]
} -body {
    dryRun $stale
} -cleanup {
    removeFile stale.patch
} -result 1

cleanupTests
