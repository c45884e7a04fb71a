# Cuts a small grid out of a built table for the unit tests.
# Usage: tclsh tests/cases/trim_table.tcl TABLE OUT
# tests/cases/table_nmos_tt.txt was made from build/tables/sg13_lv_nmos_tt.txt.

lassign $argv source target
set keep {
    l_um {0.13 0.15}
    vgs {0.575 0.6}
    vds {0 0.6 0.625}
    vbs {-0.1 0}
}
set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

set out [list "# trimmed by tests/cases/trim_table.tcl from $source" ""]
set columns {}
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        lappend out $line
        continue
    }
    if {[string trim $line] eq ""} {
        continue
    }
    if {$columns eq {}} {
        set columns $line
        lappend out $line
        continue
    }
    set wanted 1
    foreach name {l_um vgs vds vbs} value [lrange $line 0 3] {
        if {[lsearch -exact -real [dict get $keep $name] $value] < 0} {
            set wanted 0
            break
        }
    }
    if {$wanted} {
        lappend out $line
    }
}
set channel [open $target w]
puts $channel [join $out \n]
close $channel
