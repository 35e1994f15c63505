package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spec ngspice tables lookup polynomial gyrator design matrix passives netlist confirm nodal} {
    source [file join $root lib lubnis $file.tcl]
}

namespace eval lubnis::test::nodal {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests nodal]
    file mkdir $output

    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }

    proc near {value expected limit} {
        if {abs($value - $expected) <= $limit * abs($expected)} {
            return near
        }
        return "$value against $expected"
    }

    proc complex_near {value expected limit} {
        lassign $value re im
        lassign $expected er ei
        if {hypot($re - $er, $im - $ei) <= $limit * hypot($er, $ei)} {
            return near
        }
        return "$value against $expected"
    }

    # Port voltage after 100 fC into a net of an element list.
    proc kicked {elements net} {
        set system [lubnis::nodal::matrices $elements]
        set modes [lubnis::nodal::modes $system]
        set response [lubnis::nodal::response $system $modes $net]
        dict merge $response [lubnis::nodal::decay [dict get $response values] [dict get $response amplitudes]]
    }

    # IMPEDANCE
    # A gyrator of two equal transconductors: Y_in = sC_p + 1/R_p - g_m^2/(s(C_p + C) + 1/R_p),
    # which is the paper's network with L_neg = -(C_p + C)/g_m^2 and R_neg = -1/(g_m^2 R_p).
    test nodal-1.1 {Z_in of a gyrator element list equals the paper model at 100 MHz} -body {
        set gm 7.4e-3
        set cp 0.3e-12
        set c 1.0e-12
        set rp 3000.0
        set elements [list [list c port 0 $cp] [list g port 0 [expr {1.0 / $rp}]] \
            [list c tank 0 [expr {$cp + $c}]] [list g tank 0 [expr {1.0 / $rp}]] \
            [list gm tank 0 port 0 $gm] [list gm port 0 tank 0 $gm]]
        set system [lubnis::nodal::matrices $elements]
        set omega [expr {2.0 * acos(-1) * 100e6}]
        set model [lubnis::gyrator::model [dict create gm $gm c $c cp $cp rp $rp]]
        complex_near [lubnis::nodal::impedance $system port 100e6] \
            [lubnis::gyrator::zin $model [list 0.0 $omega]] 1e-6
    } -result near

    test nodal-1.2 {a series R-L through an inductor element gives R + j omega L} -body {
        set system [lubnis::nodal::matrices {{g port middle 0.1} {l middle 0 1e-6}}]
        complex_near [lubnis::nodal::impedance $system port 10e6] [list 10.0 [expr {2.0 * acos(-1) * 10e6 * 1e-6}]] 1e-12
    } -result near

    test nodal-1.3 {an element without a numeric value fails} -body {
        lubnis::nodal::matrices {{g port 0 wide}}
    } -returnCodes error -match glob -result {*no numeric value}

    test nodal-1.4 {an unknown element kind fails} -body {
        lubnis::nodal::matrices {{r port 0 50}}
    } -returnCodes error -result {unknown element kind r}

    # DECAY
    test nodal-2.1 {an RC tail of 20 ns decays to 1 % in 20 ns ln 100} -body {
        set result [kicked {{c port 0 20e-12} {g port 0 1e-3}} port]
        list [near [dict get $result decay_ns] [expr {20.0 * log(100.0)}] 0.02] \
            [near [dict get $result kick] 5e-3 1e-9]
    } -result {near near}

    # Series R-L-C at the port with a 200 ns envelope and 50 MHz ringing: the
    # last exceedance lies within a quarter period of 200 ns ln 100.
    test nodal-2.2 {a damped ringing tail decays within 2 % of its envelope} -body {
        set capacitance 10e-12
        set omega [expr {2.0 * acos(-1) * 50e6}]
        set inductance [expr {1.0 / ($omega * $omega * $capacitance)}]
        set resistance [expr {2.0 * $inductance / 200e-9}]
        set result [kicked [list [list c port 0 $capacitance] [list g port middle [expr {1.0 / $resistance}]] \
            [list l middle 0 $inductance]] port]
        near [dict get $result decay_ns] [expr {200.0 * log(100.0)}] 0.02
    } -result near

    test nodal-2.3 {a growing tail prints 1000} -body {
        dict get [kicked {{c port 0 20e-12} {g port 0 -0.1e-3}} port] decay_ns
    } -result 1000.0

    test nodal-2.4 {a tail that reaches 1 % just after the window prints 1000} -body {
        set tau [expr {1e-6 / log(100.0) * 1.001}]
        dict get [kicked [list {c port 0 1e-12} [list g port 0 [expr {1e-12 / $tau}]]] port] decay_ns
    } -result 1000.0

    test nodal-2.5 {a tail that reaches 1 % just inside the window is timed} -body {
        set tau [expr {1e-6 / log(100.0) * 0.999}]
        near [dict get [kicked [list {c port 0 1e-12} [list g port 0 [expr {1e-12 / $tau}]]] port] decay_ns] 999.0 1e-4
    } -result near

    # Two nodes: a kick into the far one reaches the port through 1 mS, so
    # the port sees the slow mode with a small residue only.
    test nodal-2.6 {a kick into a far net is followed to the port} -body {
        set elements {{c port 0 10e-12} {g port 0 1e-3} {c far 0 100e-12} {g far port 1e-5}}
        set result [kicked $elements far]
        list [near [dict get $result kick] 1e-3 1e-9] [expr {[dict get $result peak] < 1e-4}] \
            [expr {[dict get $result decay_ns] > 100}]
    } -result {near 1 1}

    test nodal-2.7 {a kick into an unknown net fails} -body {
        kicked {{c port 0 20e-12} {g port 0 1e-3}} nowhere
    } -returnCodes error -result {no net nowhere in the model}

    test nodal-2.8 {two nets with equal poles fail instead of giving a decay} -body {
        kicked {{c port 0 1e-12} {g port 0 1e-3} {c twin 0 1e-12} {g twin 0 1e-3}} twin
    } -returnCodes error -match glob -result {singular matrix*}

    test nodal-2.9 {two nets with poles 2e-12 apart fail on the rounding of their modes} -body {
        kicked {{c port 0 1e-12} {g port 0 1e-3} {c twin 0 1e-12} {g twin 0 1e-3} {g twin port 1e-15}} twin
    } -returnCodes error -match glob -result {the port response * is within the rounding of its modes *}

    # DECAY SEARCH
    # One real mode of 9.9887 ns is sampled every nanosecond from 0, so its
    # 1 % crossing, tau ln 100, can be set just before or just after a sample.
    proc crossing {offset} {
        set tau [expr {(46e-9 + $offset) / log(100.0)}]
        dict get [lubnis::nodal::decay [list [list [expr {-1.0 / $tau}] 0.0]] {{1.0 0.0}}] decay_ns
    }

    test nodal-2.10 {a last crossing just before and just after a sample point is timed to the resolution} -body {
        list [near [crossing -1e-13] [expr {46.0 - 1e-4}] 1e-7] [near [crossing 1e-13] [expr {46.0 + 1e-4}] 1e-7] \
            [near [crossing 0.0] 46.0 1e-7]
    } -result {near near near}

    # A fast mode of 2 ns and a slow one of 50 ns with a residue a twentieth
    # as large: the last crossing is found by bisection on the same sum.
    proc two_modes {values amplitudes} {
        dict get [lubnis::nodal::decay $values $amplitudes] decay_ns
    }

    proc two_modes_by_hand {} {
        set voltage {t {expr {exp(-$t / 2e-9) + 0.05 * exp(-$t / 50e-9)}}}
        set threshold [expr {0.01 * 1.05}]
        set low 0.0
        set high 1e-6
        for {set step 0} {$step < 80} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[apply $voltage $middle] > $threshold} {
                set low $middle
            } else {
                set high $middle
            }
        }
        expr {1e9 * $low}
    }

    test nodal-2.11 {two modes with unequal residues give the same decay in either order} -body {
        set forward [two_modes {{-5e8 0} {-2e7 0}} {{1.0 0} {0.05 0}}]
        set backward [two_modes {{-2e7 0} {-5e8 0}} {{0.05 0} {1.0 0}}]
        list [near $forward [two_modes_by_hand] 1e-7] [near $backward $forward 1e-9] [expr {$forward > 50}]
    } -result {near near 1}

    test nodal-2.12 {a ringing pair that has not decayed by the window's end prints the window's value} -body {
        two_modes {{-2e6 3e8} {-2e6 -3e8} {-1e9 0}} {{0.5 0.1} {0.5 -0.1} {1.0 0}}
    } -result 1000.0

    # PATHS
    proc paths {} {
        set elements {{c port 0 10e-12} {g port 0 1e-3} {c small 0 1e-15} {g small port 1e-4}}
        set system [lubnis::nodal::matrices $elements]
        lubnis::nodal::decays $system [lubnis::nodal::modes $system] {port small}
    }

    test nodal-3.1 {a kick over 50 mV takes the transient path, one under it the linear one} -body {
        set found [paths]
        list [dict get $found port path] [dict get $found small path] \
            [near [dict get $found port kick] 0.01 1e-6] [expr {[dict get $found small kick] > 1.0}]
    } -result {linear transient near 1}

    proc stub {values pending} {
        variable asked
        set asked $pending
        set found {}
        foreach value $values {
            set pending [lassign $pending item]
            dict set found $item $value
        }
        return $found
    }

    proc settled {values_zero values_high {transient {}}} {
        set result [dict create ends {0.0 3.3}]
        foreach vtune {0.0 3.3} values [list $values_zero $values_high] {
            foreach net {port gate1 bias1} value $values {
                lassign $value linear path
                dict set result end $vtune decays $net [dict create kick 0 peak 0 linear $linear path $path]
            }
        }
        lubnis::nodal::settle $result $transient
    }

    test nodal-3.2 {the transient command decides the nets it was asked for} -body {
        set result [settled {{10 linear} {20 transient} {30 linear}} {{15 linear} {25 linear} {35 transient}} \
            [list [namespace current]::stub {120 140}]]
        variable asked
        list $asked [dict get $result end 0.0 decays gate1 decay_ns] [dict get $result end 3.3 decays bias1 decay_ns] \
            [dict get $result decay_ns] [dict get $result worst_net]
    } -result {{{0.0 gate1} {3.3 bias1}} 120 140 140 {bias1 3.3}}

    test nodal-3.3 {the worst net is found in either order} -body {
        set first [settled {{90 linear} {20 linear} {30 linear}} {{15 linear} {25 linear} {89 linear}}]
        set last [settled {{89 linear} {20 linear} {30 linear}} {{15 linear} {25 linear} {90 linear}}]
        list [dict get $first decay_ns] [dict get $first worst_net] [dict get $last decay_ns] [dict get $last worst_net]
    } -result {90 {port 0.0} 90 {bias1 3.3}}

    test nodal-3.4 {without a transient command the worst decay is left open} -body {
        set result [settled {{10 linear} {20 transient} {30 linear}} {{15 linear} {25 linear} {35 linear}}]
        list [dict get $result decay_ns] [dict get $result end 0.0 decays gate1 decay_ns]
    } -result {{} {}}

    test nodal-3.5 {a transient command that leaves a net out fails} -body {
        settled {{10 linear} {20 transient} {30 transient}} {{15 linear} {25 linear} {35 linear}} \
            [list [namespace current]::stub {120}]
    } -returnCodes error -result {no transient decay for bias1 at vtune 0.0}

    test nodal-3.6 {a garbled transient decay fails} -body {
        settled {{10 linear} {20 transient} {30 linear}} {{15 linear} {25 linear} {35 linear}} \
            [list [namespace current]::stub {1.2.3}]
    } -returnCodes error -result {transient decay for gate1 at vtune 0.0 is 1.2.3}

    test nodal-3.8 {a stopped transient run leaves later nets open and the net that stopped it is the worst} -body {
        set result [settled {{10 linear} {250 transient} {30 transient}} {{15 linear} {25 linear} {35 linear}} \
            [list [namespace current]::stub {250 not_run}]]
        list [dict get $result decay_ns] [dict get $result worst_net] [dict get $result end 0.0 decays bias1 decay_ns] \
            [dict get $result stopped]
    } -result {250 {gate1 0.0} {} 1}

    test nodal-3.7 {the transient path runs the pulse test of the design point's netlist} -body {
        set design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
        set condition [dict merge [dict get [lubnis::spec::corners [file join $root signoff neg_inductor.limits.toml]] tt] {vdd 3.3}]
        file delete -force [file join $output transient]
        set found [lubnis::nodal::transient $design $condition [file join $output transient] 2 {} {{3.3 gate2}}]
        set decay [dict get $found {3.3 gate2}]
        list [dict keys $found] [expr {$decay > 1 && $decay < 100}] \
            [file exists [file join $output transient run vtune3p3 run.log]]
    } -result {{{3.3 gate2}} 1 1}

    # WORST CONDITION
    test nodal-4.1 {worst conditions are found in either order} -body {
        set one {ratio 1.52 flat_dev_pct 9 q_min 3.4 decay_ns 120 idd_ma 3.1}
        set two {ratio 1.51 flat_dev_pct 10 q_min 3.5 decay_ns 110 idd_ma 3.2}
        set forward [lubnis::nodal::worst [dict create tt $one ss_hot $two]]
        set backward [lubnis::nodal::worst [dict create ss_hot $two tt $one]]
        list [expr {$forward eq $backward || [lsort -stride 2 $forward] eq [lsort -stride 2 $backward]}] \
            [dict get $forward ratio] [dict get $forward flat_dev_pct] [dict get $forward q_min] \
            [dict get $forward decay_ns] [dict get $forward idd_ma]
    } -result {1 {1.51 ss_hot} {10 ss_hot} {3.4 tt} {120 tt} {3.2 ss_hot}}

    test nodal-4.2 {a missing or garbled figure fails the worst pick} -body {
        list [catch {lubnis::nodal::worst {tt {ratio 1.5 flat_dev_pct 9 q_min 3 idd_ma 3}}} message] $message \
            [catch {lubnis::nodal::worst {tt {ratio 1.5 flat_dev_pct 9 q_min x decay_ns 1 idd_ma 3}}} message] $message
    } -result {1 {tt has no decay_ns} 1 {tt: q_min is 'x'}}

    # DC POINT AGAINST AN OPERATING POINT
    # The committed design point at the three corners and at ss, -40 C, 3.0 V.
    # Listed misses, each with its cause in doc/model.rst:
    # - the tank at ff_cold, ss_hot and ss_cold (11 to 20 mV): it rests where
    #   inverter 1's current meets the 58 uS hold, so 0.1 % of inverter 1's
    #   current moves it by 15 mV, and ngspice's inverter 1 differs by that
    #   much from twice its one-finger replica, which the per-um tables make
    #   equal;
    # - the bref reference's current at ss_hot and ss_cold (6 to 8 %): its
    #   1.625 and 4.125 um fingers are narrower than the tables' 6.5 and
    #   16.5 um ones.
    variable dc_misses {
        tt {}
        ff_cold {{v vtune0 tank} {v vtune0 hold_switch} {v vtune3p3 tank}}
        ss_hot {{v vtune0 tank} {v vtune0 hold_switch} {id vtune0 reference_n} {id vtune0 reference_p} {id vtune3p3 reference_n} {id vtune3p3 reference_p}}
        ss_cold {{v vtune0 tank} {v vtune0 hold_switch} {id vtune0 reference_n} {id vtune0 reference_p} {id vtune3p3 reference_n} {id vtune3p3 reference_p}}
    }

    proc conditions {} {
        variable root
        set corners [dict merge [lubnis::spec::corners [file join $root signoff neg_inductor.limits.toml]] \
            [lubnis::spec::corners [file join $root targets crossings.toml]]]
        set found [dict create]
        foreach {name vdd} {tt 3.3 ff_cold 3.3 ss_hot 3.3 ss_cold 3.0} {
            dict set found $name [dict merge [dict get $corners $name] [dict create vdd $vdd]]
        }
        return $found
    }

    proc operating_points {} {
        variable operating_points
        variable root
        variable output
        if {![info exists operating_points]} {
            set design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
            set operating_points [lubnis::confirm::run [lubnis::netlist::block $design] [conditions] \
                [lubnis::confirm::plan $design op] [file join $output op] 4]
        }
        return $operating_points
    }

    proc dc_misses {name} {
        variable root
        set design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
        set devices [lubnis::nodal::devices [lubnis::netlist::block $design]]
        set condition [dict get [conditions] $name]
        set tables [lubnis::nodal::tables [file join $root build tables] $name]
        set passives [lubnis::passives::parameters $condition]
        set measured [dict get [operating_points] $name]
        set misses {}
        set start {}
        foreach vtune {0.0 3.3} end {vtune0 vtune3p3} {
            set start [dict get [lubnis::nodal::solve_dc $devices $tables $passives [dict get $condition vdd] $vtune $start] voltages]
            set operating [lubnis::nodal::operating $devices $tables $passives $start]
            set voltages [dict create]
            foreach net [lubnis::netlist::nets $design] {
                dict set voltages $net [dict get $start $net]
            }
            set currents [dict create]
            foreach device [dict get $operating devices] {
                dict set currents [string range [dict get $device name] 1 end] [dict get $device current]
            }
            foreach row [lubnis::nodal::dc_rows $voltages $currents [dict get $operating supply] $measured $end] {
                set line [lubnis::nodal::compare_line {*}$row found $name]
                if {[string match "*outside*" $line]} {
                    lappend misses [lindex $row 0]
                    puts "    $name: $line"
                }
            }
        }
        return $misses
    }

    foreach name {tt ff_cold ss_hot ss_cold} {
        test nodal-5.$name "DC point within 10 mV (20 mV at cascode sources) and 5 % of an operating point at $name, listed misses apart" -body {
            dc_misses $name
        } -result [dict get $dc_misses $name]
    }

    test nodal-5.5 {a node or current missing from the operating point fails} -body {
        list [catch {lubnis::nodal::dc_rows {tank 1.5} {} 1e-3 {op.vtune0.idd_ma 1.0} vtune0} message] $message \
            [catch {lubnis::nodal::dc_rows {} {inverter1_n 1e-3} 1e-3 {op.vtune0.idd_ma 1.0} vtune0} message] $message
    } -result {1 {the operating point has no voltage of tank} 1 {the operating point has no current of inverter1_n}}

    test nodal-5.6 {a node 11 mV off reads outside, 9 mV within, and an off device passes on its floor} -body {
        set measured {op.vtune0.idd_ma 1.0 op.vtune0.tank.v 1.500 op.vtune0.source_n1.v 0.700 op.vtune0.off.id_ma 1e-12}
        set found {}
        foreach row [lubnis::nodal::dc_rows {tank 1.511 source_n1 0.719} {off 1e-7} 1.049e-3 $measured vtune0] {
            lappend found [lrange [lubnis::nodal::compare_line {*}$row misses tt] end-2 end]
        }
        set found
    } -result {{within 5 %} {outside 10 mV} {within 20 mV} {within 5 %}}

    # STABILITY WITH THE FIXTURE
    # The design point at tt with its pulse load: the 1 uF fixture's pole
    # near -230 1/s lies ten decades below the fastest, and the loop with a
    # 1 nF fixture is unstable.
    proc loaded_poles {vtune capacitance} {
        variable root
        variable output
        set design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
        set devices [lubnis::nodal::devices [lubnis::netlist::block $design]]
        set tables [lubnis::nodal::tables [file join $root build tables] tt]
        set passives [lubnis::passives::parameters {process tt temp 27 res typical cap typical}]
        set voltages [dict get [lubnis::nodal::solve_dc $devices $tables $passives 3.3 $vtune] voltages]
        set elements [lubnis::nodal::elements $devices $tables $passives $voltages]
        lassign [lubnis::nodal::impedance [lubnis::nodal::matrices $elements] port 100e6] real imaginary
        set inductance [expr {abs($imaginary) / (2.0 * acos(-1) * 100e6)}]
        set system [lubnis::nodal::matrices [lubnis::nodal::antenna $elements [expr {$inductance / 2}] [expr {abs($real) / 2}] $capacitance]]
        set poles [lubnis::matrix::eigenvalues [dict get [lubnis::matrix::state [dict get $system g] [dict get $system c]] A]]
        set path [file join $output eigen_tt_${vtune}_$capacitance.txt]
        lubnis::matrix::write_check $path [dict get $system g] [dict get $system c] $poles
        set status [catch {exec python3 [file join $root checks eigen_numpy.py] $path} message]
        list [lubnis::nodal::verdict $poles] [lindex $poles end 0] [lindex $poles 0] $status
    }

    foreach vtune {0.0 3.3} {
        test nodal-6.1.$vtune "with the 1 uF fixture the loaded block is stable at vtune $vtune, numpy agreeing" -body {
            lassign [loaded_poles $vtune 1e-6] verdict fastest rightmost status
            list $verdict [expr {[lindex $rightmost 0] > -1e3 && [lindex $rightmost 0] < -10}] [expr {$fastest < -1e10}] $status
        } -result {stable 1 1 0}

        test nodal-6.2.$vtune "with a 1 nF fixture the loaded block is unstable at vtune $vtune, numpy agreeing" -body {
            lassign [loaded_poles $vtune 1e-9] verdict fastest rightmost status
            list $verdict [expr {[lindex $rightmost 0] > 1e6}] $status
        } -result {unstable 1 0}
    }

    test nodal-6.3 {verdicts with unequal poles in both orders and on the axis} -body {
        list [lubnis::nodal::verdict {{-1 0} {-1e9 5e9} {-1e9 -5e9}}] [lubnis::nodal::verdict {{-1e9 5e9} {-1e9 -5e9} {-1 0}}] \
            [lubnis::nodal::verdict {{-1e9 0} {2 0}}] [lubnis::nodal::verdict {{2 0} {-1e9 0}}] \
            [lubnis::nodal::verdict {{-1e9 0} {1e-4 3e6} {1e-4 -3e6}}]
    } -result {stable stable unstable unstable undecided}

    # JACOBIAN
    # The table slopes of the channel current against differences of the
    # current itself, for an NMOS, a PMOS, a swapped device and a diode.
    proc slopes_against_differences {device voltages} {
        variable root
        set condition [dict get [lubnis::spec::conditions $root] tt]
        set tables [lubnis::nodal::tables [file join $root build tables] tt $condition]
        set slopes [lubnis::nodal::channel_slopes $tables $device $voltages]
        set current [lubnis::nodal::channel $tables $device $voltages]
        set found {}
        foreach node [lsort -unique [dict get $device nodes]] {
            if {$node in {vss vdd}} {
                continue
            }
            set moved $voltages
            dict set moved $node [expr {[dict get $voltages $node] + 1e-6}]
            set difference [expr {([lubnis::nodal::channel $tables $device $moved] - $current) / 1e-6}]
            set slope [expr {[dict exists $slopes $node] ? [dict get $slopes $node] : 0.0}]
            lappend found [expr {abs($slope - $difference) <= 1e-4 * abs($difference) + 1e-12}]
        }
        return $found
    }

    test nodal-9.1 {channel slopes of an NMOS, a PMOS, a swapped NMOS and a diode match differences} -body {
        set nmos {name xn kind nmos nodes {drain gate source vss} w 13.0 l 0.5}
        set pmos {name xp kind pmos nodes {drain gate source vdd} w 33.0 l 0.5}
        set diode {name xd kind nmos nodes {node node source vss} w 6.5 l 1.0}
        list [slopes_against_differences $nmos {drain 1.713 gate 1.561 source 0.317 vss 0.0}] \
            [slopes_against_differences $pmos {drain 1.513 gate 1.561 source 3.013 vdd 3.3}] \
            [slopes_against_differences $nmos {drain 0.217 gate 1.561 source 0.613 vss 0.0}] \
            [slopes_against_differences $diode {node 1.237 source 0.213 vss 0.0}]
    } -result {{1 1 1} {1 1 1} {1 1 1} {1 1}}

    # CONDITIONS
    test nodal-10.1 {at a kit-law condition every resistor's conductance scales by about the inverse factor} -body {
        set design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
        set conditions [lubnis::spec::conditions $root]
        set found {}
        foreach name {ff_cold ff_cold_law} {
            set condition [dict get $conditions $name]
            set devices [lubnis::nodal::devices [lubnis::netlist::block $design $condition]]
            set passives [lubnis::passives::parameters $condition]
            foreach device $devices {
                if {[dict get $device kind] eq "resistor"} {
                    dict set found $name [dict get $device name] \
                        [dict get [lubnis::passives::resistor $passives [dict get $device w] [dict get $device l]] r]
                }
            }
        }
        set factor [lubnis::passives::law [lubnis::passives::parameters [dict get $conditions ff_cold_law]]]
        set ratios [lmap {name value} [dict get $found ff_cold_law] {
            expr {$value / [dict get $found ff_cold $name] / $factor}
        }]
        list [near $factor 1.1622075 1e-9] [expr {[tcl::mathfunc::min {*}$ratios] > 0.98}] [expr {[tcl::mathfunc::max {*}$ratios] <= 1.0}]
    } -result {near 1 1}

    proc ac_files {name model simulated} {
        variable output
        set folder [file join $output ac_table $name]
        file delete -force $folder
        file mkdir [file join $folder tt]
        set channel [open [file join $folder tt figures.tsv] w]
        puts $channel "figure\tvalue"
        dict for {figure value} $model {
            puts $channel "$figure\t$value"
        }
        close $channel
        set channel [open [file join $folder simulated.tsv] w]
        puts $channel "condition\tfigure\tvalue"
        dict for {figure value} $simulated {
            puts $channel "tt\t$figure\t$value"
        }
        close $channel
        return $folder
    }

    proc ac_misses {model simulated} {
        variable root
        set folder [ac_files misses $model $simulated]
        set text [lubnis::nodal::ac_table $folder [file join $folder simulated.tsv] \
            [dict create tt [dict get [lubnis::spec::conditions $root] tt]] \
            [lubnis::spec::limits [file join $root signoff neg_inductor.limits.toml]]]
        set line [lindex [split $text \n] 1]
        string range $line [string last "  " $line]+2 end
    }

    variable ac_model {lneg_low_nh 250 lneg_high_nh 400 flat_dev_pct 14.9 q_min 3.01 ratio 1.51 idd_ma 5.9}
    variable ac_simulated {zin.lneg_low_nh 250 zin.lneg_high_nh 400 zin.flat_dev_pct 15.1 zin.q_min 2.99 tune.lneg_ratio 1.49 supply.idd_ma 6.1}

    test nodal-10.2 {the AC table names each row just past its limit on the side that misses it} -body {
        variable ac_model
        variable ac_simulated
        set passing {zin.lneg_low_nh 250 zin.lneg_high_nh 400 zin.flat_dev_pct 14.9 zin.q_min 3.01 tune.lneg_ratio 1.51 supply.idd_ma 5.9}
        list [ac_misses $ac_model $ac_simulated] [ac_misses $ac_model $passing]
    } -result {{none; flat_dev_pct, q_min, ratio, idd_ma} {none; none}}

    test nodal-10.3 {the AC table names a model-side miss and fails on a missing figure} -body {
        variable ac_model
        variable ac_simulated
        set model [dict replace $ac_model q_min 2.99]
        set simulated [dict replace $ac_simulated zin.flat_dev_pct 14.9 zin.q_min 3.01 tune.lneg_ratio 1.51 supply.idd_ma 5.9]
        set line [ac_misses $model $simulated]
        set folder [ac_files missing $ac_model [dict remove $ac_simulated zin.q_min]]
        list $line [catch {lubnis::nodal::ac_table $folder [file join $folder simulated.tsv] \
            [dict create tt {vdd 3.3 law flat}] {}} message] $message
    } -result {{q_min; none} 1 {no zin.q_min in the simulated figures of tt}}

    # COMMITTED REPORT
    # The studied point's figures as the model gave them before it was made
    # fast (tests/cases/model_studied_CORNER.tsv, written by the command in
    # their first line). Every figure must stay within 1e-6 of them, a pole
    # within 1e-6 of its own magnitude.
    proc report_figures {text} {
        set found [dict create]
        foreach line [split $text \n] {
            if {$line eq {} || [string index $line 0] eq "#" || $line eq "figure\tvalue"} {
                continue
            }
            set fields [split $line \t]
            if {[llength $fields] != 2} {
                error "cannot read report line: $line"
            }
            dict set found {*}$fields
        }
        return $found
    }

    proc report_differences {committed fresh} {
        set differences {}
        dict for {figure value} $committed {
            if {![dict exists $fresh $figure]} {
                lappend differences "$figure missing"
                continue
            }
            set other [dict get $fresh $figure]
            if {![string is double -strict $value]} {
                if {$other ne $value} {
                    lappend differences "$figure $other against $value"
                }
                continue
            }
            set scale [expr {abs($value)}]
            if {[regexp {^(.*\.pole[0-9]+)\.(re|im)$} $figure -> pole]} {
                set scale [expr {hypot([dict get $committed $pole.re], [dict get $committed $pole.im])}]
            }
            if {abs($other - $value) > 1e-6 * $scale} {
                lappend differences "$figure $other against $value"
            }
        }
        foreach figure [dict keys $fresh] {
            if {![dict exists $committed $figure]} {
                lappend differences "$figure not in the report"
            }
        }
        return $differences
    }

    foreach corner {tt ff_cold ss_hot} {
        test nodal-8.$corner "every figure of the studied point at $corner within 1e-6 of the committed report" -body {
            set channel [open [file join $cases model_studied_$corner.tsv]]
            set committed [report_figures [read $channel]]
            close $channel
            set design [lubnis::design::load [file join $root tests cases design_studied.tcl]]
            set condition [dict get [lubnis::spec::conditions $root] $corner]
            set tables [lubnis::nodal::tables [file join $root build tables] $corner $condition]
            set result [lubnis::nodal::evaluate $design $condition $tables]
            report_differences $committed [report_figures [lubnis::nodal::figures_text $result $corner test]]
        } -result {}
    }

    test nodal-8.1 {a figure 2e-6 off, a pole off by 2e-6 of its magnitude, and a missing figure are differences} -body {
        set committed {q_min 4.0 vtune0.0.pole3.re -1e3 vtune0.0.pole3.im 1e9 vtune0.0.port.path linear}
        set fresh {q_min 4.000008 vtune0.0.pole3.re -1e3 vtune0.0.pole3.im 1.000002e9 vtune0.0.port.path linear}
        set close {q_min 4.000003 vtune0.0.pole3.re -1.9e3 vtune0.0.pole3.im 1e9 vtune0.0.port.path linear}
        list [report_differences $committed $fresh] [report_differences $committed $close] \
            [report_differences $committed {q_min 4.0 vtune0.0.pole3.re -1e3 vtune0.0.pole3.im 1e9}]
    } -result {{{q_min 4.000008 against 4.0} {vtune0.0.pole3.im 1.000002e9 against 1e9}} {} {{vtune0.0.port.path missing}}}

    # BAD INPUTS
    proc command {args} {
        variable root
        set status [catch {exec env {*}[lrange $args 0 [lsearch $args --]-1] [file join $root bin lubnis] \
            model --nodal --linear --out [file join [set [namespace current]::output] cli] \
            {*}[lrange $args [lsearch $args --]+1 end] 2>@1} message]
        set lines [lsearch -all -inline -not [split [string trim $message] \n] "child process exited abnormally"]
        list $status [lindex $lines end]
    }

    test nodal-7.1 {a missing table fails and names it} -body {
        command -- --tables [file join $output nowhere]
    } -match glob -result {1 {lubnis: no table at */nowhere/nfet_g5v0d10v5_tt.tsv}}

    test nodal-7.2 {a table that does not cover the operating point fails and names the device} -body {
        command -- --tables [file join $cases tables]
    } -result {1 {lubnis: xcascode1_n: vsb 1.65 is outside the table's 0.0 to 0.5}}

    test nodal-7.3 {a garbled table fails} -body {
        set folder [file join $output garbled_tables]
        file delete -force $folder
        file mkdir $folder
        foreach device {pfet_g5v0d10v5 varactor} {
            file copy [file join $cases tables ${device}_tt.tsv] $folder
        }
        file copy [file join $cases tables_bad garbled_value.tsv] [file join $folder nfet_g5v0d10v5_tt.tsv]
        command -- --tables $folder
    } -match glob -result {1 {lubnis: *nfet_g5v0d10v5_tt.tsv:* a field is not a number*}}

    test nodal-7.4 {a garbled design point fails and names the size} -body {
        command -- --design [file join $cases design_garbled.tcl]
    } -result [list 1 "lubnis: [file join $cases design_garbled.tcl] has no inverter1 wp"]

    test nodal-7.5 {a kit named nokit fails} -body {
        command PDK=nokit --
    } -result {1 {lubnis: no kit file at /opt/pdk/nokit/libs.tech/combined/continuous/parameters_fet_tt.spice}}

    test nodal-7.6 {an unknown corner fails and lists the known ones} -body {
        command -- --corner nocorner
    } -result [list 1 "lubnis: no corner nocorner (corners: [join [dict keys [lubnis::spec::conditions $root]] {, }])"]

    test nodal-7.7 {a table of another process or temperature than the condition's fails} -body {
        set condition [dict get [lubnis::spec::conditions $root] ff_hot_3v6]
        list [catch {lubnis::nodal::tables [file join $root build tables] ff_cold $condition} message] $message
    } -match glob -result {1 {*nfet_g5v0d10v5_ff_cold.tsv is for ff at -40 C, not for ff at 85 C}}

    test nodal-7.8 {a condition's tables of its own process and temperature load} -body {
        set condition [dict get [lubnis::spec::conditions $root] ff_hot_3v6]
        dict keys [lubnis::nodal::tables [file join $root build tables] ff_hot $condition]
    } -result {nmos pmos varactor}

    cleanupTests
}
namespace delete lubnis::test::nodal
