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

proc strip_x {centre l fingers index} {
    expr {$centre + ($index - $fingers / 2.0) * ($l + 0.29)}
}

# Runs every even strip of a device out to a ring at y on metal 1 and
# returns the x of the odd strips, the drains.
proc source_strips {device l y} {
    set fingers [dict get $device fingers]
    lassign [dict get $device diffusion] x1 bottom x2 top
    set drains {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [strip_x [dict get $device x] $l $fingers $strip]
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

# SPACINGS
set column_gap 2.0          ;# between the diffusions of the two columns
set ptap_to_nmos 1.0        ;# p tap centre line to NMOS diffusion or poly
set nmos_to_nwell 2.0       ;# NMOS poly to nwell edge
set nwell_margin 0.6        ;# nwell beyond the n tap centre line
set ntap_to_pmos 1.0        ;# n tap centre line to PMOS diffusion or poly
set nwell_to_ptap 1.5       ;# nwell edge to p tap centre line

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
# The NMOS has its gate contacts at the top and the PMOS at the bottom, so
# the two gate bars face each other and every source strip runs straight
# out to its tap ring.
set columns {}
foreach inverter {inverter1 inverter2} input {gate1 gate2} output {tank port} {
    set sizes [lubnis::design::cell $design inverter_pair $inverter]
    set l [dict get $sizes l]
    set fingers_n [dict get $sizes fingers_n]
    set fingers_p [dict get $sizes fingers_p]
    set finger_n [expr {[dict get $sizes wn] / double($fingers_n)}]
    set finger_p [expr {[dict get $sizes wp] / double($fingers_p)}]
    set nmos [device nfet_g5v0d10v5 \
        [list w $finger_n l $l nf $fingers_n guard 0 topc 1 botc 0 full_metal 1] mvndiff]
    set pmos [device pfet_g5v0d10v5 \
        [list w $finger_p l $l nf $fingers_p guard 0 topc 0 botc 1 full_metal 1] mvpdiff]
    dict set nmos fingers $fingers_n
    dict set pmos fingers $fingers_p
    lappend columns [dict create input $input output $output l $l nmos $nmos pmos $pmos]
}

proc height {device} {
    lassign [dict get $device poly] x1 y1 x2 y2
    expr {$y2 - $y1}
}

proc half_width {device} {
    lassign [dict get $device diffusion] x1 y1 x2 y2
    expr {($x2 - $x1) / 2.0}
}

# FLOORPLAN
set nmos_height 0
set pmos_height 0
foreach column $columns {
    set nmos_height [expr {max($nmos_height, [height [dict get $column nmos]])}]
    set pmos_height [expr {max($pmos_height, [height [dict get $column pmos]])}]
}
set ptap_bottom 0.0
set nmos_bottom [expr {$ptap_bottom + $ptap_to_nmos}]
set nmos_top [expr {$nmos_bottom + $nmos_height}]
set ntap_bottom [expr {$nmos_top + $nmos_to_nwell + $nwell_margin}]
set pmos_bottom [expr {$ntap_bottom + $ntap_to_pmos}]
set pmos_top [expr {$pmos_bottom + $pmos_height}]
set ntap_top [expr {$pmos_top + $ntap_to_pmos}]
set ptap_top [expr {$ntap_top + $nwell_margin + $nwell_to_ptap}]

set left 0.0
set placed {}
set index 0
foreach column $columns {
    incr index
    set nmos [dict get $column nmos]
    set pmos [dict get $column pmos]
    set half [expr {max([half_width $nmos], [half_width $pmos])}]
    set x [expr {$left + $half}]
    dict set column nmos [place $nmos n$index $x [expr {$nmos_bottom - [lindex [dict get $nmos poly] 1]}]]
    dict set column pmos [place $pmos p$index $x [expr {$pmos_bottom - [lindex [dict get $pmos poly] 1]}]]
    lappend placed $column
    set left [expr {$x + $half + $column_gap}]
}
set columns $placed
set right [expr {$left - $column_gap}]

# TAP RINGS
set ntap_left [expr {-$ntap_to_pmos}]
set ntap_right [expr {$right + $ntap_to_pmos}]
set ptap_left [expr {$ntap_left - $nwell_margin - $nwell_to_ptap}]
set ptap_right [expr {$ntap_right + $nwell_margin + $nwell_to_ptap}]
tap_ring n $ntap_left $ntap_bottom $ntap_right $ntap_top
tap_ring p $ptap_left $ptap_bottom $ptap_right $ptap_top

# WIRING
set ports {}
foreach column $columns {
    set l [dict get $column l]

    # nmos sources down to the p tap ring, gate bar on top
    set nmos [dict get $column nmos]
    lassign [dict get $nmos diffusion] x1 ndiff_bottom x2 ndiff_top
    lassign [dict get $nmos poly] px1 py1 px2 ngate_end
    set ndrains [source_strips $nmos $l $ptap_bottom]
    set ngate_bottom [expr {$ngate_end - 0.28}]
    set ngate_top [expr {$ngate_end - 0.05}]
    rect m1 [expr {$px1 + 0.02}] $ngate_bottom [expr {$px2 - 0.02}] $ngate_top

    # pmos sources up to the n tap ring, gate bar below
    set pmos [dict get $column pmos]
    lassign [dict get $pmos diffusion] x1 pdiff_bottom x2 pdiff_top
    lassign [dict get $pmos poly] px1 pgate_end px2 py2
    set pdrains [source_strips $pmos $l $ntap_top]
    set pgate_bottom [expr {$pgate_end + 0.05}]
    set pgate_top [expr {$pgate_end + 0.28}]
    rect m1 [expr {$px1 + 0.02}] $pgate_bottom [expr {$px2 - 0.02}] $pgate_top

    # gate: via1 on both gate bars, joined on metal 2
    set gx [dict get $nmos x]
    via1_bar [expr {$gx - 0.13}] $ngate_bottom [expr {$gx + 0.13}] [expr {$ngate_bottom + 0.26}]
    via1_bar [expr {$gx - 0.13}] [expr {$pgate_top - 0.26}] [expr {$gx + 0.13}] $pgate_top
    rect m2 [expr {$gx - 0.15}] [expr {$ngate_bottom - 0.05}] [expr {$gx + 0.15}] [expr {$pgate_top + 0.05}]
    dict set ports [dict get $column input] [list m2 [expr {$gx - 0.15}] [expr {$ngate_top + 0.3}] [expr {$gx + 0.15}] [expr {$pgate_bottom - 0.3}]]

    # drains: via1 columns, joined across each device on metal 2
    if {$ndrains ne $pdrains} {
        error "[dict get $column output]: NMOS and PMOS drain strips do not line up"
    }
    foreach sx $ndrains {
        via1_column $sx [expr {$ndiff_bottom + 0.1}] [expr {$ndiff_top - 0.1}]
        via1_column $sx [expr {$pdiff_bottom + 0.1}] [expr {$pdiff_top - 0.1}]
        rect m2 [expr {$sx - 0.15}] $ndiff_bottom [expr {$sx + 0.15}] $pdiff_top
    }
    set first [lindex $ndrains 0]
    set last [lindex $ndrains end]
    foreach {bottom top} [list $ndiff_bottom $ndiff_top $pdiff_bottom $pdiff_top] {
        set middle [expr {($bottom + $top) / 2.0}]
        rect m2 [expr {$first - 0.15}] [expr {$middle - 0.3}] [expr {$last + 0.15}] [expr {$middle + 0.3}]
    }
    dict set ports [dict get $column output] [list m2 [expr {$first - 0.15}] [expr {$middle - 0.3}] [expr {$last + 0.15}] [expr {$middle + 0.3}]]
}

# PORTS
dict set ports vdd [list m1 [expr {$ntap_left - 0.2}] [expr {$ntap_top - 0.2}] [expr {$ntap_right + 0.2}] [expr {$ntap_top + 0.2}]]
dict set ports vss [list m1 [expr {$ptap_left - 0.2}] [expr {$ptap_bottom - 0.2}] [expr {$ptap_right + 0.2}] [expr {$ptap_bottom + 0.2}]]
set index 0
foreach name {gate1 tank gate2 port vdd vss} {
    incr index
    set use [expr {$name eq "vdd" ? "power" : $name eq "vss" ? "ground" : "signal"}]
    pin $name {*}[dict get $ports $name] $index $use
}

# OUTPUT
select top cell
writeall force
gds write [file join $build gds inverter_pair.gds]
