namespace eval lubnis::ngspice {}

# RUNS
# Every run has a folder of its own with deck.spice in it, and is one
# ngspice process with one thread, as many at a time as JOBS.
proc lubnis::ngspice::init {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
}

proc lubnis::ngspice::simulate {runs jobs} {
    variable state
    array unset state
    set state(queue) $runs
    set state(active) 0
    set state(results) [dict create]
    while {[llength $state(queue)] > 0 || $state(active) > 0} {
        while {$state(active) < $jobs && [llength $state(queue)] > 0} {
            set state(queue) [lassign $state(queue) name folder]
            start $name $folder
        }
        vwait lubnis::ngspice::state(active)
    }
    return $state(results)
}

proc lubnis::ngspice::start {name folder} {
    variable state
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list env OMP_NUM_THREADS=1 ngspice -b deck.spice 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set state(log,$name) {}
    fileevent $channel readable [list lubnis::ngspice::collect $name $folder $channel [clock milliseconds]]
    incr state(active)
}

proc lubnis::ngspice::collect {name folder channel started} {
    variable state
    append state(log,$name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [open [file join $folder run.log] w]
    puts -nonewline $log $state(log,$name)
    close $log
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set state(results) $name [dict create status $status message $message \
        seconds $seconds log $state(log,$name)]
    unset state(log,$name)
    incr state(active) -1
}
