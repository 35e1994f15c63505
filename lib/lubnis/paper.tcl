namespace eval lubnis::paper {
    # Section II.B of the paper
    variable example {lneg -10e-9 rneg -12 cp 0.3e-12 rp 2000}
    variable inductance_locus {2e-9 10e-9 0.1e-9}
    variable resistance_locus {1 12 0.1}
    variable locus_rpos 0.0
    variable locus_lpos 5e-9

    # STABILITY GRID
    variable factors {0.8 0.95 1.05 1.2}
    variable simplified_factors {0.95 1.05}
    variable charge_current 1e-3
    # a segment of the envelope must hold at least this many slowest periods
    variable periods 2
    variable decaying 0.5
    variable growing 2.0
    variable samples 10
}

proc lubnis::paper::steps {first last step} {
    set count [expr {int(round(($last - $first) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$first + $index * $step}]
    }
    return $values
}

# LOCI
# One row for each point: axis, L_pos, R_pos, coefficients and roots.
proc lubnis::paper::loci {} {
    variable example
    variable inductance_locus
    variable resistance_locus
    variable locus_rpos
    variable locus_lpos
    set model [lubnis::gyrator::model $example]
    set rows {}
    foreach lpos [steps {*}$inductance_locus] {
        set coefficients [lubnis::gyrator::characteristic $model $lpos $locus_rpos]
        lappend rows [list inductance $lpos $locus_rpos $coefficients \
            [lubnis::polynomial::order [lubnis::polynomial::roots $coefficients]] \
            [dict get [lubnis::gyrator::routh $coefficients] verdict]]
    }
    foreach rpos [steps {*}$resistance_locus] {
        set coefficients [lubnis::gyrator::characteristic $model $locus_lpos $rpos]
        lappend rows [list resistance $locus_lpos $rpos $coefficients \
            [lubnis::polynomial::order [lubnis::polynomial::roots $coefficients]] \
            [dict get [lubnis::gyrator::routh $coefficients] verdict]]
    }
    return $rows
}

proc lubnis::paper::locus_text {rows generator} {
    set text "# loci of the paper example, written by $generator\n"
    append text "# roots of a3 s^3 + a2 s^2 + a1 s + a0 in 1/s, from the rightmost\n"
    append text [join {axis lpos rpos a3 a2 a1 a0 root1_re root1_im root2_re root2_im root3_re root3_im verdict} \t]\n
    foreach row $rows {
        lassign $row axis lpos rpos coefficients roots verdict
        set fields [list $axis [format %.17g $lpos] [format %.17g $rpos]]
        foreach value $coefficients {
            lappend fields [format %.17g $value]
        }
        foreach root $roots {
            lappend fields [format %.17g [lindex $root 0]] [format %.17g [lindex $root 1]]
        }
        lappend fields $verdict
        append text [join $fields \t]\n
    }
    return $text
}

# PICTURE
proc lubnis::paper::nice_step {span} {
    set raw [expr {$span / 5.0}]
    set decade [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

proc lubnis::paper::colour {fraction} {
    set low {33 102 172}
    set high {178 24 43}
    set channels {}
    foreach a $low b $high {
        lappend channels [expr {int(round($a + ($b - $a) * $fraction))}]
    }
    format "#%02x%02x%02x" {*}$channels
}

proc lubnis::paper::panel {x0 y0 width height rows axis title parameter_label scale} {
    set points {}
    foreach row $rows {
        if {[lindex $row 0] ne $axis} {
            continue
        }
        set value [expr {$axis eq "inductance" ? [lindex $row 1] : [lindex $row 2]}]
        foreach root [lindex $row 4] {
            lappend points [list $value [expr {[lindex $root 0] / 1e9}] [expr {[lindex $root 1] / 1e9}]]
        }
    }
    set reals [lmap point $points {lindex $point 1}]
    set imaginaries [lmap point $points {lindex $point 2}]
    set values [lmap point $points {lindex $point 0}]
    set real_low [expr {min(0.0, [tcl::mathfunc::min {*}$reals])}]
    set real_high [expr {max(0.0, [tcl::mathfunc::max {*}$reals])}]
    set margin [expr {0.05 * ($real_high - $real_low)}]
    set real_low [expr {$real_low - $margin}]
    set real_high [expr {$real_high + $margin}]
    set step [nice_step [expr {$real_high - $real_low}]]
    set real_low [expr {floor($real_low / $step) * $step}]
    set real_high [expr {ceil($real_high / $step) * $step}]
    set extent [expr {max(abs([tcl::mathfunc::min {*}$imaginaries]), abs([tcl::mathfunc::max {*}$imaginaries]))}]
    set imaginary_step [nice_step [expr {2.0 * $extent}]]
    set imaginary_high [expr {ceil($extent / $imaginary_step) * $imaginary_step}]
    set imaginary_low [expr {-$imaginary_high}]
    set value_low [tcl::mathfunc::min {*}$values]
    set value_high [tcl::mathfunc::max {*}$values]

    set left [expr {$x0 + 60}]
    set right [expr {$x0 + $width - 20}]
    set top [expr {$y0 + 40}]
    set bottom [expr {$y0 + $height - 70}]
    set x [list apply {{left right low high value} {
        expr {$left + ($value - $low) / ($high - $low) * ($right - $left)}}} $left $right $real_low $real_high]
    set y [list apply {{top bottom low high value} {
        expr {$bottom - ($value - $low) / ($high - $low) * ($bottom - $top)}}} $top $bottom $imaginary_low $imaginary_high]

    set svg [format {<text x="%.1f" y="%.1f" font-size="13">%s</text>} $left [expr {$y0 + 22}] $title]\n
    append svg [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="#000"/>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]]\n
    for {set tick $real_low} {$tick <= $real_high + 0.5 * $step} {set tick [expr {$tick + $step}]} {
        set position [{*}$x $tick]
        append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#ddd"/>} $position $top $position $bottom]\n
        append svg [format {<text x="%.1f" y="%.1f" font-size="10" text-anchor="middle">%g</text>} \
            $position [expr {$bottom + 14}] [expr {round($tick / $step) * $step}]]\n
    }
    for {set tick $imaginary_low} {$tick <= $imaginary_high + 0.5 * $imaginary_step} {set tick [expr {$tick + $imaginary_step}]} {
        set position [{*}$y $tick]
        append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#ddd"/>} $left $position $right $position]\n
        append svg [format {<text x="%.1f" y="%.1f" font-size="10" text-anchor="end">%g</text>} \
            [expr {$left - 4}] [expr {$position + 3}] [expr {round($tick / $imaginary_step) * $imaginary_step}]]\n
    }
    set zero [{*}$x 0.0]
    append svg [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="#000" stroke-dasharray="4 3"/>} $zero $top $zero $bottom]\n
    append svg [format {<text x="%.1f" y="%.1f" font-size="11" text-anchor="middle">real part (1e9 1/s)</text>} \
        [expr {0.5 * ($left + $right)}] [expr {$bottom + 30}]]\n
    append svg [format {<text x="%.1f" y="%.1f" font-size="11" text-anchor="middle" transform="rotate(-90 %.1f %.1f)">imaginary part (1e9 rad/s)</text>} \
        [expr {$x0 + 16}] [expr {0.5 * ($top + $bottom)}] [expr {$x0 + 16}] [expr {0.5 * ($top + $bottom)}]]\n
    foreach point $points {
        lassign $point value real imaginary
        set fraction [expr {($value - $value_low) / ($value_high - $value_low)}]
        append svg [format {<circle cx="%.1f" cy="%.1f" r="2.2" fill="%s"/>} [{*}$x $real] [{*}$y $imaginary] [colour $fraction]]\n
    }

    # colour key
    set key_left $left
    set key_top [expr {$bottom + 42}]
    set key_width [expr {$right - $left}]
    set count 40
    for {set index 0} {$index < $count} {incr index} {
        append svg [format {<rect x="%.1f" y="%.1f" width="%.1f" height="8" fill="%s"/>} \
            [expr {$key_left + $key_width * $index / double($count)}] $key_top \
            [expr {$key_width / double($count) + 0.2}] [colour [expr {$index / ($count - 1.0)}]]]\n
    }
    append svg [format {<text x="%.1f" y="%.1f" font-size="10">%g</text>} $key_left [expr {$key_top + 20}] [expr {$value_low * $scale}]]\n
    append svg [format {<text x="%.1f" y="%.1f" font-size="10" text-anchor="end">%g</text>} \
        [expr {$key_left + $key_width}] [expr {$key_top + 20}] [expr {$value_high * $scale}]]\n
    append svg [format {<text x="%.1f" y="%.1f" font-size="10" text-anchor="middle">%s</text>} \
        [expr {$key_left + 0.5 * $key_width}] [expr {$key_top + 20}] $parameter_label]\n
    return $svg
}

proc lubnis::paper::picture {rows boundaries generator} {
    set width 460
    set height 420
    set svg "<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n"
    append svg "<!-- written by $generator -->\n"
    append svg [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif">} \
        [expr {2 * $width}] $height [expr {2 * $width}] $height]\n
    append svg [format {<rect width="%d" height="%d" fill="#fff"/>} [expr {2 * $width}] $height]\n
    append svg [panel 0 0 $width $height $rows inductance \
        [format "(a) R_pos = 0, boundary L_pos = %.4g nH" [expr {[dict get $boundaries inductance_limit] * 1e9}]] \
        "L_pos (nH)" 1e9]
    append svg [panel $width 0 $width $height $rows resistance \
        [format "(b) L_pos = 5 nH, boundary R_pos = %.4g Ohm" [dict get $boundaries resistance_limit]] \
        "R_pos (Ohm)" 1.0]
    append svg "</svg>\n"
}

# STABILITY GRID
# Loads on both sides of the exact boundary and of the paper's conditions.
proc lubnis::paper::grid_points {model} {
    variable factors
    variable simplified_factors
    variable locus_rpos
    variable locus_lpos
    set boundaries [lubnis::gyrator::boundaries $model $locus_lpos $locus_rpos]
    set inductance [dict get $boundaries inductance_limit]
    set resistance [dict get $boundaries resistance_limit]
    if {$inductance eq {} || $resistance eq {}} {
        error "the example has no stability boundary to place the grid on"
    }
    set points {}
    foreach factor $factors {
        lappend points [list inductance boundary $factor [expr {$factor * $inductance}] $locus_rpos]
    }
    foreach factor $simplified_factors {
        lappend points [list inductance simplified $factor \
            [expr {$factor * abs([dict get $model lneg]) / 2.0}] $locus_rpos]
    }
    foreach factor $factors {
        lappend points [list resistance boundary $factor $locus_lpos [expr {$factor * $resistance}]]
    }
    foreach factor $simplified_factors {
        lappend points [list resistance simplified $factor $locus_lpos \
            [expr {$factor * abs([dict get $model rneg])}]]
    }
    return $points
}

# Window and step from the predicted poles: the envelope is judged over the
# last two segments, each at least two of the slowest time constants of any
# pole and two periods of the rightmost mode, which sets the tail.
proc lubnis::paper::timing {roots} {
    variable periods
    set slowest [lubnis::polynomial::rightmost $roots]
    set rate {}
    foreach root $roots {
        set magnitude [expr {abs([lindex $root 0])}]
        if {$magnitude == 0.0} {
            error "pole [lubnis::polynomial::format_complex $root] is on the imaginary axis"
        }
        if {$rate eq {} || $magnitude < $rate} {
            set rate $magnitude
        }
    }
    set segment [expr {2.0 / $rate}]
    if {[lindex $slowest 1] != 0.0} {
        set segment [expr {max($segment, $periods * 2.0 * acos(-1) / abs([lindex $slowest 1]))}]
    }
    # A growing mode much faster than the slowest one would leave the range
    # of numbers that the waveform reader takes (exponents to 99).
    if {[lindex $slowest 0] * 5.0 * $segment > 200.0} {
        error [format "growth of %s over a window of %.3g s overflows" \
            [lubnis::polynomial::format_complex $slowest] [expr {5.0 * $segment}]]
    }
    set step 5e-12
    foreach root $roots {
        lassign $root real imaginary
        if {$imaginary != 0.0} {
            set step [expr {min($step, 2.0 * acos(-1) / abs($imaginary) / 40.0)}]
        }
        if {$real != 0.0} {
            set step [expr {min($step, 0.2 / abs($real))}]
        }
    }
    dict create slowest $slowest segment $segment window [expr {5.0 * $segment}] step $step
}

proc lubnis::paper::deck {model lpos rpos timing title} {
    variable charge_current
    dict with model {}
    set deck "* $title\n"
    append deck [format "iport 0 port pulse(0 %g 0 10p 10p 90p 1)\n" $charge_current]
    append deck [format "rneg port inner %.17g\n" $rneg]
    append deck [format "lneg inner 0 %.17g\n" $lneg]
    append deck [format "rp port 0 %.17g\n" $rp]
    append deck [format "cp port 0 %.17g\n" $cp]
    if {$rpos > 0} {
        append deck [format "lpos port load %.17g\n" $lpos]
        append deck [format "rpos load 0 %.17g\n" $rpos]
    } else {
        append deck [format "lpos port 0 %.17g\n" $lpos]
    }
    append deck ".control\n"
    append deck [format "tran %.6g %.6g 0 %.6g\n" [dict get $timing step] [dict get $timing window] [dict get $timing step]]
    append deck "wrdata port.txt v(port)\n"
    append deck ".endc\n.end\n"
}

# Envelope trend of a port waveform (wrdata columns: time and voltage):
# the peak of the last segment against the peak of the one before. Numbers
# are read with the pattern of lookup.tcl, which is sourced beside this file.
proc lubnis::paper::judge {path window segment} {
    variable decaying
    variable growing
    variable samples
    if {![file exists $path]} {
        error "no waveform at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set pattern "^\\s*(${lubnis::lookup::number})\\s+(${lubnis::lookup::number})\\s*\$"
    set end_time {}
    set earlier 0.0
    set later 0.0
    set earlier_count 0
    set later_count 0
    set split [expr {$window - $segment}]
    set start [expr {$window - 2.0 * $segment}]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp $pattern $line -> time value]} {
            error "$path line $number is not a time and a voltage: [string trim $line]"
        }
        set end_time $time
        if {$time < $start} {
            continue
        }
        set magnitude [expr {abs($value)}]
        if {$time < $split} {
            set earlier [expr {max($earlier, $magnitude)}]
            incr earlier_count
        } else {
            set later [expr {max($later, $magnitude)}]
            incr later_count
        }
    }
    if {$end_time eq {} || $end_time < 0.999 * $window} {
        error "$path ends at [expr {$end_time eq {} ? 0 : $end_time}] s, before the window's end at $window s"
    }
    if {$earlier_count < $samples || $later_count < $samples} {
        error "$path has $earlier_count and $later_count samples in the two segments, fewer than $samples"
    }
    if {$earlier == 0.0} {
        error "$path has no response in the segment before the last"
    }
    set ratio [expr {$later / $earlier}]
    set trend [expr {$ratio < $decaying ? "decaying" : ($ratio > $growing ? "growing" : "undecided")}]
    dict create ratio $ratio trend $trend rate [expr {$later == 0.0 ? -Inf : log($ratio) / $segment}]
}

proc lubnis::paper::reading {trend} {
    dict get {decaying stable growing unstable undecided undecided} $trend
}

# COMMANDS
proc lubnis::paper::options {words defaults usage} {
    if {[llength $words] % 2 != 0} {
        error $usage
    }
    set options $defaults
    foreach {key value} $words {
        if {![dict exists $options $key]} {
            error "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    return $options
}

proc lubnis::paper::example_main {words} {
    variable example
    variable locus_rpos
    variable locus_lpos
    set options [options $words {--out build/paper} "usage: lubnis paper-example \[--out DIR\]"]
    set out [dict get $options --out]
    file mkdir $out
    set generator "bin/lubnis paper-example"
    set model [lubnis::gyrator::model $example]
    set boundaries [lubnis::gyrator::boundaries $model $locus_lpos $locus_rpos]
    set rows [loci]

    set channel [open [file join $out locus.tsv] w]
    puts -nonewline $channel [locus_text $rows $generator]
    close $channel
    set channel [open [file join $out paper_example.svg] w]
    puts -nonewline $channel [picture $rows $boundaries $generator]
    close $channel

    puts "# [set lubnis::gyrator::note]"
    puts [format "example     L_neg %g nH, R_neg %g Ohm, C_p %g pF, R_p %g Ohm" \
        [expr {[dict get $model lneg] * 1e9}] [dict get $model rneg] \
        [expr {[dict get $model cp] * 1e12}] [dict get $model rp]]
    puts [format "boundary    L_pos %.4f nH at R_pos 0 (simplified %.4g nH)" \
        [expr {[dict get $boundaries inductance_limit] * 1e9}] [expr {abs([dict get $model lneg]) / 2.0 * 1e9}]]
    puts [format "boundary    R_pos %.4f Ohm at L_pos 5 nH (simplified %.4g Ohm)" \
        [dict get $boundaries resistance_limit] [expr {abs([dict get $model rneg])}]]
    puts {}
    puts [format "%-10s %8s %8s %10s  %s" axis l_nh r_ohm verdict "rightmost root (1/s)"]
    foreach row $rows {
        lassign $row axis lpos rpos coefficients roots verdict
        puts [format "%-10s %8.2f %8.2f %10s  %s" $axis [expr {$lpos * 1e9}] $rpos $verdict \
            [lubnis::polynomial::format_complex [lindex $roots 0]]]
    }
    puts [file join $out locus.tsv]
    puts [file join $out paper_example.svg]
}

proc lubnis::paper::grid_main {words} {
    variable example
    set usage "usage: lubnis grid \[--out DIR\] \[--jobs N\]"
    set options [options $words [dict create --out build/grid --jobs [exec nproc]] $usage]
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs is $jobs"
    }
    set out [file normalize [dict get $options --out]]
    set model [lubnis::gyrator::model $example]
    set points [grid_points $model]

    # DECKS
    set runs {}
    set plans [dict create]
    set index 0
    foreach point $points {
        lassign $point axis reference factor lpos rpos
        set name [format "%02d_%s_%s_%s" $index $axis $reference $factor]
        set folder [file join $out run $name]
        file delete -force $folder
        file mkdir $folder
        set coefficients [lubnis::gyrator::characteristic $model $lpos $rpos]
        set roots [lubnis::polynomial::roots $coefficients]
        set timing [timing $roots]
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel [deck $model $lpos $rpos $timing \
            [format "paper model with L_pos %.6g nH and R_pos %.6g Ohm" [expr {$lpos * 1e9}] $rpos]]
        close $channel
        lubnis::ngspice::init $folder
        lappend runs $name $folder
        dict set plans $name [dict create point $point folder $folder timing $timing \
            routh [dict get [lubnis::gyrator::routh $coefficients] verdict] \
            simplified [dict get [lubnis::gyrator::simplified $model $lpos $rpos] verdict]]
        incr index
    }
    set results [lubnis::ngspice::simulate $runs $jobs]

    # JUDGEMENT
    set failures {}
    set lines [list [join {axis reference factor lpos_nh rpos_ohm routh simplified transient ratio measured_rate predicted_rate window_ns agree} \t]]
    foreach name [dict keys $plans] {
        set plan [dict get $plans $name]
        lassign [dict get $plan point] axis reference factor lpos rpos
        set timing [dict get $plan timing]
        set result [dict get $results $name]
        try {
            if {[dict get $result status] != 0} {
                error "ngspice failed: [dict get $result message]"
            }
            foreach line [split [dict get $result log] \n] {
                if {[regexp -nocase {error|too small|singular} $line]} {
                    error "ngspice: [string trim $line]"
                }
            }
            set judged [judge [file join [dict get $plan folder] port.txt] \
                [dict get $timing window] [dict get $timing segment]]
        } on error message {
            lappend failures "$name: $message"
            continue
        }
        set transient [reading [dict get $judged trend]]
        lappend lines [join [list $axis $reference $factor \
            [format %.6g [expr {$lpos * 1e9}]] [format %.6g $rpos] \
            [dict get $plan routh] [dict get $plan simplified] $transient \
            [format %.4g [dict get $judged ratio]] [format %.6g [dict get $judged rate]] \
            [format %.6g [lindex [dict get $timing slowest] 0]] \
            [format %.6g [expr {[dict get $timing window] * 1e9}]] \
            [expr {$transient eq [dict get $plan routh] ? "yes" : "no"}]] \t]
    }
    if {$failures ne {}} {
        error "stability grid incomplete: [join $failures {; }]"
    }
    set text "# Routh against pulse transients of the paper model, written by bin/lubnis grid\n"
    append text [join $lines \n]\n
    set channel [open [file join $out grid.tsv] w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
    puts [file join $out grid.tsv]
}
