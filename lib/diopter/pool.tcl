# A local pool of ngspice workers for a job list

namespace eval ::diopter::pool {
    variable pending {}
    variable running 0
    variable results {}
}

# nproc honours OMP_NUM_THREADS, which every run sets to 1, so it is left out here.
proc ::diopter::pool::cores {} {
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs each job, a pair of run folder and deck name, with at most WORKERS at
# once. A job with a third element runs that command in the folder instead of
# ngspice. Returns a dict from folder to {status output}. ngspice gets one
# thread, so the workers share the cores evenly.
proc ::diopter::pool::run {jobs {workers 0}} {
    variable pending
    variable running
    variable results
    if {$workers < 1} {
        set workers [cores]
    }
    set program [::diopter::spice::ngspice]
    set pending $jobs
    set running 0
    set results {}
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $workers && [llength $pending] > 0} {
            set pending [lassign $pending job]
            start $program {*}$job
        }
        vwait ::diopter::pool::running
    }
    return $results
}

proc ::diopter::pool::start {program folder deck {command {}}} {
    variable running
    if {$command eq {}} {
        set command [list $program -b $deck]
    }
    set here [pwd]
    cd $folder
    set channel [open [list | {*}$command 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list ::diopter::pool::collect $channel $folder {}]
}

proc ::diopter::pool::collect {channel folder text} {
    variable running
    variable results
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list ::diopter::pool::collect $channel $folder $text]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status 1
        append text \n$message
    }
    # ngspice goes on after a missing vector with only a warning, so that fails too.
    if {[regexp -line {^(Error|ERROR)\b|is not available or has zero length} $text]} {
        set status 1
    }
    dict set results $folder [list $status $text]
    incr running -1
}
