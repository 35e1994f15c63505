package require tcltest 2.5

namespace eval lubnis::test::pair_rows {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable configuration [file join $root signoff neg_inductor.toml]
    variable output [file join $root build tests pair_rows]
    variable corners {tt ff_cold ss_hot}
    variable supplies {3.0 3.6}
    variable predictions [dict create]
    variable agreement 0.06          ;# model against the pair bench in ngspice
    variable netlists {}

    uplevel #0 [list source [file join $root tests bench_run.tcl]]

    # HELPERS
    # The pair rows of the sign-off configuration as name -> {min|max value}.
    # Only the [[spec]] tables named pair_* are read, and one that names
    # no bound fails.
    proc rows {} {
        variable configuration
        set channel [open $configuration]
        set text [read $channel]
        close $channel
        set found [dict create]
        foreach table [regexp -all -inline -indices {\[\[spec\]\]} $text] {
            set start [lindex $table 1]
            set rest [string range $text [expr {$start + 1}] end]
            if {[regexp -indices {\n\[} $rest end]} {
                set rest [string range $rest 0 [lindex $end 0]]
            }
            if {![regexp -line {^name = "(pair_\w+)"} $rest -> name]} {
                continue
            }
            set bounds {}
            foreach sense {min max} {
                if {[regexp -line "^$sense = (\\S+)\$" $rest -> value]} {
                    lappend bounds $sense $value
                }
            }
            if {$bounds eq {}} {
                error "$name has no bound"
            }
            dict set found $name $bounds
        }
        return $found
    }

    # Inverter figures of the committed design point at a corner and
    # supply, from the model's INVERTERS section.
    proc predicted {corner {vdd {}}} {
        variable root
        variable output
        variable predictions
        set key [list $corner $vdd]
        if {[dict exists $predictions $key]} {
            return [dict get $predictions $key]
        }
        set arguments [list --nodal --linear --corner $corner --out [file join $output $corner$vdd]]
        if {$vdd ne {}} {
            lappend arguments --vdd $vdd
        }
        set text [exec tclsh [file join $root bin lubnis] model {*}$arguments 2>@1]
        set found [dict create]
        set inside 0
        foreach line [split $text \n] {
            if {[string match "INVERTERS*" $line]} {
                set inside 1
                continue
            }
            if {$inside && [regexp {^(inverter[12])\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name gm gain current]} {
                foreach value [list $gm $gain $current] {
                    if {![string is double -strict $value]} {
                        error "$corner: $name figure $value is not a number"
                    }
                }
                dict set found $name [dict create gm_ms $gm gain $gain current_ma $current]
            }
        }
        if {[dict size $found] != 2} {
            error "$corner: the model printed no INVERTERS section with both inverters"
        }
        dict set predictions $key $found
        return $found
    }

    proc floor {value decimals} {
        set scale [expr {10.0 ** $decimals}]
        expr {floor($value * $scale) / $scale}
    }

    proc ceiling {value decimals} {
        set scale [expr {10.0 ** $decimals}]
        expr {ceil($value * $scale) / $scale}
    }

    # A bound against its basis, to the last decimal written.
    proc differs {name bound expected} {
        if {abs($bound - $expected) > 1e-9 * max(1.0, abs($expected))} {
            return "$name is $bound, the design point gives $expected"
        }
        return {}
    }

    # The pair bench on the schematic of the committed design point in
    # ngspice at one corner.
    proc bench {corner} {
        variable output
        variable netlists
        if {$netlists eq {}} {
            set netlists [lubnis::test::bench_run::netlist [file join $output netlist] {inverter_pair cascode_bias}]
        }
        set figures [lubnis::test::bench_run::run pair $netlists $corner [file join $output bench $corner]]
        foreach name {gm1_ms gain1 gm2_ms gain2 idd_ma} {
            if {![dict exists $figures $name]} {
                error "pair bench at $corner: no $name"
            }
        }
        return $figures
    }

    # Figures of the model off the bench's by more than the agreement, as
    # figure, model and bench.
    proc disagreements {model measured} {
        variable agreement
        set pairs [list gm1_ms [dict get $model inverter1 gm_ms] gain1 [dict get $model inverter1 gain] \
            gm2_ms [dict get $model inverter2 gm_ms] gain2 [dict get $model inverter2 gain] \
            idd_ma [expr {[dict get $model inverter1 current_ma] + [dict get $model inverter2 current_ma]}]]
        set found {}
        foreach {name value} $pairs {
            set simulated [dict get $measured $name]
            if {abs($value / $simulated - 1.0) > $agreement} {
                lappend found [list $name [format %.4g $value] [format %.4g $simulated]]
            }
        }
        return $found
    }

    # MODEL AGAINST THE PAIR BENCH
    foreach corner $corners {
        test pair_rows-0.$corner "the model's inverter figures agree with the pair bench at $corner" -body {
            disagreements [predicted $corner] [bench $corner]
        } -result {}
    }

    test pair_rows-0.swapped {inverter 1's figures against inverter 2's disagree, the pair current apart} -body {
        set model [predicted tt]
        set swapped [dict create inverter1 [dict get $model inverter2] inverter2 [dict get $model inverter1]]
        lmap entry [disagreements $swapped [bench tt]] {lindex $entry 0}
    } -result {gm1_ms gain1 gm2_ms gain2}

    # ROWS AGAINST THE DESIGN POINT
    foreach stage {1 2} {
        foreach corner $corners {
            test pair_rows-1.$stage.$corner "pair_gm${stage}_$corner holds 0.8 times the model's g_m" -body {
                set row [dict get [rows] pair_gm${stage}_$corner]
                set gm [dict get [predicted $corner] inverter$stage gm_ms]
                differs pair_gm${stage}_$corner [dict get $row min] [floor [expr {0.8 * $gm}] 3]
            } -result {}
        }

        test pair_rows-2.$stage "pair_gain$stage holds 0.8 times the least predicted gain" -body {
            set least [tcl::mathfunc::min {*}[lmap corner $corners {
                dict get [predicted $corner] inverter$stage gain
            }]]
            differs pair_gain$stage [dict get [rows] pair_gain$stage min] [floor [expr {0.8 * $least}] 1]
        } -result {}

        test pair_rows-3.$stage "pair_gm${stage}_supply_range holds 0.8 times the least g_m over the supply" -body {
            set values {}
            foreach corner $corners {
                foreach vdd $supplies {
                    lappend values [dict get [predicted $corner $vdd] inverter$stage gm_ms]
                }
            }
            set least [tcl::mathfunc::min {*}$values]
            differs pair_gm${stage}_supply_range [dict get [rows] pair_gm${stage}_supply_range min] \
                [floor [expr {0.8 * $least}] 3]
        } -result {}
    }

    test pair_rows-4.1 {pair_current holds 1.2 times the greatest predicted pair current} -body {
        set greatest [tcl::mathfunc::max {*}[lmap corner $corners {
            set figures [predicted $corner]
            expr {[dict get $figures inverter1 current_ma] + [dict get $figures inverter2 current_ma]}
        }]]
        differs pair_current [dict get [rows] pair_current max] [ceiling [expr {1.2 * $greatest}] 3]
    } -result {}

    test pair_rows-5.1 {every pair row of the configuration is one of these} -body {
        set known {pair_gain1 pair_gain2 pair_current pair_gm1_supply_range pair_gm2_supply_range}
        foreach stage {1 2} {
            foreach corner $corners {
                lappend known pair_gm${stage}_$corner
            }
        }
        lsort [lmap name [dict keys [rows]] {expr {$name in $known ? [continue] : $name}}]
    } -result {}

    test pair_rows-6.1 {a bound one step off the basis reads as a difference, both ways} -body {
        list [expr {[differs row 2.338 2.339] ne {}}] [expr {[differs row 2.340 2.339] ne {}}] \
            [differs row 2.339 2.339]
    } -result {1 1 {}}

    cleanupTests
}
namespace delete lubnis::test::pair_rows
