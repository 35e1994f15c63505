namespace eval lubnis::netlist {
    variable models {
        nmos sky130_fd_pr__nfet_g5v0d10v5
        pmos sky130_fd_pr__pfet_g5v0d10v5
        resistor sky130_fd_pr__res_xhigh_po
        capacitor sky130_fd_pr__cap_mim_m3_1
    }
    variable strip 0.29             ;# source and drain strip of the g5v0d10v5 symbol, um
    variable ports {port vtune vdd vss}
}

# SIZES
proc lubnis::netlist::size {design part key} {
    if {![dict exists $design $part $key]} {
        error "design has no $part $key"
    }
    set value [dict get $design $part $key]
    if {[string match fingers* $key]} {
        set valid [expr {[string is integer -strict $value] && $value >= 1}]
    } else {
        set valid [expr {[string is double -strict $value] && $value > 0}]
    }
    if {!$valid} {
        error "design: $part $key is $value"
    }
    return $value
}

proc lubnis::netlist::number {value} {
    format %.6g $value
}

# DEVICE LINES
# Junctions follow the xschem symbol, so a netlist from the schematic and
# this one give the same areas and perimeters.
proc lubnis::netlist::transistor {name type nodes length width fingers} {
    variable models
    variable strip
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set line "x$name [join $nodes] [dict get $models $type] L=[number $length] W=[number $width]\n"
    append line "+ nf=$fingers ad=[number [expr {$drains * $finger * $strip}]]"
    append line " as=[number [expr {$sources * $finger * $strip}]]"
    append line " pd=[number [expr {2 * $drains * ($finger + $strip)}]]"
    append line " ps=[number [expr {2 * $sources * ($finger + $strip)}]]\n"
    append line "+ nrd=[number [expr {$strip / $width}]] nrs=[number [expr {$strip / $width}]] sa=0 sb=0 sd=0\n"
    append line "+ mult=1 m=1"
}

# Under the kit's law the body is lengthened from the length as written
# flat, so both netlists hold the same drawn body. Ten digits keep the
# body's factor to well under 1e-7.
proc lubnis::netlist::resistor {name first second width length {lengthening {}}} {
    variable models
    set width [number $width]
    set length [number $length]
    if {$lengthening ne {}} {
        set length [format %.10g [lubnis::passives::lengthened [dict get $lengthening parameters] \
            $width $length [dict get $lengthening factor]]]
    }
    return "x$name $first $second vss [dict get $models resistor] W=$width L=$length mult=1 m=1"
}

proc lubnis::netlist::capacitor {name first second width length} {
    variable models
    return "x$name $first $second [dict get $models capacitor] W=[number $width] L=[number $length] MF=1 m=1"
}

# Both devices of a pair entry, drain gate source bulk for each.
proc lubnis::netlist::pair {design part nmos pmos} {
    set length [size $design $part l]
    list [transistor ${part}_n nmos $nmos $length [size $design $part wn] [size $design $part fingers_n]] \
        [transistor ${part}_p pmos $pmos $length [size $design $part wp] [size $design $part fingers_p]]
}

proc lubnis::netlist::part_transistor {design part type nodes} {
    transistor $part $type $nodes [size $design $part l] [size $design $part w] [size $design $part fingers]
}

proc lubnis::netlist::part_resistor {design part first second {lengthening {}}} {
    resistor $part $first $second [size $design $part w] [size $design $part l] $lengthening
}

# The second terminal of cap_mim_m3_1 is its metal3 bottom plate, which goes
# on the net that the design names, else on the second net. A count above
# one is that many equal capacitors side by side.
proc lubnis::netlist::part_capacitor {design part first second} {
    if {[dict exists $design $part bottom]} {
        set bottom [dict get $design $part bottom]
        if {$bottom eq $first} {
            lassign [list $second $first] first second
        } elseif {$bottom ne $second} {
            error "design: $part bottom is $bottom, not $first or $second"
        }
    }
    set count [expr {[dict exists $design $part count] ? [dict get $design $part count] : 1}]
    if {![string is integer -strict $count] || $count < 1} {
        error "design: $part count is $count"
    }
    set width [size $design $part w]
    set length [size $design $part l]
    if {$count == 1} {
        return [capacitor $part $first $second $width $length]
    }
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [capacitor ${part}_$index $first $second $width $length]
    }
    join $lines \n
}

# DEGENERATION
# Source nodes of inverter N, its replica and (for inverter 1 of the
# tank-hold form) the reference, with the resistors that tie them to the
# rails. Without a degeneration entry every source sits on its rail.
proc lubnis::netlist::sources {design stage {lengthening {}}} {
    set part degeneration$stage
    set followers [list replica$stage replica]
    if {$stage == 1 && [dict get $design form] eq "tank_hold"} {
        lappend followers reference reference
    }
    set nodes [dict create inverter$stage {n vss p vdd}]
    foreach {follower prefix} $followers {
        dict set nodes $follower {n vss p vdd}
    }
    if {![dict exists $design $part]} {
        return [list $nodes {}]
    }

    set width [size $design $part w]
    set length [size $design $part l]
    set lines {}
    dict set nodes inverter$stage [dict create n degeneration_n$stage p degeneration_p$stage]
    lappend lines [resistor ${part}_n degeneration_n$stage vss $width $length $lengthening] \
        [resistor ${part}_p vdd degeneration_p$stage $width $length $lengthening]
    foreach {follower prefix} $followers {
        dict set nodes $follower [dict create n ${prefix}_degeneration_n$stage p ${prefix}_degeneration_p$stage]
        foreach {side key} {n wn p wp} {
            set scaled [expr {$length * [size $design inverter$stage $key] / [size $design $follower $key]}]
            set node ${prefix}_degeneration_$side$stage
            set terminals [expr {$side eq "n" ? [list $node vss] : [list vdd $node]}]
            lappend lines [resistor ${prefix}_${part}_$side {*}$terminals $width $scaled $lengthening]
        }
    }
    list $nodes $lines
}

proc lubnis::netlist::degeneration_nets {design} {
    set nets {}
    foreach stage {1 2} {
        if {![dict exists $design degeneration$stage]} {
            continue
        }
        lappend nets degeneration_n$stage degeneration_p$stage \
            replica_degeneration_n$stage replica_degeneration_p$stage
        if {$stage == 1 && [dict get $design form] eq "tank_hold"} {
            lappend nets reference_degeneration_n1 reference_degeneration_p1
        }
    }
    return $nets
}

# BLOCK
# The kit's parameters and body factor at a condition with law kit, or
# nothing for signoff's flat bodies. A condition without a law is flat.
proc lubnis::netlist::lengthening {condition} {
    if {$condition eq {} || ![dict exists $condition law]} {
        return {}
    }
    switch -- [dict get $condition law] {
        flat {
            return {}
        }
        kit {
            set parameters [lubnis::passives::parameters $condition]
            return [dict create parameters $parameters factor [lubnis::passives::law $parameters]]
        }
        default {
            error "condition: law is [dict get $condition law] (known: flat, kit)"
        }
    }
}

proc lubnis::netlist::block {design {condition {}}} {
    variable ports
    if {![dict exists $design form]} {
        error "design has no form"
    }
    set form [dict get $design form]
    if {$form ni {tank_hold plain}} {
        error "design: form is $form (known: tank_hold, plain)"
    }
    set lengthening [lengthening $condition]
    lassign [sources $design 1 $lengthening] first first_lines
    lassign [sources $design 2 $lengthening] second second_lines

    set lines [list ".subckt neg_inductor [join $ports]"]
    lappend lines "* GYRATOR"
    if {$form eq "tank_hold"} {
        lappend lines {*}[pair $design inverter1 \
            [list source_n1 gate1 [dict get $first inverter1 n] vss] \
            [list source_p1 gate1 [dict get $first inverter1 p] vdd]]
        lappend lines {*}[pair $design cascode1 {tank vcn source_n1 vss} {tank vcp source_p1 source_p1}]
    } else {
        lappend lines {*}[pair $design inverter1 \
            [list tank gate1 [dict get $first inverter1 n] vss] \
            [list tank gate1 [dict get $first inverter1 p] vdd]]
    }
    lappend lines {*}[pair $design inverter2 \
        [list port gate2 [dict get $second inverter2 n] vss] \
        [list port gate2 [dict get $second inverter2 p] vdd]]

    lappend lines "* REPLICA BIAS"
    if {$form eq "tank_hold"} {
        lappend lines {*}[pair $design replica1 \
            [list replica_source_n1 bias1 [dict get $first replica1 n] vss] \
            [list replica_source_p1 bias1 [dict get $first replica1 p] vdd]]
        lappend lines {*}[pair $design replica1_cascode \
            {bias1 vcn replica_source_n1 vss} {bias1 vcp replica_source_p1 replica_source_p1}]
    } else {
        lappend lines {*}[pair $design replica1 \
            [list bias1 bias1 [dict get $first replica1 n] vss] \
            [list bias1 bias1 [dict get $first replica1 p] vdd]]
    }
    lappend lines {*}[pair $design replica2 \
        [list bias2 bias2 [dict get $second replica2 n] vss] \
        [list bias2 bias2 [dict get $second replica2 p] vdd]]
    foreach stage {1 2} {
        if {[dict exists $design replica${stage}_capacitor]} {
            lappend lines [part_capacitor $design replica${stage}_capacitor bias$stage vss]
        }
    }

    if {$first_lines ne {} || $second_lines ne {}} {
        lappend lines "* DEGENERATION" {*}$first_lines {*}$second_lines
    }

    if {$form eq "tank_hold"} {
        lappend lines "* TANK HOLD"
        lappend lines {*}[pair $design reference \
            [list bref bref [dict get $first reference n] vss] \
            [list bref bref [dict get $first reference p] vdd]]
        lappend lines [part_resistor $design hold_fixed tank bref $lengthening] \
            [part_resistor $design hold_switched tank hold_switch $lengthening] \
            [part_transistor $design hold_switch nmos {hold_switch vtune bref vss}]
    }

    lappend lines "* FILTERS"
    lappend lines [part_capacitor $design filter1_capacitor port gate1] \
        [part_resistor $design filter1_resistor gate1 bias1 $lengthening] \
        [part_capacitor $design filter2_capacitor tank gate2] \
        [part_resistor $design filter2_resistor gate2 bias2 $lengthening]

    lappend lines "* TANK"
    lappend lines [part_transistor $design varactor pmos {vtune tank vtune vdd}] \
        [part_capacitor $design tank_capacitor tank vss]

    if {$form eq "tank_hold"} {
        lappend lines "* CASCODE BIAS"
        lappend lines [part_resistor $design vcn_resistor vdd vcn $lengthening] \
            [part_transistor $design vcn_diode nmos {vcn vcn vcn_source vss}] \
            [part_resistor $design vcn_source_resistor vcn_source vss $lengthening] \
            [part_capacitor $design vcn_capacitor vcn vss] \
            [part_resistor $design vcp_resistor vcp vss $lengthening] \
            [part_transistor $design vcp_diode pmos {vcp vcp vcp_source vdd}] \
            [part_resistor $design vcp_source_resistor vdd vcp_source $lengthening] \
            [part_capacitor $design vcp_capacitor vcp vdd]
    }
    lappend lines ".ends neg_inductor"
    join $lines \n
}

# Nets of the block that a pulse can be injected into, in a fixed order.
proc lubnis::netlist::nets {design} {
    set nets {port gate1 tank gate2 bias1 bias2}
    if {[dict get $design form] eq "tank_hold"} {
        lappend nets bref hold_switch vcn vcn_source vcp vcp_source \
            source_n1 source_p1 replica_source_n1 replica_source_p1
    }
    concat $nets [degeneration_nets $design]
}

# Transistor instances of the block, as the op bench names them.
proc lubnis::netlist::transistors {design} {
    set names {}
    foreach line [split [block $design] \n] {
        if {[regexp {^x(\S+) \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# The block with capacitors to vss on named nets, for benches that carry a
# layout allowance. The model adds the same as elements.
proc lubnis::netlist::loaded {block allowance} {
    if {[catch {dict size $allowance}]} {
        error "allowance is not a dict of nets"
    }
    if {[dict size $allowance] == 0} {
        return $block
    }
    set lines {}
    dict for {net value} $allowance {
        if {![string is double -strict $value] || $value < 0} {
            error "allowance on $net is $value"
        }
        if {$value > 0} {
            lappend lines "c_allowance_$net $net vss [number $value]"
        }
    }
    set at [string last "\n.ends neg_inductor" $block]
    if {$at < 0} {
        error "the block has no .ends line"
    }
    string cat [string range $block 0 $at] "* LAYOUT ALLOWANCE\n" [join $lines \n] [string range $block $at end]
}
