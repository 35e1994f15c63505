namespace eval lubnis::bench {}

# The model against ngspice on one design point at every condition: table
# loading, the model in this process and on workers, and ngspice's op, zin
# and tune of the same point. Every time is the least of the repeats within
# the one run, because a shared machine slows down by two times at random.
proc lubnis::bench::run {root design conditions tables jobs repeats out} {
    file delete -force $out
    file mkdir $out
    set times [dict create]
    dict set times reference_first [reference]

    # TABLES
    set first [dict create]
    dict for {name condition} $conditions {
        if {![dict exists $first [dict get $condition tables]]} {
            dict set first [dict get $condition tables] $condition
        }
    }
    least times tables $repeats {
        dict for {corner condition} $first {
            lubnis::nodal::tables $tables $corner $condition
        }
    }

    # MODEL IN THIS PROCESS
    # Linear figures, decays by the sum of modes, each condition's core time
    # split into the AC and DC figures with the poles, and the decays.
    set loaded [dict create]
    set split [dict create]
    for {set repeat 0} {$repeat < $repeats} {incr repeat} {
        dict for {name condition} $conditions {
            set corner [dict get $condition tables]
            if {![dict exists $loaded $corner]} {
                dict set loaded $corner [lubnis::nodal::tables $tables $corner $condition]
            }
            set before [array get lubnis::nodal::seconds]
            lubnis::nodal::evaluate $design $condition [dict get $loaded $corner]
            set pair [lmap key {figures decays} {
                expr {$lubnis::nodal::seconds($key) - [dict get $before $key]}
            }]
            if {[dict exists $split $name]} {
                set pair [lmap new $pair old [dict get $split $name] {expr {min($new, $old)}}]
            }
            dict set split $name $pair
        }
    }

    # MODEL ON WORKERS
    set options [dict create tables $tables transient 0 pulse {}]
    least times model_serial $repeats {
        lubnis::workers::evaluate $design $conditions $options 1 [file join $out serial]
    }
    least times model_parallel $repeats {
        lubnis::workers::evaluate $design $conditions $options $jobs [file join $out parallel]
    }

    # NGSPICE
    set runs [dict create]
    dict for {name condition} $conditions {
        dict set runs $name [list $condition [lubnis::confirm::plan $design {op zin}] \
            [lubnis::netlist::block $design $condition]]
    }
    least times ngspice_serial $repeats {
        lubnis::confirm::runs {} $runs [file join $out ngspice_serial] 1
    }
    least times ngspice_parallel $repeats {
        lubnis::confirm::runs {} $runs [file join $out ngspice_parallel] $jobs
    }
    dict set times reference_last [reference]

    report $times $split [dict size $first] $jobs $repeats
}

# The least time of a script over the repeats, into the key of a dict.
proc lubnis::bench::least {name key repeats script} {
    upvar 1 $name times
    for {set repeat 0} {$repeat < $repeats} {incr repeat} {
        set started [clock microseconds]
        uplevel 1 $script
        set elapsed [seconds $started]
        if {![dict exists $times $key] || $elapsed < [dict get $times $key]} {
            dict set times $key $elapsed
        }
    }
}

# A fixed loop of one core, timed at the start and the end of the run, so a
# machine that slowed down in between shows in the report.
proc lubnis::bench::reference {} {
    set started [clock microseconds]
    set sum 0.0
    for {set index 0} {$index < 1000000} {incr index} {
        set sum [expr {$sum + sin($index)}]
    }
    seconds $started
}

proc lubnis::bench::seconds {started} {
    expr {1e-6 * ([clock microseconds] - $started)}
}

proc lubnis::bench::report {times split corners jobs repeats} {
    set count [dict size $split]
    set figures [lmap {name pair} $split {lindex $pair 0}]
    set decays [lmap {name pair} $split {lindex $pair 1}]
    set totals [lmap a $figures b $decays {expr {$a + $b}}]
    set lines [list [format "%d conditions, %d table corners, %d jobs, least of %d repeats" $count $corners $jobs $repeats] {}]
    lappend lines [format "%-44s %10s %10s" "one condition, one core" "mean (s)" "most (s)"]
    foreach {label values} [list "AC and DC figures with the poles" $figures "linear decays, every net, both ends" $decays \
            "whole evaluation" $totals] {
        lappend lines [format "%-44s %10.3f %10.3f" $label \
            [expr {[tcl::mathop::+ {*}$values] / $count}] [tcl::mathfunc::max {*}$values]]
    }
    lappend lines {} [format "%-44s %10s" "run" "time (s)"]
    foreach {key label} {
        tables "loading every table corner once"
        model_serial "model, 25 conditions, one worker"
        model_parallel "model, 25 conditions, all jobs"
        ngspice_serial "ngspice op and zin, 25 conditions, one job"
        ngspice_parallel "ngspice op and zin, 25 conditions, all jobs"
        reference_first "reference loop of one core, before"
        reference_last "reference loop of one core, after"
    } {
        lappend lines [format "%-44s %10.2f" [string map [list 25 $count] $label] [dict get $times $key]]
    }
    lappend lines {} "ratios"
    foreach {label numerator denominator} {
        "model against ngspice, one job" model_serial ngspice_serial
        "model against ngspice, all jobs" model_parallel ngspice_parallel
        "model, one job against all jobs" model_serial model_parallel
        "ngspice, one job against all jobs" ngspice_serial ngspice_parallel
    } {
        lappend lines [format "%-44s %10.2f" $label [expr {[dict get $times $numerator] / [dict get $times $denominator]}]]
    }
    lappend lines [format "%-44s %10.1f" "candidate at every condition, core s" [tcl::mathop::+ {*}$totals]]
    join $lines \n
}

# lubnis bench [--design FILE] [--tables DIR] [--jobs N] [--repeats N] [--out DIR]
proc lubnis::bench::main {root arguments} {
    set usage "usage: lubnis bench \[--design FILE\] \[--tables DIR\] \[--jobs N\] \[--repeats N\] \[--out DIR\]"
    set options [dict create --design [lubnis::design::path $root] --tables [file join $root build tables] \
        --jobs {} --repeats 3 --out [file join $root build bench]]
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "lubnis bench: unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lubnis bench: --jobs is $jobs"
    }
    set repeats [dict get $options --repeats]
    if {![string is integer -strict $repeats] || $repeats < 1} {
        error "lubnis bench: --repeats is $repeats"
    }
    set design [lubnis::design::load [dict get $options --design]]
    puts [run $root $design [lubnis::spec::conditions $root] [dict get $options --tables] $jobs $repeats \
        [file normalize [dict get $options --out]]]
}
