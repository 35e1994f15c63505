package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tests bench_run.tcl]

namespace eval ::benches {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests benches]
    variable limits [lubnis::spec::limits [file join $root signoff neg_inductor.limits.toml]]
    variable relative_tolerance 1e-4 ;# ngspice prints six digits
    variable absolute_tolerance 1e-6 ;# hand values of zero
    variable runs [dict create]
    variable pi [expr {acos(-1)}]
    variable ends {vtune0 vtune3p3}

    # FIGURES
    variable names [dict create zin {} tune {} supply {}]
    foreach end $ends {
        dict lappend names zin lneg_${end}_nh rneg_${end}_ohm q_min_${end} flat_dev_${end}_pct
        dict lappend names supply idd_${end}_ma gate1_bias_${end}_mv gate2_bias_${end}_mv \
            tank_bias_${end}_mv port_bias_${end}_mv inverter1_${end}_ma inverter2_${end}_ma
    }
    dict lappend names zin flat_dev_pct q_min lneg_low_nh lneg_high_nh
    for {set step 0} {$step <= 12} {incr step} {
        dict lappend names tune lneg_step${step}_nh
    }
    dict lappend names tune lneg_ratio
    dict lappend names supply idd_ma

    # SIGN-OFF OPTIONS
    variable options [lubnis::test::bench_run::options]

    # DECK AND RUN
    proc deck {bench reference} {
        variable root
        variable cases
        variable options
        set channel [open [file join $root benches $bench.spice]]
        set lines [split [read $channel] \n]
        close $channel
        join [list [lindex $lines 0] ".option $options" ".param vdd=3.3" \
            ".include [file join $cases $reference]" {*}[lrange $lines 1 end]] \n
    }

    proc simulate {bench reference} {
        variable work
        variable runs
        if {[dict exists $runs $bench $reference]} {
            return [dict get $runs $bench $reference]
        }

        file mkdir $work
        set stem [file join $work ${bench}_[file rootname $reference]]
        set channel [open $stem.spice w]
        puts -nonewline $channel [deck $bench $reference]
        close $channel

        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $stem.spice 2>@1} output]
        set channel [open $stem.log w]
        puts $channel $output
        close $channel

        set run [dict merge [dict create bench $bench status $status] [parse $bench $output]]
        dict set runs $bench $reference $run
        return $run
    }

    # Values are taken only in plain decimal form, because Tcl reads nan and
    # inf as doubles.
    proc parse {bench output} {
        variable names
        set errors {}
        set garbled {}
        set figures [dict create]
        foreach line [split $output \n] {
            if {[regexp -nocase {\merror\M} $line]} {
                lappend errors $line
            }
            if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]
                    || $name ni [dict get $names $bench]} {
                continue
            }
            if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                dict lappend figures $name $value
            } else {
                lappend garbled $line
            }
        }
        dict create errors $errors garbled $garbled figures $figures
    }

    proc failed {run} {
        variable names
        if {[dict get $run status] != 0 || [llength [dict get $run errors]] > 0
                || [llength [dict get $run garbled]] > 0} {
            return 1
        }
        foreach name [dict get $names [dict get $run bench]] {
            if {![dict exists $run figures $name]} {
                return 1
            }
        }
        return 0
    }

    proc figure {run name} {
        lindex [dict get $run figures $name] end
    }

    proc mismatches {figures expected} {
        variable relative_tolerance
        variable absolute_tolerance
        set wrong {}
        dict for {name value} $expected {
            if {![dict exists $figures $name]} {
                lappend wrong "$name missing"
                continue
            }
            set measured [lindex [dict get $figures $name] end]
            set limit [expr {max($relative_tolerance * abs($value), $absolute_tolerance)}]
            if {abs($measured - $value) > $limit} {
                lappend wrong "$name $measured, expected $value"
            }
        }
        return $wrong
    }

    proc check {bench reference expected} {
        set run [simulate $bench $reference]
        list [failed $run] [mismatches [dict get $run figures] $expected]
    }

    # Figures of the locked limits file, inside or past their bound.
    proc side {figure value} {
        variable limits
        lassign [dict get $limits $figure] sense bound
        if {$sense eq "min"} {
            return [expr {$value >= $bound ? "inside" : "past"}]
        }
        expr {$value <= $bound ? "inside" : "past"}
    }

    proc swapped_ends {figures} {
        set swapped [dict create]
        dict for {name value} $figures {
            dict set swapped [string map {vtune0 vtune3p3 vtune3p3 vtune0} $name] $value
        }
        return $swapped
    }

    # HAND VALUES
    proc omega {megahertz} {
        variable pi
        expr {2 * $pi * $megahertz * 1e6}
    }

    # Series R with L shunted by C. |L(f)| = |L|/(1 + w^2 |L| C) is monotonic
    # and w/(1 + w^2 |L| C) has one peak, so the band edges hold the extremes.
    proc tank {resistance inductance {capacitance 0}} {
        set magnitude [expr {abs($inductance)}]
        foreach megahertz {20 50 100 200} {
            set w [omega $megahertz]
            set effective($megahertz) [expr {$magnitude / (1 + $w * $w * $magnitude * $capacitance)}]
            set quality($megahertz) [expr {$w * $effective($megahertz) / abs($resistance)}]
        }
        dict create lneg_nh [expr {1e9 * $effective(100)}] rneg_ohm $resistance \
            q_min [expr {min($quality(50), $quality(200))}] \
            flat_dev_pct [expr {100 * max(abs($effective(20) / $effective(100) - 1),
                abs($effective(200) / $effective(100) - 1))}]
    }

    # Series R, L and C. |L(f)| = |L| + 1/(w^2 C) falls with f, and Q is
    # least at the series resonance or the band edge nearest to it.
    proc series_capacitor {resistance inductance capacitance} {
        set magnitude [expr {abs($inductance)}]
        set resonance [expr {1 / sqrt($magnitude * $capacitance)}]
        set least [expr {min(max($resonance, [omega 50]), [omega 200])}]
        foreach megahertz {20 100 200} {
            set w [omega $megahertz]
            set effective($megahertz) [expr {$magnitude + 1 / ($w * $w * $capacitance)}]
        }
        dict create lneg_nh [expr {1e9 * $effective(100)}] rneg_ohm $resistance \
            q_min [expr {($least * $magnitude + 1 / ($least * $capacitance)) / abs($resistance)}] \
            flat_dev_pct [expr {100 * max(abs($effective(20) / $effective(100) - 1),
                abs($effective(200) / $effective(100) - 1))}]
    }

    # L shunted by R. With x = w |L|/|R|, |L(f)| = |L|/(1 + x^2),
    # Re Z = R x^2/(1 + x^2) and Q = 1/x, least at 200 MHz.
    proc shunt_resistor {resistance inductance} {
        set magnitude [expr {abs($inductance)}]
        foreach megahertz {20 100 200} {
            set ratio($megahertz) [expr {[omega $megahertz] * $magnitude / abs($resistance)}]
            set effective($megahertz) [expr {$magnitude / (1 + $ratio($megahertz) ** 2)}]
        }
        dict create lneg_nh [expr {1e9 * $effective(100)}] \
            rneg_ohm [expr {$resistance * $ratio(100) ** 2 / (1 + $ratio(100) ** 2)}] \
            q_min [expr {1 / $ratio(200)}] \
            flat_dev_pct [expr {100 * max(abs($effective(20) / $effective(100) - 1),
                abs($effective(200) / $effective(100) - 1))}]
    }

    proc zin_expected {zero top} {
        set expected [dict create]
        foreach end {vtune0 vtune3p3} values [list $zero $top] {
            dict with values {
                dict set expected lneg_${end}_nh $lneg_nh
                dict set expected rneg_${end}_ohm $rneg_ohm
                dict set expected q_min_${end} $q_min
                dict set expected flat_dev_${end}_pct $flat_dev_pct
            }
        }
        dict set expected flat_dev_pct [expr {max([dict get $zero flat_dev_pct], [dict get $top flat_dev_pct])}]
        dict set expected q_min [expr {min([dict get $zero q_min], [dict get $top q_min])}]
        dict set expected lneg_low_nh [expr {min([dict get $zero lneg_nh], [dict get $top lneg_nh])}]
        dict set expected lneg_high_nh [expr {max([dict get $zero lneg_nh], [dict get $top lneg_nh])}]
        return $expected
    }

    # law: |L| in nH against vtune in V
    proc tune_expected {law} {
        set expected [dict create]
        set values {}
        for {set step 0} {$step <= 12} {incr step} {
            set value [apply $law [expr {3.3 * $step / 12}]]
            dict set expected lneg_step${step}_nh $value
            lappend values $value
        }
        dict set expected lneg_ratio [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
        return $expected
    }

    # Level-1 PMOS of kp 100 uA/V^2, W/L 10 and |Vt| 0.8 V in saturation,
    # with the gates set from vdd by sweep = vtune/3.3 or 1 - vtune/3.3.
    # These must match tests/cases/bench_supply_*.spice.
    proc supply_expected {falling extra} {
        set expected [dict create]
        set worst 0
        foreach end {vtune0 vtune3p3} vtune {0 3.3} {
            set sweep [expr {$falling ? 1 - $vtune / 3.3 : $vtune / 3.3}]
            set overdrive1 [expr {1.35 - 0.8 - (0.05 + 0.1 * $sweep)}]
            set overdrive2 [expr {1.6 - 0.8 - (0.2 - 0.1 * $sweep)}]
            set current1 [expr {0.5 * 100e-6 * 10 * $overdrive1 ** 2}]
            set current2 [expr {0.5 * 100e-6 * 10 * $overdrive2 ** 2}]
            set idd [expr {1e3 * ($extra + 1e-3 * $sweep + $current1 + $current2)}]
            set worst [expr {max($worst, $idd)}]
            dict set expected idd_${end}_ma $idd
            dict set expected gate1_bias_${end}_mv [expr {50 + 100 * $sweep}]
            dict set expected gate2_bias_${end}_mv [expr {200 - 100 * $sweep}]
            dict set expected tank_bias_${end}_mv [expr {30 - 60 * $sweep}]
            dict set expected port_bias_${end}_mv [expr {-40 + 20 * $sweep}]
            dict set expected inverter1_${end}_ma [expr {1e3 * $current1}]
            dict set expected inverter2_${end}_ma [expr {1e3 * $current2}]
        }
        dict set expected idd_ma $worst
        return $expected
    }

    # REFERENCE NETWORKS
    # These must match their files in tests/cases.
    variable series [tank -10 -300e-9]
    variable series_expected [zin_expected $series $series]
    variable shunt_capacitor [tank -10 -300e-9 0.33e-12]
    variable series_c [series_capacitor -10 -300e-9 2e-9]
    variable shunt_r [shunt_resistor -2e3 -300e-9]
    variable low_first [zin_expected [tank -12 -200e-9] [tank -20 -400e-9 0.2e-12]]
    variable high_first [zin_expected [tank -5 -500e-9 0.1e-12] [tank -12 -150e-9]]
    variable falling {{vtune} {expr {10 / (1 + $vtune / 3.3)}}}
    variable rising {{vtune} {expr {10 * (1 + 0.75 * $vtune / 3.3)}}}
    variable inner {{vtune} {expr {10 / (1 + 0.6 * (1 - ($vtune / 1.925 - 1) ** 2))}}}

    # RUN DECK
    test benches-0.1 {the run deck keeps the title line first and carries the sign-off options} -body {
        set lines [split [deck zin bench_series.spice] \n]
        list [lindex $lines 0] [expr {[lindex $lines 1] eq ".option $options"}] [regexp {\mrshunt=1e12\M} $options] \
            [lindex $lines 2] [string match {.include */tests/cases/bench_series.spice} [lindex $lines 3]]
    } -result {{* neg_inductor port impedance at both vtune ends} 1 1 {.param vdd=3.3} 1}

    test benches-0.2 {every figure of each bench is printed once, in order} -body {
        lmap {bench reference} {zin bench_series.spice tune bench_tune_falling.spice supply bench_supply_rising.spice} {
            set run [simulate $bench $reference]
            set counts [lsort -unique [lmap {name values} [dict get $run figures] {llength $values}]]
            list [failed $run] [expr {[dict keys [dict get $run figures]] eq [dict get $names $bench]}] $counts
        }
    } -result {{0 1 1} {0 1 1} {0 1 1}}

    # ZIN SERIES R-L
    test benches-1.1 {series R-L gives its L, R, zero flatness and Q at 50 MHz} -body {
        check zin bench_series.spice $series_expected
    } -result {0 {}}

    test benches-1.2 {Q is read at the band's low edge of 50 MHz, not at 20 MHz} -body {
        set measured [figure [simulate zin bench_series.spice] q_min]
        set at20 [expr {[omega 20] * 300e-9 / 10}]
        list [expr {abs($measured / [dict get $series q_min] - 1) < 1e-4}] [expr {abs($measured / $at20 - 1) > 0.5}]
    } -result {1 1}

    # ZIN FLATNESS
    test benches-2.1 {a shunt capacitor makes 200 MHz the worst edge} -body {
        check zin bench_shunt_c.spice [zin_expected $shunt_capacitor $shunt_capacitor]
    } -result {0 {}}

    test benches-2.2 {a series capacitor makes 20 MHz the worst edge} -body {
        check zin bench_series_c.spice [zin_expected $series_c $series_c]
    } -result {0 {}}

    test benches-2.3 {each flatness case is set by its own edge} -body {
        set at100 [expr {1 / (1 + [omega 100] ** 2 * 300e-9 * 0.33e-12)}]
        set shunt20 [expr {100 * abs((1 / (1 + [omega 20] ** 2 * 300e-9 * 0.33e-12)) / $at100 - 1)}]
        set series200 [expr {100 * abs((300e-9 + 1 / ([omega 200] ** 2 * 2e-9)) / (300e-9 + 1 / ([omega 100] ** 2 * 2e-9)) - 1)}]
        set shunt_flatness [figure [simulate zin bench_shunt_c.spice] flat_dev_pct]
        set series_flatness [figure [simulate zin bench_series_c.spice] flat_dev_pct]
        list [expr {$shunt_flatness > 2 * $shunt20}] [expr {$series_flatness > 2 * $series200}]
    } -result {1 1}

    # ZIN QUALITY FACTOR
    test benches-3.1 {a shunt resistor makes Q least at 200 MHz} -body {
        check zin bench_shunt_r.spice [zin_expected $shunt_r $shunt_r]
    } -result {0 {}}

    test benches-3.2 {the shunt resistor's Q at 50 MHz is four times the printed least} -body {
        set measured [figure [simulate zin bench_shunt_r.spice] q_min]
        expr {abs($measured * 4 / (2e3 / ([omega 50] * 300e-9)) - 1) < 1e-4}
    } -result 1

    test benches-3.3 {a series resistor makes Q least at 50 MHz} -body {
        set measured [figure [simulate zin bench_series.spice] q_min]
        list [expr {abs($measured / ([omega 50] * 300e-9 / 10) - 1) < 1e-4}] \
            [expr {abs($measured / ([omega 200] * 300e-9 / 10) - 1) > 0.5}]
    } -result {1 1}

    # ZIN UNEQUAL ENDS
    test benches-4.1 {smaller |L| and least Q at vtune 0, worse flatness at 3.3 V} -body {
        check zin bench_ends_low_first.spice $low_first
    } -result {0 {}}

    test benches-4.2 {greater |L| and worse flatness at vtune 0, least Q at 3.3 V} -body {
        check zin bench_ends_high_first.spice $high_first
    } -result {0 {}}

    test benches-4.3 {swapped end labels are caught on both cases} -body {
        lmap {reference expected} [list bench_ends_low_first.spice $low_first bench_ends_high_first.spice $high_first] {
            llength [mismatches [swapped_ends [dict get [simulate zin $reference] figures]] $expected]
        }
    } -result {8 8}

    # TUNING LAWS
    test benches-5.1 {|L| falling with vtune} -body {
        check tune bench_tune_falling.spice [tune_expected $falling]
    } -result {0 {}}

    test benches-5.2 {|L| rising with vtune} -body {
        check tune bench_tune_rising.spice [tune_expected $rising]
    } -result {0 {}}

    test benches-5.3 {|L| with its least at step 7} -body {
        check tune bench_tune_inner.spice [tune_expected $inner]
    } -result {0 {}}

    test benches-5.4 {the inner law's ratio is not the ratio of its ends} -body {
        set figures [dict get [simulate tune bench_tune_inner.spice] figures]
        set zero [lindex [dict get $figures lneg_step0_nh] end]
        set top [lindex [dict get $figures lneg_step12_nh] end]
        set ratio [lindex [dict get $figures lneg_ratio] end]
        list [expr {abs($ratio - 1.6) < 1e-4}] [expr {abs($ratio - max($zero, $top) / min($zero, $top)) > 0.2}]
    } -result {1 1}

    # SUPPLY AND BIAS
    test benches-6.1 {supply current greater at vtune 3.3 V} -body {
        check supply bench_supply_rising.spice [supply_expected 0 2e-3]
    } -result {0 {}}

    test benches-6.2 {supply current greater at vtune 0} -body {
        check supply bench_supply_falling.spice [supply_expected 1 2e-3]
    } -result {0 {}}

    test benches-6.3 {swapped end labels are caught} -body {
        llength [mismatches [swapped_ends [dict get [simulate supply bench_supply_rising.spice] figures]] \
            [supply_expected 0 2e-3]]
    } -result 14

    # AT THE LIMITS
    test benches-7.1 {flatness of 15.1 % is past the limit and 14.9 % inside it} -body {
        lmap {reference percent} {bench_flat_past.spice 15.1 bench_flat_inside.spice 14.9} {
            set run [simulate zin $reference]
            set measured [figure $run flat_dev_pct]
            list [failed $run] [expr {abs($measured - $percent) < 1e-3}] [side zin.flat_dev_pct $measured]
        }
    } -result {{0 1 past} {0 1 inside}}

    test benches-7.2 {q_min of 2.99 is past the limit and 3.01 inside it} -body {
        lmap {reference quality} {bench_q_past.spice 2.99 bench_q_inside.spice 3.01} {
            set run [simulate zin $reference]
            set measured [figure $run q_min]
            list [failed $run] [expr {abs($measured - $quality) < 1e-4}] [side zin.q_min $measured]
        }
    } -result {{0 1 past} {0 1 inside}}

    test benches-7.3 {a tuning ratio of 1.49 is past the limit and 1.51 inside it} -body {
        lmap {reference ratio} {bench_tune_ratio_past.spice 1.49 bench_tune_ratio_inside.spice 1.51} {
            set run [simulate tune $reference]
            set measured [figure $run lneg_ratio]
            list [failed $run] [expr {abs($measured - $ratio) < 1e-4}] [side tune.lneg_ratio $measured]
        }
    } -result {{0 1 past} {0 1 inside}}

    test benches-7.4 {a supply current of 6.01 mA is past the limit and 5.99 mA inside it} -body {
        lmap {reference extra} {bench_supply_past.spice 4.685e-3 bench_supply_inside.spice 4.665e-3} {
            set run [simulate supply $reference]
            set measured [figure $run idd_ma]
            list [failed $run] [mismatches [dict get $run figures] [supply_expected 0 $extra]] \
                [side supply.idd_ma $measured]
        }
    } -result {{0 {} past} {0 {} inside}}

    # BROKEN RUNS
    test benches-8.1 {a missing reference file fails every bench} -body {
        lmap bench {zin tune supply} {failed [simulate $bench bench_missing.spice]}
    } -result {1 1 1}

    test benches-8.2 {a wrong port count fails every bench} -body {
        lmap bench {zin tune supply} {failed [simulate $bench bench_ports.spice]}
    } -result {1 1 1}

    # ngspice ends a shorted port's run with status 0 and empty values, and
    # still prints numbers for the worst-case figures from the unfilled
    # result vectors.
    test benches-8.3 {a shorted port garbles figures and fails the run} -body {
        lmap bench {zin tune} {
            set run [simulate $bench bench_short.spice]
            list [dict get $run status] [expr {[llength [dict get $run garbled]] > 0}] [failed $run]
        }
    } -result {{0 1 1} {0 1 1}}

    test benches-8.4 {a figure that is not a plain number reads as garbled} -body {
        lmap value {nan -nan inf -inf {} 1.5x 0x10} {
            set parsed [parse zin "q_min = $value"]
            list [llength [dict get $parsed garbled]] [dict size [dict get $parsed figures]]
        }
    } -result {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0}}

    test benches-8.5 {a figure the deck did not print fails the run} -body {
        set missing {}
        foreach {bench reference} {zin bench_series.spice tune bench_tune_falling.spice supply bench_supply_rising.spice} {
            set run [simulate $bench $reference]
            foreach name [dict get $names $bench] {
                set partial $run
                dict unset partial figures $name
                if {![failed $partial]} {
                    lappend missing $name
                }
            }
        }
        return $missing
    } -result {}

    # The port rests on rshunt's 1e12 Ohm, so the run is clean and only the
    # limits catch it.
    test benches-8.6 {an open port fails flatness, Q and tuning ratio} -body {
        set zin [simulate zin bench_open.spice]
        set tune [simulate tune bench_open.spice]
        list [failed $zin] [failed $tune] [side zin.flat_dev_pct [figure $zin flat_dev_pct]] \
            [side zin.q_min [figure $zin q_min]] [side tune.lneg_ratio [figure $tune lneg_ratio]]
    } -result {0 0 past past past}
}

cleanupTests
