package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spec ngspice tables lookup polynomial gyrator design matrix passives netlist confirm nodal workers} {
    source [file join $root lib lubnis $file.tcl]
}

namespace eval lubnis::test::workers {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build tests workers]
    variable tables [file join $root build tables]
    variable worker $lubnis::workers::script
    variable runs [dict create]
    file mkdir $output

    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }

    variable design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
    variable linear [dict create tables $tables transient 0 pulse {}]

    # Corners of the limits file at 3.3 V, flat law, each on its own tables.
    proc conditions {names} {
        variable root
        set corners [lubnis::spec::corners [file join $root signoff neg_inductor.limits.toml]]
        set found [dict create]
        foreach name $names {
            dict set found $name [dict merge [dict get $corners $name] [dict create vdd 3.3 law flat tables $name]]
        }
        return $found
    }

    # One linear run of the studied point, kept for the tests that compare.
    proc run {names jobs} {
        variable runs
        variable design
        variable linear
        variable output
        set key "$jobs $names"
        if {![dict exists $runs $key]} {
            set folder [file join $output run_${jobs}_[join $names _]]
            dict set runs $key [lubnis::workers::evaluate $design [conditions $names] $linear $jobs $folder]
        }
        dict get $runs $key
    }

    proc same {found expected} {
        set verdicts {}
        dict for {name result} $found {
            lappend verdicts $name [string equal $result [dict get $expected $name]]
        }
        return $verdicts
    }

    # Every double of a value that still holds its number, against its text
    # read back.
    proc doubles {value} {
        variable checked
        variable misses
        regexp {^value is an? (\S+)} [::tcl::unsupported::representation $value] -> kind
        switch -- $kind {
            dict {
                dict for {key item} $value {
                    doubles $item
                }
            }
            list {
                foreach item $value {
                    doubles $item
                }
            }
            double {
                incr checked
                set text [string range " $value" 1 end]
                if {[binary format d $value] ne [binary format d $text]} {
                    lappend misses $text
                }
            }
        }
    }

    # A script in place of worker.tcl, for the results a real worker never
    # leaves.
    proc stand_in {name body} {
        variable output
        set path [file join $output stand_in_$name.tcl]
        set channel [open $path w]
        puts $channel "set folder \[lindex \$argv 0\]"
        puts $channel $body
        close $channel
        return $path
    }

    proc with_worker {path names jobs} {
        variable design
        variable linear
        variable output
        variable worker
        set lubnis::workers::script $path
        try {
            lubnis::workers::evaluate $design [conditions $names] $linear $jobs [file join $output stand_in]
        } finally {
            set lubnis::workers::script $worker
        }
    }

    # PATHS AGREE
    test workers-1.1 {three workers give the serial run's results, string for string} -body {
        same [run {tt ff_cold ss_hot} 3] [run {tt ff_cold ss_hot} 1]
    } -result {tt 1 ff_cold 1 ss_hot 1}

    test workers-1.2 {the results follow the order of the conditions in two orders} -body {
        set serial [run {tt ff_cold ss_hot} 1]
        set first [run {ss_hot tt ff_cold} 3]
        set second [run {ff_cold ss_hot tt} 3]
        list [dict keys $first] [same $first $serial] [dict keys $second] [same $second $serial]
    } -result {{ss_hot tt ff_cold} {ss_hot 1 tt 1 ff_cold 1} {ff_cold ss_hot tt} {ff_cold 1 ss_hot 1 tt 1}}

    test workers-1.3 {every double of a result reads back from its text exactly} -body {
        variable checked 0
        variable misses {}
        doubles [lubnis::workers::evaluate $design [conditions tt] $linear 1 [file join $output doubles]]
        list [expr {$checked > 1000}] $misses
    } -result {1 {}}

    # FAILURES
    test workers-2.1 {missing tables fail the serial path and name the condition and the table} -body {
        set conditions [dict create hot [dict merge [dict get [conditions tt] tt] {tables nocorner}]]
        lubnis::workers::evaluate $design $conditions $linear 1 [file join $output missing_serial]
    } -returnCodes error -result "condition hot: no table at [file join $tables nfet_g5v0d10v5_nocorner.tsv]"

    test workers-2.2 {missing tables fail the parallel path and name the worker, the condition and the table} -body {
        set conditions [conditions tt]
        dict set conditions hot [dict merge [dict get $conditions tt] {tables nocorner}]
        set folder [file join $output missing_parallel]
        lubnis::workers::evaluate $design $conditions $linear 2 $folder
    } -returnCodes error -result "worker [file join $output missing_parallel worker_1] (conditions hot) failed:\
        exit status 1: condition hot: no table at [file join $tables nfet_g5v0d10v5_nocorner.tsv]"

    test workers-2.3 {a design that fails in the workers fails the call and names every worker folder} -body {
        set folder [file join $output bad_design]
        lubnis::workers::evaluate {status studied form nothing} [conditions {tt ff_cold}] $linear 2 $folder
    } -returnCodes error -match glob -result [join [list \
        "worker [file join $output bad_design worker_0] (conditions tt) failed: exit status 1: condition tt: *" \
        "worker [file join $output bad_design worker_1] (conditions ff_cold) failed: exit status 1: condition ff_cold: *"] \n]

    test workers-2.4 {the worker alone fails on a job file it cannot read and leaves no result} -body {
        set folder [file join $output garbled_job]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder job.dict] w]
        puts $channel "design \{form"
        close $channel
        set status [catch {exec [info nameofexecutable] $worker $folder} message]
        list $status $message [file exists [file join $folder results.dict]]
    } -result [list 1 "the job file [file join $output garbled_job job.dict] is not a Tcl dict" 0]

    test workers-2.5 {a worker that exits without a result fails the call} -body {
        with_worker [stand_in silent {exit 0}] {tt ff_cold} 2
    } -returnCodes error -result [join [list \
        "worker [file join $output stand_in worker_0] (conditions tt) failed:\
            no result file at [file join $output stand_in worker_0 results.dict]" \
        "worker [file join $output stand_in worker_1] (conditions ff_cold) failed:\
            no result file at [file join $output stand_in worker_1 results.dict]"] \n]

    test workers-2.6 {a worker that exits non-zero fails the call with its own error text} -body {
        with_worker [stand_in failing {puts stderr "stand-in failure"; exit 3}] tt 2
    } -returnCodes error -result "worker [file join $output stand_in worker_0] (conditions tt) failed:\
        exit status 3: stand-in failure"

    test workers-2.7 {a truncated result fails the call} -body {
        with_worker [stand_in truncated {
            set channel [open [file join $folder job.dict]]
            set job [read $channel]
            close $channel
            set results {}
            dict for {name condition} [dict get $job conditions] {
                dict set results $name [dict create condition $condition ratio 1.5]
            }
            set channel [open [file join $folder results.dict] w]
            puts -nonewline $channel [string range $results 0 end-3]
            close $channel
        }] tt 2
    } -returnCodes error -result "worker [file join $output stand_in worker_0] (conditions tt) failed:\
        the result file [file join $output stand_in worker_0 results.dict] is not a Tcl dict"

    test workers-2.8 {a result without one of the worker's conditions fails the call} -body {
        with_worker [stand_in partial {
            set channel [open [file join $folder job.dict]]
            set job [read $channel]
            close $channel
            set conditions [dict get $job conditions]
            set first [lindex [dict keys $conditions] 0]
            set channel [open [file join $folder results.dict] w]
            puts -nonewline $channel [dict create $first [dict create condition [dict get $conditions $first]]]
            close $channel
        }] {tt ff_cold ss_hot} 2
    } -returnCodes error -result "worker [file join $output stand_in worker_0] (conditions ff_cold, ss_hot) failed:\
        the result file [file join $output stand_in worker_0 results.dict] holds results for ff_cold\
        instead of ff_cold, ss_hot"

    test workers-2.9 {a result for another condition fails the call} -body {
        with_worker [stand_in swapped {
            set channel [open [file join $folder results.dict] w]
            puts -nonewline $channel {tt {condition {process ff temp -40}}}
            close $channel
        }] tt 2
    } -returnCodes error -result "worker [file join $output stand_in worker_0] (conditions tt) failed:\
        the result file [file join $output stand_in worker_0 results.dict] holds no result for the condition of tt"

    # SHARES
    test workers-3.1 {conditions of one table corner stay together while the counts stay even} -body {
        set conditions [dict create]
        foreach {name corner} {a tt b ff_cold c ff_cold d tt e ss_hot f ff_cold} {
            dict set conditions $name [dict create tables $corner]
        }
        list [lubnis::workers::share $conditions 3] [lubnis::workers::share $conditions 2]
    } -result {{{b c} {e f} {a d}} {{b c f} {a d e}}}

    test workers-3.2 {seven conditions of one corner over three workers split 3, 2, 2} -body {
        set conditions [dict create]
        foreach name {a b c d e f g} {
            dict set conditions $name [dict create tables tt]
        }
        lubnis::workers::share $conditions 3
    } -result {{a b c} {d e} {f g}}

    # CHECKS
    test workers-4.1 {a job count under 1 fails} -body {
        lubnis::workers::evaluate $design [conditions tt] $linear 0 [file join $output checks]
    } -returnCodes error -result {jobs is 0, not a whole number of at least 1}

    test workers-4.2 {an unknown option and a transient flag of 2 fail} -body {
        list [catch {lubnis::workers::check [conditions tt] [dict merge $linear {transeint 1}] 1} one] $one \
            [catch {lubnis::workers::check [conditions tt] [dict merge $linear {transient 2}] 1} two] $two
    } -result {1 {unknown option transeint (options: tables, transient, pulse)} 1 {option transient is 2, not 0 or 1}}

    test workers-4.3 {condition names that leave the output folder or take a worker's fail} -body {
        set condition [dict get [conditions tt] tt]
        list [catch {lubnis::workers::check [dict create ../tt $condition] $linear 1} one] $one \
            [catch {lubnis::workers::check [dict create worker_0 $condition] $linear 1} two] $two
    } -result {1 {condition name ../tt is not a plain folder name} 1 {condition name worker_0 is the name of a worker folder}}

    test workers-4.4 {two conditions on one table corner at different temperatures fail in either order} -body {
        set conditions [conditions tt]
        dict set conditions hot [dict merge [dict get $conditions tt] {temp 85}]
        set reversed [dict create hot [dict get $conditions hot] tt [dict get $conditions tt]]
        list [catch {lubnis::workers::check $conditions $linear 1} one] $one \
            [catch {lubnis::workers::check $reversed $linear 1} two] $two
    } -result {1 {conditions tt and hot share the tables tt but not the process and temperature}\
        1 {conditions hot and tt share the tables tt but not the process and temperature}}

    test workers-4.5 {no conditions fail} -body {
        lubnis::workers::evaluate $design {} $linear 3 [file join $output checks]
    } -returnCodes error -result {no conditions to evaluate}

    cleanupTests
}
namespace delete lubnis::test::workers
