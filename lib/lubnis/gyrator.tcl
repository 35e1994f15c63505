namespace eval lubnis::gyrator {
    # Routh entries whose two products cancel below this are zero
    variable cancellation 1e-12
    # epsilon method, as a fraction of the row's largest entry
    variable epsilon 1e-9
    # boundary scans
    variable scan_points 141
    variable bisections 80

    variable note {R_neg is -1/(g_m^2 R_p). The printed -1/(g_m R_p) of Eq. (3) has no unit of resistance.}
}

# MODEL
proc lubnis::gyrator::inductance {gm cp c} {
    expr {-($cp + $c) / ($gm * $gm)}
}

proc lubnis::gyrator::resistance {gm rp} {
    # g_m squared, because the printed form has no unit of resistance
    expr {-1.0 / ($gm * $gm * $rp)}
}

# A model is a dict of lneg, rneg, cp and rp, built either from g_m, C_p, C
# and R_p (Section III of the paper) or from L_neg and R_neg directly.
proc lubnis::gyrator::model {parameters} {
    foreach name {cp rp} {
        if {![dict exists $parameters $name]} {
            error "missing parameter $name"
        }
    }
    set cp [dict get $parameters cp]
    set rp [dict get $parameters rp]
    if {$cp <= 0} {
        error "cp must be positive, not $cp"
    }
    if {$rp <= 0} {
        error "rp must be positive, not $rp"
    }
    if {[dict exists $parameters gm]} {
        if {![dict exists $parameters c]} {
            error "missing parameter c (gm, c, cp and rp, or lneg, rneg, cp and rp)"
        }
        foreach name {lneg rneg} {
            if {[dict exists $parameters $name]} {
                error "give gm and c, or lneg and rneg, not both"
            }
        }
        set gm [dict get $parameters gm]
        set c [dict get $parameters c]
        if {$gm <= 0} {
            error "gm must be positive, not $gm"
        }
        if {$c < 0} {
            error "c must not be negative, not $c"
        }
        return [dict create lneg [inductance $gm $cp $c] rneg [resistance $gm $rp] \
            cp $cp rp $rp gm $gm c $c]
    }
    if {[dict exists $parameters c]} {
        error "c needs gm (gm, c, cp and rp, or lneg, rneg, cp and rp)"
    }
    foreach name {lneg rneg} {
        if {![dict exists $parameters $name]} {
            error "missing parameter $name (gm, c, cp and rp, or lneg, rneg, cp and rp)"
        }
    }
    set lneg [dict get $parameters lneg]
    if {$lneg >= 0} {
        error "lneg must be negative, not $lneg"
    }
    dict create lneg $lneg rneg [dict get $parameters rneg] cp $cp rp $rp
}

proc lubnis::gyrator::omega_z {model} {
    expr {[dict get $model rneg] / [dict get $model lneg]}
}

# Eq. (5) with |L_neg|. The printed form takes the root of a negative number
# whenever R_p + R_neg > 0.
proc lubnis::gyrator::omega_0 {model} {
    dict with model {
        expr {sqrt(abs(($rp + $rneg) / ($rp * $cp * $lneg)))}
    }
}

# Z_in(s) of Eq. (1) at a complex s {real imaginary}.
proc lubnis::gyrator::zin {model s} {
    dict with model {}
    set numerator [lubnis::complex::add [list [expr {$rp * $rneg}] 0.0] \
        [lubnis::complex::scale $s [expr {$rp * $lneg}]]]
    set s2 [lubnis::complex::multiply $s $s]
    set denominator [lubnis::complex::add \
        [lubnis::complex::add [lubnis::complex::scale $s2 [expr {$cp * $rp * $lneg}]] \
            [lubnis::complex::scale $s [expr {$cp * $rp * $rneg + $lneg}]]] \
        [list [expr {$rneg + $rp}] 0.0]]
    lubnis::complex::divide $numerator $denominator
}

# L(f), R(f) and Q(f) as the benches define them.
proc lubnis::gyrator::figures {model frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    lassign [zin $model [list 0.0 $omega]] real imaginary
    set q [expr {$real == 0.0 ? Inf : abs($imaginary) / abs($real)}]
    dict create frequency $frequency real $real imaginary $imaginary \
        inductance [expr {$imaginary / $omega}] q $q
}

# STABILITY WITH THE LOAD
# The model in parallel with L_pos in series with R_pos. Coefficients of
# (R_pos + s L_pos) D(s) + N(s), where Z_in = N/D, from s^3 down.
proc lubnis::gyrator::characteristic {model lpos rpos} {
    set lneg [dict get $model lneg]
    set rneg [dict get $model rneg]
    set cp [dict get $model cp]
    set rp [dict get $model rp]
    list \
        [expr {$cp * $rp * $lneg * $lpos}] \
        [expr {$cp * $rp * $lneg * $rpos + ($cp * $rp * $rneg + $lneg) * $lpos}] \
        [expr {($cp * $rp * $rneg + $lneg) * $rpos + ($rneg + $rp) * $lpos + $rp * $lneg}] \
        [expr {($rneg + $rp) * $rpos + $rp * $rneg}]
}

proc lubnis::gyrator::load {lpos rpos} {
    if {$lpos < 0} {
        error "lpos must not be negative, not $lpos"
    }
    if {$rpos < 0} {
        error "rpos must not be negative, not $rpos"
    }
}

# ROUTH-HURWITZ
# One table for a sign of the epsilon that stands in for a zero pivot.
# Returns the rows (first row s^n), the power of a zero row or {}, and the
# powers where the epsilon was used.
proc lubnis::gyrator::routh_table {coefficients sign} {
    variable cancellation
    variable epsilon
    set degree [expr {[llength $coefficients] - 1}]
    set width [expr {$degree / 2 + 1}]
    set upper {}
    set lower {}
    foreach {even odd} $coefficients {
        lappend upper [expr {double($even)}]
        if {$odd ne {}} {
            lappend lower [expr {double($odd)}]
        }
    }
    while {[llength $upper] < $width} {
        lappend upper 0.0
    }
    while {[llength $lower] < $width} {
        lappend lower 0.0
    }
    set rows [list $upper]
    set replaced {}
    set zero_row {}
    if {$degree == 0} {
        return [list $rows $zero_row $replaced]
    }
    set power [expr {$degree - 1}]
    set candidate $lower
    while {1} {
        set nonzero 0
        set largest 0.0
        foreach value $candidate {
            if {$value != 0.0} {
                set nonzero 1
                set largest [expr {max($largest, abs($value))}]
            }
        }
        if {!$nonzero} {
            lappend rows $candidate
            set zero_row $power
            break
        }
        if {[lindex $candidate 0] == 0.0} {
            lset candidate 0 [expr {$sign * $epsilon * $largest}]
            lappend replaced $power
        }
        lappend rows $candidate
        if {$power == 0} {
            break
        }
        set previous [lindex $rows end-1]
        set pivot [lindex $candidate 0]
        set next {}
        for {set column 0} {$column < $width} {incr column} {
            set right [expr {$column + 1}]
            set a [expr {$right < $width ? [lindex $previous $right] : 0.0}]
            set b [expr {$right < $width ? [lindex $candidate $right] : 0.0}]
            set first [expr {$pivot * $a}]
            set second [expr {[lindex $previous 0] * $b}]
            set difference [expr {$first - $second}]
            if {abs($difference) <= $cancellation * max(abs($first), abs($second))} {
                set difference 0.0
            }
            lappend next [expr {$difference / $pivot}]
        }
        set candidate $next
        incr power -1
    }
    list $rows $zero_row $replaced
}

proc lubnis::gyrator::sign_changes {rows} {
    set changes 0
    set previous {}
    foreach row $rows {
        set value [lindex $row 0]
        if {$value == 0.0} {
            continue
        }
        if {$previous ne {} && ($value > 0) != ($previous > 0)} {
            incr changes
        }
        set previous $value
    }
    return $changes
}

# Verdict of stable, unstable or undecided, with the table, the count of
# sign changes and the reason.
proc lubnis::gyrator::routh {coefficients} {
    lubnis::polynomial::check $coefficients
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0.0} {
        set coefficients [lrange $coefficients 1 end]
    }
    if {[lindex $coefficients 0] == 0.0} {
        error "polynomial is zero"
    }
    if {[lindex $coefficients 0] < 0} {
        set coefficients [lmap value $coefficients {expr {-$value}}]
    }
    lassign [routh_table $coefficients 1.0] rows zero_row replaced
    set changes [sign_changes $rows]
    set result [dict create rows $rows changes $changes coefficients $coefficients]
    set pivots [expr {$replaced eq {} ? {} : "zero pivot at s^[join $replaced {, s^}], "}]
    if {$zero_row ne {}} {
        return [dict merge $result [dict create verdict undecided \
            reason "${pivots}zero row at s^$zero_row (roots symmetric about the origin)"]]
    }
    if {$replaced eq {}} {
        if {$changes == 0} {
            return [dict merge $result [dict create verdict stable reason "no sign change"]]
        }
        return [dict merge $result [dict create verdict unstable \
            reason "[plural $changes {sign change}], [plural $changes root] in the right half-plane"]]
    }
    lassign [routh_table $coefficients -1.0] negative_rows negative_zero_row
    set negative_changes [sign_changes $negative_rows]
    if {$negative_zero_row eq {} && $negative_changes == $changes && $changes > 0} {
        return [dict merge $result [dict create verdict unstable \
            reason "${pivots}[plural $changes {sign change}] for either sign of epsilon"]]
    }
    dict merge $result [dict create verdict undecided \
        reason "${pivots}which the epsilon method cannot settle ($changes and $negative_changes sign changes)"]
}

proc lubnis::gyrator::plural {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}

proc lubnis::gyrator::verdict {model lpos rpos} {
    dict get [routh [characteristic $model $lpos $rpos]] verdict
}

# The paper's conditions (6).
proc lubnis::gyrator::simplified {model lpos rpos} {
    set inductance_ok [expr {$lpos <= abs([dict get $model lneg]) / 2.0}]
    set resistance_ok [expr {$rpos < abs([dict get $model rneg])}]
    dict create inductance $inductance_ok resistance $resistance_ok \
        verdict [expr {$inductance_ok && $resistance_ok ? "stable" : "unstable"}]
}

# BOUNDARIES
# Every change of verdict of COMMAND X over LOW to HIGH: a geometric scan,
# then bisection of each change. Each is {value below above}. A change
# that turns back inside one scan step is not seen.
proc lubnis::gyrator::crossings {command low high} {
    variable scan_points
    variable bisections
    if {!($low > 0 && $high > $low)} {
        error "boundary scan needs 0 < low < high, not $low and $high"
    }
    set ratio [expr {pow(double($high) / $low, 1.0 / ($scan_points - 1))}]
    set previous_value $low
    set previous [{*}$command $low]
    set found {}
    for {set index 1} {$index < $scan_points} {incr index} {
        set value [expr {$index == $scan_points - 1 ? double($high) : $low * pow($ratio, $index)}]
        set verdict [{*}$command $value]
        if {$verdict ne $previous} {
            set below $previous_value
            set above $value
            for {set step 0} {$step < $bisections} {incr step} {
                if {$above - $below <= 1e-13 * $above} {
                    break
                }
                set middle [expr {0.5 * ($below + $above)}]
                set middle_verdict [{*}$command $middle]
                if {$middle_verdict eq $previous} {
                    set below $middle
                } elseif {$middle_verdict eq $verdict} {
                    set above $middle
                } else {
                    set below $middle
                    set above $middle
                    break
                }
            }
            lappend found [list [expr {0.5 * ($below + $above)}] $previous $verdict]
        }
        set previous_value $value
        set previous $verdict
    }
    return $found
}

# The least value at which a stable load turns unstable, or {} when none does.
proc lubnis::gyrator::first_loss {crossings} {
    set least {}
    foreach crossing $crossings {
        lassign $crossing value below above
        if {$below eq "stable" && ($least eq {} || $value < $least)} {
            set least $value
        }
    }
    return $least
}

proc lubnis::gyrator::inductance_verdict {model rpos lpos} {
    verdict $model $lpos $rpos
}

proc lubnis::gyrator::resistance_verdict {model lpos rpos} {
    verdict $model $lpos $rpos
}

# Boundaries in L_pos at the given R_pos and in R_pos at the given L_pos.
proc lubnis::gyrator::boundaries {model lpos rpos} {
    set scale [expr {abs([dict get $model lneg])}]
    set inductance [crossings [list lubnis::gyrator::inductance_verdict $model $rpos] \
        [expr {1e-4 * $scale}] [expr {1e3 * $scale}]]
    set rp [dict get $model rp]
    set resistance [crossings [list lubnis::gyrator::resistance_verdict $model $lpos] \
        [expr {1e-6 * $rp}] [expr {10.0 * $rp}]]
    dict create inductance $inductance resistance $resistance \
        inductance_limit [first_loss $inductance] resistance_limit [first_loss $resistance]
}

# One evaluation of the model with its load: everything `lubnis stability` prints.
proc lubnis::gyrator::stability {model lpos rpos} {
    load $lpos $rpos
    set coefficients [characteristic $model $lpos $rpos]
    set routh [routh $coefficients]
    set roots [lubnis::polynomial::order [lubnis::polynomial::roots $coefficients]]
    dict create model $model lpos $lpos rpos $rpos coefficients $coefficients \
        roots $roots routh $routh simplified [simplified $model $lpos $rpos] \
        boundaries [boundaries $model $lpos $rpos]
}

# COMMAND LINE
# Numbers take the SPICE scale suffixes (f p n u m k meg g t).
proc lubnis::gyrator::number {name text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        error "$name is not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne {}} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {abs($value) > 1.7976931348623157e308} {
        error "$name is out of range: '$text'"
    }
    return $value
}

# name=value words into a dict, each name once and from the allowed list.
proc lubnis::gyrator::arguments {words allowed} {
    set parameters [dict create]
    set flags {}
    foreach word $words {
        if {[string match --* $word]} {
            lappend flags $word
            continue
        }
        if {![regexp {^([a-z_]+)=(.*)$} $word -> name text]} {
            error "expected name=value, not '$word'"
        }
        if {$name ni $allowed} {
            error "unknown parameter $name (known: [join $allowed {, }])"
        }
        if {[dict exists $parameters $name]} {
            error "parameter $name given twice"
        }
        if {$name eq "freq"} {
            set values {}
            foreach item [split $text ,] {
                set value [number freq $item]
                if {$value <= 0} {
                    error "freq must be positive, not $item"
                }
                lappend values $value
            }
            dict set parameters freq $values
        } else {
            dict set parameters $name [number $name $text]
        }
    }
    list $parameters $flags
}

proc lubnis::gyrator::model_main {words} {
    lassign [arguments $words {gm c cp rp lneg rneg freq}] parameters flags
    if {$flags ne {}} {
        error "unknown option [lindex $flags 0]"
    }
    set frequencies {10e6 20e6 50e6 100e6 200e6 500e6 1e9}
    if {[dict exists $parameters freq]} {
        set frequencies [dict get $parameters freq]
        dict unset parameters freq
    }
    set model [model $parameters]
    variable note
    puts "# $note"
    puts [format "%-10s %14s %s" figure value unit]
    puts [format "%-10s %14.6g %s" l_neg [expr {[dict get $model lneg] * 1e9}] nH]
    puts [format "%-10s %14.6g %s" r_neg [dict get $model rneg] Ohm]
    puts [format "%-10s %14.6g %s" omega_z [omega_z $model] rad/s]
    puts [format "%-10s %14.6g %s" omega_0 [omega_0 $model] rad/s]
    puts {}
    puts [format "%14s %14s %14s %14s %10s" frequency_hz re_ohm im_ohm l_nh q]
    foreach frequency $frequencies {
        set figures [figures $model $frequency]
        puts [format "%14.6g %14.6g %14.6g %14.6g %10.4g" $frequency \
            [dict get $figures real] [dict get $figures imaginary] \
            [expr {[dict get $figures inductance] * 1e9}] [dict get $figures q]]
    }
}

proc lubnis::gyrator::json {result} {
    package require json::write
    json::write indented 1
    set model [dict get $result model]
    set routh [dict get $result routh]
    set simplified [dict get $result simplified]
    set boundaries [dict get $result boundaries]
    set number {apply {{value} {
        if {$value eq {}} {return null}
        format %.17g $value
    }}}
    set crossing_lists {}
    foreach axis {inductance resistance} {
        set items {}
        foreach crossing [dict get $boundaries $axis] {
            lassign $crossing value below above
            lappend items [json::write object value [{*}$number $value] \
                below [json::write string $below] above [json::write string $above]]
        }
        lappend crossing_lists $axis [json::write array {*}$items]
    }
    json::write object \
        model [json::write object {*}[concat {*}[lmap key {lneg rneg cp rp} {
            list $key [{*}$number [dict get $model $key]]}]]] \
        load [json::write object lpos [{*}$number [dict get $result lpos]] \
            rpos [{*}$number [dict get $result rpos]]] \
        polynomial [json::write array {*}[lmap value [dict get $result coefficients] {{*}$number $value}]] \
        roots [json::write array {*}[lmap root [dict get $result roots] {
            json::write array [{*}$number [lindex $root 0]] [{*}$number [lindex $root 1]]}]] \
        routh [json::write object \
            verdict [json::write string [dict get $routh verdict]] \
            reason [json::write string [dict get $routh reason]] \
            sign_changes [dict get $routh changes] \
            rows [json::write array {*}[lmap row [dict get $routh rows] {
                json::write array {*}[lmap value $row {{*}$number $value}]}]]] \
        simplified [json::write object \
            verdict [json::write string [dict get $simplified verdict]] \
            inductance [expr {[dict get $simplified inductance] ? "true" : "false"}] \
            resistance [expr {[dict get $simplified resistance] ? "true" : "false"}]] \
        boundaries [json::write object \
            lpos [{*}$number [dict get $boundaries inductance_limit]] \
            rpos [{*}$number [dict get $boundaries resistance_limit]] \
            {*}$crossing_lists]
}

proc lubnis::gyrator::report {result} {
    set model [dict get $result model]
    set routh [dict get $result routh]
    set simplified [dict get $result simplified]
    set boundaries [dict get $result boundaries]
    set lpos [dict get $result lpos]
    set rpos [dict get $result rpos]
    variable note
    puts "# $note"
    puts [format "model  L_neg %.6g nH, R_neg %.6g Ohm, C_p %.6g pF, R_p %.6g Ohm" \
        [expr {[dict get $model lneg] * 1e9}] [dict get $model rneg] \
        [expr {[dict get $model cp] * 1e12}] [dict get $model rp]]
    puts [format "load   L_pos %.6g nH in series with R_pos %.6g Ohm" [expr {$lpos * 1e9}] $rpos]
    puts {}
    puts "POLYNOMIAL"
    set power [expr {[llength [dict get $result coefficients]] - 1}]
    foreach value [dict get $result coefficients] {
        puts [format "a%d %22.15g" $power $value]
        incr power -1
    }
    puts {}
    puts "ROOTS (1/s)"
    puts [format "%22s %22s" real imaginary]
    foreach root [dict get $result roots] {
        puts [format "%22.15g %22.15g" {*}$root]
    }
    puts {}
    puts "ROUTH TABLE (normalised to a positive leading coefficient)"
    set power [expr {[llength [dict get $routh rows]] - 1}]
    foreach row [dict get $routh rows] {
        puts [format "s^%-2d %s" $power [join [lmap value $row {format %14.6g $value}] { }]]
        incr power -1
    }
    puts {}
    puts "verdict     [dict get $routh verdict] ([dict get $routh reason])"
    puts [format "simplified  %s (L_pos %s |L_neg|/2 = %.6g nH, R_pos %s |R_neg| = %.6g Ohm)" \
        [dict get $simplified verdict] \
        [expr {[dict get $simplified inductance] ? "<=" : ">"}] \
        [expr {abs([dict get $model lneg]) / 2.0 * 1e9}] \
        [expr {[dict get $simplified resistance] ? "<" : ">="}] \
        [expr {abs([dict get $model rneg])}]]
    set limit [dict get $boundaries inductance_limit]
    puts [format "boundary    L_pos %s at R_pos %.6g Ohm" \
        [expr {$limit eq {} ? "none" : [format "%.6g nH" [expr {$limit * 1e9}]]}] $rpos]
    set limit [dict get $boundaries resistance_limit]
    puts [format "boundary    R_pos %s at L_pos %.6g nH" \
        [expr {$limit eq {} ? "none" : [format "%.6g Ohm" $limit]}] [expr {$lpos * 1e9}]]
    foreach axis {inductance resistance} unit {nH Ohm} factor {1e9 1.0} {
        foreach crossing [dict get $boundaries $axis] {
            lassign $crossing value below above
            puts [format "change      %s %.6g %s, %s below, %s above" \
                [expr {$axis eq "inductance" ? "L_pos" : "R_pos"}] [expr {$value * $factor}] $unit $below $above]
        }
    }
}

proc lubnis::gyrator::stability_main {words} {
    lassign [arguments $words {gm c cp rp lneg rneg lpos rpos}] parameters flags
    foreach flag $flags {
        if {$flag ne "--json"} {
            error "unknown option $flag"
        }
    }
    foreach name {lpos rpos} {
        if {![dict exists $parameters $name]} {
            error "missing parameter $name"
        }
    }
    set lpos [dict get $parameters lpos]
    set rpos [dict get $parameters rpos]
    dict unset parameters lpos
    dict unset parameters rpos
    set result [stability [model $parameters] $lpos $rpos]
    if {"--json" in $flags} {
        puts [json $result]
    } else {
        report $result
    }
}
