# The kit's model lines come from tables.tcl, the runs go through
# ngspice.tcl and figures are read with the number pattern of lookup.tcl;
# all are sourced beside this file, as is netlist.tcl.
namespace eval lubnis::confirm {
    variable ends {0 3.3}
    variable tune {0 3.3 12}        ;# first, last and steps of the vtune sweep
    variable vdd 3.3
    variable frequency 100e6
    variable band {20e6 200e6}
    variable q_band {50e6 200e6}
    variable spacing 1e6            ;# lin sweep, so every band edge is a sweep point
    variable fixture 1e-6
    variable open 1e12              ;# antenna resistance while it is off

    # PULSE
    variable current 1e-3
    variable edge 10e-12
    variable flat 90e-12
    variable delay 10e-9
    variable window 1e-6
    variable step 0.1e-9
    variable settled 0.01           ;# fraction of the port peak
    variable unsettled 1000         ;# decay_ns of a tail still above it at the window's end

    variable available {op zin pulse}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable prefixes {op zin tune supply pulse}
    variable summary {
        zin.lneg_low_nh zin.lneg_high_nh zin.flat_dev_pct zin.q_min
        tune.lneg_ratio supply.idd_ma pulse.decay_ns
    }
}

# NAMES
proc lubnis::confirm::label {vtune} {
    return vtune[string map {. p - m} [format %g $vtune]]
}

# Vector of a block net: the ports are top-level nodes, the rest sit
# inside xblock.
proc lubnis::confirm::node {net} {
    expr {$net in {port vtune vdd vss} ? $net : "xblock.$net"}
}

# A value in SPICE notation, 20e6 as 20meg.
proc lubnis::confirm::spice {value} {
    if {$value == 0} {
        return 0
    }
    foreach {suffix scale} {t 1e12 g 1e9 meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * (1 - 1e-12)} {
            break
        }
    }
    return [format %g [expr {$value / $scale}]]$suffix
}

proc lubnis::confirm::tune_points {} {
    variable tune
    lassign $tune first last steps
    set points {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend points [format %.6g [expr {$first + ($last - $first) * $index / double($steps)}]]
    }
    return $points
}

proc lubnis::confirm::sweep_index {frequency} {
    variable band
    variable spacing
    expr {int(round(($frequency - [lindex $band 0]) / $spacing))}
}

# Drain current vector of a transistor of the block, found by its model in
# the block text.
proc lubnis::confirm::drain_current {block device} {
    if {![regexp -line "^x$device \\S+ \\S+ \\S+ \\S+ (sky130_fd_pr__\[np\]fet_g5v0d10v5)\\M" $block -> model]} {
        error "the block has no transistor $device"
    }
    return "@m.xblock.x$device.m$model\[id\]"
}

proc lubnis::confirm::options {benches bench key default} {
    if {[dict exists $benches $bench $key]} {
        return [dict get $benches $bench $key]
    }
    return $default
}

# FIGURES
# Names of every figure a deck of these benches prints.
proc lubnis::confirm::expected {benches} {
    variable ends
    set names {}
    if {[dict exists $benches op]} {
        foreach vtune $ends {
            set end [label $vtune]
            foreach net [options $benches op nets {}] {
                lappend names op.$end.$net.v
            }
            lappend names op.$end.idd_ma
            foreach device [options $benches op devices {}] {
                lappend names op.$end.$device.id_ma
            }
        }
    }
    if {[dict exists $benches zin]} {
        foreach vtune $ends {
            set end [label $vtune]
            lappend names zin.$end.lneg_nh zin.$end.rneg_ohm zin.$end.q zin.$end.flat_dev_pct \
                zin.$end.q_min supply.$end.idd_ma
        }
        lappend names zin.flat_dev_pct zin.q_min zin.lneg_low_nh zin.lneg_high_nh supply.idd_ma
        foreach vtune [tune_points] {
            lappend names tune.[label $vtune].lneg_nh
        }
        lappend names tune.lneg_ratio
    }
    if {[dict exists $benches pulse]} {
        set optional [stopped $benches]
        foreach vtune [options $benches pulse ends $ends] {
            set end [label $vtune]
            lappend names pulse.$end.lneg_nh pulse.$end.rneg_ohm
            foreach net [options $benches pulse nets {}] {
                foreach figure {decay_ns port_peak_mv kick_mv} {
                    if {"pulse.$end.$net.$figure" ni $optional} {
                        lappend names pulse.$end.$net.$figure
                    }
                }
            }
        }
        lappend names pulse.decay_ns
    }
    return $names
}

# DECK
# The kit's transistor models at a condition with its resistors and MIM
# capacitors.
proc lubnis::confirm::kit_lines {condition kit} {
    set models [file join [lubnis::tables::models $kit] continuous]
    set lines [list [lubnis::tables::header $condition $kit]]
    foreach file {models_resistors models_capacitors} {
        set path [file join $models $file.spice]
        if {![file readable $path]} {
            error "kit $kit has no $file.spice at $models"
        }
        lappend lines ".include $path"
    }
    join $lines \n
}

proc lubnis::confirm::deck {title condition block benches kit} {
    variable vdd
    variable fixture
    variable open
    variable edge
    variable flat
    variable delay
    variable available
    foreach bench [dict keys $benches] {
        if {$bench ni $available} {
            error "no bench $bench (known: [join $available {, }])"
        }
    }
    if {[dict exists $benches pulse] && [options $benches pulse nets {}] eq {}} {
        error "the pulse bench has no nets"
    }
    set supply [expr {[dict exists $condition vdd] ? [dict get $condition vdd] : $vdd}]
    set lines [list "* $title" [kit_lines $condition $kit]]
    lappend lines ".option rshunt=1e12 wnflag=1" ".option method=trap" {} [string trim $block] {}

    lappend lines "* SUPPLIES" "vdd vdd 0 $supply" "vss vss 0 0" "vtune vtune 0 0" {}
    lappend lines "* PORT FIXTURE AND ANTENNA" \
        "xblock port vtune vdd vss neg_inductor" \
        "idrive 0 far dc 0 ac 1" \
        "cfixture far fixture [spice $fixture]" \
        "vport fixture port 0" \
        "lantenna far antenna 1n" \
        "rantenna antenna 0 $open"

    set saved {port vport#branch vdd#branch}
    foreach net [options $benches op nets {}] {
        lappend saved [node $net]
    }
    if {[dict exists $benches pulse]} {
        set nets [options $benches pulse nets {}]
        lappend lines {} "* CHARGE INJECTION"
        foreach net $nets {
            lappend lines "ipulse_$net 0 [node $net] pulse(0 0 [spice $delay] [spice $edge] [spice $edge] [spice $flat])"
            lappend saved [node $net]
        }
    }

    lappend lines {} ".control" "save [join [lsort -unique $saved]]"
    if {[dict exists $benches op]} {
        lappend lines {*}[op_control $block $benches]
    }
    if {[dict exists $benches zin]} {
        lappend lines {*}[zin_control]
    }
    if {[dict exists $benches pulse]} {
        lappend lines {*}[pulse_control $benches]
    }
    lappend lines ".endc" ".end" {}
    join $lines \n
}

proc lubnis::confirm::echo {name vector} {
    return "echo \"$name = \$&$vector\""
}

proc lubnis::confirm::op_control {block benches} {
    variable ends
    set lines {}
    foreach vtune $ends {
        set end [label $vtune]
        lappend lines {} "* OPERATING POINT AT VTUNE $vtune" "alter vtune dc = $vtune" "op"
        foreach net [options $benches op nets {}] {
            lappend lines "let voltage = v([node $net])" [echo op.$end.$net.v voltage]
        }
        lappend lines "let idd_ma = -1e3*i(vdd)" [echo op.$end.idd_ma idd_ma]
        foreach device [options $benches op devices {}] {
            lappend lines "let id_ma = 1e3*[drain_current $block $device]" [echo op.$end.$device.id_ma id_ma]
        }
        lappend lines "destroy all"
    }
    return $lines
}

# Impedance of the current plot, into L_neg (nH) and R_neg at 100 MHz,
# which is the point INDEX of a sweep or the only point of a single one.
proc lubnis::confirm::impedance {{index {}}} {
    set at [expr {$index eq {} ? {} : "\[$index\]"}]
    list "let z = v(port)/i(vport)" \
        "let lneg = imag(z)/(2*pi*real(frequency))" \
        "let lneg_nh = 1e9*abs(lneg$at)" \
        "let rneg_ohm = real(z$at)"
}

proc lubnis::confirm::zin_control {} {
    variable ends
    variable band
    variable q_band
    variable frequency
    variable open
    lassign $band low high
    set count [expr {[sweep_index $high] + 1}]
    set centre [sweep_index $frequency]
    set q_low [sweep_index [lindex $q_band 0]]
    set q_high [sweep_index [lindex $q_band 1]]
    set points [tune_points]

    set lines [list {} "* RESULTS ACROSS PLOTS" "setplot const" \
        "let zin_lneg = vector([llength $ends])" "let zin_flat = vector([llength $ends])" \
        "let zin_q = vector([llength $ends])" "let zin_idd = vector([llength $ends])" \
        "let tune_lneg = vector([llength $points])" "alter rantenna = $open"]
    set index 0
    foreach vtune $ends {
        set end [label $vtune]
        lappend lines {} "* IMPEDANCE AT VTUNE $vtune" "alter vtune dc = $vtune" "op" \
            "let idd_ma = -1e3*i(vdd)" [echo supply.$end.idd_ma idd_ma] "let const.zin_idd\[$index\] = idd_ma"
        lappend lines "ac lin $count [spice $low] [spice $high]" {*}[impedance $centre] \
            "let q = abs(imag(z))/abs(real(z))" \
            "let q_centre = q\[$centre\]" \
            "let q_min = vecmin(q\[$q_low,$q_high\])" \
            "let flat_dev_pct = 100*vecmax(abs(lneg/lneg\[$centre\] - 1))"
        foreach {figure vector} {lneg_nh lneg_nh rneg_ohm rneg_ohm q q_centre flat_dev_pct flat_dev_pct q_min q_min} {
            lappend lines [echo zin.$end.$figure $vector]
        }
        lappend lines "let const.zin_lneg\[$index\] = lneg_nh" "let const.zin_flat\[$index\] = flat_dev_pct" \
            "let const.zin_q\[$index\] = q_min" "destroy all"
        incr index
    }

    lappend lines {} "* TUNING AT [format %g [expr {$frequency / 1e6}]] MHZ"
    set index 0
    foreach vtune $points {
        lappend lines "alter vtune dc = $vtune" "ac lin 1 [spice $frequency] [spice $frequency]" \
            "let lneg_nh = 1e9*abs(imag(v(port)/i(vport)))/(2*pi*real(frequency))" \
            [echo tune.[label $vtune].lneg_nh lneg_nh] "let const.tune_lneg\[$index\] = lneg_nh" "destroy all"
        incr index
    }

    lappend lines {} "* WORST OVER THE ENDS" "setplot const" \
        "let worst = vecmax(zin_flat)" [echo zin.flat_dev_pct worst] \
        "let worst = vecmin(zin_q)" [echo zin.q_min worst] \
        "let worst = vecmin(zin_lneg)" [echo zin.lneg_low_nh worst] \
        "let worst = vecmax(zin_lneg)" [echo zin.lneg_high_nh worst] \
        "let worst = vecmax(zin_idd)" [echo supply.idd_ma worst] \
        "let worst = vecmax(tune_lneg)/vecmin(tune_lneg)" [echo tune.lneg_ratio worst]
    return $lines
}

# Every pulsed run is compared with one pulse-free run at the same vtune,
# read back through interpolate() because the two time grids differ.
proc lubnis::confirm::pulse_control {benches} {
    variable ends
    variable frequency
    variable open
    variable current
    variable edge
    variable flat
    variable delay
    variable window
    variable step
    variable settled
    variable unsettled
    set nets [options $benches pulse nets {}]
    set pulse_ends [options $benches pulse ends $ends]
    set length [options $benches pulse window $window]
    set stop [options $benches pulse stop {}]
    set transient "tran [spice $step] [spice [expr {$delay + $length}]] 0 [spice $step]"
    set shape "[spice $delay] [spice $edge] [spice $edge] [spice $flat]"

    set lines [list {} "* PULSE RESULTS" "setplot const" \
        "let pulse_decay = 0*vector([expr {[llength $pulse_ends] * [llength $nets]}])"]
    set index 0
    foreach vtune $pulse_ends {
        set end [label $vtune]
        lappend lines {} "* ANTENNA AT VTUNE $vtune" "setplot const" "let stopped = 0" \
            "alter vtune dc = $vtune" "alter rantenna = $open" \
            "ac lin 1 [spice $frequency] [spice $frequency]" {*}[impedance] \
            [echo pulse.$end.lneg_nh lneg_nh] [echo pulse.$end.rneg_ohm rneg_ohm] \
            "let lpos = 0.5e-9*lneg_nh" "let rpos = 0.5*abs(rneg_ohm)" \
            "alter lantenna = \$&lpos" "alter rantenna = \$&rpos" "destroy all"

        lappend lines {} "* REFERENCE AT VTUNE $vtune" $transient
        foreach net [lsort -unique [concat port $nets]] {
            lappend lines "let reference_$net = v([node $net])"
        }
        lappend lines "set reference = \$curplot"

        foreach net $nets {
            lappend lines {} "* PULSE INTO [string toupper $net] AT VTUNE $vtune"
            if {$stop ne {}} {
                lappend lines "if const.stopped eq 0"
            }
            lappend lines \
                "alter @ipulse_$net\[pulse\] = \[ 0 [spice $current] $shape \]" \
                $transient \
                "alter @ipulse_$net\[pulse\] = \[ 0 0 $shape \]" \
                "let inside = time ge [spice $delay]" \
                "let shift = inside*abs(v(port) - interpolate({\$reference}.reference_port))" \
                "let kick_mv = 1e3*vecmax(inside*abs(v([node $net]) - interpolate({\$reference}.reference_$net)))" \
                "let peak = vecmax(shift)" \
                "let port_peak_mv = 1e3*peak" \
                "let threshold = $settled*peak" \
                "let last = vecmax((shift gt threshold)*vector(length(shift)))" \
                "if last eq length(shift) - 1" \
                "  let decay_ns = $unsettled" \
                "else" \
                "  let crossing = time\[last\] + (time\[last + 1\] - time\[last\])*(shift\[last\] - threshold)/(shift\[last\] - shift\[last + 1\])" \
                "  let decay_ns = 1e9*(crossing - [spice $delay])" \
                "end"
            foreach figure {decay_ns port_peak_mv kick_mv} {
                lappend lines [echo pulse.$end.$net.$figure $figure]
            }
            lappend lines "let const.pulse_decay\[$index\] = decay_ns"
            if {$stop ne {}} {
                # later nets at this end are skipped once one misses
                lappend lines "if decay_ns gt $stop" "  let const.stopped = 1" "end"
            }
            lappend lines "destroy \$curplot"
            if {$stop ne {}} {
                lappend lines "end"
            }
            incr index
        }
        lappend lines "destroy \$reference"
    }
    lappend lines {} "* WORST OVER NETS AND ENDS" "setplot const" \
        "let worst = vecmax(pulse_decay)" [echo pulse.decay_ns worst]
    return $lines
}

# READING THE LOG
# Every expected figure once, each a plain number, no error line and no
# figure line that the deck should not print.
proc lubnis::confirm::figures {log expected {optional {}}} {
    variable prefixes
    set pattern "^(?:[join $prefixes |])\\.\\S* = "
    set number "^${lubnis::lookup::number}\$"
    set figures [dict create]
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {[regexp -nocase {\merror\M|timestep too small|singular matrix|aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp $pattern $line]} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![regexp $number $value]} {
            error "cannot read figure line: $line"
        }
        if {$name ni $expected && $name ni $optional} {
            error "unexpected figure $name"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    set missing {}
    foreach name $expected {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {$missing ne {}} {
        error "missing figures: [join [lrange $missing 0 9] {, }][expr {[llength $missing] > 10 ? " and [expr {[llength $missing] - 10}] more" : ""}]"
    }
    set ordered [dict create]
    foreach name [concat $expected $optional] {
        if {[dict exists $figures $name]} {
            dict set ordered $name [dict get $figures $name]
        }
    }
    return $ordered
}

# With a stop, the nets after the first one that misses at an end are not
# pulsed. Their figures may be absent, and only theirs.
proc lubnis::confirm::stopped {benches} {
    variable ends
    set optional {}
    if {![dict exists $benches pulse] || [options $benches pulse stop {}] eq {}} {
        return $optional
    }
    foreach vtune [options $benches pulse ends $ends] {
        set end [label $vtune]
        foreach net [lrange [options $benches pulse nets {}] 1 end] {
            lappend optional pulse.$end.$net.decay_ns pulse.$end.$net.port_peak_mv pulse.$end.$net.kick_mv
        }
    }
    return $optional
}

proc lubnis::confirm::check_stop {figures benches} {
    variable ends
    if {[stopped $benches] eq {}} {
        return
    }
    set stop [options $benches pulse stop {}]
    foreach vtune [options $benches pulse ends $ends] {
        set end [label $vtune]
        set missed 0
        foreach net [options $benches pulse nets {}] {
            set present [dict exists $figures pulse.$end.$net.decay_ns]
            foreach figure {port_peak_mv kick_mv} {
                if {[dict exists $figures pulse.$end.$net.$figure] != $present} {
                    error "pulse into $net at $end printed only some of its figures"
                }
            }
            if {$missed && $present} {
                error "pulse into $net at $end ran after a net that missed $stop ns"
            }
            if {!$missed && !$present} {
                error "missing figures: pulse.$end.$net.decay_ns"
            }
            if {$present && [dict get $figures pulse.$end.$net.decay_ns] > $stop} {
                set missed 1
            }
        }
    }
}

# RUNS
proc lubnis::confirm::kit {} {
    expr {[info exists ::env(PDK)] && $::env(PDK) ne {} ? $::env(PDK) : "sky130A"}
}

# One run folder and one ngspice process for each condition. Returns
# condition -> figure -> value, or fails without any figures.
proc lubnis::confirm::run {block conditions benches out jobs} {
    set runs [dict create]
    dict for {name condition} $conditions {
        dict set runs $name [list $condition $benches]
    }
    runs $block $runs $out $jobs
}

# The same for runs that each carry their own condition and benches, as
# name -> {condition benches ?block? ?edit?}. A run's own block stands in
# for the common one, as the block of a condition with the kit's resistor
# law does. An edit is a command that takes the deck text last and returns
# the deck to run.
proc lubnis::confirm::runs {block runs out jobs} {
    set kit [kit]
    set folders {}
    dict for {name entry} $runs {
        lassign $entry condition benches own edit
        set text [expr {$own ne {} ? $own : $block}]
        set folder [file join $out run $name]
        file delete -force $folder
        file mkdir $folder
        set written [deck "neg_inductor confirmation at $name" $condition $text $benches $kit]
        if {$edit ne {}} {
            set written [{*}$edit $written]
        }
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel $written
        close $channel
        lubnis::ngspice::init $folder
        lappend folders $name $folder
    }
    set results [lubnis::ngspice::simulate $folders $jobs]

    set failures {}
    set figures [dict create]
    dict for {name folder} $folders {
        set result [dict get $results $name]
        try {
            if {[dict get $result status] != 0} {
                set reason [dict get $result message]
                foreach line [split [dict get $result log] \n] {
                    if {[regexp -nocase {\merror\M} $line]} {
                        set reason [string trim $line]
                        break
                    }
                }
                error "ngspice failed: $reason"
            }
            set benches [lindex [dict get $runs $name] 1]
            set found [figures [dict get $result log] [expected $benches] [stopped $benches]]
            check_stop $found $benches
            dict set figures $name $found
        } on error message {
            lappend failures "$name: $message (run folder $folder)"
        }
    }
    if {$failures ne {}} {
        error "confirmation failed: [join $failures {; }]"
    }
    return $figures
}

# Benches for a design: every net of the block into op and pulse, every
# transistor into op.
proc lubnis::confirm::plan {design names} {
    variable ends
    variable available
    set benches [dict create]
    foreach name $names {
        switch -- $name {
            op {
                dict set benches op [dict create nets [lubnis::netlist::nets $design] \
                    devices [lubnis::netlist::transistors $design]]
            }
            zin {
                dict set benches zin {}
            }
            pulse {
                dict set benches pulse [dict create nets [lubnis::netlist::nets $design] ends $ends]
            }
            default {
                error "no bench $name (known: [join $available {, }])"
            }
        }
    }
    return $benches
}

# COMMAND
proc lubnis::confirm::main {arguments} {
    variable summary
    variable available
    variable root
    set usage "usage: lubnis confirm \[--design FILE\] \[--corners A,B|all\] \[--spec FILE\] \[--out DIR\] \[--jobs N\] \[--benches op,zin,pulse\]"
    set options [dict create --design {} --corners {} --spec {} --out build/confirm --jobs {} \
        --benches [join $available ,]]
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "lubnis confirm: unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lubnis confirm: --jobs is $jobs"
    }
    set path [dict get $options --design]
    if {$path eq {}} {
        set path [lubnis::design::path $root]
    }
    set spec [dict get $options --spec]

    set design [lubnis::design::load $path]
    set plan [plan $design [split [dict get $options --benches] ,]]
    set names [split [dict get $options --corners] ,]
    if {$spec eq {}} {
        set spec "signoff/neg_inductor.limits.toml and targets/conditions.toml"
        set known [lubnis::spec::conditions $root]
        if {$names eq {}} {
            set names [dict keys [lubnis::spec::corners [file join $root signoff neg_inductor.limits.toml]]]
        }
    } else {
        set known [lubnis::spec::corners $spec]
        if {$names eq {}} {
            set names [dict keys $known]
        }
    }
    if {$names eq "all"} {
        set names [dict keys $known]
    }

    # Each condition has its own block, because the kit's resistor law
    # lengthens the bodies.
    set runs [dict create]
    foreach name $names {
        if {![dict exists $known $name]} {
            error "lubnis confirm: no corner $name in $spec (corners: [join [dict keys $known] {, }])"
        }
        set condition [dict get $known $name]
        if {[catch {lubnis::netlist::block $design $condition} block]} {
            error "$path: $block"
        }
        dict set runs $name [list $condition $plan $block]
    }

    set out [file normalize [dict get $options --out]]
    set started [clock milliseconds]
    set figures [runs {} $runs $out $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # FIGURES FILE
    set text "# confirmation figures of $path, written by bin/lubnis confirm\n"
    append text "# corners [join $names ,] from $spec, benches [join [dict keys $plan] ,], kit [kit]\n"
    append text [join {condition figure value} \t]\n
    dict for {name values} $figures {
        dict for {figure value} $values {
            append text [join [list $name $figure $value] \t]\n
        }
    }
    set channel [open [file join $out figures.tsv] w]
    puts -nonewline $channel $text
    close $channel

    # SHORT TABLE
    puts [format "%-18s %s" figure [join [lmap name $names {format %12s $name}] { }]]
    foreach figure $summary {
        if {![dict exists $figures [lindex $names 0] $figure]} {
            continue
        }
        puts [format "%-18s %s" $figure \
            [join [lmap name $names {format %12s [dict get $figures $name $figure]}] { }]]
    }
    puts [format "%d runs in %.1f s" [llength $names] $seconds]
    puts [file join $out figures.tsv]
}
