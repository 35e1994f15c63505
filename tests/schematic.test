package require tcltest 2.5

foreach file {spec tables design passives netlist} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::schematic {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root xschem netlist.sh]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests schematic]
    variable committed [file join $root design neg_inductor.tcl]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable kit $::env(PDK)
    variable netlists [dict create]
    file delete -force $output
    file mkdir $output

    variable pins {
        inverter_pair {gate1 tank gate2 port vcn vcp source_n1 source_p1 vdd vss}
        bias_replica {bias1 bias2 bref vcn vcp replica_source_n1 replica_source_p1 vdd vss}
        cascode_bias {vcn vcn_source vcp vcp_source vdd vss}
        tank_hold {tank bref hold_switch vtune vss}
        hpf_gate1 {port gate1 bias1 vss}
        hpf_gate2 {tank gate2 bias2 vss}
        varactor {tank vtune vdd vss}
        neg_inductor {port vtune vdd vss}
    }

    # Devices of each cell as instance, part, kind and nodes. Kinds n and p
    # are the two sides of a pair part.
    variable devices {
        inverter_pair {
            XM_p1 {inverter1 p {source_p1 gate1 vdd vdd}}
            XM_cp1 {cascode1 p {tank vcp source_p1 source_p1}}
            XM_cn1 {cascode1 n {tank vcn source_n1 vss}}
            XM_n1 {inverter1 n {source_n1 gate1 vss vss}}
            XM_p2 {inverter2 p {port gate2 vdd vdd}}
            XM_n2 {inverter2 n {port gate2 vss vss}}
        }
        bias_replica {
            XM_replica1_p {replica1 p {replica_source_p1 bias1 vdd vdd}}
            XM_replica1_cascode_p {replica1_cascode p {bias1 vcp replica_source_p1 replica_source_p1}}
            XM_replica1_cascode_n {replica1_cascode n {bias1 vcn replica_source_n1 vss}}
            XM_replica1_n {replica1 n {replica_source_n1 bias1 vss vss}}
            XM_replica2_p {replica2 p {bias2 bias2 vdd vdd}}
            XM_replica2_n {replica2 n {bias2 bias2 vss vss}}
            XC_replica2 {replica2_capacitor capacitor {bias2 vss}}
            XM_reference_p {reference p {bref bref vdd vdd}}
            XM_reference_n {reference n {bref bref vss vss}}
        }
        cascode_bias {
            XR_vcn {vcn_resistor resistor {vdd vcn vss}}
            XM_vcn_diode {vcn_diode nmos {vcn vcn vcn_source vss}}
            XR_vcn_source {vcn_source_resistor resistor {vcn_source vss vss}}
            XC_vcn {vcn_capacitor capacitor {vcn vss}}
            XR_vcp {vcp_resistor resistor {vcp vss vss}}
            XM_vcp_diode {vcp_diode pmos {vcp vcp vcp_source vdd}}
            XR_vcp_source {vcp_source_resistor resistor {vdd vcp_source vss}}
            XC_vcp {vcp_capacitor capacitor {vcp vdd}}
        }
        tank_hold {
            XR_hold_fixed {hold_fixed resistor {tank bref vss}}
            XR_hold_switched {hold_switched resistor {tank hold_switch vss}}
            XM_hold_switch {hold_switch nmos {hold_switch vtune bref vss}}
        }
        hpf_gate1 {
            XC_filter1 {filter1_capacitor capacitor {port gate1}}
            XR_filter1 {filter1_resistor resistor {gate1 bias1 vss}}
        }
        hpf_gate2 {
            XC_filter2 {filter2_capacitor capacitor {tank gate2}}
            XR_filter2 {filter2_resistor resistor {gate2 bias2 vss}}
        }
        varactor {
            XM_varactor {varactor pmos {vtune tank vtune vdd}}
            XC_tank {tank_capacitor capacitor {tank vss}}
        }
    }

    variable instances {
        x_pair inverter_pair x_replica bias_replica x_cascode_bias cascode_bias x_hold tank_hold
        x_filter1 hpf_gate1 x_filter2 hpf_gate2 x_varactor varactor
    }

    variable nets {
        port gate1 tank gate2 bias1 bias2 bref hold_switch vcn vcn_source vcp vcp_source
        source_n1 source_p1 replica_source_n1 replica_source_p1
    }

    # HELPERS
    proc netlist {name cell args} {
        variable script
        variable output
        set directory [file join $output $name]
        file delete -force $directory
        set home [file join $directory home]
        file mkdir $home
        exec env -u LUBNIS_DESIGN HOME=$home LUBNIS_NETLIST_DIR=$directory \
            {*}$args bash $script $cell 2>@1
        file join $directory $cell.spice
    }

    # Netlist of a cell at the committed design point, made once.
    proc nominal {cell} {
        variable netlists
        if {![dict exists $netlists $cell]} {
            dict set netlists $cell [netlist nominal_$cell $cell]
        }
        dict get $netlists $cell
    }

    proc design {path} {
        lubnis::design::load $path
    }

    proc contents {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Subcircuits of a netlist text as cell -> pins, elements and strangers.
    # An element is a device (a kit model) or an instance of a cell.
    proc subckts {text} {
        set cells [dict create]
        set cell {}
        foreach line [split [string map {"\n+" " "} $text] \n] {
            set line [string trim $line]
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell ports]} {
                dict set cells $cell [dict create pins $ports elements {} strangers {}]
                continue
            }
            if {[regexp {^\.ends} $line]} {
                set cell {}
                continue
            }
            if {$cell eq {} || $line eq {} || [string index $line 0] in {* .}} {
                continue
            }
            if {![regexp {^[xX]} $line]} {
                dict with cells $cell {
                    lappend strangers $line
                }
                continue
            }
            set tokens [regexp -all -inline {\S+} $line]
            set name [lindex $tokens 0]
            set ends [lsearch -glob $tokens *=*]
            if {$ends < 0} {
                set ends [llength $tokens]
            }
            set called [lindex $tokens $ends-1]
            set nodes [lrange $tokens 1 $ends-2]
            set parameters [dict create]
            foreach parameter {W L nf m MF mult} {
                if {[regexp "\\s$parameter=(\\S+)" $line -> value]} {
                    dict set parameters $parameter $value
                }
            }
            if {[regexp {^sky130_fd_pr__(\S+)$} $called -> model]} {
                set element [dict create kind device model $model nodes $nodes parameters $parameters]
            } else {
                set element [dict create kind instance cell $called nodes $nodes]
            }
            dict set cells $cell elements $name $element
        }
        return $cells
    }

    # Parameters a device should carry at a design point.
    proc wanted {design part kind} {
        set length [lubnis::design::size $design $part l]
        switch -- $kind {
            n - p {
                set model [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
                dict create model $model W [lubnis::design::size $design $part w$kind] L $length \
                    nf [lubnis::design::size $design $part fingers_$kind] m 1
            }
            nmos - pmos {
                set model [expr {$kind eq "nmos" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
                dict create model $model W [lubnis::design::size $design $part w] L $length \
                    nf [lubnis::design::size $design $part fingers] m 1
            }
            resistor {
                dict create model res_xhigh_po W [lubnis::design::size $design $part w] L $length \
                    mult 1 m 1
            }
            capacitor {
                set count [expr {[dict exists $design $part count] ? [dict get $design $part count] : 1}]
                dict create model cap_mim_m3_1 W [lubnis::design::size $design $part w] L $length \
                    MF $count m $count
            }
        }
    }

    # Differences between a cell's devices in a netlist and the design point,
    # as instance, field, netlist value, wanted value.
    proc mismatches {path cell design} {
        variable devices
        set cells [subckts [contents $path]]
        if {![dict exists $cells $cell]} {
            return [list [list $cell subckt missing]]
        }
        set elements [dict get $cells $cell elements]
        set found {}
        dict for {name device} [dict get $devices $cell] {
            lassign $device part kind nodes
            if {![dict exists $elements $name]} {
                lappend found [list $name missing]
                continue
            }
            set element [dict get $elements $name]
            if {[dict get $element kind] ne "device"} {
                lappend found [list $name kind [dict get $element kind] device]
                continue
            }
            if {[dict get $element nodes] ne $nodes} {
                lappend found [list $name nodes [dict get $element nodes] $nodes]
            }
            dict for {field value} [wanted $design $part $kind] {
                if {$field eq "model"} {
                    set have [dict get $element model]
                } elseif {[dict exists $element parameters $field]} {
                    set have [dict get $element parameters $field]
                } else {
                    lappend found [list $name $field missing $value]
                    continue
                }
                set numeric [expr {[string is double -strict $have] && [string is double -strict $value]}]
                if {$numeric ? $have != $value : $have ne $value} {
                    lappend found [list $name $field $have $value]
                }
            }
        }
        foreach name [dict keys $elements] {
            if {![dict exists $devices $cell $name]} {
                lappend found [list $name unexpected]
            }
        }
        foreach line [dict get $cells $cell strangers] {
            lappend found [list stranger $line]
        }
        return $found
    }

    proc pin_order {cell} {
        variable root
        set order {}
        foreach {-> name} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)} \
                [contents [file join $root xschem $cell.sym]]] {
            lappend order $name
        }
        return $order
    }

    # Devices of a cell with the hierarchy below it expanded, as a dict from
    # model, W, L, nf and nodes to the summed multiplier. Nets inside a
    # subcircuit that are not its pins take the instance path as a prefix.
    proc flatten {cells cell nodes {prefix {}}} {
        set pins [dict get $cells $cell pins]
        if {[llength $pins] != [llength $nodes]} {
            error "$prefix$cell has [llength $pins] pins and [llength $nodes] nodes"
        }
        set map [dict create]
        foreach pin $pins node $nodes {
            dict set map $pin $node
        }
        set flat [dict create]
        dict for {name element} [dict get $cells $cell elements] {
            set mapped {}
            foreach node [dict get $element nodes] {
                lappend mapped [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
            }
            if {[dict get $element kind] eq "instance"} {
                set called [dict get $element cell]
                if {![dict exists $cells $called]} {
                    error "$prefix$name calls $called, which the netlist does not hold"
                }
                dict for {key multiplier} [flatten $cells $called $mapped $prefix$name.] {
                    dict incr flat $key $multiplier
                }
                continue
            }
            set parameters [dict get $element parameters]
            set key [list [dict get $element model]]
            foreach parameter {W L} {
                lappend key [format %.6g [dict get $parameters $parameter]]
            }
            lappend key [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : "-"}] $mapped
            set multiplier [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
            if {![string is integer -strict $multiplier] || $multiplier < 1} {
                error "$prefix$name has m=$multiplier"
            }
            dict incr flat $key $multiplier
        }
        return $flat
    }

    proc sorted {flat} {
        set rows {}
        dict for {key multiplier} $flat {
            lappend rows [list {*}$key m=$multiplier]
        }
        lsort $rows
    }

    # OPERATING POINT
    # The schematic's neg_inductor beside lubnis::netlist::block of the same
    # design point, each with its own supplies, at both vtune ends. The
    # differences are taken inside ngspice because echo prints six digits.
    # Net differences are in volts and the supply current's is relative, so
    # both are held to 1e-6.
    proc operating {corner} {
        variable root
        variable output
        variable committed
        variable kit
        variable nets
        variable operating
        if {[info exists operating($corner)]} {
            return $operating($corner)
        }
        set conditions [lubnis::spec::conditions $root]
        set block [lubnis::netlist::block [design $committed]]
        set block [string map {".subckt neg_inductor " ".subckt neg_inductor_block "
            ".ends neg_inductor" ".ends neg_inductor_block"} $block]
        set models [file join [lubnis::tables::models $kit] continuous]
        set lines [list "* schematic against block at $corner" \
            [lubnis::tables::header [dict get $conditions $corner] $kit] \
            ".include [file join $models models_resistors.spice]" \
            ".include [file join $models models_capacitors.spice]" \
            ".option rshunt=1e12" {} [string trim [contents [nominal neg_inductor]]] {} $block {}]
        foreach side {schematic block} cell {neg_inductor neg_inductor_block} {
            lappend lines "vdd_$side vdd_$side 0 3.3" "vtune_$side vtune_$side 0 0" \
                "x$side port_$side vtune_$side vdd_$side 0 $cell"
        }
        lappend lines {} .control
        foreach vtune {0 3.3} {
            lappend lines "alter vtune_schematic dc = $vtune" "alter vtune_block dc = $vtune" op
            foreach net $nets {
                foreach side {schematic block} {
                    lappend lines "let $side = v([expr {$net eq "port" ? "port_$side" : "x$side.$net"}])"
                }
                lappend lines "let difference = schematic - block" \
                    "echo \"$vtune $net \$&schematic \$&block \$&difference\""
            }
            lappend lines "let schematic = -i(vdd_schematic)" "let block = -i(vdd_block)" \
                "let difference = (schematic - block) / block" \
                "echo \"$vtune idd \$&schematic \$&block \$&difference\"" "destroy all"
        }
        lappend lines .endc .end

        set folder [file join $output operating_$corner]
        file mkdir $folder
        set channel [open [file join $folder deck.spice] w]
        puts $channel [join $lines \n]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $channel
        set here [pwd]
        cd $folder
        try {
            set log [exec env OMP_NUM_THREADS=1 ngspice -b deck.spice 2>@1]
        } finally {
            cd $here
        }
        set channel [open [file join $folder run.log] w]
        puts $channel $log
        close $channel

        set figures [dict create]
        set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
        foreach vtune {0 3.3} {
            foreach name [concat $nets idd] {
                if {![regexp -line "^$vtune $name ($number) ($number) ($number)\$" $log -> first second difference]} {
                    error "ngspice printed no $name at vtune $vtune (see [file join $folder run.log])"
                }
                dict set figures $vtune $name [list $first $second $difference]
            }
        }
        set operating($corner) $figures
    }

    # NOMINAL DESIGN
    dict for {cell order} $pins {
        test schematic-1.1.$cell "$cell netlists headless at the committed design point" -body {
            file exists [nominal $cell]
        } -result 1

        test schematic-1.2.$cell "$cell symbol, netlist and hierarchy carry the pins in order" -body {
            regexp -line {^\.subckt .*$} [contents [nominal $cell]] own
            set hierarchy [subckts [contents [nominal neg_inductor]]]
            list [pin_order $cell] $own [dict get $hierarchy $cell pins]
        } -result [list $order ".subckt $cell $order" $order]
    }

    dict for {cell -} $devices {
        test schematic-1.3.$cell "every device of $cell has the model, nodes and sizes of the design point" -body {
            set design [design $committed]
            list [mismatches [nominal $cell] $cell $design] [mismatches [nominal neg_inductor] $cell $design]
        } -result {{} {}}
    }

    test schematic-1.4 {the top cell holds one instance of each cell on the nets of its pins} -body {
        set elements [dict get [subckts [contents [nominal neg_inductor]]] neg_inductor elements]
        set found {}
        dict for {name element} $elements {
            set cell [dict get $element cell]
            if {![dict exists $instances $name] || [dict get $instances $name] ne $cell
                    || [dict get $element nodes] ne [dict get $pins $cell]} {
                lappend found [list $name $element]
            }
        }
        list [lsort [dict keys $elements]] $found
    } -result [list [lsort {x_pair x_replica x_cascode_bias x_hold x_filter1 x_filter2 x_varactor}] {}]

    test schematic-1.5 {the hierarchy holds kit devices and its own cells only} -body {
        set found {}
        dict for {cell held} [subckts [contents [nominal neg_inductor]]] {
            foreach line [dict get $held strangers] {
                lappend found [list $cell $line]
            }
            dict for {name element} [dict get $held elements] {
                if {[dict get $element kind] eq "device"} {
                    if {[dict get $element model] ni {nfet_g5v0d10v5 pfet_g5v0d10v5 res_xhigh_po cap_mim_m3_1}} {
                        lappend found [list $cell $name [dict get $element model]]
                    }
                } elseif {![dict exists $devices [dict get $element cell]]} {
                    lappend found [list $cell $name [dict get $element cell]]
                }
            }
        }
        return $found
    } -result {}

    # AGAINST THE FLAT BLOCK
    test schematic-2.1 {the flattened hierarchy has the devices of lubnis::netlist::block} -body {
        set block [subckts [lubnis::netlist::block [design $committed]]]
        set drawn [subckts [contents [nominal neg_inductor]]]
        set nodes {port vtune vdd vss}
        set flat [sorted [flatten $block neg_inductor $nodes]]
        set hierarchy [sorted [flatten $drawn neg_inductor $nodes]]
        set drawn_only {}
        foreach row $hierarchy {
            if {$row ni $flat} {
                lappend drawn_only $row
            }
        }
        set block_only {}
        foreach row $flat {
            if {$row ni $hierarchy} {
                lappend block_only $row
            }
        }
        list [llength $hierarchy] [llength $flat] $drawn_only $block_only
    } -result {32 32 {} {}}

    foreach corner {tt ss_hot} {
        foreach vtune {0 3.3} {
            test schematic-2.2.$corner.$vtune "operating point of the schematic against the block at $corner, vtune $vtune" -body {
                set found {}
                dict for {name figures} [dict get [operating $corner] $vtune] {
                    lassign $figures schematic block difference
                    if {abs($difference) > 1e-6} {
                        lappend found [list $name $schematic $block $difference]
                    }
                }
                return $found
            } -result {}
        }
    }

    # CHANGED DESIGN
    test schematic-3.1 {a narrowed NMOS in inverter 1 of the older point reaches the netlist alone} -body {
        set path [netlist narrow neg_inductor LUBNIS_DESIGN=[file join $cases design_narrow.tcl]]
        set design [design [file join $cases design_narrow.tcl]]
        set parsed [subckts [contents $path]]
        set found {}
        dict for {cell -} $devices {
            lappend found {*}[mismatches $path $cell $design]
        }
        list [dict get $parsed inverter_pair elements XM_n1 parameters W] \
            [dict get $parsed inverter_pair elements XM_n2 parameters W] \
            [dict get $parsed bias_replica elements XC_replica2 parameters MF] $found
    } -result {4.33 13.0 1 {}}

    # BAD DESIGN
    # Each case netlists the whole hierarchy and must fail with the message
    # that names the fault.

    # The committed design point with the bottom plate of filter 1 on the
    # port, written from the file so it follows every resize.
    proc bottom_case {} {
        variable root
        variable output
        set channel [open [file join $root design neg_inductor.tcl]]
        set text [read $channel]
        close $channel
        if {[regsub -line {^(    filter1_capacitor \{[^\}]*)} $text {\1 bottom port} text] != 1} {
            error "design/neg_inductor.tcl has no filter1_capacitor line"
        }
        file mkdir $output
        set channel [open [file join $output design_bottom_port.tcl] w]
        puts -nonewline $channel $text
        close $channel
    }
    bottom_case

    foreach {number name file pattern} {
        1 {a missing design file} missing.tcl {*could not read*missing.tcl*}
        2 {a design point without inverter 1's PMOS width} design_garbled.tcl {*has no inverter1 wp*}
        3 {a design point with a text width} design_text_width.tcl {*inverter1 wp is wide*}
        4 {a design point with no fingers in inverter 2} design_zero_fingers.tcl {*inverter2 fingers_n is 0*}
        5 {a design point of the plain form} confirm_design_plain.tcl {*draws the tank_hold form, the design point is plain*}
        6 {a design point with degeneration} confirm_design_degenerated.tcl {*does not draw degeneration1*}
        7 {a design point with filter 1's bottom plate on the port} design_bottom_port.tcl
            {*bottom plate of filter1_capacitor on gate1, the design point on port*}
    } {
        test schematic-4.$number "$name fails the netlist" -body {
            set path [expr {$file in {missing.tcl design_bottom_port.tcl} ? [file join $output $file] : [file join $cases $file]}]
            set status [catch {netlist bad_$number neg_inductor LUBNIS_DESIGN=$path} message options]
            list $status [lindex [dict get $options -errorcode] 0] [string match $pattern $message] \
                [file exists [file join $output bad_$number neg_inductor.spice]]
        } -result {1 CHILDSTATUS 1 0}
    }

    # BROKEN TREE
    # A copy of xschem/ with one file removed, netlisted by its own script.
    proc broken {name removed} {
        variable root
        variable output
        variable committed
        set tree [file join $output $name]
        file delete -force $tree
        file mkdir [file join $tree home]
        file copy [file join $root xschem] [file join $tree xschem]
        file link -symbolic [file join $tree lib] [file join $root lib]
        file delete [file join $tree xschem $removed]
        set status [catch {
            exec env HOME=[file join $tree home] LUBNIS_DESIGN=$committed \
                LUBNIS_NETLIST_DIR=[file join $tree build] \
                bash [file join $tree xschem netlist.sh] neg_inductor 2>@1
        } message]
        list $status $message [file exists [file join $tree build neg_inductor.spice]]
    }

    test schematic-5.1 {a missing symbol fails the netlist} -body {
        lassign [broken no_symbol varactor.sym] status message written
        list $status [string match {*missing symbols*} $message] $written
    } -result {1 1 0}

    test schematic-5.2 {a symbol without its schematic fails the netlist} -body {
        lassign [broken no_schematic varactor.sch] status message written
        list $status [string match {*empty .subckt varactor*} $message] $written
    } -result {1 1 0}

    cleanupTests
}
namespace delete lubnis::test::schematic
