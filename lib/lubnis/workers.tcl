namespace eval lubnis::workers {
    variable script [file join [file dirname [file normalize [info script]]] worker.tcl]
    variable option_keys {tables transient pulse}
}

# CHECKS
# Conditions that share a table corner must agree on its process and
# temperature, because the corner's tables are loaded and checked once, with
# the first condition that names it.
proc lubnis::workers::check {conditions options jobs} {
    variable option_keys
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs is $jobs, not a whole number of at least 1"
    }
    if {[catch {dict size $options}]} {
        error "options are not a dict: $options"
    }
    dict for {key value} $options {
        if {$key ni $option_keys} {
            error "unknown option $key (options: [join $option_keys {, }])"
        }
    }
    if {![dict exists $options tables]} {
        error "options have no tables folder"
    }
    set options [dict merge {transient 0 pulse {}} $options]
    if {[dict get $options transient] ni {0 1}} {
        error "option transient is [dict get $options transient], not 0 or 1"
    }
    if {[catch {dict size [dict get $options pulse]}]} {
        error "option pulse is not a dict: [dict get $options pulse]"
    }

    if {[catch {dict size $conditions}] || [dict size $conditions] == 0} {
        error "no conditions to evaluate"
    }
    set first [dict create]
    dict for {name condition} $conditions {
        if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.+-]*$} $name]} {
            error "condition name $name is not a plain folder name"
        }
        if {[regexp {^worker_[0-9]+$} $name]} {
            error "condition name $name is the name of a worker folder"
        }
        if {[catch {dict size $condition}]} {
            error "condition $name is not a dict: $condition"
        }
        foreach key {tables process temp} {
            if {![dict exists $condition $key]} {
                error "condition $name has no $key"
            }
        }
        set corner [dict get $condition tables]
        if {![dict exists $first $corner]} {
            dict set first $corner $name
            continue
        }
        set other [dict get $conditions [dict get $first $corner]]
        if {[dict get $condition process] ne [dict get $other process]
                || ![string is double -strict [dict get $condition temp]]
                || ![string is double -strict [dict get $other temp]]
                || [dict get $condition temp] != [dict get $other temp]} {
            error "conditions [dict get $first $corner] and $name share the tables $corner\
                but not the process and temperature"
        }
    }
    return $options
}

# FILES
proc lubnis::workers::write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc lubnis::workers::read_dict {path what} {
    if {![file readable $path]} {
        error "no $what file at $path"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8 -translation lf
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "the $what file $path is not a Tcl dict"
    }
    return $text
}

# SERIAL PATH
# Conditions one after another in this process, each table corner loaded
# once. A worker runs its share through this same proc.
proc lubnis::workers::serial {design conditions options out} {
    set loaded [dict create]
    set results [dict create]
    dict for {name condition} $conditions {
        try {
            set corner [dict get $condition tables]
            if {![dict exists $loaded $corner]} {
                dict set loaded $corner [lubnis::nodal::tables [dict get $options tables] $corner $condition]
            }
            set transient {}
            if {[dict get $options transient]} {
                set transient [list lubnis::nodal::transient $design $condition \
                    [file join $out $name] 1 [dict get $options pulse]]
            }
            dict set results $name [lubnis::nodal::evaluate $design $condition [dict get $loaded $corner] $transient]
        } on error message {
            error "condition $name: $message"
        }
    }
    return $results
}

# SHARES
# Shares of even size, each table corner's conditions kept together where
# the sizes allow. Largest corner first, each into the fullest share that
# still takes all of it, else as much as fits into the emptiest share.
proc lubnis::workers::share {conditions count} {
    set groups [dict create]
    dict for {name condition} $conditions {
        dict lappend groups [dict get $condition tables] $name
    }
    set sizes {}
    dict for {corner names} $groups {
        lappend sizes [list $corner [llength $names]]
    }
    set total [dict size $conditions]
    set room {}
    for {set index 0} {$index < $count} {incr index} {
        lappend room [expr {$total / $count + ($index < $total % $count)}]
    }
    set shares [lrepeat $count {}]

    foreach entry [lsort -integer -decreasing -index 1 $sizes] {
        set names [dict get $groups [lindex $entry 0]]
        while {$names ne {}} {
            set chosen -1
            for {set index 0} {$index < $count} {incr index} {
                set free [lindex $room $index]
                if {$free >= [llength $names] && ($chosen < 0 || $free < [lindex $room $chosen])} {
                    set chosen $index
                }
            }
            if {$chosen < 0} {
                set chosen [lsearch -exact $room [tcl::mathfunc::max {*}$room]]
            }
            set free [lindex $room $chosen]
            lset shares $chosen [concat [lindex $shares $chosen] [lrange $names 0 $free-1]]
            lset room $chosen [expr {$free - min($free, [llength $names])}]
            set names [lrange $names $free end]
        }
    }

    # conditions order within a share
    lmap share $shares {
        lmap name [dict keys $conditions] {
            if {$name ni $share} {
                continue
            }
            set name
        }
    }
}

# WORKER
# The job of one worker folder, run by worker.tcl. The result is written
# under another name and renamed, so a worker that dies while writing
# leaves no result file.
proc lubnis::workers::work {folder} {
    set job [read_dict [file join $folder job.dict] job]
    foreach key {design conditions options out} {
        if {![dict exists $job $key]} {
            error "the job file [file join $folder job.dict] has no $key"
        }
    }
    set results [serial [dict get $job design] [dict get $job conditions] [dict get $job options] [dict get $job out]]
    set path [file join $folder results.dict]
    write $path.part $results
    file rename -force $path.part $path
}

# A worker's results, checked against the conditions it was given.
proc lubnis::workers::collect {folder conditions} {
    set path [file join $folder results.dict]
    set results [read_dict $path result]
    if {[dict keys $results] ne [dict keys $conditions]} {
        error "the result file $path holds results for [join [dict keys $results] {, }]\
                instead of [join [dict keys $conditions] {, }]"
    }
    dict for {name result} $results {
        if {[catch {dict get $result condition} condition] || $condition ne [dict get $conditions $name]} {
            error "the result file $path holds no result for the condition of $name"
        }
    }
    return $results
}

# What a worker wrote on stdout and stderr, empty when there is no log.
proc lubnis::workers::output {folder} {
    set path [file join $folder worker.log]
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# PARALLEL PATH
# One tclsh a share, each with its own folder for the job, the result and
# its output. Every worker is waited for before any failure is reported.
proc lubnis::workers::parallel {design conditions options count out} {
    variable script
    set started {}
    set failures {}
    set index 0
    foreach names [share $conditions $count] {
        set folder [file join $out worker_$index]
        incr index
        set mine [dict create]
        foreach name $names {
            dict set mine $name [dict get $conditions $name]
        }
        try {
            file delete -force $folder
            file mkdir $folder
            write [file join $folder job.dict] \
                [dict create design $design conditions $mine options $options out $out]
            set channel [open |[list [info nameofexecutable] $script $folder >& [file join $folder worker.log]] w]
            lappend started $folder $mine $channel
        } on error message {
            lappend failures "worker $folder (conditions [join $names {, }]) did not start: $message"
        }
    }

    # wait for every worker
    set results [dict create]
    foreach {folder mine channel} $started {
        set status [catch {close $channel} message details]
        try {
            if {$status} {
                set code [dict get $details -errorcode]
                if {[lindex $code 0] eq "CHILDSTATUS"} {
                    set message "exit status [lindex $code 2]"
                }
                set text [output $folder]
                error "$message: [expr {$text eq {} ? "no error text" : $text}]"
            }
            set results [dict merge $results [collect $folder $mine]]
        } on error message {
            set text [output $folder]
            if {!$status && $text ne {}} {
                append message " (worker output: $text)"
            }
            lappend failures "worker $folder (conditions [join [dict keys $mine] {, }]) failed: $message"
        }
    }
    if {$failures ne {}} {
        error [join $failures \n]
    }

    set ordered [dict create]
    foreach name [dict keys $conditions] {
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

# EVALUATION
# Every condition of a design point, as name -> result of
# lubnis::nodal::evaluate in the order of the conditions.
proc lubnis::workers::evaluate {design conditions options jobs out} {
    set options [check $conditions $options $jobs]
    if {$jobs == 1} {
        return [serial $design $conditions $options $out]
    }
    parallel $design $conditions $options [expr {min($jobs, [dict size $conditions])}] $out
}
