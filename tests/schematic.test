package require tcltest 2.5

namespace eval lubnis::test::schematic {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root xschem netlist.sh]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests schematic]

    # name, size keys, model, drain gate source body
    variable devices {
        XM_n1 {inverter1 wn fingers_n nfet_g5v0d10v5 {tank gate1 vss vss}}
        XM_p1 {inverter1 wp fingers_p pfet_g5v0d10v5 {tank gate1 vdd vdd}}
        XM_n2 {inverter2 wn fingers_n nfet_g5v0d10v5 {port gate2 vss vss}}
        XM_p2 {inverter2 wp fingers_p pfet_g5v0d10v5 {port gate2 vdd vdd}}
    }

    # HELPERS
    proc netlist {name args} {
        variable script
        variable output
        set directory [file join $output $name]
        file delete -force $directory
        set home [file join $directory home]
        file mkdir $home
        exec env -u LUBNIS_DESIGN HOME=$home LUBNIS_NETLIST_DIR=$directory \
            {*}$args bash $script 2>@1
        file join $directory inverter_pair.spice
    }

    proc nominal {} {
        variable nominal
        if {![info exists nominal]} {
            set nominal [netlist nominal]
        }
        return $nominal
    }

    source [file join $root lib lubnis design.tcl]
    proc design {path} {
        lubnis::design::load $path
    }

    proc parse {path} {
        set channel [open $path]
        set text [string map {"\n+" " "} [read $channel]]
        close $channel
        set parsed {}
        foreach line [split $text \n] {
            if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)} \
                    $line -> name drain gate source body model]} {
                continue
            }
            set entry [dict create model $model nodes [list $drain $gate $source $body]]
            foreach parameter {W L nf} {
                if {[regexp "\\s$parameter=(\\S+)" $line -> value]} {
                    dict set entry $parameter $value
                }
            }
            dict set parsed $name $entry
        }
        return $parsed
    }

    # Mismatches between the netlist and a design point, as name, parameter,
    # netlist value, design value.
    proc mismatches {path design} {
        variable devices
        set parsed [parse $path]
        set found {}
        dict for {name device} $devices {
            lassign $device inverter width fingers
            set wanted [dict create \
                W [lubnis::design::size $design inverter_pair $inverter $width] \
                L [lubnis::design::size $design inverter_pair $inverter l] \
                nf [lubnis::design::size $design inverter_pair $inverter $fingers]]
            dict for {parameter value} $wanted {
                if {![dict exists $parsed $name $parameter]} {
                    lappend found [list $name $parameter missing $value]
                } elseif {[dict get $parsed $name $parameter] != $value} {
                    lappend found [list $name $parameter [dict get $parsed $name $parameter] $value]
                }
            }
        }
        return $found
    }

    # NOMINAL DESIGN
    test schematic-1.1 {subckt line carries the ports in symbol order} -body {
        set channel [open [nominal]]
        set text [read $channel]
        close $channel
        regexp -line {^\.subckt .*$} $text line
        set line
    } -result {.subckt inverter_pair gate1 tank gate2 port vdd vss}

    test schematic-1.2 {every device has the W, L and nf of the design point} -body {
        mismatches [nominal] [design [file join $root design neg_inductor.tcl]]
    } -result {}

    test schematic-1.3 {devices use the thick-oxide models and connect as two inverters} -body {
        set parsed [parse [nominal]]
        set found {}
        dict for {name device} $devices {
            lassign $device inverter width fingers model nodes
            if {![dict exists $parsed $name]} {
                lappend found [list $name missing]
                continue
            }
            if {[dict get $parsed $name model] ne $model
                    || [dict get $parsed $name nodes] ne $nodes} {
                lappend found [list $name [dict get $parsed $name]]
            }
        }
        list [dict size $parsed] $found
    } -result {4 {}}

    # CHANGED DESIGN
    test schematic-2.1 {a narrowed NMOS in inverter 1 reaches the netlist alone} -body {
        set path [netlist narrow LUBNIS_DESIGN=[file join $cases design_narrow.tcl]]
        set parsed [parse $path]
        list [dict get $parsed XM_n1 W] [dict get $parsed XM_n2 W] \
            [mismatches $path [design [file join $cases design_narrow.tcl]]]
    } -result {8.67 26.0 {}}

    # BAD DESIGN
    test schematic-3.1 {a missing design file fails} -body {
        set status [catch {
            netlist missing LUBNIS_DESIGN=[file join $output missing.tcl]
        } message options]
        list $status [lindex [dict get $options -errorcode] 0] \
            [string match {*could not read*missing.tcl*} $message]
    } -result {1 CHILDSTATUS 1}

    test schematic-3.2 {a design file without a PMOS width fails} -body {
        set status [catch {
            netlist garbled LUBNIS_DESIGN=[file join $cases design_garbled.tcl]
        } message options]
        list $status [lindex [dict get $options -errorcode] 0] \
            [string match {*has no inverter_pair inverter1 wp*} $message]
    } -result {1 CHILDSTATUS 1}

    cleanupTests
}
namespace delete lubnis::test::schematic
