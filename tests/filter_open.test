package require tcltest 2.5

namespace eval lubnis::test::filter_open {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build tests filter_open]
    variable faults [file join $root tests faults]
    variable corners {tt ff_cold ss_hot}
    variable runs [dict create]
    variable netlists [dict create]

    uplevel #0 [list source [file join $root tests bench_run.tcl]]

    # HELPERS
    # neg_inductor netlisted from a copy of xschem/ with a patch applied, or
    # none.
    proc netlist {name patch} {
        variable root
        variable output
        variable faults
        variable netlists
        if {[dict exists $netlists $name]} {
            return [dict get $netlists $name]
        }
        set copy [file join $output $name source]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $root xschem] $copy
        file mkdir [file join $copy lib]
        file copy [file join $root lib lubnis] [file join $copy lib lubnis]
        file mkdir [file join $copy design]
        file copy [file join $root design neg_inductor.tcl] [file join $copy design]
        if {$patch ne {}} {
            exec patch -s -d $copy -p1 -i [file join $faults $patch]
        }
        dict set netlists $name [lubnis::test::bench_run::netlist [file join $output $name netlist] neg_inductor $copy]
        dict get $netlists $name
    }

    proc supply {name patch corner} {
        variable output
        variable runs
        set key [list $name $corner]
        if {![dict exists $runs $key]} {
            dict set runs $key [lubnis::test::bench_run::run supply [netlist $name $patch] $corner \
                [file join $output $name $corner]]
        }
        dict get $runs $key
    }

    # Largest |figure| over both vtune ends.
    proc offset {figures name} {
        set found {}
        foreach end {vtune0 vtune3p3} {
            if {![dict exists $figures ${name}_${end}_mv]} {
                error "the supply bench printed no ${name}_${end}_mv"
            }
            lappend found [expr {abs([dict get $figures ${name}_${end}_mv])}]
        }
        tcl::mathfunc::max {*}$found
    }

    test filter_open-0.1 {a run whose netlist is missing fails} -body {
        list [catch {lubnis::test::bench_run::run supply [list [file join $output missing.spice]] tt \
            [file join $output missing]} message] [string match {supply at tt: ngspice failed*} $message]
    } -result {1 1}

    # INTACT BLOCK
    foreach corner $corners {
        test filter_open-1.$corner "each gate sits on its bias net at $corner" -body {
            set figures [supply intact {} $corner]
            list [expr {[offset $figures gate1_bias] < 1.0}] [expr {[offset $figures gate2_bias] < 1.0}]
        } -result {1 1}
    }

    # ONE FILTER RESISTOR OPEN
    # Only the opened filter's gate leaves its bias; the rshunt option holds
    # the floating gate at a defined voltage.
    foreach stage {1 2} other {2 1} {
        foreach corner $corners {
            test filter_open-2.$stage.$corner "gate $stage loses its bias at $corner with its filter resistor open" -body {
                set figures [supply open$stage hpf_gate${stage}_resistor_open_schematic.patch $corner]
                list [expr {[offset $figures gate${stage}_bias] > 500.0}] \
                    [expr {[offset $figures gate${other}_bias] < 1.0}]
            } -result {1 1}
        }
    }

    cleanupTests
}
namespace delete lubnis::test::filter_open
