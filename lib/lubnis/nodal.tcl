namespace eval lubnis::nodal {
    variable grounds {0 vss vdd vtune}
    variable kit_prefix sky130_fd_pr__
    variable gmin 1e-12             ;# to ground on every node, as ngspice adds
    variable newton_limit 200
    variable newton_step 0.1        ;# largest node change in one Newton step, V
    variable tolerance 1e-9         ;# node change at convergence, V
    variable fixture 1e-6
    variable charge 100e-15
    variable kick_limit 0.05
    variable window 1e-6
    variable fraction 0.01
    variable resolution 1e-15      ;# last crossing, s
    variable band {20e6 200e6}
    variable q_band {50e6 200e6}
    variable reference_frequency 100e6
    variable per_decade 40
    variable tune_steps 12

    # core time of evaluate, the decays apart, for the benchmark
    variable seconds
    array set seconds {figures 0.0 decays 0.0}
}

# DEVICES
# The block's instances read back from the SPICE subckt that
# lubnis::netlist::block writes, so the model and ngspice see one topology.
proc lubnis::nodal::devices {text} {
    variable kit_prefix
    set text [string map {"\n+" " "} $text]
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model_index [lsearch -glob $words ${kit_prefix}*]
        if {[string toupper [string index $line 0]] ne "X" || $model_index < 2} {
            error "not a kit instance: $line"
        }
        set name [lindex $words 0]
        set nodes [lrange $words 1 [expr {$model_index - 1}]]
        set model [string range [lindex $words $model_index] [string length $kit_prefix] end]
        set parameters [dict create]
        foreach word [lrange $words [expr {$model_index + 1}] end] {
            if {![regexp {^(\w+)=(.+)$} $word -> key value]} {
                error "$name: cannot read $word"
            }
            dict set parameters [string tolower $key] $value
        }
        set device [dict create name $name model $model nodes $nodes]
        switch -- $model {
            nfet_g5v0d10v5 - pfet_g5v0d10v5 {
                if {[llength $nodes] != 4} {
                    error "$name has [llength $nodes] nodes, not 4"
                }
                set kind [expr {[string index $model 0] eq "n" ? "nmos" : "pmos"}]
                lassign $nodes drain gate source
                if {$kind eq "pmos" && $drain eq $source} {
                    set kind varactor
                }
                dict set device kind $kind
                set keys {w l nf}
            }
            res_xhigh_po {
                if {[llength $nodes] != 3} {
                    error "$name has [llength $nodes] nodes, not 3"
                }
                dict set device kind resistor
                set keys {w l}
            }
            cap_mim_m3_1 {
                if {[llength $nodes] != 2} {
                    error "$name has [llength $nodes] nodes, not 2"
                }
                dict set device kind capacitor
                set keys {w l}
            }
            default {
                error "$name: no model of $model"
            }
        }
        foreach key $keys {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]
                    || [dict get $parameters $key] <= 0} {
                error "$name has no valid $key"
            }
            dict set device $key [dict get $parameters $key]
        }
        foreach key {mult m} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                error "$name: $key=[dict get $parameters $key] is not modelled"
            }
        }
        lappend found $device
    }
    if {$found eq {}} {
        error "no kit instance in the subckt"
    }
    return $found
}

# TABLES
# The three tables of one table corner. With a condition, each table's
# process and temperature must be the condition's.
proc lubnis::nodal::tables {folder corner {condition {}}} {
    set loaded [dict create]
    foreach {kind device} {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5 varactor varactor} {
        dict set loaded $kind [lubnis::tables::load [file join $folder ${device}_$corner.tsv]]
    }
    foreach kind {pmos varactor} {
        foreach key {kit corner} {
            if {[lubnis::lookup::header [dict get $loaded $kind] $key]
                    ne [lubnis::lookup::header [dict get $loaded nmos] $key]} {
                error "the $kind table of $corner is for another $key"
            }
        }
    }
    if {$condition ne {}} {
        dict for {kind table} $loaded {
            set process [lubnis::lookup::header $table process]
            set temp [lubnis::lookup::header $table temp_c]
            if {$process ne [dict get $condition process]
                    || ![string is double -strict $temp] || $temp != [dict get $condition temp]} {
                error "[dict get $table path] is for $process at $temp C, not for [dict get $condition process] at [dict get $condition temp] C"
            }
        }
    }
    return $loaded
}

# Terminal roles of a transistor at node voltages: the source is the lower
# terminal of an NMOS and the higher of a PMOS. The table is source-referred
# and covers vgs 0 to 3.6 V and vsb 0 to 2 V. Below vgs 0 the device is taken
# as at vgs 0, where it is off by many decades, and a forward body bias as
# none. The report prints V_GS and V_SB as they are.
proc lubnis::nodal::bias {device voltages} {
    lassign [dict get $device nodes] drain gate source body
    foreach node {drain gate source body} {
        set v($node) [dict get $voltages [set $node]]
    }
    set sign [expr {[dict get $device kind] eq "nmos" ? 1.0 : -1.0}]
    set swapped [expr {$sign * ($v(drain) - $v(source)) < 0}]
    if {$swapped} {
        lassign [list $v(drain) $v(source)] v(source) v(drain)
    }
    set vgs [expr {$sign * ($v(gate) - $v(source))}]
    set vds [expr {$sign * ($v(drain) - $v(source))}]
    set vsb [expr {$sign * ($v(source) - $v(body))}]
    dict create vgs [expr {max(0.0, $vgs)}] vds $vds vsb [expr {max(0.0, $vsb)}] \
        l [dict get $device l] swapped $swapped gate_source $vgs source_body $vsb
}

# Current from drain to source through the channel, in A.
proc lubnis::nodal::channel {tables device voltages} {
    set point [bias $device $voltages]
    if {[catch {lubnis::lookup::value [dict get $tables [dict get $device kind]] id $point} density]} {
        error "[dict get $device name]: $density"
    }
    set current [expr {[dict get $device w] * $density}]
    if {[dict get $device kind] eq "pmos"} {
        set current [expr {-$current}]
    }
    expr {[dict get $point swapped] ? -$current : $current}
}

# Slope of the channel current with each node's voltage, from the table's
# slopes in V_GS, V_DS and V_SB at the same point. A clamped V_GS or V_SB
# has none.
proc lubnis::nodal::channel_slopes {tables device voltages} {
    set point [bias $device $voltages]
    if {[catch {lubnis::lookup::slopes [dict get $tables [dict get $device kind]] id $point {vgs vds vsb}} found]} {
        error "[dict get $device name]: $found"
    }
    lassign $found by_gate by_drain by_body
    if {[dict get $point gate_source] <= 0.0} {
        set by_gate 0.0
    }
    if {[dict get $point source_body] <= 0.0} {
        set by_body 0.0
    }
    set scale [expr {[dict get $device w] * ([dict get $point swapped] ? -1.0 : 1.0)}]
    lassign [dict get $device nodes] drain gate source body
    if {[dict get $point swapped]} {
        lassign [list $drain $source] source drain
    }
    set slopes [dict create]
    foreach {node slope} [list $gate $by_gate $drain $by_drain $source [expr {$by_body - $by_gate - $by_drain}] \
            $body [expr {-$by_body}]] {
        dict set slopes $node [expr {([dict exists $slopes $node] ? [dict get $slopes $node] : 0.0) + $scale * $slope}]
    }
    return $slopes
}

# DC POINT
# Kirchhoff's current law at every node but the rails, solved by Newton's
# method. A transistor's part of the Jacobian comes from the table's
# slopes, a resistor's from the kit model's own slope.
proc lubnis::nodal::branches {devices} {
    set found {}
    foreach device $devices {
        if {[dict get $device kind] in {nmos pmos resistor}} {
            lassign [dict get $device nodes] from - to
            if {[dict get $device kind] eq "resistor"} {
                lassign [dict get $device nodes] from to
            }
            lappend found [list $device $from $to]
        }
    }
    return $found
}

proc lubnis::nodal::branch_current {tables passives device voltages} {
    if {[dict get $device kind] eq "resistor"} {
        lassign [dict get $device nodes] first second body
        return [dict get [lubnis::passives::resistor $passives [dict get $device w] [dict get $device l] \
            [expr {[dict get $voltages $first] - [dict get $voltages $second]}] \
            [expr {[dict get $voltages $body] - [dict get $voltages $second]}]] current]
    }
    channel $tables $device $voltages
}

proc lubnis::nodal::solve_dc {devices tables passives vdd vtune {start {}} {injections {}}} {
    variable gmin
    variable newton_limit
    variable newton_step
    variable tolerance
    set fixed [dict create vdd $vdd vss 0.0 vtune $vtune 0 0.0]
    set nodes {}
    foreach device $devices {
        foreach node [dict get $device nodes] {
            if {![dict exists $fixed $node] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set voltages $fixed
    foreach node $nodes {
        dict set voltages $node [expr {[dict exists $start $node] ? [dict get $start $node] : $vdd / 2.0}]
    }
    set branches [branches $devices]
    set count [llength $nodes]

    for {set iteration 0} {$iteration < $newton_limit} {incr iteration} {
        set residual [lrepeat $count 0.0]
        set jacobian [lrepeat $count [lrepeat $count 0.0]]
        foreach node $nodes {
            set row [dict get $index $node]
            lset residual $row [expr {$gmin * [dict get $voltages $node]}]
            lset jacobian $row $row $gmin
        }
        dict for {node current} $injections {
            if {![dict exists $index $node]} {
                error "no node $node to inject into"
            }
            set row [dict get $index $node]
            lset residual $row [expr {[lindex $residual $row] - $current}]
        }
        foreach branch $branches {
            lassign $branch device from to
            if {[dict get $device kind] eq "resistor"} {
                # slope from the kit model, its substrate term left out of the Jacobian
                lassign [dict get $device nodes] first second body
                set figures [lubnis::passives::resistor $passives [dict get $device w] [dict get $device l] \
                    [expr {[dict get $voltages $first] - [dict get $voltages $second]}] \
                    [expr {[dict get $voltages $body] - [dict get $voltages $second]}]]
                set current [dict get $figures current]
                set slopes [list $first [expr {1.0 / [dict get $figures r]}] $second [expr {-1.0 / [dict get $figures r]}]]
            } else {
                set current [branch_current $tables $passives $device $voltages]
                set slopes [channel_slopes $tables $device $voltages]
            }
            foreach {node sign} [list $from 1.0 $to -1.0] {
                if {[dict exists $index $node]} {
                    set row [dict get $index $node]
                    lset residual $row [expr {[lindex $residual $row] + $sign * $current}]
                }
            }
            dict for {node slope} $slopes {
                if {![dict exists $index $node]} {
                    continue
                }
                set column [dict get $index $node]
                foreach {end sign} [list $from 1.0 $to -1.0] {
                    if {[dict exists $index $end]} {
                        set row [dict get $index $end]
                        lset jacobian $row $column [expr {[lindex $jacobian $row $column] + $sign * $slope}]
                    }
                }
            }
        }
        set step [lindex [lubnis::matrix::solve $jacobian [list [lmap value $residual {expr {-$value}}]]] 0]
        set largest 0.0
        foreach value $step {
            set largest [expr {max($largest, abs($value))}]
        }
        set scale [expr {$largest > $newton_step ? $newton_step / $largest : 1.0}]
        foreach node $nodes value $step {
            set moved [expr {[dict get $voltages $node] + $scale * $value}]
            dict set voltages $node [expr {min($vdd, max(0.0, $moved))}]
        }
        if {$largest < $tolerance} {
            return [dict create voltages $voltages iterations [expr {$iteration + 1}] \
                jacobian $jacobian index $index]
        }
    }
    error "DC point not found in $newton_limit Newton steps (last step [format %.3g $largest] V)"
}

# OFFSET SENSITIVITY
# Spread of a net's DC voltage for a threshold spread of A/sqrt(W L) on
# every transistor, A by kind in V um (1 where not given), from the adjoint
# of the DC Jacobian. Each device's share of the variance is listed.
proc lubnis::nodal::offset_spread {devices tables dc net {thresholds {}}} {
    set index [dict get $dc index]
    if {![dict exists $index $net]} {
        error "no net $net in the DC point"
    }
    set jacobian [dict get $dc jacobian]
    set count [llength $jacobian]
    set transposed {}
    for {set column 0} {$column < $count} {incr column} {
        lappend transposed [lmap row $jacobian {lindex $row $column}]
    }
    set unit [lrepeat $count 0.0]
    lset unit [dict get $index $net] 1.0
    set adjoint [lindex [lubnis::matrix::solve $transposed [list $unit]] 0]

    set voltages [dict get $dc voltages]
    set total 0.0
    set shares [dict create]
    foreach device $devices {
        if {[dict get $device kind] ni {nmos pmos}} {
            continue
        }
        lassign [dict get $device nodes] drain gate source
        set weight 0.0
        foreach {node sign} [list $drain 1.0 $source -1.0] {
            if {[dict exists $index $node]} {
                set weight [expr {$weight + $sign * [lindex $adjoint [dict get $index $node]]}]
            }
        }
        set slopes [channel_slopes $tables $device $voltages]
        set by_gate [expr {[dict exists $slopes $gate] ? [dict get $slopes $gate] : 0.0}]
        set kind [dict get $device kind]
        set threshold [expr {[dict exists $thresholds $kind] ? [dict get $thresholds $kind] : 1.0}]
        set share [expr {pow($weight * $by_gate * $threshold, 2) / ([dict get $device w] * [dict get $device l])}]
        dict set shares [dict get $device name] $share
        set total [expr {$total + $share}]
    }
    dict create sigma [expr {sqrt($total)}] shares $shares
}

# Injected currents that move nets by given voltages at one vtune, the other
# nets free. The current is held for every vtune, as an offset current is.
proc lubnis::nodal::offset_currents {devices tables passives vdd vtune moves} {
    set nominal [solve_dc $devices $tables $passives $vdd $vtune]
    set start [dict get $nominal voltages]
    set index [dict get $nominal index]
    set targets [dict create]
    set injections [dict create]
    dict for {net move} $moves {
        if {![dict exists $index $net]} {
            error "no net $net to move"
        }
        dict set targets $net [expr {[dict get $start $net] + $move}]
        dict set injections $net 0.0
    }
    if {[dict size $moves] == 0} {
        return $injections
    }

    # Newton on the injections
    set dc $nominal
    for {set iteration 0} {$iteration < 20} {incr iteration} {
        set largest 0.0
        set jacobian [dict get $dc jacobian]
        set count [llength $jacobian]
        set nets [dict keys $moves]
        set columns {}
        foreach net $nets {
            set unit [lrepeat $count 0.0]
            lset unit [dict get $index $net] 1.0
            lappend columns $unit
        }
        # node response to a unit current into each moved net
        set responses [lubnis::matrix::solve $jacobian $columns]
        set sensitivity {}
        foreach net $nets {
            lappend sensitivity [lmap response $responses {lindex $response [dict get $index $net]}]
        }
        set errors [lmap net $nets {expr {[dict get $targets $net] - [dict get $dc voltages $net]}}]
        foreach value $errors {
            set largest [expr {max($largest, abs($value))}]
        }
        if {$largest < 1e-6} {
            return $injections
        }
        set step [lindex [lubnis::matrix::solve $sensitivity [list $errors]] 0]
        foreach net $nets value $step {
            dict set injections $net [expr {[dict get $injections $net] + $value}]
        }
        set dc [solve_dc $devices $tables $passives $vdd $vtune [dict get $dc voltages] $injections]
    }
    error "offset currents not found in 20 steps (last error [format %.3g $largest] V)"
}

# Supply current and each transistor's operating point.
proc lubnis::nodal::operating {devices tables passives voltages} {
    set supply 0.0
    set points {}
    foreach branch [branches $devices] {
        lassign $branch device from to
        set current [branch_current $tables $passives $device $voltages]
        if {$from eq "vdd"} {
            set supply [expr {$supply + $current}]
        } elseif {$to eq "vdd"} {
            set supply [expr {$supply - $current}]
        }
        if {[dict get $device kind] in {nmos pmos}} {
            set point [bias $device $voltages]
            set table [dict get $tables [dict get $device kind]]
            set vdsat [lubnis::lookup::value $table vdsat $point]
            lappend points [dict create name [dict get $device name] kind [dict get $device kind] \
                current [expr {abs($current)}] vgs [dict get $point gate_source] vds [dict get $point vds] \
                vsb [dict get $point source_body] vdsat $vdsat margin [expr {[dict get $point vds] - $vdsat}]]
        }
    }
    dict create supply $supply devices $points
}

# INVERTERS
# Each inverter's g_m, DC gain and current at the block's DC point, as the
# pair bench measures them: g_m into a held output, gain against the output
# conductance, current from vdd through the input PMOS. A cascoded side
# passes gm (gm_c + gmb_c + gds_c)/(gm_c + gmb_c + gds_c + gds) and shows
# gds gds_c/(gm_c + gmb_c + gds_c + gds) at the output.
proc lubnis::nodal::inverters {design devices tables voltages} {
    set found [dict create]
    foreach device $devices {
        if {[dict get $device kind] ni {nmos pmos}} {
            continue
        }
        set point [bias $device $voltages]
        set figures [lubnis::lookup::values [dict get $tables [dict get $device kind]] $point {gm gds gmb}]
        set width [dict get $device w]
        dict set found [string range [dict get $device name] 1 end] [dict create \
            gm [expr {$width * [dict get $figures gm]}] gds [expr {$width * [dict get $figures gds]}] \
            gmb [expr {$width * [dict get $figures gmb]}] \
            body_at_source [expr {[lindex [dict get $device nodes] 2] eq [lindex [dict get $device nodes] 3]}] \
            current [expr {abs([channel $tables $device $voltages])}]]
    }
    set cascoded [expr {[dict get $design form] eq "tank_hold"}]
    set result [dict create]
    foreach stage {1 2} {
        set transconductance 0.0
        set conductance 0.0
        foreach side {n p} {
            set input [dict get $found inverter${stage}_$side]
            set gm [dict get $input gm]
            set gds [dict get $input gds]
            if {$stage == 1 && $cascoded} {
                set cascode [dict get $found cascode1_$side]
                set gmb [expr {[dict get $cascode body_at_source] ? 0.0 : [dict get $cascode gmb]}]
                set through [expr {[dict get $cascode gm] + $gmb + [dict get $cascode gds]}]
                set gm [expr {$gm * $through / ($through + $gds)}]
                set gds [expr {$gds * [dict get $cascode gds] / ($through + $gds)}]
            }
            set transconductance [expr {$transconductance + $gm}]
            set conductance [expr {$conductance + $gds}]
        }
        dict set result inverter$stage [dict create gm_ms [expr {1e3 * $transconductance}] \
            gain [expr {$transconductance / $conductance}] \
            current_ma [expr {1e3 * [dict get $found inverter${stage}_p current]}]]
    }
    return $result
}

proc lubnis::nodal::inverters_text {inverters vtune} {
    set lines [list "INVERTERS at vtune $vtune (as the pair bench measures them)" \
        [format "%-12s %10s %10s %10s" inverter gm_ms gain current_ma]]
    dict for {name figures} $inverters {
        lappend lines [format "%-12s %10.4g %10.4g %10.4g" $name \
            [dict get $figures gm_ms] [dict get $figures gain] [dict get $figures current_ma]]
    }
    join $lines \n
}

# SMALL-SIGNAL ELEMENTS
# g a b value, c a b value, l a b value, and gm out+ out- control+ control- value
# for a current from out+ to out- through the element.
proc lubnis::nodal::elements {devices tables passives voltages} {
    variable grounds
    set found {}
    foreach device $devices {
        set name [dict get $device name]
        switch -- [dict get $device kind] {
            nmos - pmos {
                set point [bias $device $voltages]
                if {[catch {lubnis::lookup::values [dict get $tables [dict get $device kind]] $point {gm gds gmb cgg cgs cgd cdb csb}} figures]} {
                    error "$name: $figures"
                }
                set width [dict get $device w]
                foreach figure {gm gds gmb cgg cgs cgd cdb csb} {
                    set $figure [expr {$width * [dict get $figures $figure]}]
                }
                lassign [dict get $device nodes] drain gate source body
                if {[dict get $point swapped]} {
                    lassign [list $drain $source] source drain
                }
                lappend found [list gm $drain $source $gate $source $gm] \
                    [list g $drain $source $gds] \
                    [list gm $drain $source $body $source $gmb] \
                    [list c $gate $source $cgs] [list c $gate $drain $cgd] \
                    [list c $gate $body [expr {max(0.0, $cgg - $cgs - $cgd)}]] \
                    [list c $drain $body $cdb] [list c $source $body $csb]
            }
            varactor {
                lassign [dict get $device nodes] terminal gate - body
                set point [dict create \
                    vgs [expr {[dict get $voltages $gate] - [dict get $voltages $terminal]}] \
                    vbs [expr {[dict get $voltages $body] - [dict get $voltages $terminal]}] \
                    l [dict get $device l]]
                set table [dict get $tables varactor]
                set area [expr {[dict get $device w] * [dict get $device l]}]
                set inner $name.inner
                lappend found [list c $gate $inner [expr {$area * [lubnis::lookup::value $table c $point]}]] \
                    [list g $inner $terminal [expr {$area / [lubnis::lookup::value $table r $point]}]]
            }
            resistor {
                lassign [dict get $device nodes] first second body
                set figures [lubnis::passives::resistor $passives [dict get $device w] [dict get $device l] \
                    [expr {[dict get $voltages $first] - [dict get $voltages $second]}] \
                    [expr {[dict get $voltages $body] - [dict get $voltages $second]}]]
                lappend found [list g $first $second [expr {1.0 / [dict get $figures r]}]] \
                    [list c $first $body [dict get $figures c0]] [list c $second $body [dict get $figures c1]]
            }
            capacitor {
                lassign [dict get $device nodes] first second
                lappend found [list c $first $second \
                    [lubnis::passives::capacitor $passives [dict get $device w] [dict get $device l]]]
            }
        }
    }
    # elements that only join rails carry no signal
    lmap element $found {
        set ends [lrange $element 1 end-1]
        set live [expr {[lindex $element 0] eq "gm"
            ? ([lindex $ends 0] ni $grounds || [lindex $ends 1] ni $grounds)
                && ([lindex $ends 2] ni $grounds || [lindex $ends 3] ni $grounds)
            : [lindex $ends 0] ni $grounds || [lindex $ends 1] ni $grounds}]
        if {!$live} {
            continue
        }
        set element
    }
}

# The bench's load: the fixture from the port to the antenna model, L_pos in
# series with R_pos to ground.
proc lubnis::nodal::antenna {elements lpos rpos {capacitance {}}} {
    variable fixture
    if {$capacitance eq {}} {
        set capacitance $fixture
    }
    lappend elements [list c port fixture $capacitance] [list g fixture antenna [expr {1.0 / $rpos}]] \
        [list l antenna 0 $lpos]
    return $elements
}

# MATRICES
# G x + s C x = injected current, with one extra unknown for each inductor's
# current. Rails and node 0 are the small-signal ground.
proc lubnis::nodal::matrices {elements} {
    variable grounds
    set unknowns {}
    foreach element $elements {
        set kind [lindex $element 0]
        foreach node [lrange $element 1 [expr {$kind eq "gm" ? 4 : 2}]] {
            if {$node ni $grounds && $node ni $unknowns} {
                lappend unknowns $node
            }
        }
    }
    set nodes $unknowns
    set count [llength $nodes]
    foreach element $elements {
        if {[lindex $element 0] eq "l"} {
            lappend unknowns "branch [lindex $element 1] [lindex $element 2]"
        }
    }
    set size [llength $unknowns]
    set g [lrepeat $size [lrepeat $size 0.0]]
    set c $g
    set index [dict create]
    foreach unknown $unknowns {
        dict set index $unknown [dict size $index]
    }
    set branch $count
    foreach element $elements {
        set kind [lindex $element 0]
        set value [lindex $element end]
        if {![string is double -strict $value]} {
            error "element $element has no numeric value"
        }
        set ends {}
        foreach node [lrange $element 1 end-1] {
            lappend ends [expr {[dict exists $index $node] ? [dict get $index $node] : -1}]
        }
        switch -- $kind {
            g - c {
                set matrix [expr {$kind eq "g" ? "g" : "c"}]
                lassign $ends first second
                foreach {row column sign} [list $first $first 1 $second $second 1 $first $second -1 $second $first -1] {
                    if {$row >= 0 && $column >= 0} {
                        lset $matrix $row $column [expr {[lindex [set $matrix] $row $column] + $sign * $value}]
                    }
                }
            }
            gm {
                lassign $ends plus minus control_plus control_minus
                foreach {row column sign} [list $plus $control_plus 1 $plus $control_minus -1 \
                        $minus $control_plus -1 $minus $control_minus 1] {
                    if {$row >= 0 && $column >= 0} {
                        lset g $row $column [expr {[lindex $g $row $column] + $sign * $value}]
                    }
                }
            }
            l {
                lassign $ends first second
                foreach {node sign} [list $first 1.0 $second -1.0] {
                    if {$node >= 0} {
                        lset g $node $branch [expr {[lindex $g $node $branch] + $sign}]
                        lset g $branch $node [expr {[lindex $g $branch $node] + $sign}]
                    }
                }
                lset c $branch $branch [expr {-$value}]
                incr branch
            }
            default {
                error "unknown element kind $kind"
            }
        }
    }
    dict create unknowns $unknowns index $index g $g c $c
}

# IMPEDANCE
proc lubnis::nodal::impedance {system node frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set rows {}
    foreach g_row [dict get $system g] c_row [dict get $system c] {
        lappend rows [lmap gv $g_row cv $c_row {list $gv [expr {$omega * $cv}]}]
    }
    set port [dict get $system index $node]
    set drive [lrepeat [llength $rows] {0.0 0.0}]
    lset drive $port {1.0 0.0}
    lindex [lubnis::matrix::csolve $rows [list $drive]] 0 $port
}

proc lubnis::nodal::frequencies {} {
    variable band
    variable per_decade
    variable reference_frequency
    lassign $band low high
    set found {}
    set count [expr {int(round($per_decade * log10($high / $low)))}]
    for {set step 0} {$step <= $count} {incr step} {
        lappend found [expr {$low * pow(10.0, $step / double($per_decade))}]
    }
    lappend found 50e6 $reference_frequency $high
    lsort -real -unique $found
}

# L(f), R and Q over the band at one vtune.
proc lubnis::nodal::sweep {system} {
    set transfer [lubnis::matrix::transfer [dict get $system g] [dict get $system c] [dict get $system index port]]
    set rows {}
    foreach frequency [frequencies] {
        lassign [lubnis::matrix::transfer_at $transfer [expr {2.0 * acos(-1) * $frequency}]] real imaginary
        lappend rows [list $frequency [expr {$imaginary / (2.0 * acos(-1) * $frequency)}] $real \
            [expr {$real == 0 ? 1e300 : abs($imaginary) / abs($real)}]]
    }
    return $rows
}

# flat_dev_pct and q_min over one or more sweeps, each with where it lies:
# the sweep's index, the frequency, and whether L is above or below its
# value at the reference frequency.
proc lubnis::nodal::band_figures {sweeps} {
    variable reference_frequency
    variable q_band
    lassign $q_band q_low q_high
    set flatness 0.0
    set q_min 1e300
    set flat_at {}
    set q_at {}
    set index 0
    foreach rows $sweeps {
        set reference {}
        foreach row $rows {
            if {abs([lindex $row 0] - $reference_frequency) < 1.0} {
                set reference [lindex $row 1]
            }
        }
        foreach row $rows {
            lassign $row frequency inductance - q
            set deviation [expr {100.0 * ($inductance / $reference - 1.0)}]
            if {$flat_at eq {} || abs($deviation) > $flatness} {
                set flatness [expr {abs($deviation)}]
                set flat_at [list $index $frequency [expr {$deviation > 0 ? "above" : "below"}]]
            }
            if {$frequency >= $q_low * (1 - 1e-9) && $frequency <= $q_high * (1 + 1e-9) && $q < $q_min} {
                set q_min $q
                set q_at [list $index $frequency]
            }
        }
        incr index
    }
    dict create flat_dev_pct $flatness q_min $q_min flat_at $flat_at q_at $q_at
}

# DECAY
# Response at the port to a charge into one net, as modes of the loaded
# block, and the last time it exceeds a fraction of its own peak.
proc lubnis::nodal::poles {system} {
    set state [lubnis::matrix::state [dict get $system g] [dict get $system c]]
    dict create state $state values [lubnis::matrix::eigenvalues [dict get $state A]]
}

proc lubnis::nodal::modes {system {poles {}}} {
    if {$poles eq {}} {
        set poles [poles $system]
    }
    set state [dict get $poles state]
    set modes [dict create values [dict get $poles values] \
        vectors [lubnis::matrix::eigenvectors [dict get $state A] [dict get $poles values]]]
    set full {}
    foreach vector [dict get $modes vectors] {
        set real [lubnis::matrix::expand $state [lmap entry $vector {lindex $entry 0}]]
        set imaginary [lubnis::matrix::expand $state [lmap entry $vector {lindex $entry 1}]]
        lappend full [lmap re $real im $imaginary {list $re $im}]
    }
    # eigenvectors as columns, factored once for every net's kick
    set vectors [dict get $modes vectors]
    set columns {}
    for {set row 0} {$row < [llength [lindex $vectors 0]]} {incr row} {
        lappend columns [lmap vector $vectors {lindex $vector $row}]
    }
    dict create state $state values [dict get $modes values] vectors $vectors full $full \
        factors [lubnis::matrix::factor $columns]
}

# stable when every pole lies left of the axis, unstable when one lies right
# of it, undecided when one is within rounding of it.
proc lubnis::nodal::verdict {poles} {
    set scale 0.0
    foreach pole $poles {
        set scale [expr {max($scale, hypot([lindex $pole 0], [lindex $pole 1]))}]
    }
    set verdict stable
    foreach pole $poles {
        set real [lindex $pole 0]
        if {abs($real) <= 1e-12 * $scale} {
            set verdict undecided
        } elseif {$real > 0} {
            return unstable
        }
    }
    return $verdict
}

# Kick at the net and the complex amplitude of each mode at the port.
proc lubnis::nodal::response {system modes net} {
    variable charge
    if {![dict exists $system index $net]} {
        error "no net $net in the model"
    }
    set size [llength [dict get $system unknowns]]
    set injection [lrepeat $size 0.0]
    lset injection [dict get $system index $net] $charge
    set state [dict get $modes state]
    set start [lubnis::matrix::initial $state $injection]
    set full_start [lubnis::matrix::expand $state $start]

    set vectors [dict get $modes vectors]
    set weights [lindex [lubnis::matrix::substitute [dict get $modes factors] [list [lmap value $start {list $value 0.0}]]] 0]

    # modal sum must give the start back
    set scale 0.0
    set error 0.0
    for {set row 0} {$row < [llength $start]} {incr row} {
        set re 0.0
        set im 0.0
        foreach vector $vectors weight $weights {
            lassign [lindex $vector $row] vr vi
            lassign $weight wr wi
            set re [expr {$re + $vr * $wr - $vi * $wi}]
            set im [expr {$im + $vr * $wi + $vi * $wr}]
        }
        set scale [expr {max($scale, abs([lindex $start $row]))}]
        set error [expr {max($error, hypot($re - [lindex $start $row], $im))}]
    }
    if {$error > 1e-6 * $scale} {
        error "modes of the model do not span the kick into $net (residual [format %.2g [expr {$error / $scale}]])"
    }

    set port [dict get $system index port]
    set amplitudes {}
    foreach vector [dict get $modes full] weight $weights {
        lassign [lindex $vector $port] vr vi
        lassign $weight wr wi
        lappend amplitudes [list [expr {$vr * $wr - $vi * $wi}] [expr {$vr * $wi + $vi * $wr}]]
    }
    dict create kick [lindex $full_start [dict get $system index $net]] \
        amplitudes $amplitudes values [dict get $modes values]
}

proc lubnis::nodal::port_voltage {values amplitudes time} {
    set sum 0.0
    foreach value $values amplitude $amplitudes {
        lassign $value sigma omega
        lassign $amplitude ar ai
        set sum [expr {$sum + exp($sigma * $time) * ($ar * cos($omega * $time) - $ai * sin($omega * $time))}]
    }
    return $sum
}

# decay_ns of a sum of modes, 1000 where it still exceeds its fraction of the
# peak at the end of the window. The step follows the fastest mode that is
# still large, so every oscillation is sampled. Once every mode decays, the
# envelope (the sum of the modes' magnitudes) bounds the response, and
# stepping stops where it falls below the fraction of the peak, because no
# later sample can then exceed it or the peak. The last crossing is bisected
# between the last sample above and the next one, to the resolution.
proc lubnis::nodal::decay {values amplitudes} {
    variable window
    variable fraction
    variable resolution
    set total 0.0
    set decaying 1
    foreach value $values amplitude $amplitudes {
        lassign $value sigma omega
        lassign $amplitude ar ai
        set total [expr {$total + hypot($ar, $ai)}]
        if {$sigma > 0 && hypot($ar, $ai) > 0} {
            set decaying 0
        }
    }
    if {$total == 0.0} {
        error "the kick does not reach the port"
    }

    # MODES
    # A decaying mode below 1e-18 of the total is dropped from the sum once
    # it gets there, which no figure can see. The step rule reads the modes
    # by speed, fastest first.
    set real {}
    set complex {}
    set speeds {}
    set dead [expr {1e-18 * $total}]
    foreach value $values amplitude $amplitudes {
        lassign $value sigma omega
        lassign $amplitude ar ai
        set magnitude [expr {hypot($ar, $ai)}]
        if {$magnitude == 0.0} {
            continue
        }
        set ends [expr {$sigma < 0 && $magnitude > $dead ? log($dead / $magnitude) / $sigma : Inf}]
        if {$omega == 0.0} {
            lappend real [list $ends $sigma $ar $magnitude]
        } else {
            lappend complex [list $ends $sigma $omega $ar $ai $magnitude]
        }
        lappend speeds [list [expr {hypot($sigma, $omega)}] $magnitude $sigma]
    }
    set real [concat {*}[lsort -real -decreasing -index 0 $real]]
    set complex [concat {*}[lsort -real -decreasing -index 0 $complex]]
    set speeds [lsort -real -decreasing -index 0 $speeds]
    set large [expr {1e-6 * $total}]
    set rounding [expr {64.0 * [llength $values] * 2.2e-16 * $total}]

    set time 0.0
    set samples {}
    set peak 0.0
    set count 0
    set gone 0
    while 1 {
        while {$real ne {} && [lindex $real end-3] <= $time} {
            set real [lrange $real 0 end-4]
            incr gone
        }
        while {$complex ne {} && [lindex $complex end-5] <= $time} {
            set complex [lrange $complex 0 end-6]
            incr gone
        }
        set voltage 0.0
        foreach {ends sigma ar magnitude} $real {
            set voltage [expr {$voltage + exp($sigma * $time) * $ar}]
        }
        foreach {ends sigma omega ar ai magnitude} $complex {
            set voltage [expr {$voltage + exp($sigma * $time) * ($ar * cos($omega * $time) - $ai * sin($omega * $time))}]
        }
        lappend samples $time $voltage
        set peak [expr {max($peak, abs($voltage))}]
        if {$time >= $window} {
            break
        }
        if {$decaying && [incr count] % 8 == 0} {
            set envelope [expr {$rounding + $gone * $dead}]
            foreach {ends sigma ar magnitude} $real {
                set envelope [expr {$envelope + $magnitude * exp($sigma * $time)}]
            }
            foreach {ends sigma omega ar ai magnitude} $complex {
                set envelope [expr {$envelope + $magnitude * exp($sigma * $time)}]
            }
            if {$envelope <= $fraction * $peak} {
                break
            }
        }

        # fastest large mode; a decaying one that fell below stays below
        set fastest 0.0
        set index 0
        set kept {}
        foreach entry $speeds {
            lassign $entry speed magnitude sigma
            if {$magnitude * exp($sigma * $time) > $large} {
                set fastest $speed
                break
            }
            if {$sigma > 0} {
                lappend kept $entry
            }
            incr index
        }
        if {$index > 0} {
            set speeds [concat $kept [lrange $speeds $index end]]
        }
        set step [expr {$fastest > 0 ? min(1e-9, 0.2 / $fastest) : 1e-9}]
        set time [expr {min($window, $time + max(1e-13, $step))}]
    }
    # Nearly equal poles give large amplitudes that cancel, and a peak
    # within rounding of them cannot be timed.
    if {$peak < 1e6 * 2.2e-16 * $total} {
        error "the port response ([format %.3g $peak] V) is within the rounding of its modes ([format %.3g $total] V)"
    }
    set threshold [expr {$fraction * $peak}]
    if {abs([lindex $samples end]) > $threshold} {
        return [dict create decay_ns 1000.0 peak $peak]
    }
    set last 0
    for {set index [expr {[llength $samples] - 2}]} {$index >= 0} {incr index -2} {
        if {abs([lindex $samples $index+1]) > $threshold} {
            set last $index
            break
        }
    }
    set low [lindex $samples $last]
    set high [lindex $samples $last+2]
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {abs([port_voltage $values $amplitudes $middle]) > $threshold} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict create decay_ns [expr {1e9 * ($low + $high) / 2.0}] peak $peak
}

# Linear prediction for a kick into each net, and the path that decides it.
proc lubnis::nodal::decays {system modes nets} {
    variable kick_limit
    set found [dict create]
    foreach net $nets {
        set response [response $system $modes $net]
        set linear [decay [dict get $response values] [dict get $response amplitudes]]
        set kick [expr {abs([dict get $response kick])}]
        dict set found $net [dict create kick $kick peak [dict get $linear peak] \
            linear [dict get $linear decay_ns] path [expr {$kick > $kick_limit ? "transient" : "linear"}]]
    }
    return $found
}

# decay_ns of every net at every end, from the transient command where the
# kick is too large for the linear model, and the worst of them. Without a
# transient command those nets and the worst stay empty.
proc lubnis::nodal::settle {result transient} {
    set pending {}
    foreach vtune [dict get $result ends] {
        dict for {net entry} [dict get $result end $vtune decays] {
            if {[dict get $entry path] eq "transient"} {
                lappend pending [list $vtune $net]
            }
        }
    }
    set simulated {}
    if {$transient ne {} && $pending ne {}} {
        set simulated [{*}$transient $pending]
    }
    set worst {}
    set complete 1
    set stopped 0
    foreach vtune [dict get $result ends] {
        dict for {net entry} [dict get $result end $vtune decays] {
            if {[dict get $entry path] eq "linear"} {
                set value [dict get $entry linear]
            } elseif {$transient eq {}} {
                set value {}
                set complete 0
            } elseif {![dict exists $simulated [list $vtune $net]]} {
                error "no transient decay for $net at vtune $vtune"
            } else {
                set value [dict get $simulated [list $vtune $net]]
                if {$value eq "not_run"} {
                    set value {}
                    set stopped 1
                } elseif {![string is double -strict $value]} {
                    error "transient decay for $net at vtune $vtune is $value"
                }
            }
            dict set result end $vtune decays $net decay_ns $value
            if {$value ne {} && ($worst eq {} || $value > [lindex $worst 0])} {
                set worst [list $value $net $vtune]
            }
        }
    }
    # A stopped run leaves nets out, and the net that stopped it is the worst.
    dict set result decay_ns [expr {$complete ? [lindex $worst 0] : {}}]
    dict set result worst_net [expr {$complete ? [lrange $worst 1 2] : {}}]
    dict set result stopped $stopped
    return $result
}

# TRANSIENT PATH
# The pulse test of the transistor netlist for the nets whose kick is too
# large for the linear model. Each vtune end is one run with one pulse-free
# reference that every net shares. pulse may give the window (s) and a stop
# (ns): a run then ends at the first net whose decay exceeds it, and the
# nets after it read not_run.
proc lubnis::nodal::transient {design condition folder jobs pulse pending} {
    foreach key [dict keys $pulse] {
        if {$key ni {window stop}} {
            error "pulse option $key (known: window, stop)"
        }
    }
    set by_end [dict create]
    foreach item $pending {
        lassign $item vtune net
        dict lappend by_end $vtune $net
    }
    set block [lubnis::netlist::block $design $condition]
    set runs [dict create]
    dict for {vtune nets} $by_end {
        dict set runs [lubnis::confirm::label $vtune] \
            [list $condition [dict create pulse [dict merge [dict create nets $nets ends [list $vtune]] $pulse]] $block]
    }
    set figures [lubnis::confirm::runs {} $runs $folder $jobs]
    set found [dict create]
    dict for {name entry} $runs {
        set pulse [dict get [lindex $entry 1] pulse]
        set vtune [lindex [dict get $pulse ends] 0]
        set end [lubnis::confirm::label $vtune]
        foreach net [dict get $pulse nets] {
            set key pulse.$end.$net.decay_ns
            dict set found [list $vtune $net] [expr {[dict exists $figures $name $key] ? [dict get $figures $name $key] : "not_run"}]
        }
    }
    return $found
}

# EVALUATION OPTIONS
# allowance: net -> F to vss on every figure; extra: net -> F more for a
# second decay; injections: net -> A into the net at every vtune; spread:
# nets whose offset spread is found at each end, with the threshold
# mismatch of each transistor kind (V um) in thresholds.
proc lubnis::nodal::evaluate_options {options} {
    if {[catch {dict size $options}]} {
        error "evaluation options are not a dict: $options"
    }
    set known {allowance {} extra {} injections {} spread {} thresholds {}}
    dict for {key value} $options {
        if {![dict exists $known $key]} {
            error "unknown evaluation option $key (known: [join [dict keys $known] {, }])"
        }
    }
    set options [dict merge $known $options]
    foreach key {allowance extra injections} {
        if {[catch {dict size [dict get $options $key]}]} {
            error "evaluation option $key is not a dict of nets"
        }
        dict for {net value} [dict get $options $key] {
            if {![string is double -strict $value] || ($key ne "injections" && $value < 0)} {
                error "evaluation option $key: $net is $value"
            }
        }
    }
    return $options
}

proc lubnis::nodal::capacitors {amounts} {
    set found {}
    dict for {net value} $amounts {
        if {$value > 0} {
            lappend found [list c $net vss $value]
        }
    }
    return $found
}

# EVALUATION
# Every figure of a design point at one condition. transient is a command
# that takes a list of {vtune net} and returns a dict of decay_ns by each, or
# empty for the linear prediction alone.
proc lubnis::nodal::evaluate {design condition tables {transient {}} {options {}}} {
    variable tune_steps
    variable reference_frequency
    variable seconds
    set options [evaluate_options $options]
    set evaluation [clock microseconds]
    set decay_time 0
    set devices [devices [lubnis::netlist::block $design $condition]]
    set nets [lubnis::netlist::nets $design]
    set passives [lubnis::passives::parameters $condition]
    set vdd [dict get $condition vdd]
    set ends {0.0 3.3}
    set injections [dict get $options injections]
    set allowance [capacitors [dict get $options allowance]]
    set extra [capacitors [dict get $options extra]]

    # TUNING
    set start {}
    set tune {}
    set points [dict create]
    for {set step 0} {$step <= $tune_steps} {incr step} {
        set vtune [expr {[lindex $ends 1] * ($step / double($tune_steps))}]
        set dc [solve_dc $devices $tables $passives $vdd $vtune $start $injections]
        set start [dict get $dc voltages]
        set elements [concat [elements $devices $tables $passives $start] $allowance]
        set system [matrices $elements]
        dict set points $vtune [list $start $elements $system $dc]
        lassign [impedance $system port $reference_frequency] real imaginary
        lappend tune [list $vtune [expr {-1e9 * $imaginary / (2.0 * acos(-1) * $reference_frequency)}]]
    }
    set inductances [lmap point $tune {lindex $point 1}]
    set ratio [expr {[tcl::mathfunc::max {*}$inductances] / [tcl::mathfunc::min {*}$inductances]}]

    # ENDS
    set result [dict create condition $condition nets $nets ends $ends tune $tune ratio $ratio]
    set sweeps {}
    foreach vtune $ends {
        lassign [dict get $points $vtune] voltages elements system dc
        set operating [operating $devices $tables $passives $voltages]
        set rows [sweep $system]
        lappend sweeps $rows
        lassign [impedance $system port $reference_frequency] real imaginary
        set inductance [expr {$imaginary / (2.0 * acos(-1) * $reference_frequency)}]
        set figures [band_figures [list $rows]]
        if {$inductance >= 0} {
            error "L at $reference_frequency Hz is positive at vtune $vtune: no negative inductor"
        }

        # pulse load of the bench
        set loaded [matrices [antenna $elements [expr {abs($inductance) / 2.0}] [expr {max(1e-3, abs($real) / 2.0)}]]]
        set poles [poles $loaded]
        set started [clock microseconds]
        set modes [modes $loaded $poles]
        set decays [decays $loaded $modes $nets]

        # decay again with the extra capacitance, the bench's load measured anew
        set extra_decays {}
        if {$extra ne {}} {
            set more [concat $elements $extra]
            lassign [impedance [matrices $more] port $reference_frequency] more_real more_imaginary
            set more_inductance [expr {$more_imaginary / (2.0 * acos(-1) * $reference_frequency)}]
            set more_loaded [matrices [antenna $more [expr {abs($more_inductance) / 2.0}] \
                [expr {max(1e-3, abs($more_real) / 2.0)}]]]
            set extra_decays [decays $more_loaded [modes $more_loaded] $nets]
        }
        set decay_time [expr {$decay_time + [clock microseconds] - $started}]

        set spreads [dict create]
        foreach net [dict get $options spread] {
            dict set spreads $net [offset_spread $devices $tables $dc $net [dict get $options thresholds]]
        }
        dict set result end $vtune [dict create lneg_nh [expr {-1e9 * $inductance}] rneg $real \
            flat_dev_pct [dict get $figures flat_dev_pct] q_min [dict get $figures q_min] \
            voltages $voltages operating $operating poles [dict get $modes values] decays $decays \
            extra_decays $extra_decays spreads $spreads system $loaded sweep $rows elements $elements]
    }

    set total [expr {[clock microseconds] - $evaluation}]
    set seconds(figures) [expr {$seconds(figures) + 1e-6 * ($total - $decay_time)}]
    set seconds(decays) [expr {$seconds(decays) + 1e-6 * $decay_time}]
    set result [settle $result $transient]
    set overall [band_figures $sweeps]
    dict set result flat_dev_pct [dict get $overall flat_dev_pct]
    dict set result q_min [dict get $overall q_min]
    dict set result lneg_low_nh [dict get $result end [lindex $ends 0] lneg_nh]
    dict set result lneg_high_nh [dict get $result end [lindex $ends 1] lneg_nh]
    dict set result idd_ma [expr {1e3 * max([dict get $result end [lindex $ends 0] operating supply], \
        [dict get $result end [lindex $ends 1] operating supply])}]
    return $result
}

# Worst of each judged figure over conditions, with the condition that gives
# it. Ties go to the first condition.
proc lubnis::nodal::worst {figures} {
    set senses {ratio least flat_dev_pct greatest q_min least decay_ns greatest idd_ma greatest}
    set found [dict create]
    dict for {figure sense} $senses {
        dict for {name values} $figures {
            if {![dict exists $values $figure]} {
                error "$name has no $figure"
            }
            set value [dict get $values $figure]
            if {![string is double -strict $value]} {
                error "$name: $figure is '$value'"
            }
            if {![dict exists $found $figure]
                    || ($sense eq "least" && $value < [lindex [dict get $found $figure] 0])
                    || ($sense eq "greatest" && $value > [lindex [dict get $found $figure] 0])} {
                dict set found $figure [list $value $name]
            }
        }
    }
    return $found
}

# REPORT
proc lubnis::nodal::report {result name} {
    set condition [dict get $result condition]
    set ends [dict get $result ends]
    lassign $ends low high
    set lines {}
    set law [expr {[dict exists $condition law] && [dict get $condition law] eq "kit"
        ? ", resistor bodies by the kit's temperature law" : ""}]
    lappend lines [format "neg_inductor at %s: %s, %s C, %s V, res %s, cap %s%s" $name \
        [dict get $condition process] [dict get $condition temp] [dict get $condition vdd] \
        [dict get $condition res] [dict get $condition cap] $law] {}

    lappend lines FIGURES [format "%-16s %12s %12s %12s" figure "vtune $low" "vtune $high" block]
    foreach {figure label scale} {lneg_nh lneg_nh 1 rneg rneg_ohm 1 flat_dev_pct flat_dev_pct 1 q_min q_min 1} {
        set block [expr {[dict exists $result $figure] ? [format %12.4g [dict get $result $figure]] : ""}]
        lappend lines [format "%-16s %12.4g %12.4g %12s" $label \
            [dict get $result end $low $figure] [dict get $result end $high $figure] $block]
    }
    lappend lines [format "%-16s %12s %12s %12.4g" lneg_ratio {} {} [dict get $result ratio]]
    lappend lines [format "%-16s %12.4g %12.4g %12.4g" idd_ma \
        [expr {1e3 * [dict get $result end $low operating supply]}] \
        [expr {1e3 * [dict get $result end $high operating supply]}] [dict get $result idd_ma]]
    set decay [dict get $result decay_ns]
    lappend lines [format "%-16s %12s %12s %12s" decay_ns {} {} [expr {$decay eq {} ? "not run" : [format %.4g $decay]}]] {}

    lappend lines "TUNING (|L_neg| at 100 MHz, nH)"
    foreach point [dict get $result tune] {
        lappend lines [format "vtune %6.3f %10.4g" {*}$point]
    }
    lappend lines {}

    foreach vtune $ends {
        set end [dict get $result end $vtune]
        lappend lines "DECAY at vtune $vtune (100 fC, antenna L_pos [format %.4g [expr {[dict get $end lneg_nh] / 2.0}]] nH, R_pos [format %.4g [expr {abs([dict get $end rneg]) / 2.0}]] Ohm, 1 uF fixture)"
        lappend lines [format "%-18s %10s %10s %10s %10s %10s" net kick_mv peak_mv linear_ns path decay_ns]
        dict for {net entry} [dict get $end decays] {
            set value [dict get $entry decay_ns]
            lappend lines [format "%-18s %10.4g %10.4g %10.4g %10s %10s" $net [expr {1e3 * [dict get $entry kick]}] \
                [expr {1e3 * [dict get $entry peak]}] [dict get $entry linear] [dict get $entry path] \
                [expr {$value eq {} ? "not run" : [format %.4g $value]}]]
        }
        lappend lines {}
        lappend lines "POLES at vtune $vtune (1/s, with the antenna and fixture): [verdict [dict get $end poles]]"
        foreach pole [dict get $end poles] {
            lassign $pole real imaginary
            if {$imaginary < 0} {
                continue
            }
            set conjugate [expr {$imaginary > 0 ? "+/- j" : "     "}]
            lappend lines [format "%12.4e %s%-11.4e tau %10.4g ns  f %10.4g MHz" $real $conjugate $imaginary \
                [expr {$real < 0 ? -1e9 / $real : 1e300}] [expr {$imaginary / (2e6 * acos(-1))}]]
        }
        lappend lines {}
    }

    lappend lines "DC POINT (V)" [format "%-18s %10s %10s" node "vtune $low" "vtune $high"]
    foreach node [dict keys [dict get $result end $low voltages]] {
        if {$node in {0 vss vdd vtune}} {
            continue
        }
        lappend lines [format "%-18s %10.4f %10.4f" $node [dict get $result end $low voltages $node] \
            [dict get $result end $high voltages $node]]
    }
    lappend lines {}
    lappend lines "DEVICES at vtune $low" [format "%-24s %10s %8s %8s %8s %8s %8s" device current_ua vgs vds vsb vdsat margin]
    foreach device [dict get $result end $low operating devices] {
        lappend lines [format "%-24s %10.4g %8.3f %8.3f %8.3f %8.3f %8.3f" [dict get $device name] \
            [expr {1e6 * [dict get $device current]}] [dict get $device vgs] [dict get $device vds] \
            [dict get $device vsb] [dict get $device vdsat] [dict get $device margin]]
    }
    join $lines \n
}

# Figures as name, value lines for other tools.
proc lubnis::nodal::figures_text {result name generator} {
    set lines [list "# nodal model figures at $name, written by $generator" "figure\tvalue"]
    foreach figure {lneg_low_nh lneg_high_nh flat_dev_pct q_min ratio idd_ma decay_ns} {
        set value [dict get $result $figure]
        lappend lines "$figure\t[expr {$value eq {} ? "not_run" : [format %.12g $value]}]"
    }
    foreach vtune [dict get $result ends] {
        set end [dict get $result end $vtune]
        foreach figure {lneg_nh rneg flat_dev_pct q_min} {
            lappend lines "vtune$vtune.$figure\t[format %.12g [dict get $end $figure]]"
        }
        lappend lines "vtune$vtune.idd_ma\t[format %.12g [expr {1e3 * [dict get $end operating supply]}]]"
        dict for {net entry} [dict get $end decays] {
            foreach key {kick peak linear decay_ns} {
                set value [dict get $entry $key]
                lappend lines "vtune$vtune.$net.$key\t[expr {$value eq {} ? "not_run" : [format %.12g $value]}]"
            }
            lappend lines "vtune$vtune.$net.path\t[dict get $entry path]"
        }
        set index 0
        foreach pole [dict get $end poles] {
            lappend lines "vtune$vtune.pole$index.re\t[format %.12g [lindex $pole 0]]" \
                "vtune$vtune.pole$index.im\t[format %.12g [lindex $pole 1]]"
            incr index
        }
        dict for {node value} [dict get $end voltages] {
            if {$node ni {0 vss vdd vtune}} {
                lappend lines "vtune$vtune.v.$node\t[format %.12g $value]"
            }
        }
        foreach device [dict get $end operating devices] {
            lappend lines "vtune$vtune.i.[dict get $device name]\t[format %.12g [dict get $device current]]"
        }
    }
    return "[join $lines \n]\n"
}

# COMMAND
proc lubnis::nodal::main {root arguments} {
    set usage "usage: lubnis model --nodal \[--design FILE\] \[--corner NAME | --conditions A,B|all\] \[--vdd V\] \[--tables DIR\] \[--spec FILE,FILE\] \[--out DIR\] \[--jobs N\] \[--linear\] \[--window NS\] \[--stop NS\]"
    set options [dict create --design [lubnis::design::path $root] --corner {} --conditions {} --vdd {} \
        --tables [file join $root build tables] --out [file join $root build model] --jobs {} \
        --spec {} --window {} --stop {}]
    set linear 0
    while {$arguments ne {}} {
        set arguments [lassign $arguments key]
        if {$key eq "--linear"} {
            set linear 1
            continue
        }
        if {![dict exists $options $key] || $arguments eq {}} {
            error $usage
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    set design [lubnis::design::load [dict get $options --design]]
    if {[dict get $options --spec] eq {}} {
        set known [lubnis::spec::conditions $root]
    } else {
        set known [dict create]
        foreach path [split [dict get $options --spec] ,] {
            set known [dict merge $known [lubnis::spec::corners $path]]
        }
    }
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs is $jobs"
    }
    set pulse [dict create]
    foreach {key name scale} {--window window 1e-9 --stop stop 1} {
        set value [dict get $options $key]
        if {$value eq {}} {
            continue
        }
        if {![string is double -strict $value] || $value <= 0 || ($key eq "--window" && $value > 1000)} {
            error "$key is $value (ns[expr {$key eq "--window" ? ", at most 1000" : ""}])"
        }
        dict set pulse $name [expr {$value * $scale}]
    }

    # CONDITIONS
    set names [split [dict get $options --conditions] ,]
    if {$names ne {} && [dict get $options --corner] ne {}} {
        error "give --corner or --conditions, not both"
    }
    if {$names eq "all"} {
        set names [dict keys $known]
    }
    if {$names eq {}} {
        set names [expr {[dict get $options --corner] eq {} ? "tt" : [dict get $options --corner]}]
    }
    set conditions [dict create]
    foreach corner $names {
        if {![dict exists $known $corner]} {
            error "no corner $corner (corners: [join [dict keys $known] {, }])"
        }
        set condition [dict merge {vdd 3.3} [dict get $known $corner]]
        set name $corner
        if {[dict get $options --vdd] ne {}} {
            set vdd [dict get $options --vdd]
            if {![string is double -strict $vdd] || $vdd < 2.5 || $vdd > 3.6} {
                error "--vdd is $vdd (2.5 to 3.6 V)"
            }
            dict set condition vdd $vdd
            set name ${corner}_${vdd}v
        }
        dict set conditions $name $condition
    }
    set flags [expr {$linear ? " --linear" : ""}]
    foreach {key value} $pulse {
        append flags " --$key [dict get $options --$key]"
    }
    if {[dict get $options --vdd] ne {}} {
        append flags " --vdd [dict get $options --vdd]"
    }

    # ONE CONDITION
    if {[dict size $conditions] == 1} {
        set name [lindex [dict keys $conditions] 0]
        set condition [dict get $conditions $name]
        set tables [tables [dict get $options --tables] [dict get $condition tables] $condition]
        set out [file join [dict get $options --out] $name]
        file mkdir $out
        set transient {}
        if {!$linear} {
            set transient [list lubnis::nodal::transient $design $condition [file join $out pulse] $jobs $pulse]
        }
        set result [evaluate $design $condition $tables $transient]
        write $result $name $out "bin/lubnis model --nodal --corner [lindex $names 0]$flags"
        puts [report $result $name]
        set low [lindex [dict get $result ends] 0]
        set devices [devices [lubnis::netlist::block $design $condition]]
        puts \n[inverters_text [inverters $design $devices $tables [dict get $result end $low voltages]] $low]
        return
    }

    # MANY CONDITIONS
    set out [file normalize [dict get $options --out]]
    set started [clock milliseconds]
    set results [lubnis::workers::evaluate $design $conditions \
        [dict create tables [dict get $options --tables] transient [expr {!$linear}] pulse $pulse] \
        $jobs [file join $out run]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set generator "bin/lubnis model --nodal --conditions [dict get $options --conditions]$flags"
    dict for {name result} $results {
        file mkdir [file join $out $name]
        write $result $name [file join $out $name] $generator
    }
    puts [summary $results]
    puts [format "%d conditions in %.1f s on %d jobs" [dict size $results] $seconds $jobs]
}

# Figures, elements and the numpy check file of one condition.
proc lubnis::nodal::write {result name out generator} {
    set channel [open [file join $out figures.tsv] w]
    puts -nonewline $channel [figures_text $result $name $generator]
    close $channel
    foreach vtune [dict get $result ends] {
        set channel [open [file join $out elements_vtune$vtune.txt] w]
        puts $channel "# small-signal elements at $name, vtune $vtune, written by $generator"
        puts $channel "# g a b S, c a b F, gm out+ out- control+ control- S; rails are ground"
        foreach element [dict get $result end $vtune elements] {
            puts $channel [join [lmap field $element {
                expr {[string is double -strict $field] ? [format %.6g $field] : $field}
            }] \t]
        }
        close $channel
        set system [dict get $result end $vtune system]
        lubnis::matrix::write_check [file join $out eigen_vtune$vtune.txt] \
            [dict get $system g] [dict get $system c] [dict get $result end $vtune poles]
    }
}

# One line a condition and the worst of each judged figure.
proc lubnis::nodal::summary {results} {
    set lines [list [format "%-16s %5s %4s %8s %8s %8s %8s %8s %8s %7s %9s" \
        condition vdd law low_nh high_nh flat_pct q_min ratio idd_ma decay_ns worst_net]]
    # A decay left open at any condition leaves the worst decay open.
    set figures [dict create]
    set open 0
    dict for {name result} $results {
        set condition [dict get $result condition]
        set decay [dict get $result decay_ns]
        if {$decay eq {}} {
            set open 1
        }
        lappend lines [format "%-16s %5.2f %4s %8.4g %8.4g %8.4g %8.4g %8.4g %8.4g %7s %9s" $name \
            [dict get $condition vdd] [dict get $condition law] [dict get $result lneg_low_nh] \
            [dict get $result lneg_high_nh] [dict get $result flat_dev_pct] [dict get $result q_min] \
            [dict get $result ratio] [dict get $result idd_ma] \
            [expr {$decay eq {} ? "not run" : [format %.4g $decay]}] [join [dict get $result worst_net] @]]
        dict set figures $name [dict create ratio [dict get $result ratio] flat_dev_pct [dict get $result flat_dev_pct] \
            q_min [dict get $result q_min] idd_ma [dict get $result idd_ma] decay_ns [expr {$decay eq {} ? 0.0 : $decay}]]
    }
    lappend lines {} "worst"
    dict for {figure entry} [worst $figures] {
        lassign $entry value name
        if {$figure eq "decay_ns" && $open} {
            lappend lines [format "%-16s %s" $figure "not run"]
            continue
        }
        lappend lines [format "%-16s %10.4g at %s" $figure $value $name]
    }
    join $lines \n
}

# CONFIRMATION
# Predicted against simulated figures of one design point, side by side.
proc lubnis::nodal::read_figures {path columns} {
    if {![file readable $path]} {
        error "no figures at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number "^${lubnis::lookup::number}\$"
    set found [dict create]
    set header 0
    set count 0
    foreach line $lines {
        incr count
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            set header 1
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path:$count: [llength $fields] fields, not $columns"
        }
        set value [lindex $fields end]
        if {![regexp $number $value] && $value ni {not_run linear transient}} {
            error "$path:$count: $value is not a number"
        }
        dict set found {*}[lrange $fields 0 end-1] $value
    }
    if {!$header} {
        error "$path has no figures"
    }
    return $found
}

proc lubnis::nodal::confirmation {model_folder simulated_path corners nets} {
    set simulated [read_figures $simulated_path 3]
    set lines {}
    set misses {}
    foreach corner $corners {
        set predicted [read_figures [file join $model_folder $corner figures.tsv] 2]
        if {![dict exists $simulated $corner]} {
            error "$simulated_path has no $corner"
        }
        set measured [dict get $simulated $corner]
        lappend lines "$corner" [format "%-30s %12s %12s %10s %8s" figure predicted simulated difference limit]
        foreach {label model_name sim_name limit} {
            lneg_low_nh lneg_low_nh zin.lneg_low_nh 20 lneg_high_nh lneg_high_nh zin.lneg_high_nh 20
            flat_dev_pct flat_dev_pct zin.flat_dev_pct {} q_min q_min zin.q_min 20
            lneg_ratio ratio tune.lneg_ratio {} idd_ma idd_ma supply.idd_ma {} decay_ns decay_ns pulse.decay_ns 30
        } {
            lappend lines [compare_line $label [dict get $predicted $model_name] [dict get $measured $sim_name] $limit % misses $corner]
        }
        # A net on the transient path is predicted by the pulse test of the
        # same netlist, so the linear figure beside it is the model's own.
        foreach vtune {0.0 3.3} end {vtune0 vtune3p3} {
            foreach net $nets {
                set observed [dict get $measured pulse.$end.$net.decay_ns]
                set linear [dict get $predicted vtune$vtune.$net.linear]
                set line [compare_line "decay $end $net" [dict get $predicted vtune$vtune.$net.decay_ns] \
                    $observed 30 % misses $corner]
                lappend lines [format "%-62s %-10s linear %8.4g ns %+7.1f %%" $line \
                    [dict get $predicted vtune$vtune.$net.path] $linear [expr {100.0 * ($linear - $observed) / $observed}]]
            }
        }
        foreach vtune {0.0 3.3} end {vtune0 vtune3p3} {
            set voltages [dict create]
            foreach net $nets {
                dict set voltages $net [dict get $predicted vtune$vtune.v.$net]
            }
            set currents [dict create]
            foreach key [dict keys $predicted vtune$vtune.i.x*] {
                dict set currents [string range $key [string length vtune$vtune.i.x] end] [dict get $predicted $key]
            }
            foreach row [dc_rows $voltages $currents [expr {1e-3 * [dict get $predicted vtune$vtune.idd_ma]}] $measured $end] {
                lappend lines [compare_line {*}$row misses $corner]
            }
        }
        lappend lines {}
    }
    lappend lines "outside the expected agreement: [expr {$misses eq {} ? "none" : [join $misses {, }]}]"
    dict create text [join $lines \n] misses $misses
}

# DC point against an operating point: node voltages within 10 mV, the
# cascode sources within 20 mV, and currents within 5 % or 1 uA, so that an
# off device is not judged on its leakage.
proc lubnis::nodal::dc_rows {voltages currents supply measured end} {
    if {![dict exists $measured op.$end.idd_ma]} {
        error "the operating point has no supply current"
    }
    set rows [list [list "idd $end" [expr {1e3 * $supply}] [dict get $measured op.$end.idd_ma] 5 % 1e-3]]
    dict for {net value} $voltages {
        if {![dict exists $measured op.$end.$net.v]} {
            error "the operating point has no voltage of $net"
        }
        lappend rows [list "v $end $net" $value [dict get $measured op.$end.$net.v] \
            [expr {[regexp {^(replica_)?source_} $net] ? 20 : 10}] mV]
    }
    dict for {device value} $currents {
        if {![dict exists $measured op.$end.$device.id_ma]} {
            error "the operating point has no current of $device"
        }
        lappend rows [list "id $end $device" [expr {1e3 * $value}] [dict get $measured op.$end.$device.id_ma] 5 % 1e-3]
    }
    return $rows
}

# One line of the table. A limit in % is relative, in mV absolute on volts;
# floor is an absolute difference that passes whatever the percentage.
proc lubnis::nodal::compare_line {label predicted simulated limit unit args} {
    set floor 0.0
    if {[llength $args] == 3} {
        set args [lassign $args floor]
    }
    lassign $args misses_name corner
    upvar 1 $misses_name misses
    if {$predicted eq "not_run"} {
        return [format "%-30s %12s %12.4g" $label "not run" $simulated]
    }
    if {$unit eq "mV"} {
        set difference [expr {1e3 * ($predicted - $simulated)}]
        set shown [format "%+9.1f mV" $difference]
    } else {
        set difference [expr {$simulated == 0 ? 1e300 : 100.0 * ($predicted - $simulated) / abs($simulated)}]
        set shown [format "%+9.1f %%" $difference]
    }
    set verdict {}
    if {$limit ne {}} {
        if {abs($difference) > $limit && abs($predicted - $simulated) > $floor} {
            set verdict "outside $limit $unit"
            lappend misses "$corner $label"
        } else {
            set verdict "within $limit $unit"
        }
    }
    format "%-30s %12.5g %12.5g %12s  %s" $label $predicted $simulated $shown $verdict
}

# The AC and DC rows of the specification at many conditions, predicted
# against simulated, one line a condition, with the binding limits that each
# side misses.
proc lubnis::nodal::ac_table {model_folder simulated_path conditions limits} {
    set simulated [read_figures $simulated_path 3]
    set rows {
        lneg_low_nh zin.lneg_low_nh lneg_high_nh zin.lneg_high_nh flat_dev_pct zin.flat_dev_pct
        q_min zin.q_min ratio tune.lneg_ratio idd_ma supply.idd_ma
    }
    set lines [list [format "%-17s %4s %4s %15s %15s %13s %13s %13s %13s  %s" condition vdd law \
        "|L| 0 V (nH)" "|L| 3.3 V (nH)" "flat (%)" q_min ratio "idd (mA)" "misses (model; ngspice)"]]
    dict for {name condition} $conditions {
        set predicted [read_figures [file join $model_folder $name figures.tsv] 2]
        if {![dict exists $simulated $name]} {
            error "$simulated_path has no $name"
        }
        set measured [dict get $simulated $name]
        set cells {}
        set model_misses {}
        set simulated_misses {}
        foreach {model_name simulated_name} $rows {
            if {![dict exists $predicted $model_name]} {
                error "no $model_name in the model's figures of $name"
            }
            if {![dict exists $measured $simulated_name]} {
                error "no $simulated_name in the simulated figures of $name"
            }
            set model [dict get $predicted $model_name]
            set value [dict get $measured $simulated_name]
            lappend cells [format "%6.4g / %-6.4g" $model $value]
            if {[dict exists $limits $simulated_name]} {
                lassign [dict get $limits $simulated_name] sense bound
                foreach {side figure} [list model_misses $model simulated_misses $value] {
                    if {($sense eq "min" && $figure < $bound) || ($sense eq "max" && $figure > $bound)} {
                        lappend $side $model_name
                    }
                }
            }
        }
        lappend lines [format "%-17s %4.2f %4s %15s %15s %13s %13s %13s %13s  %s; %s" $name \
            [dict get $condition vdd] [dict get $condition law] {*}$cells \
            [expr {$model_misses eq {} ? "none" : [join $model_misses {, }]}] \
            [expr {$simulated_misses eq {} ? "none" : [join $simulated_misses {, }]}]]
    }
    join $lines \n
}

proc lubnis::nodal::confirmation_main {root arguments} {
    set usage "usage: lubnis confirmation \[--design FILE\] \[--model DIR\] \[--simulated FILE\] \[--corners A,B|all\] \[--rows all|ac\]"
    set options [dict create --design [lubnis::design::path $root] --model [file join $root build model] \
        --simulated [file join $root build confirm figures.tsv] --corners tt,ff_cold,ss_hot --rows all]
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "lubnis confirmation: unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    set names [split [dict get $options --corners] ,]
    if {$names eq "all"} {
        set names [dict keys [lubnis::spec::conditions $root]]
    }
    switch -- [dict get $options --rows] {
        all {
            set design [lubnis::design::load [dict get $options --design]]
            set result [confirmation [dict get $options --model] [dict get $options --simulated] \
                $names [lubnis::netlist::nets $design]]
            puts [dict get $result text]
        }
        ac {
            set known [lubnis::spec::conditions $root]
            set conditions [dict create]
            foreach name $names {
                if {![dict exists $known $name]} {
                    error "no condition $name (conditions: [join [dict keys $known] {, }])"
                }
                dict set conditions $name [dict get $known $name]
            }
            puts [ac_table [dict get $options --model] [dict get $options --simulated] $conditions \
                [lubnis::spec::limits [file join $root signoff neg_inductor.limits.toml]]]
        }
        default {
            error "lubnis confirmation: --rows is [dict get $options --rows]\n$usage"
        }
    }
}
