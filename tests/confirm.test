package require tcltest 2.5

foreach file {spec ngspice tables lookup design passives netlist confirm} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::confirm {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests confirm]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable typical {process tt temp 27 res typical cap typical vdd 3.3}
    variable studied [lubnis::design::load [file join $root tests cases design_studied.tcl]]
    variable runs [dict create]
    variable timings [dict create]
    file delete -force $output
    file mkdir $output

    # HELPERS
    proc reference {name} {
        variable cases
        set channel [open [file join $cases $name.spice]]
        set text [read $channel]
        close $channel
        return $text
    }

    # Figures of one block at tt, run once for each block and benches.
    proc confirm {name block benches} {
        variable output
        variable typical
        variable runs
        variable timings
        set key [list $name $benches]
        if {![dict exists $runs $key]} {
            set started [clock milliseconds]
            set figures [lubnis::confirm::run $block [dict create tt $typical] $benches \
                [file join $output $name] 1]
            dict set timings $key [expr {([clock milliseconds] - $started) / 1000.0}]
            dict set runs $key [dict get $figures tt]
        }
        dict get $runs $key
    }

    proc ideal {name benches} {
        confirm $name [reference $name] $benches
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    # Device lines of a block as name -> model, nodes and sizes.
    proc devices {block} {
        set devices [dict create]
        foreach line [split [string map {"\n+ " " "} $block] \n] {
            if {![regexp {^x(\S+) (.*?) (sky130_fd_pr__\S+) (.*)$} $line -> name nodes model sizes]} {
                continue
            }
            set device [dict create model $model nodes $nodes]
            foreach pair $sizes {
                lassign [split $pair =] key value
                dict set device $key $value
            }
            dict set devices $name $device
        }
        return $devices
    }

    # Every device of a form: name, kind, nodes and the design part that
    # sizes it.
    variable tank_hold {
        inverter1_n nfet {source_n1 gate1 vss vss} inverter1
        inverter1_p pfet {source_p1 gate1 vdd vdd} inverter1
        cascode1_n nfet {tank vcn source_n1 vss} cascode1
        cascode1_p pfet {tank vcp source_p1 source_p1} cascode1
        inverter2_n nfet {port gate2 vss vss} inverter2
        inverter2_p pfet {port gate2 vdd vdd} inverter2
        replica1_n nfet {replica_source_n1 bias1 vss vss} replica1
        replica1_p pfet {replica_source_p1 bias1 vdd vdd} replica1
        replica1_cascode_n nfet {bias1 vcn replica_source_n1 vss} replica1_cascode
        replica1_cascode_p pfet {bias1 vcp replica_source_p1 replica_source_p1} replica1_cascode
        replica2_n nfet {bias2 bias2 vss vss} replica2
        replica2_p pfet {bias2 bias2 vdd vdd} replica2
        replica2_capacitor cap {bias2 vss} replica2_capacitor
        reference_n nfet {bref bref vss vss} reference
        reference_p pfet {bref bref vdd vdd} reference
        hold_fixed res {tank bref vss} hold_fixed
        hold_switched res {tank hold_switch vss} hold_switched
        hold_switch nfet {hold_switch vtune bref vss} hold_switch
        filter1_capacitor cap {port gate1} filter1_capacitor
        filter1_resistor res {gate1 bias1 vss} filter1_resistor
        filter2_capacitor cap {tank gate2} filter2_capacitor
        filter2_resistor res {gate2 bias2 vss} filter2_resistor
        varactor pfet {vtune tank vtune vdd} varactor
        tank_capacitor cap {tank vss} tank_capacitor
        vcn_resistor res {vdd vcn vss} vcn_resistor
        vcn_diode nfet {vcn vcn vcn_source vss} vcn_diode
        vcn_source_resistor res {vcn_source vss vss} vcn_source_resistor
        vcn_capacitor cap {vcn vss} vcn_capacitor
        vcp_resistor res {vcp vss vss} vcp_resistor
        vcp_diode pfet {vcp vcp vcp_source vdd} vcp_diode
        vcp_source_resistor res {vdd vcp_source vss} vcp_source_resistor
        vcp_capacitor cap {vcp vdd} vcp_capacitor
    }
    variable plain {
        inverter1_n nfet {tank gate1 vss vss} inverter1
        inverter1_p pfet {tank gate1 vdd vdd} inverter1
        inverter2_n nfet {port gate2 vss vss} inverter2
        inverter2_p pfet {port gate2 vdd vdd} inverter2
        replica1_n nfet {bias1 bias1 vss vss} replica1
        replica1_p pfet {bias1 bias1 vdd vdd} replica1
        replica1_capacitor cap {bias1 vss} replica1_capacitor
        replica2_n nfet {bias2 bias2 vss vss} replica2
        replica2_p pfet {bias2 bias2 vdd vdd} replica2
        filter1_capacitor cap {port gate1} filter1_capacitor
        filter1_resistor res {gate1 bias1 vss} filter1_resistor
        filter2_capacitor cap {tank gate2} filter2_capacitor
        filter2_resistor res {gate2 bias2 vss} filter2_resistor
        varactor pfet {vtune tank vtune vdd} varactor
        tank_capacitor cap {tank vss} tank_capacitor
    }

    # Differences between a block and a device table, sizes read from the
    # design and junctions from the symbol's formulas.
    proc mismatches {design table} {
        set devices [devices [lubnis::netlist::block $design]]
        set wrong {}
        foreach {name kind nodes part} $table {
            if {![dict exists $devices $name]} {
                lappend wrong "$name missing"
                continue
            }
            set device [dict get $devices $name]
            set sizes [dict get $design $part]
            switch -- $kind {
                nfet - pfet {
                    set side [expr {$kind eq "nfet" ? "n" : "p"}]
                    if {[dict exists $sizes fingers]} {
                        lassign [list [dict get $sizes w] [dict get $sizes fingers]] width fingers
                    } else {
                        lassign [list [dict get $sizes w$side] [dict get $sizes fingers_$side]] width fingers
                    }
                    set finger [expr {double($width) / $fingers}]
                    set expected [dict create model sky130_fd_pr__${kind}_g5v0d10v5 \
                        L [dict get $sizes l] W $width nf $fingers \
                        ad [expr {int(($fingers + 1) / 2) * $finger * 0.29}] \
                        as [expr {int(($fingers + 2) / 2) * $finger * 0.29}] \
                        pd [expr {2 * int(($fingers + 1) / 2) * ($finger + 0.29)}] \
                        ps [expr {2 * int(($fingers + 2) / 2) * ($finger + 0.29)}]]
                }
                res {
                    set expected [dict create model sky130_fd_pr__res_xhigh_po \
                        W [dict get $sizes w] L [dict get $sizes l]]
                }
                cap {
                    set expected [dict create model sky130_fd_pr__cap_mim_m3_1 \
                        W [dict get $sizes w] L [dict get $sizes l]]
                }
            }
            if {[dict get $device nodes] ne $nodes} {
                lappend wrong "$name nodes [dict get $device nodes]"
            }
            dict for {key value} $expected {
                set found [dict get $device $key]
                if {$key eq "model" ? $found ne $value : !(abs($found - $value) <= 1e-5 * abs($value))} {
                    lappend wrong "$name $key $found, expected $value"
                }
            }
        }
        foreach name [dict keys $devices] {
            if {$name ni [dict keys $table]} {
                lappend wrong "$name not in the table"
            }
        }
        return $wrong
    }

    # Element lines that are not kit devices, and nets of the block.
    proc strangers {block} {
        set kit {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5
            sky130_fd_pr__res_xhigh_po sky130_fd_pr__cap_mim_m3_1}
        set strangers {}
        foreach line [split [string map {"\n+ " " "} $block] \n] {
            if {$line eq {} || [string index $line 0] in {* .}} {
                continue
            }
            if {![regexp {^x\S+ .*? (sky130_fd_pr__\S+) } $line -> model] || $model ni $kit} {
                lappend strangers $line
            }
        }
        return $strangers
    }

    proc block_nets {block} {
        set nets {}
        dict for {name device} [devices $block] {
            foreach net [dict get $device nodes] {
                if {$net ni {vdd vss vtune}} {
                    lappend nets $net
                }
            }
        }
        lsort -unique $nets
    }

    # NETLIST
    test confirm-1.1 {every device of the tank-hold form with its sizes, nodes and junctions} -body {
        mismatches $studied $tank_hold
    } -result {}

    test confirm-1.2 {the block holds kit devices only} -body {
        set block [lubnis::netlist::block $studied]
        list [regexp -line {^\.subckt neg_inductor port vtune vdd vss$} $block] \
            [regexp -line {^\.ends} $block] [strangers $block]
    } -result {1 1 {}}

    test confirm-1.3 {nets of the tank-hold form, in order, and every node of the block among them} -body {
        set nets [lubnis::netlist::nets $studied]
        list $nets [expr {[lsort $nets] eq [block_nets [lubnis::netlist::block $studied]]}]
    } -result {{port gate1 tank gate2 bias1 bias2 bref hold_switch vcn vcn_source vcp vcp_source source_n1 source_p1 replica_source_n1 replica_source_p1} 1}

    test confirm-1.4 {the plain form: inverters, replicas, filters and tank only} -body {
        set design [lubnis::design::load [file join $cases confirm_design_plain.tcl]]
        set block [lubnis::netlist::block $design]
        list [mismatches $design $plain] [strangers $block] [lubnis::netlist::nets $design] \
            [expr {[lsort [lubnis::netlist::nets $design]] eq [block_nets $block]}]
    } -result {{} {} {port gate1 tank gate2 bias1 bias2} 1}

    test confirm-1.5 {degeneration moves the sources and scales the replica and reference resistors} -body {
        set design [lubnis::design::load [file join $cases confirm_design_degenerated.tcl]]
        set block [lubnis::netlist::block $design]
        set devices [devices $block]
        set found {}
        foreach name {inverter1_n inverter1_p inverter2_n inverter2_p replica1_n replica1_p
                reference_n reference_p replica2_n replica2_p} {
            lappend found $name [dict get $devices $name nodes]
        }
        foreach name {degeneration1_n degeneration1_p replica_degeneration1_n replica_degeneration1_p
                reference_degeneration1_n reference_degeneration1_p degeneration2_n degeneration2_p
                replica_degeneration2_n replica_degeneration2_p} {
            lappend found $name [dict get $devices $name nodes] [dict get $devices $name W] [dict get $devices $name L]
        }
        join $found \n
    } -result [join {
        inverter1_n {source_n1 gate1 degeneration_n1 vss}
        inverter1_p {source_p1 gate1 degeneration_p1 vdd}
        inverter2_n {port gate2 degeneration_n2 vss}
        inverter2_p {port gate2 degeneration_p2 vdd}
        replica1_n {replica_source_n1 bias1 replica_degeneration_n1 vss}
        replica1_p {replica_source_p1 bias1 replica_degeneration_p1 vdd}
        reference_n {bref bref reference_degeneration_n1 vss}
        reference_p {bref bref reference_degeneration_p1 vdd}
        replica2_n {bias2 bias2 replica_degeneration_n2 vss}
        replica2_p {bias2 bias2 replica_degeneration_p2 vdd}
        degeneration1_n {degeneration_n1 vss vss} 0.69 2
        degeneration1_p {vdd degeneration_p1 vss} 0.69 2
        replica_degeneration1_n {replica_degeneration_n1 vss vss} 0.69 4
        replica_degeneration1_p {vdd replica_degeneration_p1 vss} 0.69 4
        reference_degeneration1_n {reference_degeneration_n1 vss vss} 0.69 16
        reference_degeneration1_p {vdd reference_degeneration_p1 vss} 0.69 16
        degeneration2_n {degeneration_n2 vss vss} 0.69 3
        degeneration2_p {vdd degeneration_p2 vss} 0.69 3
        replica_degeneration2_n {replica_degeneration_n2 vss vss} 0.69 6
        replica_degeneration2_p {vdd replica_degeneration_p2 vss} 0.69 6
    } \n]

    test confirm-1.6 {degeneration nets close the list, and every node is a net} -body {
        set design [lubnis::design::load [file join $cases confirm_design_degenerated.tcl]]
        set block [lubnis::netlist::block $design]
        set nets [lubnis::netlist::nets $design]
        list [lrange $nets 16 end] [expr {[lsort $nets] eq [block_nets $block]}] [strangers $block]
    } -result {{degeneration_n1 degeneration_p1 replica_degeneration_n1 replica_degeneration_p1 reference_degeneration_n1 reference_degeneration_p1 degeneration_n2 degeneration_p2 replica_degeneration_n2 replica_degeneration_p2} 1 {}}

    test confirm-1.7 {a garbled size fails the reader, the netlist and the command} -body {
        set design $studied
        dict set design varactor w 160.0x
        set missing $studied
        dict unset missing tank_capacitor
        set path [file join $cases confirm_design_garbled.tcl]
        list [catch {lubnis::design::load $path} message] $message \
            [catch {lubnis::netlist::block $design} message] $message \
            [catch {lubnis::netlist::block $missing} message] $message \
            [catch {lubnis::confirm::main [list --design $path --corners tt --out [file join $output garbled]]} message] \
            [expr {[string first $path $message] >= 0 && [string match {*varactor w is 160.0x*} $message]}] \
            [file exists [file join $output garbled]]
    } -result [list 1 "[file join $cases confirm_design_garbled.tcl]: varactor w is 160.0x" \
        1 {design: varactor w is 160.0x} 1 {design has no tank_capacitor w} 1 1 0]

    # DECK
    test confirm-2.1 {a deck holds the title, the kit's models, the options, the block and the port} -body {
        set deck [lubnis::confirm::deck "confirm at tt" $typical [reference confirm_series] {zin {}} $::env(PDK)]
        set models [file join [lubnis::tables::models $::env(PDK)] continuous]
        list [lindex [split $deck \n] 0] \
            [regexp -line "^\\.include [file join $models models_resistors.spice]\$" $deck] \
            [regexp -line "^\\.include [file join $models models_capacitors.spice]\$" $deck] \
            [regexp -line {^\.option rshunt=1e12 wnflag=1$} $deck] \
            [regexp -line {^xblock port vtune vdd vss neg_inductor$} $deck] \
            [regexp -line {^ac lin 181 20meg 200meg$} $deck] \
            [regexp -line {^\.control$} $deck] [regexp -line {^\.end$} $deck]
    } -result {{* confirm at tt} 1 1 1 1 1 1 1}

    test confirm-2.2 {a kit without resistor models fails the deck} -body {
        set kit [file join $output kit $::env(PDK) libs.tech combined continuous]
        file mkdir $kit
        foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet models_capacitors} {
            close [open [file join $kit $file.spice] w]
        }
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $output kit]
        try {
            catch {lubnis::confirm::deck "confirm at tt" $typical [reference confirm_series] {zin {}} $::env(PDK)} message
        } finally {
            set ::env(PDK_ROOT) $saved
        }
        set message
    } -match glob -result {kit * has no models_resistors.spice at *}

    test confirm-2.3 {an unknown bench fails} -body {
        list [catch {lubnis::confirm::plan $studied {op gain}} message] $message
    } -result {1 {no bench gain (known: op, zin, pulse)}}

    # IMPEDANCE ON IDEAL REFERENCES
    test confirm-3.1 {a series R-L of -10 nH and -2 Ohm reads back with flat L and its Q} -body {
        set figures [ideal confirm_series {zin {}}]
        set results {}
        foreach end {vtune0 vtune3p3} {
            lappend results [near [dict get $figures zin.$end.lneg_nh] 10 1e-4] \
                [near [dict get $figures zin.$end.rneg_ohm] -2 1e-4] \
                [expr {[dict get $figures zin.$end.flat_dev_pct] < 1e-6}] \
                [near [dict get $figures zin.$end.q] [expr {2 * acos(-1) * 100e6 * 10e-9 / 2}] 1e-4] \
                [near [dict get $figures zin.$end.q_min] [expr {2 * acos(-1) * 50e6 * 10e-9 / 2}] 1e-4]
        }
        lappend results [near [dict get $figures zin.q_min] [expr {acos(-1) / 2}] 1e-4] \
            [expr {[dict get $figures zin.flat_dev_pct] < 1e-6}] \
            [near [dict get $figures tune.lneg_ratio] 1 1e-6]
    } -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

    test confirm-3.2 {L falling off above 10 MHz gives the deviation at 20 MHz as flatness} -body {
        set figures [ideal confirm_flat {zin {}}]
        set inductance [list apply {{frequency} {
            set omega [expr {2 * acos(-1) * $frequency}]
            expr {-10e-9 - 2e-9 / (1 + pow($omega * 2e-9 / 0.125, 2))}
        }}]
        set centre [{*}$inductance 100e6]
        set worst 0
        for {set megahertz 20} {$megahertz <= 200} {incr megahertz} {
            set worst [expr {max($worst, abs([{*}$inductance [expr {$megahertz * 1e6}]] / $centre - 1))}]
        }
        set low [expr {100 * abs([{*}$inductance 20e6] / $centre - 1)}]
        list [near [dict get $figures zin.vtune0.flat_dev_pct] [expr {100 * $worst}] 1e-4] \
            [near [dict get $figures zin.flat_dev_pct] $low 1e-4] \
            [near [dict get $figures zin.vtune0.lneg_nh] [expr {-1e9 * $centre}] 1e-4]
    } -result {1 1 1}

    test confirm-3.3 {a tuning law that halves |L| reads a ratio of 2} -body {
        set figures [ideal confirm_tune_falling {zin {}}]
        list [near [dict get $figures tune.lneg_ratio] 2 1e-4] \
            [near [dict get $figures tune.vtune0.lneg_nh] 10 1e-4] \
            [near [dict get $figures tune.vtune1p65.lneg_nh] [expr {10 / 1.5}] 1e-4] \
            [near [dict get $figures tune.vtune3p3.lneg_nh] 5 1e-4] \
            [near [dict get $figures zin.lneg_low_nh] 5 1e-4] [near [dict get $figures zin.lneg_high_nh] 10 1e-4]
    } -result {1 1 1 1 1 1}

    test confirm-3.4 {a rising tuning law reads greatest over least, 1.5} -body {
        set figures [ideal confirm_tune_rising {zin {}}]
        list [near [dict get $figures tune.lneg_ratio] 1.5 1e-4] \
            [near [dict get $figures tune.vtune0.lneg_nh] [expr {10 / 1.5}] 1e-4] \
            [near [dict get $figures tune.vtune3p3.lneg_nh] 10 1e-4] \
            [near [dict get $figures zin.lneg_low_nh] [expr {10 / 1.5}] 1e-4]
    } -result {1 1 1 1}

    # A shunt conductance G on L gives Z = j w L / (1 + j w L G), so Q is
    # 1 / (w L G) and L(f) is L / (1 + (w L G)^2).
    proc shunted {conductance} {
        set product [list apply {{conductance frequency} {
            expr {2 * acos(-1) * $frequency * 10e-9 * $conductance}
        }} $conductance]
        set centre [expr {1 + pow([{*}$product 100e6], 2)}]
        set worst 0
        for {set megahertz 20} {$megahertz <= 200} {incr megahertz} {
            set worst [expr {max($worst, abs($centre / (1 + pow([{*}$product [expr {$megahertz * 1e6}]], 2)) - 1))}]
        }
        list [expr {1 / [{*}$product 200e6]}] [expr {100 * $worst}]
    }

    test confirm-3.5 {Q and flatness take the worse end in either direction of the loss} -body {
        set results {}
        foreach {name low high} {confirm_loss_rising 20e-3 40e-3 confirm_loss_falling 40e-3 20e-3} {
            set figures [ideal $name {zin {}}]
            lassign [shunted $low] q_low flat_low
            lassign [shunted $high] q_high flat_high
            lappend results [near [dict get $figures zin.vtune0.q_min] $q_low 1e-4] \
                [near [dict get $figures zin.vtune3p3.q_min] $q_high 1e-4] \
                [near [dict get $figures zin.vtune0.flat_dev_pct] $flat_low 1e-4] \
                [near [dict get $figures zin.vtune3p3.flat_dev_pct] $flat_high 1e-4] \
                [near [dict get $figures zin.q_min] [expr {min($q_low, $q_high)}] 1e-4] \
                [near [dict get $figures zin.flat_dev_pct] [expr {max($flat_low, $flat_high)}] 1e-4]
        }
        return $results
    } -result {1 1 1 1 1 1 1 1 1 1 1 1}

    # PULSES ON IDEAL REFERENCES
    # Each RC tail reaches 1 % of its peak tau ln(100) after the 110 ps pulse.
    variable tails {gate1 20e-9 gate2 40e-9}

    test confirm-4.1 {decay of a damped tail within 2 %, with its kick and port peak} -body {
        set figures [ideal confirm_decay {pulse {nets {gate1 gate2} ends 0}}]
        set results {}
        foreach {net tau} $tails {
            lappend results [near [dict get $figures pulse.vtune0.$net.decay_ns] \
                    [expr {1e9 * ($tau * log(100) + 110e-12)}] 0.02] \
                [near [dict get $figures pulse.vtune0.$net.kick_mv] 1000 0.02] \
                [near [dict get $figures pulse.vtune0.$net.port_peak_mv] [expr {1000 / 3.0}] 0.02]
        }
        lappend results [near [dict get $figures pulse.vtune0.lneg_nh] 10 1e-4] \
            [near [dict get $figures pulse.vtune0.rneg_ohm] 5000 1e-4]
    } -result {1 1 1 1 1 1 1 1}

    test confirm-4.2 {the worst decay is the slower tail in either order of the nets} -body {
        set forward [ideal confirm_decay {pulse {nets {gate1 gate2} ends 0}}]
        set backward [ideal confirm_decay {pulse {nets {gate2 gate1} ends 0}}]
        list [expr {[dict get $forward pulse.decay_ns] == [dict get $forward pulse.vtune0.gate2.decay_ns]}] \
            [expr {[dict get $backward pulse.decay_ns] == [dict get $backward pulse.vtune0.gate2.decay_ns]}] \
            [expr {[dict get $forward pulse.vtune0.gate1.decay_ns] == [dict get $backward pulse.vtune0.gate1.decay_ns]}] \
            [expr {[dict get $forward pulse.decay_ns] > [dict get $forward pulse.vtune0.gate1.decay_ns]}]
    } -result {1 1 1 1}

    test confirm-4.3 {a growing tail reads 1000 and sets the worst at either end} -body {
        set figures [ideal confirm_growing {pulse {nets gate1 ends {0 3.3}}}]
        list [dict get $figures pulse.vtune0.gate1.decay_ns] [dict get $figures pulse.vtune3p3.gate1.decay_ns] \
            [dict get $figures pulse.decay_ns]
    } -result {1000 1000 1000}

    # The sizer's window and stop: gate1 reaches 1 % at 92 ns, gate2 at 184 ns.
    test confirm-4.4 {a stop ends an end's run at the first net past it, in either order of the nets} -body {
        set stopped [ideal confirm_decay {pulse {nets {gate2 gate1} ends 0 stop 150}}]
        set through [ideal confirm_decay {pulse {nets {gate1 gate2} ends 0 stop 150}}]
        list [dict exists $stopped pulse.vtune0.gate1.decay_ns] \
            [expr {[dict get $stopped pulse.decay_ns] == [dict get $stopped pulse.vtune0.gate2.decay_ns]}] \
            [dict exists $through pulse.vtune0.gate1.decay_ns] [dict exists $through pulse.vtune0.gate2.decay_ns] \
            [expr {[dict get $through pulse.decay_ns] > 150}]
    } -result {0 1 1 1 1}

    test confirm-4.5 {a stop just past a net's decay lets the run go on, one just short ends it} -body {
        set decay [dict get [ideal confirm_decay {pulse {nets {gate2 gate1} ends 0}}] pulse.vtune0.gate2.decay_ns]
        set past [ideal confirm_decay [list pulse [list nets {gate2 gate1} ends 0 stop [expr {$decay + 0.5}]]]]
        set short [ideal confirm_decay [list pulse [list nets {gate2 gate1} ends 0 stop [expr {$decay - 0.5}]]]]
        list [dict exists $past pulse.vtune0.gate1.decay_ns] [dict exists $short pulse.vtune0.gate1.decay_ns]
    } -result {1 0}

    test confirm-4.6 {a tail still above 1 % at the end of a 150 ns window reads 1000} -body {
        set figures [ideal confirm_decay {pulse {nets {gate1 gate2} ends 0 window 150e-9}}]
        list [expr {[dict get $figures pulse.vtune0.gate1.decay_ns] < 150}] [dict get $figures pulse.vtune0.gate2.decay_ns] \
            [dict get $figures pulse.decay_ns]
    } -result {1 1000 1000}

    test confirm-4.7 {figures after a stop must be absent, and those before it present} -body {
        set benches {pulse {nets {gate1 gate2 bias1} ends 0 stop 100}}
        set figures {}
        foreach {net decay} {gate1 50 gate2 120 bias1 30} {
            dict set figures pulse.vtune0.$net.decay_ns $decay
            dict set figures pulse.vtune0.$net.port_peak_mv 1
            dict set figures pulse.vtune0.$net.kick_mv 1
        }
        set after [list [catch {lubnis::confirm::check_stop $figures $benches} message] $message]
        foreach figure {decay_ns port_peak_mv kick_mv} {
            dict unset figures pulse.vtune0.bias1.$figure
            dict unset figures pulse.vtune0.gate1.$figure
        }
        lappend after [catch {lubnis::confirm::check_stop $figures $benches} message] $message
        dict set figures pulse.vtune0.gate1.decay_ns 50
        lappend after [catch {lubnis::confirm::check_stop $figures $benches} message] $message
    } -result {1 {pulse into bias1 at vtune0 ran after a net that missed 100 ns} 1 {missing figures: pulse.vtune0.gate1.decay_ns} 1 {pulse into gate1 at vtune0 printed only some of its figures}}

    # FAILURES
    test confirm-5.1 {a deck that ngspice refuses fails and names its run folder} -body {
        list [catch {ideal confirm_broken {zin {}}} message] \
            [string match "*unknown subckt*[file join $output confirm_broken run tt]*" $message]
    } -result {1 1}

    test confirm-5.2 {a non-zero exit fails} -setup {
        set stub [file join $output stub]
        file mkdir $stub
        set channel [open [file join $stub ngspice] w]
        puts $channel "#!/bin/sh\necho \"stand-in ngspice\"\nexit 3"
        close $channel
        file attributes [file join $stub ngspice] -permissions 0755
        set path $::env(PATH)
        set ::env(PATH) $stub:$path
    } -body {
        list [catch {lubnis::confirm::run [reference confirm_series] [dict create tt $typical] {zin {}} \
            [file join $output stubbed] 1} message] [string match {*ngspice failed*stubbed*} $message]
    } -cleanup {
        set ::env(PATH) $path
    } -result {1 1}

    test confirm-5.3 {a garbled, missing, doubled or unexpected figure or an error line fails the log} -body {
        ideal confirm_series {zin {}}
        set channel [open [file join $output confirm_series run tt run.log]]
        set log [read $channel]
        close $channel
        set expected [lubnis::confirm::expected {zin {}}]
        set line [lindex [regexp -inline -line {^zin\.q_min = .*$} $log] 0]
        set results [catch {lubnis::confirm::figures $log $expected}]
        foreach spoilt [list \
                [string map [list $line "zin.q_min = nan"] $log] \
                [string map [list $line "zin.q_min = 1.5x"] $log] \
                [string map [list $line {}] $log] \
                [string map [list $line "$line\n$line"] $log] \
                "$log\nzin.gain = 2" \
                "$log\nError: no such vector q"] {
            catch {lubnis::confirm::figures $spoilt $expected} message
            lappend results $message
        }
        join $results \n
    } -result [join {
        0
        {cannot read figure line: zin.q_min = nan}
        {cannot read figure line: zin.q_min = 1.5x}
        {missing figures: zin.q_min}
        {figure zin.q_min printed twice}
        {unexpected figure zin.gain}
        {ngspice: Error: no such vector q}
    } \n]

    # STUDIED POINT AT TT
    test confirm-6.1 {the op deck runs with every net between the rails and a current in every transistor} -body {
        set benches [lubnis::confirm::plan $studied op]
        set figures [confirm studied_op [lubnis::netlist::block $studied] $benches]
        set outside {}
        foreach end {vtune0 vtune3p3} {
            foreach net [lubnis::netlist::nets $studied] {
                set voltage [dict get $figures op.$end.$net.v]
                if {!($voltage > 0 && $voltage < 3.3)} {
                    lappend outside "$end $net $voltage"
                }
            }
        }
        list $outside [expr {[dict get $figures op.vtune0.idd_ma] > 0}] \
            [llength [dict keys $figures op.vtune0.*.id_ma]] [llength [lubnis::netlist::transistors $studied]]
    } -result {{} 1 18 18}

    test confirm-6.2 {the zin deck runs and gives finite figures} -body {
        set figures [confirm studied_zin [lubnis::netlist::block $studied] {zin {}}]
        list [llength [dict keys $figures]] [llength [lubnis::confirm::expected {zin {}}]] \
            [expr {[dict get $figures zin.lneg_low_nh] > 0}] [expr {[dict get $figures tune.lneg_ratio] >= 1}] \
            [expr {[dict get $figures supply.idd_ma] > 0}]
    } -result {31 31 1 1 1}

    test confirm-6.3 {the plain and degenerated forms run the op deck with the port between the rails} -body {
        set results {}
        foreach name {plain degenerated} {
            set design [lubnis::design::load [file join $cases confirm_design_$name.tcl]]
            set figures [confirm $name [lubnis::netlist::block $design] [lubnis::confirm::plan $design op]]
            set port [dict get $figures op.vtune0.port.v]
            lappend results [expr {$port > 0 && $port < 3.3}]
        }
        return $results
    } -result {1 1}

    test confirm-6.4 {a pulse into the port of the studied point at vtune 0} -body {
        set figures [confirm studied_pulse [lubnis::netlist::block $studied] {pulse {nets port ends 0}}]
        list [expr {[dict get $figures pulse.vtune0.port.decay_ns] > 0}] \
            [expr {[dict get $figures pulse.vtune0.port.port_peak_mv] > 0}] \
            [expr {[dict get $figures pulse.decay_ns] == [dict get $figures pulse.vtune0.port.decay_ns]}]
    } -result {1 1 1}

    test confirm-6.5 {the command writes figures.tsv for the chosen corner} -body {
        set out [file join $output command]
        lubnis::confirm::main [list --corners tt --benches op,zin --out $out --jobs 1]
        set channel [open [file join $out figures.tsv]]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set comments [llength [lsearch -all $lines #*]]
        set rows [lrange $lines $comments end]
        list [expr {$comments > 0}] [lindex $rows 0] \
            [expr {[llength $rows] - 1 == [llength [lubnis::confirm::expected [lubnis::confirm::plan $studied {op zin}]]]}] \
            [lsort -unique [lmap row [lrange $rows 1 end] {lindex [split $row \t] 0}]]
    } -match glob -output {*tune.lneg_ratio*} -result [list 1 [join {condition figure value} \t] 1 tt]

    test confirm-6.6 {a kit-law condition runs its own block with every body lengthened, and all gives the 25 conditions} -body {
        set out [file join $output law]
        lubnis::confirm::main [list --design [file join $root tests cases design_studied.tcl] --corners ff_cold,ff_cold_law --benches zin --out $out --jobs 2]
        set decks {}
        foreach name {ff_cold ff_cold_law} {
            set channel [open [file join $out run $name deck.spice]]
            dict set decks $name [read $channel]
            close $channel
        }
        set conditions [lubnis::spec::conditions $root]
        set lengthened [lubnis::netlist::block $studied [dict get $conditions ff_cold_law]]
        list [string match "*[string trim $lengthened]*" [dict get $decks ff_cold_law]] \
            [string match "*[string trim [lubnis::netlist::block $studied]]*" [dict get $decks ff_cold]] \
            [expr {$lengthened ne [lubnis::netlist::block $studied]}] \
            [catch {lubnis::confirm::main [list --corners nocondition --benches zin --out $out]} message] \
            [string match "*no corner nocondition*ff_cold_high_law*" $message]
    } -output {*} -match glob -result {1 1 1 1 1}

    foreach {key seconds} $timings {
        puts [outputChannel] [format "confirm: %s (%s) ran in %.1f s" [lindex $key 0] [join [dict keys [lindex $key 1]] ,] $seconds]
    }

    cleanupTests
}
namespace delete lubnis::test::confirm
