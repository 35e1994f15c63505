package require tcltest 2.5

namespace eval lubnis::test::filter_open {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build tests filter_open]
    variable bench [file join $root benches supply.spice]
    variable faults [file join $root tests faults]
    variable corners {tt ff_cold ss_hot}
    variable kit sky130A
    variable runs [dict create]
    variable netlists [dict create]

    foreach file {tables lookup passives spec} {
        source [file join $root lib lubnis $file.tcl]
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set kit $::env(PDK)
    }

    # HELPERS
    # The sign-off configuration's own simulation options, so the floating
    # gate sits where signoff's runs put it.
    proc options {} {
        variable root
        set channel [open [file join $root signoff neg_inductor.toml]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^options = "([^"]*)"} $text -> options]} {
            error "signoff/neg_inductor.toml has no \[spice\] options"
        }
        return $options
    }

    # Netlists neg_inductor from a copy of xschem/ with a patch applied, or
    # none, and returns the netlist.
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
        file mkdir [file join $copy home]
        exec env -u LUBNIS_DESIGN HOME=[file join $copy home] LUBNIS_NETLIST_DIR=[file join $copy netlist] \
            bash [file join $copy xschem netlist.sh] neg_inductor 2>@1
        dict set netlists $name [file join $copy netlist neg_inductor.spice]
        dict get $netlists $name
    }

    # The supply bench at one corner: the bench's title, the kit's models
    # at the corner, the options, the netlist and the rest of the bench.
    # A run that fails or prints a figure that is not a number fails.
    proc supply {name patch corner} {
        variable root
        variable output
        variable bench
        variable kit
        variable runs
        set key [list $name $corner]
        if {[dict exists $runs $key]} {
            return [dict get $runs $key]
        }
        set netlist [netlist $name $patch]
        set condition [dict get [lubnis::spec::conditions $root] $corner]
        set models [file join [lubnis::tables::models $kit] continuous]
        set channel [open $bench]
        set lines [split [read $channel] \n]
        close $channel
        set deck [list [lindex $lines 0] [lubnis::tables::header $condition $kit]]
        foreach file {models_resistors models_capacitors} {
            lappend deck ".include [file join $models $file.spice]"
        }
        lappend deck ".option [options]" ".param vdd=[dict get $condition vdd]" \
            ".include $netlist" {*}[lrange $lines 1 end]

        set folder [file join $output $name $corner]
        file mkdir $folder
        set channel [open [file join $folder run.spice] w]
        puts $channel [join $deck \n]
        close $channel
        # ngspice leaves a model report in its working folder
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.spice 2>@1} log]
        } finally {
            cd $here
        }
        set channel [open [file join $folder run.log] w]
        puts $channel $log
        close $channel
        if {$status != 0 || [regexp -nocase -line {^.*\merror\M.*$} $log]} {
            error "$name at $corner: ngspice failed (see [file join $folder run.log])"
        }
        set figures [dict create]
        foreach line [split $log \n] {
            if {[regexp {^(\w+) = (\S*)$} $line -> figure value]} {
                if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                    error "$name at $corner: $figure is '$value'"
                }
                dict set figures $figure $value
            }
        }
        dict set runs $key $figures
        return $figures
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
