package require tcltest 2.5

foreach file {ngspice lookup polynomial gyrator paper} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::grid {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grid [file join $root build grid grid.tsv]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests grid]
    variable example [lubnis::gyrator::model $lubnis::paper::example]
    file mkdir $output

    # Grid points where the transient and Routh disagree, kept as listed
    # misses: axis, reference and factor.
    variable misses {}

    # HELPERS
    # Rows of the grid that `make stability-grid` writes, as dicts.
    proc rows {} {
        variable grid
        if {![file exists $grid]} {
            error "no grid at $grid (make stability-grid writes it)"
        }
        set channel [open $grid]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set header {}
        set rows {}
        foreach line $lines {
            if {[string index $line 0] eq "#"} {
                continue
            }
            set fields [split $line \t]
            if {$header eq {}} {
                set header $fields
                continue
            }
            set row [dict create]
            foreach name $header field $fields {
                dict set row $name $field
            }
            lappend rows $row
        }
        return $rows
    }

    proc row {axis reference factor} {
        foreach row [rows] {
            if {[dict get $row axis] eq $axis && [dict get $row reference] eq $reference
                && [dict get $row factor] eq $factor} {
                return $row
            }
        }
        error "no grid point $axis $reference $factor in the grid"
    }

    # A waveform exp(rate t) sampled every STEP to END, as wrdata writes it.
    proc waveform {name rate end step} {
        variable output
        set path [file join $output $name.txt]
        set channel [open $path w]
        set count [expr {int(round($end / $step))}]
        for {set index 0} {$index <= $count} {incr index} {
            set time [expr {$index * $step}]
            puts $channel [format " %.8e  %.8e " $time [expr {1e-3 * exp($rate * $time)}]]
        }
        close $channel
        return $path
    }

    # GRID POINTS
    foreach {axis reference factor} {
        inductance boundary 0.8
        inductance boundary 0.95
        inductance boundary 1.05
        inductance boundary 1.2
        inductance simplified 0.95
        inductance simplified 1.05
        resistance boundary 0.8
        resistance boundary 0.95
        resistance boundary 1.05
        resistance boundary 1.2
        resistance simplified 0.95
        resistance simplified 1.05
    } {
        set listed [expr {[list $axis $reference $factor] in $misses}]
        test grid-1.$axis-$reference-$factor "pulse transient agrees with Routh: $axis at $factor times the $reference limit" -body {
            dict get [row $axis $reference $factor] agree
        } -result [expr {$listed ? "no" : "yes"}]

        test grid-2.$axis-$reference-$factor "envelope rate within 10 % of the slowest pole: $axis at $factor times the $reference limit" -body {
            set point [row $axis $reference $factor]
            expr {abs([dict get $point measured_rate] - [dict get $point predicted_rate]) <= 0.1 * abs([dict get $point predicted_rate])}
        } -result 1
    }

    test grid-1.13 {the grid straddles the boundaries: two stable and two unstable points on each axis} -body {
        set counts [dict create]
        foreach row [rows] {
            if {[dict get $row reference] eq "boundary"} {
                dict incr counts "[dict get $row axis] [dict get $row routh]"
            }
        }
        lsort -stride 2 [dict get $counts]
    } -result {{inductance stable} 2 {inductance unstable} 2 {resistance stable} 2 {resistance unstable} 2}

    test grid-1.14 {each window is at least ten slowest time constants} -body {
        set results {}
        foreach row [rows] {
            lappend results [expr {[dict get $row window_ns] * 1e-9 * abs([dict get $row predicted_rate]) >= 10.0 * (1 - 1e-5)}]
        }
        lsort -unique $results
    } -result 1

    # ENVELOPE JUDGE
    # Segments of 10 ns in a 50 ns window, so a ratio r needs a rate of ln(r)/10 ns.
    foreach {number ratio trend} {
        1 0.49 decaying
        2 0.51 undecided
        3 1.99 undecided
        4 2.01 growing
    } {
        test grid-3.$number "envelope ratio $ratio reads $trend" -body {
            set path [waveform ratio_$ratio [expr {log($ratio) / 10e-9}] 50e-9 10e-12]
            set judged [lubnis::paper::judge $path 50e-9 10e-9]
            list [dict get $judged trend] [expr {abs([dict get $judged ratio] - $ratio) <= 1e-2 * $ratio}]
        } -result [list $trend 1]
    }

    test grid-3.5 {an oscillating decay reads its rate from the envelope} -body {
        set path [file join $output ringing.txt]
        set channel [open $path w]
        for {set index 0} {$index <= 50000} {incr index} {
            set time [expr {$index * 1e-12}]
            puts $channel [format "%.8e %.8e" $time [expr {exp(-1e8 * $time) * sin(2e10 * $time)}]]
        }
        close $channel
        set judged [lubnis::paper::judge $path 50e-9 10e-9]
        list [dict get $judged trend] [expr {abs([dict get $judged rate] + 1e8) <= 0.02e8}]
    } -result {decaying 1}

    test grid-3.6 {a missing waveform fails} -body {
        catch {lubnis::paper::judge [file join $output none.txt] 50e-9 10e-9} message
        string match "no waveform at *" $message
    } -result 1

    test grid-3.7 {a garbled line fails} -body {
        catch {lubnis::paper::judge [file join $cases envelope_garbled.txt] 4e-9 1e-9} message
        string match "*line 4 is not a time and a voltage*" $message
    } -result 1

    test grid-3.11 {a value past the reader's exponent range fails} -body {
        set path [file join $output huge.txt]
        set channel [open $path w]
        puts $channel "0.0 0.0"
        puts $channel "1.0e-12 1.0e+120"
        close $channel
        catch {lubnis::paper::judge $path 50e-9 10e-9} message
        string match "*line 2 is not a time and a voltage*" $message
    } -result 1

    test grid-3.8 {a waveform that stops before the window's end fails} -body {
        set path [waveform short -1e8 30e-9 10e-12]
        catch {lubnis::paper::judge $path 50e-9 10e-9} message
        string match "*before the window's end*" $message
    } -result 1

    test grid-3.9 {too few samples in a segment fail} -body {
        set path [waveform sparse -1e8 50e-9 2e-9]
        catch {lubnis::paper::judge $path 50e-9 10e-9} message
        string match "*fewer than 10" $message
    } -result 1

    test grid-3.10 {a waveform with no response fails} -body {
        set path [file join $output flat.txt]
        set channel [open $path w]
        for {set index 0} {$index <= 5000} {incr index} {
            puts $channel [format "%.8e 0.0" [expr {$index * 1e-11}]]
        }
        close $channel
        catch {lubnis::paper::judge $path 50e-9 10e-9} message
        string match "*no response*" $message
    } -result 1

    # TIMING FROM THE POLES
    test grid-4.1 {window from the slowest pole, in either order} -body {
        set forward [lubnis::paper::timing {{-1e8 0} {-1e9 2e10} {-1e9 -2e10}}]
        set backward [lubnis::paper::timing {{-1e9 -2e10} {-1e9 2e10} {-1e8 0}}]
        list [format %.4g [dict get $forward window]] [format %.4g [dict get $backward window]] \
            [expr {[dict get $forward step] <= 2 * acos(-1) / 2e10 / 40}]
    } -result {1e-07 1e-07 1}

    test grid-4.4 {the slowest time constant of any pole sets the window, in either order} -body {
        set forward [lubnis::paper::timing {{1e7 0} {-1e6 0}}]
        set backward [lubnis::paper::timing {{-1e6 0} {1e7 0}}]
        list [format %.4g [dict get $forward window]] [format %.4g [dict get $backward window]]
    } -result {1e-05 1e-05}

    test grid-4.5 {a window over which a growing mode overflows fails} -body {
        catch {lubnis::paper::timing {{1e9 0} {-1e6 0}}} message
        string match "growth of * overflows" $message
    } -result 1

    test grid-4.2 {a slow ringing mode sets the segment to two of its periods} -body {
        set timing [lubnis::paper::timing {{-1e9 1e8} {-1e9 -1e8}}]
        format %.4g [dict get $timing segment]
    } -result 1.257e-07

    test grid-4.3 {a pole on the imaginary axis has no window} -body {
        catch {lubnis::paper::timing {{-1e9 0} {0.0 1e9} {0.0 -1e9}}} message
        string match "*on the imaginary axis" $message
    } -result 1

    # SECOND SIMULATION
    # The model's Z_in against an ngspice AC run of the network of the paper's Fig. 2.
    test grid-5.1 {Z_in against ngspice AC of the model network} -body {
        set folder [file join $output ac]
        file delete -force $folder
        file mkdir $folder
        dict with example {}
        set channel [open [file join $folder deck.spice] w]
        puts $channel "* paper model impedance"
        puts $channel "iport 0 port dc 0 ac 1"
        puts $channel "rneg port inner $rneg"
        puts $channel "lneg inner 0 $lneg"
        puts $channel "rp port 0 $rp"
        puts $channel "cp port 0 $cp"
        puts $channel ".control"
        puts $channel "ac lin 4 50meg 200meg"
        puts $channel "wrdata zin.txt v(port)"
        puts $channel ".endc"
        puts $channel ".end"
        close $channel
        lubnis::ngspice::init $folder
        set here [pwd]
        cd $folder
        try {
            exec ngspice -b deck.spice >& run.log
        } finally {
            cd $here
        }
        set channel [open [file join $folder zin.txt]]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set results {}
        foreach line $lines {
            lassign $line frequency real imaginary
            lassign [lubnis::gyrator::zin $example [list 0.0 [expr {2 * acos(-1) * $frequency}]]] model_real model_imaginary
            lappend results [expr {hypot($real - $model_real, $imaginary - $model_imaginary) <= 1e-6 * hypot($model_real, $model_imaginary)}]
        }
        set results
    } -result {1 1 1 1}

    cleanupTests
}
namespace delete lubnis::test::grid
