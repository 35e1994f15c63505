set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib lubnis design.tcl]
set design [lubnis::design::load [lubnis::design::path $root]]
set build [file join $root build]
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc bounds {layer} {
    set scale [cif scale out]
    select clear
    select top cell
    select area $layer
    set found [lmap value [select bbox] {expr {$value * $scale}}]
    select clear
    return $found
}

# Generates a device cell and returns its name with the bounds of its diffusion
# and poly about its own origin. Each one is generated apart from the others,
# because Magic refuses to put a cell on an exact copy of itself.
proc device {kind parameters diffusion} {
    global parked
    set parked [expr {$parked + 100.0}]
    set top [cellname list self]
    box values ${parked}um 0 ${parked}um 0
    magic::gencell sky130::sky130_fd_pr__$kind generated {*}$parameters
    set cell [instance list celldef generated]
    select cell generated
    delete
    load $cell
    set found [dict create cell $cell diffusion [bounds $diffusion] poly [bounds poly]]
    load $top
    return $found
}

proc place {device instance x y} {
    set scale [cif scale out]
    getcell [dict get $device cell] child 0 0 parent \
        [expr {round($x / $scale)}] [expr {round($y / $scale)}]
    identify $instance
    foreach layer {diffusion poly} {
        lassign [dict get $device $layer] x1 y1 x2 y2
        dict set device $layer [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    dict set device x $x
    return $device
}

proc strip_x {device index} {
    set fingers [dict get $device fingers]
    expr {[dict get $device x] + ($index - $fingers / 2.0) * ([dict get $device l] + 0.29)}
}

# Runs every even strip of a device out to y on metal 1 and returns the x of
# the odd strips, the drains.
proc source_strips {device y} {
    lassign [dict get $device diffusion] x1 bottom x2 top
    set drains {}
    for {set strip 0} {$strip <= [dict get $device fingers]} {incr strip} {
        set x [strip_x $device $strip]
        if {$strip % 2 == 0} {
            rect m1 [expr {$x - 0.115}] [expr {min($y, $bottom)}] [expr {$x + 0.115}] [expr {max($y, $top)}]
        } else {
            lappend drains $x
        }
    }
    return $drains
}

# via1_draw grows metal 1 and metal 2 around the via by their enclosures.
proc via1_bar {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via1_draw
}

proc via1_column {x y1 y2} {
    via1_bar [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via1_at {x y} {
    via1_bar [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tap ring on centre lines x1 y1 x2 y2: a 0.5 um tap, because the thick-oxide
# marker that Magic grows around a narrower ring is off grid or under 0.6 um,
# with contacts clear of the corners and a metal 1 ring on top.
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    set sides [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2]
    foreach {a b c d} $sides {
        rect mv${kind}sd [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} $sides {
        if {$a == $c} {
            set b [expr {$b + 0.35}]
            set d [expr {$d - 0.35}]
        } else {
            set a [expr {$a + 0.35}]
            set c [expr {$c - 0.35}]
        }
        rect mv${kind}sc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

proc pin {name layer x1 y1 x2 y2 index use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

proc height {device} {
    lassign [dict get $device poly] x1 y1 x2 y2
    expr {$y2 - $y1}
}

proc half_width {device} {
    lassign [dict get $device diffusion] x1 y1 x2 y2
    expr {($x2 - $x1) / 2.0}
}

proc half {part kind} {
    global columns
    half_width [dict get $columns $part $kind]
}

proc top_of {device} {
    lindex [dict get $device poly] 3
}

proc middle {device} {
    lassign [dict get $device diffusion] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# Metal 1 bar over the gate contacts at the inner end of the poly. Its via1
# sits on the first source strip, so it stays clear of the drain columns.
proc gate_bar {device} {
    lassign [dict get $device poly] x1 y1 x2 y2
    if {[dict get $device kind] eq "nmos"} {
        set bottom [expr {$y2 - 0.28}]
        set top [expr {$y2 - 0.05}]
        set via [expr {$bottom + 0.13}]
    } else {
        set bottom [expr {$y1 + 0.05}]
        set top [expr {$y1 + 0.28}]
        set via [expr {$top - 0.13}]
    }
    set x [strip_x $device 0]
    rect m1 [expr {$x - 0.18}] $bottom [expr {$x2 - 0.02}] $top
    via1_at $x $via
    list $x $via
}

# A short via1 at the middle of every drain strip, joined on metal 2 and out
# to the spine when one is given. Via columns the length of the strips added
# 1.9 fF to tank and 1.3 fF to port at the design point, to save about an ohm
# of strip resistance.
proc drain_vias {device drains {spine {}}} {
    set y [middle $device]
    lassign [dict get $device diffusion] x1 bottom x2 top
    set reach [expr {max(0.13, min(0.5, ($top - $bottom) / 2.0 - 0.1))}]
    foreach x $drains {
        via1_column $x [expr {$y - $reach}] [expr {$y + $reach}]
    }
    set first [lindex $drains 0]
    set last [lindex $drains end]
    if {$spine ne {}} {
        set first [expr {min($first, $spine)}]
        set last [expr {max($last, $spine)}]
    }
    rect m2 [expr {$first - 0.15}] [expr {$y - 0.3}] [expr {$last + 0.15}] [expr {$y + 0.3}]
}

proc m2_line {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Metal 2 from the NMOS gate via to the PMOS one, with a jog halfway when the
# two are not above each other. Returns the jog for the pin.
proc gate_link {nmos_via pmos_via} {
    lassign $nmos_via xn yn
    lassign $pmos_via xp yp
    set y [expr {($yn + $yp) / 2.0}]
    m2_line $xn $yn $xn $y
    m2_line $xn $y $xp $y
    m2_line $xp $y $xp $yp
    list m2 [expr {min($xn, $xp) - 0.15}] [expr {$y - 0.15}] [expr {max($xn, $xp) + 0.15}] [expr {$y + 0.15}]
}

# SPACINGS
set column_gap 2.0          ;# between the diffusions of two columns
set ptap_to_nmos 1.0        ;# p tap centre line to NMOS diffusion or poly
set nmos_to_nwell 2.0       ;# NMOS poly to nwell edge
set nwell_margin 0.6        ;# nwell beyond the n tap centre line
set ntap_to_pmos 1.0        ;# n tap centre line to PMOS diffusion or poly
set nwell_to_ptap 1.5       ;# nwell edge to p tap centre line
set nwell_gap 2.0           ;# cascode well edge to vdd well edge

# CELL
# A stale inverter_pair.mag in build/mag would be loaded and drawn over.
drc off
file delete [file join $build mag inverter_pair.mag]
load inverter_pair -silent
catch {cellname delete (UNNAMED)}
tech unlock *
snap internal
set parked 0.0

# DEVICES
# Every NMOS has its gate contacts at the top and every PMOS at the bottom, so
# the two gate bars of a column face each other and the strips at the far
# ends run straight out to a ring or a bar.
set columns {}
foreach {part names} {cascode1 {cn1 cp1} inverter1 {n1 p1} inverter2 {n2 p2}} {
    set l [lubnis::design::size $design $part l]
    set column {}
    foreach kind {nmos pmos} name $names fet {nfet_g5v0d10v5 pfet_g5v0d10v5} \
            width {wn wp} count {fingers_n fingers_p} diffusion {mvndiff mvpdiff} \
            contacts {{topc 1 botc 0} {topc 0 botc 1}} {
        set fingers [lubnis::design::size $design $part $count]
        set finger [expr {[lubnis::design::size $design $part $width] / double($fingers)}]
        set parameters [list w $finger l $l nf $fingers guard 0 {*}$contacts full_metal 1]
        set generated [device $fet $parameters $diffusion]
        dict set column $kind [dict merge $generated [dict create kind $kind name $name fingers $fingers l $l]]
    }
    dict set columns $part $column
}

# FLOORPLAN
# The cascodes stand left of inverter 1, their PMOS in a well of its own, and
# inverter 2 shares the vdd well of inverter 1 on the right.
set nmos_depth 0
dict for {part column} $columns {
    set nmos_depth [expr {max($nmos_depth, [height [dict get $column nmos]])}]
}
set ptap_bottom 0.0
set nmos_top [expr {$ptap_bottom + $ptap_to_nmos + $nmos_depth}]
set ntap_bottom [expr {$nmos_top + $nmos_to_nwell + $nwell_margin}]
set pmos_bottom [expr {$ntap_bottom + $ntap_to_pmos}]

set x(cascode1) [expr {max([half cascode1 nmos], [half cascode1 pmos])}]
set x(inverter1) [expr {$x(cascode1) + max(
    [half cascode1 nmos] + $column_gap + [half inverter1 nmos],
    [half cascode1 pmos] + 2 * ($ntap_to_pmos + $nwell_margin) + $nwell_gap + [half inverter1 pmos])}]
set x(inverter2) [expr {$x(inverter1) + max(
    [half inverter1 nmos] + $column_gap + [half inverter2 nmos],
    [half inverter1 pmos] + $column_gap + [half inverter2 pmos])}]

dict for {part column} $columns {
    foreach kind {nmos pmos} {
        set device [dict get $column $kind]
        lassign [dict get $device poly] x1 y1 x2 y2
        set y [expr {$kind eq "nmos" ? $nmos_top - $y2 : $pmos_bottom - $y1}]
        dict set columns $part $kind [place $device [dict get $device name] $x($part) $y]
    }
}
foreach part {cascode1 inverter1 inverter2} {
    set nmos($part) [dict get $columns $part nmos]
    set pmos($part) [dict get $columns $part pmos]
}

# TAP RINGS
set well_left [expr {$x(inverter1) - [half inverter1 pmos] - $ntap_to_pmos}]
set well_right [expr {$x(inverter2) + [half inverter2 pmos] + $ntap_to_pmos}]
set well_top [expr {max([top_of $pmos(inverter1)], [top_of $pmos(inverter2)]) + $ntap_to_pmos}]
tap_ring n $well_left $ntap_bottom $well_right $well_top

set cascode_left [expr {$x(cascode1) - [half cascode1 pmos] - $ntap_to_pmos}]
set cascode_right [expr {$x(cascode1) + [half cascode1 pmos] + $ntap_to_pmos}]
set cascode_top [expr {[top_of $pmos(cascode1)] + $ntap_to_pmos}]
tap_ring n $cascode_left $ntap_bottom $cascode_right $cascode_top

set ptap_left [expr {min($cascode_left - $nwell_margin - $nwell_to_ptap,
    $x(cascode1) - [half cascode1 nmos] - $ptap_to_nmos)}]
set ptap_right [expr {max($well_right + $nwell_margin + $nwell_to_ptap,
    $x(inverter2) + [half inverter2 nmos] + $ptap_to_nmos)}]
set ptap_top [expr {max($well_top, $cascode_top) + $nwell_margin + $nwell_to_ptap}]
tap_ring p $ptap_left $ptap_bottom $ptap_right $ptap_top

# WIRING
set ports {}

# input sources out to the rings, gates joined
foreach part {inverter1 inverter2} input {gate1 gate2} {
    set drains($part,nmos) [source_strips $nmos($part) $ptap_bottom]
    set drains($part,pmos) [source_strips $pmos($part) $well_top]
    dict set ports $input [gate_link [gate_bar $nmos($part)] [gate_bar $pmos($part)]]
}

# cascode sources, NMOS to a metal 1 bar below it, PMOS up to its own ring
lassign [dict get $nmos(cascode1) diffusion] x1 ndiff_bottom x2 ndiff_top
set bar_bottom [expr {$ndiff_bottom - 0.6}]
set bar_top [expr {$ndiff_bottom - 0.25}]
set bar_y [expr {($bar_bottom + $bar_top) / 2.0}]
set bar_left [strip_x $nmos(cascode1) 0]
set bar_right [strip_x $nmos(cascode1) [expr {[dict get $nmos(cascode1) fingers] / 2 * 2}]]
set drains(cascode1,nmos) [source_strips $nmos(cascode1) $bar_y]
rect m1 [expr {$bar_left - 0.115}] $bar_bottom [expr {$bar_right + 0.115}] $bar_top
set drains(cascode1,pmos) [source_strips $pmos(cascode1) $cascode_top]

# cascode gates, pinned on their via1
foreach device [list $nmos(cascode1) $pmos(cascode1)] name {vcn vcp} {
    lassign [gate_bar $device] gx gy
    dict set ports $name [list m2 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]]
}

# tank and port, drains joined by a metal 2 spine
foreach part {cascode1 inverter2} output {tank port} {
    set spine [expr {max([lindex $drains($part,nmos) 0], [lindex $drains($part,pmos) 0])}]
    drain_vias $nmos($part) $drains($part,nmos) $spine
    drain_vias $pmos($part) $drains($part,pmos) $spine
    set bottom [middle $nmos($part)]
    set top [middle $pmos($part)]
    rect m2 [expr {$spine - 0.15}] $bottom [expr {$spine + 0.15}] $top
    dict set ports $output [list m2 [expr {$spine - 0.15}] [expr {$bottom + 0.3}] [expr {$spine + 0.15}] [expr {$top - 0.3}]]
}

# source_n1, NMOS input drains to the cascode's source bar
drain_vias $nmos(inverter1) $drains(inverter1,nmos)
set link [lindex $drains(inverter1,nmos) 0]
via1_at $bar_right $bar_y
m2_line $bar_right $bar_y $link $bar_y
m2_line $link $bar_y $link [middle $nmos(inverter1)]
dict set ports source_n1 [list m2 [expr {$bar_right + 0.3}] [expr {$bar_y - 0.15}] [expr {$link - 0.15}] [expr {$bar_y + 0.15}]]

# source_p1, PMOS input drains to the cascode's ring
drain_vias $pmos(inverter1) $drains(inverter1,pmos)
set link [lindex $drains(inverter1,pmos) 0]
set link_y [expr {min([middle $pmos(inverter1)], $cascode_top - 0.6)}]
via1_at $cascode_right $link_y
m2_line $cascode_right $link_y $link $link_y
m2_line $link $link_y $link [middle $pmos(inverter1)]
dict set ports source_p1 [list m2 [expr {$cascode_right + 0.3}] [expr {$link_y - 0.15}] [expr {$well_left - 0.3}] [expr {$link_y + 0.15}]]

# PORTS
dict set ports vdd [list m1 [expr {$well_left - 0.2}] [expr {$well_top - 0.2}] [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]]
dict set ports vss [list m1 [expr {$ptap_left - 0.2}] [expr {$ptap_bottom - 0.2}] [expr {$ptap_right + 0.2}] [expr {$ptap_bottom + 0.2}]]
set index 0
foreach name {gate1 tank gate2 port vcn vcp source_n1 source_p1 vdd vss} {
    incr index
    set use [expr {$name eq "vdd" ? "power" : $name eq "vss" ? "ground" : "signal"}]
    pin $name {*}[dict get $ports $name] $index $use
}

# OUTPUT
select top cell
writeall force
gds write [file join $build gds inverter_pair.gds]
