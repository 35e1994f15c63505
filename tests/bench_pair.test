package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::bench_pair {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches pair.spice]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests bench_pair]
    variable names {gm1_ms gain1 trip1_v cin1_ff gm2_ms gain2 trip2_v cin2_ff idd_ma}
    variable relative_tolerance 0.01
    variable trip_tolerance 0.5e-3
    variable runs [dict create]

    # REFERENCE ELEMENT VALUES
    # These must match tests/cases/pair_reference.spice.
    variable gm1 3.0e-3
    variable ro1 20e3
    variable trip1 1.55
    variable cgate1 400e-15
    variable gm2 4.5e-3
    variable ro2 10e3
    variable trip2 1.60
    variable cgate2 700e-15
    variable isupply 1.2e-3

    # HAND VALUES
    variable expected [dict create \
        gm1_ms [expr {$gm1 * 1e3}] \
        gain1 [expr {$gm1 * $ro1}] \
        trip1_v $trip1 \
        cin1_ff [expr {$cgate1 * 1e15}] \
        gm2_ms [expr {$gm2 * 1e3}] \
        gain2 [expr {$gm2 * $ro2}] \
        trip2_v $trip2 \
        cin2_ff [expr {$cgate2 * 1e15}] \
        idd_ma [expr {$isupply * 1e3}]]
    variable flipped [dict merge $expected [dict create \
        gm2_ms [expr {-$gm2 * 1e3}] \
        gain2 [expr {-$gm2 * $ro2}]]]

    # DECK AND RUN
    proc simulate {reference} {
        variable bench
        variable cases
        variable work
        variable runs
        if {[dict exists $runs $reference]} {
            return [dict get $runs $reference]
        }

        set channel [open $bench]
        set lines [split [read $channel] \n]
        close $channel
        set deck [join [list [lindex $lines 0] ".param vdd=3.3" \
            ".include [file join $cases $reference]" {*}[lrange $lines 1 end]] \n]

        file mkdir $work
        set stem [file join $work [file rootname $reference]]
        set channel [open $stem.spice w]
        puts -nonewline $channel $deck
        close $channel

        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $stem.spice 2>@1} output]
        set channel [open $stem.log w]
        puts $channel $output
        close $channel

        # Tcl reads nan and inf as doubles, so a figure must be a plain
        # decimal number or it counts as garbled.
        set errors {}
        set garbled {}
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp -nocase {\merror\M} $line]} {
                lappend errors $line
            }
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
                if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                    dict lappend figures $name $value
                } else {
                    lappend garbled $line
                }
            }
        }
        set run [dict create status $status errors $errors garbled $garbled figures $figures]
        dict set runs $reference $run
        return $run
    }

    proc failed {run} {
        variable names
        if {[dict get $run status] != 0 || [llength [dict get $run errors]] > 0
                || [llength [dict get $run garbled]] > 0} {
            return 1
        }
        foreach name $names {
            if {![dict exists $run figures $name]} {
                return 1
            }
        }
        return 0
    }

    # Trip points are held to 0.5 mV, because a single pass of the trip
    # search leaves an error of about 1 mV on this reference.
    proc mismatches {figures expected} {
        variable relative_tolerance
        variable trip_tolerance
        set wrong {}
        dict for {name value} $expected {
            if {![dict exists $figures $name]} {
                lappend wrong "$name missing"
                continue
            }
            set measured [lindex [dict get $figures $name] end]
            set limit [expr {$relative_tolerance * abs($value)}]
            if {[string match trip* $name]} {
                set limit $trip_tolerance
            }
            if {abs($measured - $value) > $limit} {
                lappend wrong "$name $measured, expected $value"
            }
        }
        return $wrong
    }

    # INVERTING REFERENCE
    test bench_pair-1.1 {the reference network runs clean} -body {
        set run [simulate pair_reference.spice]
        list [dict get $run status] [dict get $run errors] [failed $run]
    } -result {0 {} 0}

    test bench_pair-1.2 {exactly the nine figures, once each, in order} -body {
        set figures [dict get [simulate pair_reference.spice] figures]
        set counts {}
        dict for {name values} $figures {
            lappend counts [llength $values]
        }
        list [dict keys $figures] [lsort -unique $counts]
    } -result [list $names 1]

    test bench_pair-1.3 {figures match the hand values} -body {
        mismatches [dict get [simulate pair_reference.spice] figures] $expected
    } -result {}

    test bench_pair-1.4 {a swap of the two inverters is caught} -body {
        set figures [dict get [simulate pair_reference.spice] figures]
        set swapped [dict create]
        dict for {name value} $figures {
            dict set swapped [string map {1 2 2 1} $name] $value
        }
        llength [mismatches $swapped $expected]
    } -result 8

    # NON-INVERTING INVERTER 2
    test bench_pair-2.1 {a non-inverting stage prints a negative g_m and gain} -body {
        set run [simulate pair_reference_noninverting.spice]
        list [failed $run] [mismatches [dict get $run figures] $flipped]
    } -result {0 {}}

    test bench_pair-2.2 {a non-inverting stage does not pass as an inverter} -body {
        set figures [dict get [simulate pair_reference_noninverting.spice] figures]
        list [expr {[dict get $figures gm2_ms] < 0}] [expr {[dict get $figures gain2] < 0}] \
            [expr {[llength [mismatches $figures $expected]] > 0}]
    } -result {1 1 1}

    # BROKEN REFERENCES
    test bench_pair-3.1 {a missing reference file fails the run} -body {
        failed [simulate pair_reference_missing.spice]
    } -result 1

    test bench_pair-3.2 {a wrong port count fails the run} -body {
        failed [simulate pair_reference_garbled.spice]
    } -result 1

    test bench_pair-3.3 {an output with no conductance gives no finite gain and fails the run} -body {
        set run [simulate pair_reference_open_output.spice]
        list [failed $run] [dict exists $run figures gain1]
    } -result {1 0}
}

cleanupTests
