namespace eval lubnis::matrix {
    variable epsilon 2.220446049250313e-16
    # QR sweeps allowed for each eigenvalue or pair
    variable iterations 60
    # inverse iteration steps for an eigenvector
    variable refinements 3
}

# CHECKS
# Entries come back as doubles, because integer entries would divide as
# integers. Anything but a finite number fails the product with zero.
proc lubnis::matrix::numbers {values where} {
    if {![catch {lmap value $values {expr {double($value) * 0.0 + $value}}} doubles]} {
        return $doubles
    }
    set column 0
    foreach value $values {
        if {[catch {expr {double($value) * 0.0}}]} {
            error "$where column $column: '$value' is not a finite number"
        }
        incr column
    }
}

proc lubnis::matrix::square {matrix name} {
    set n [llength $matrix]
    set i 0
    lmap row $matrix {
        if {[llength $row] != $n} {
            error "$name is not square: row $i has [llength $row] entries for $n rows"
        }
        set row [numbers $row "$name row $i"]
        incr i
        set row
    }
}

proc lubnis::matrix::vectors {vectors n name} {
    set j 0
    foreach vector $vectors {
        if {[llength $vector] != $n} {
            error "$name $j has [llength $vector] entries, not $n"
        }
        incr j
    }
}

proc lubnis::matrix::parts {entries where} {
    set real {}
    set imaginary {}
    set column 0
    foreach entry $entries {
        if {[llength $entry] != 2} {
            error "$where column $column: '$entry' is not a complex entry {re im}"
        }
        lappend real [lindex $entry 0]
        lappend imaginary [lindex $entry 1]
        incr column
    }
    list [numbers $real "$where (real part)"] [numbers $imaginary "$where (imaginary part)"]
}

# HELPERS
proc lubnis::matrix::transpose {A} {
    set columns {}
    for {set j 0} {$j < [llength [lindex $A 0]]} {incr j} {
        lappend columns [lmap row $A {lindex $row $j}]
    }
    return $columns
}

proc lubnis::matrix::product {A x} {
    lmap row $A {
        set sum 0.0
        foreach a $row b $x {
            set sum [expr {$sum + $a * $b}]
        }
        set sum
    }
}

proc lubnis::matrix::multiply {A B} {
    transpose [lmap column [transpose $B] {product $A $column}]
}

proc lubnis::matrix::pick {A rows columns} {
    lmap i $rows {
        set row [lindex $A $i]
        lmap j $columns {lindex $row $j}
    }
}

# real or complex entries
proc lubnis::matrix::norm {vector} {
    set sum 0.0
    foreach entry $vector {
        foreach part $entry {
            set sum [expr {$sum + $part * $part}]
        }
    }
    expr {sqrt($sum)}
}

proc lubnis::matrix::largest {A} {
    set largest 0.0
    foreach row $A {
        foreach entry $row {
            set largest [expr {max($largest, abs($entry))}]
        }
    }
    return $largest
}

proc lubnis::matrix::singular {message} {
    return -code error -errorcode {LUBNIS MATRIX SINGULAR} "singular matrix: $message"
}

# LINEAR SYSTEMS
# Rows lose their first column at every step, so pivot row k starts at
# column k.
proc lubnis::matrix::solve {A B} {
    variable epsilon
    set A [square $A matrix]
    set n [llength $A]
    vectors $B $n "right-hand side"
    set j 0
    set B [lmap vector $B {
        set vector [numbers $vector "right-hand side $j"]
        incr j
        set vector
    }]
    set limit [expr {$n * $epsilon * [largest $A]}]

    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $A $i]
        foreach vector $B {
            lappend row [lindex $vector $i]
        }
        lappend rows $row
    }

    # ELIMINATION
    set pivots {}
    for {set k 0} {$k < $n} {incr k} {
        set best 0
        set size -1.0
        set i 0
        foreach row $rows {
            set magnitude [expr {abs([lindex $row 0])}]
            if {$magnitude > $size} {
                set size $magnitude
                set best $i
            }
            incr i
        }
        if {$size < $limit || $size == 0.0} {
            singular [format "pivot %.3g in column %d is below %.3g" $size $k $limit]
        }
        set pivot [lindex $rows $best]
        lappend pivots $pivot
        set rows [lreplace $rows $best $best]
        set head [lindex $pivot 0]
        set tail [lrange $pivot 1 end]
        set rows [lmap row $rows {
            set factor [expr {[lindex $row 0] / $head}]
            if {$factor == 0.0} {
                lrange $row 1 end
            } else {
                lmap a [lrange $row 1 end] b $tail {expr {$a - $factor * $b}}
            }
        }]
    }

    # BACK SUBSTITUTION
    set solutions [lrepeat [llength $B] {}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set pivot [lindex $pivots $k]
        set head [lindex $pivot 0]
        set coefficients [lrange $pivot 1 [expr {$n - $k - 1}]]
        set j 0
        foreach sum [lrange $pivot [expr {$n - $k}] end] {
            set x [lindex $solutions $j]
            foreach a $coefficients b $x {
                set sum [expr {$sum - $a * $b}]
            }
            lset solutions $j [linsert $x 0 [expr {$sum / $head}]]
            incr j
        }
    }
    return $solutions
}

proc lubnis::matrix::csolve {A B} {
    substitute [factor $A] $B
}

# Complex LU with pivots of largest magnitude, real and imaginary parts
# kept in separate rows. Each step holds the pivot row, the inverse of the
# pivot, the rest of the pivot row, and the rows left below with their
# multipliers.
proc lubnis::matrix::factor {A} {
    variable epsilon
    set n [llength $A]
    set real {}
    set imaginary {}
    set largest 0.0
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $A $i]
        if {[llength $row] != $n} {
            error "matrix is not square: row $i has [llength $row] entries for $n rows"
        }
        lassign [parts $row "matrix row $i"] re im
        foreach a $re b $im {
            set largest [expr {max($largest, hypot($a, $b))}]
        }
        lappend real $re
        lappend imaginary $im
        lappend order $i
    }
    set limit [expr {$n * $epsilon * $largest}]

    set steps {}
    for {set k 0} {$k < $n} {incr k} {
        set best 0
        set size -1.0
        set i 0
        foreach re $real im $imaginary {
            set magnitude [expr {hypot([lindex $re 0], [lindex $im 0])}]
            if {$magnitude > $size} {
                set size $magnitude
                set best $i
            }
            incr i
        }
        if {$size < $limit || $size == 0.0} {
            singular [format "pivot %.3g in column %d is below %.3g" $size $k $limit]
        }
        set pr [lindex $real $best 0]
        set pi [lindex $imaginary $best 0]
        if {abs($pr) >= abs($pi)} {
            set ratio [expr {$pi / $pr}]
            set denominator [expr {$pr + $pi * $ratio}]
            set ir [expr {1.0 / $denominator}]
            set ii [expr {-$ratio / $denominator}]
        } else {
            set ratio [expr {$pr / $pi}]
            set denominator [expr {$pr * $ratio + $pi}]
            set ir [expr {$ratio / $denominator}]
            set ii [expr {-1.0 / $denominator}]
        }
        set tre [lrange [lindex $real $best] 1 end]
        set tim [lrange [lindex $imaginary $best] 1 end]
        set pivot [lindex $order $best]
        set real [lreplace $real $best $best]
        set imaginary [lreplace $imaginary $best $best]
        set order [lreplace $order $best $best]

        set next_real {}
        set next_imaginary {}
        set factors {}
        foreach re $real im $imaginary {
            set ar [lindex $re 0]
            set ai [lindex $im 0]
            set re [lrange $re 1 end]
            set im [lrange $im 1 end]
            set fr [expr {$ar * $ir - $ai * $ii}]
            set fi [expr {$ar * $ii + $ai * $ir}]
            if {$fr != 0.0 || $fi != 0.0} {
                set update [lmap a $re p $tre q $tim {expr {$a - $fr * $p + $fi * $q}}]
                set im [lmap b $im p $tre q $tim {expr {$b - $fr * $q - $fi * $p}}]
                set re $update
            }
            lappend next_real $re
            lappend next_imaginary $im
            lappend factors $fr $fi
        }
        set real $next_real
        set imaginary $next_imaginary
        lappend steps [list $pivot $ir $ii $tre $tim $order $factors]
    }
    return $steps
}

proc lubnis::matrix::substitute {steps B} {
    set n [llength $steps]
    vectors $B $n "right-hand side"
    set j 0
    lmap vector $B {
        lassign [parts $vector "right-hand side $j"] br bi
        incr j

        # FORWARD
        foreach step $steps {
            lassign $step pivot ir ii tre tim rows factors
            set pr [lindex $br $pivot]
            set pi [lindex $bi $pivot]
            foreach row $rows {fr fi} $factors {
                if {$fr != 0.0 || $fi != 0.0} {
                    lset br $row [expr {[lindex $br $row] - $fr * $pr + $fi * $pi}]
                    lset bi $row [expr {[lindex $bi $row] - $fr * $pi - $fi * $pr}]
                }
            }
        }

        # BACK
        set xre {}
        set xim {}
        for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
            lassign [lindex $steps $k] pivot ir ii tre tim
            set sr [lindex $br $pivot]
            set si [lindex $bi $pivot]
            foreach p $tre q $tim u $xre v $xim {
                set sr [expr {$sr - $p * $u + $q * $v}]
                set si [expr {$si - $p * $v - $q * $u}]
            }
            set xre [linsert $xre 0 [expr {$sr * $ir - $si * $ii}]]
            set xim [linsert $xim 0 [expr {$sr * $ii + $si * $ir}]]
        }
        lmap a $xre b $xim {list $a $b}
    }
}

# BALANCING
# Scales are powers of two, so no entry picks up rounding. Returns the
# balanced matrix and the scale of every variable.
proc lubnis::matrix::balance {A} {
    set n [llength $A]
    set scales [lrepeat $n 1.0]
    set changed 1
    while {$changed} {
        set changed 0
        for {set i 0} {$i < $n} {incr i} {
            set row 0.0
            set column 0.0
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} {
                    set row [expr {$row + abs([lindex $A $i $j])}]
                    set column [expr {$column + abs([lindex $A $j $i])}]
                }
            }
            if {$row == 0.0 || $column == 0.0} {
                continue
            }
            set total [expr {$row + $column}]
            set factor 1.0
            set scaled $column
            while {$scaled < $row / 2.0} {
                set factor [expr {$factor * 2.0}]
                set scaled [expr {$scaled * 4.0}]
            }
            while {$scaled > $row * 2.0} {
                set factor [expr {$factor / 2.0}]
                set scaled [expr {$scaled / 4.0}]
            }
            if {($scaled + $row) / $factor < 0.95 * $total} {
                set changed 1
                lset scales $i [expr {[lindex $scales $i] * $factor}]
                lset A $i [lmap a [lindex $A $i] {expr {$a / $factor}}]
                for {set j 0} {$j < $n} {incr j} {
                    lset A $j $i [expr {[lindex $A $j $i] * $factor}]
                }
            }
        }
    }
    list $A $scales
}

# HOUSEHOLDER REFLECTIONS
# P = I - beta v v^T from the left
proc lubnis::matrix::reflect_rows {name v beta top columns} {
    upvar 1 $name H
    lassign $columns first last
    set w [lrepeat [expr {$last - $first + 1}] 0.0]
    set i $top
    foreach a $v {
        if {$a != 0.0} {
            set w [lmap s $w b [lrange [lindex $H $i] $first $last] {expr {$s + $a * $b}}]
        }
        incr i
    }
    set i $top
    foreach a $v {
        if {$a != 0.0} {
            set factor [expr {$beta * $a}]
            set row [lindex $H $i]
            lset H $i [lreplace $row $first $last \
                {*}[lmap b [lrange $row $first $last] s $w {expr {$b - $factor * $s}}]]
        }
        incr i
    }
}

# P from the right
proc lubnis::matrix::reflect_columns {name v beta top rows} {
    upvar 1 $name H
    lassign $rows first last
    set end [expr {$top + [llength $v] - 1}]
    for {set i $first} {$i <= $last} {incr i} {
        set row [lindex $H $i]
        set slice [lrange $row $top $end]
        set sum 0.0
        foreach a $slice b $v {
            set sum [expr {$sum + $a * $b}]
        }
        if {$sum != 0.0} {
            set factor [expr {$beta * $sum}]
            lset H $i [lreplace $row $top $end {*}[lmap a $slice b $v {expr {$a - $factor * $b}}]]
        }
    }
}

# {v beta alpha} taking x to (alpha, 0, ...), empty when x has that form
proc lubnis::matrix::reflector {x} {
    set rest 0.0
    foreach a [lrange $x 1 end] {
        set rest [expr {$rest + $a * $a}]
    }
    if {$rest == 0.0} {
        return {}
    }
    set head [lindex $x 0]
    set length [expr {sqrt($head * $head + $rest)}]
    set alpha [expr {$head >= 0.0 ? -$length : $length}]
    set v [lreplace $x 0 0 [expr {$head - $alpha}]]
    list $v [expr {1.0 / ($length * ($length + abs($head)))}] $alpha
}

proc lubnis::matrix::hessenberg {H} {
    lindex [reduction $H] 0
}

# The Hessenberg form with the reflections that make it, each as the row it
# starts at, its vector and its beta, so that a vector of the form can be
# taken back to the matrix's own basis.
proc lubnis::matrix::reduction {H} {
    set n [llength $H]
    set reflections {}
    for {set k 0} {$k < $n - 2} {incr k} {
        set reflection [reflector [lmap row [lrange $H $k+1 end] {lindex $row $k}]]
        if {$reflection eq ""} {
            continue
        }
        lassign $reflection v beta alpha
        reflect_rows H $v $beta [expr {$k + 1}] [list $k [expr {$n - 1}]]
        reflect_columns H $v $beta [expr {$k + 1}] [list 0 [expr {$n - 1}]]
        lset H $k+1 $k $alpha
        for {set i [expr {$k + 2}]} {$i < $n} {incr i} {
            lset H $i $k 0.0
        }
        lappend reflections [list [expr {$k + 1}] $v $beta]
    }
    list $H $reflections
}

# One reflection of reduction applied to a vector.
proc lubnis::matrix::reflect {reflection x} {
    lassign $reflection top v beta
    set end [expr {$top + [llength $v] - 1}]
    set slice [lrange $x $top $end]
    set sum 0.0
    foreach a $v b $slice {
        set sum [expr {$sum + $a * $b}]
    }
    if {$sum == 0.0} {
        return $x
    }
    set factor [expr {$beta * $sum}]
    lreplace $x $top $end {*}[lmap b $slice a $v {expr {$b - $factor * $a}}]
}

# Q x for the reflections of reduction, on real and imaginary parts alike.
proc lubnis::matrix::unreduce {reflections real imaginary} {
    foreach reflection [lreverse $reflections] {
        set real [reflect $reflection $real]
        set imaginary [reflect $reflection $imaginary]
    }
    list $real $imaginary
}

# LU of H - mu with row exchanges between neighbours, which takes n^2
# steps on an upper Hessenberg matrix. A zero pivot is set to rounding size,
# as inverse iteration wants.
proc lubnis::matrix::hessenberg_factor {H mr mi tiny} {
    set n [llength $H]
    set real {}
    set imaginary {}
    set i 0
    foreach row $H {
        set first [expr {max(0, $i - 1)}]
        set re_row [lrange $row $first end]
        set im_row [lrepeat [llength $re_row] 0.0]
        lset re_row [expr {$i - $first}] [expr {[lindex $row $i] - $mr}]
        lset im_row [expr {$i - $first}] [expr {-$mi}]
        lappend real $re_row
        lappend imaginary $im_row
        incr i
    }
    set upper_real {}
    set upper_imaginary {}
    set steps {}
    set top_real [lindex $real 0]
    set top_imaginary [lindex $imaginary 0]
    for {set k 0} {$k < $n - 1} {incr k} {
        set next_real [lindex $real $k+1]
        set next_imaginary [lindex $imaginary $k+1]
        set swap [expr {hypot([lindex $next_real 0], [lindex $next_imaginary 0])
            > hypot([lindex $top_real 0], [lindex $top_imaginary 0])}]
        if {$swap} {
            lassign [list $next_real $next_imaginary $top_real $top_imaginary] top_real top_imaginary next_real next_imaginary
        }
        set pr [lindex $top_real 0]
        set pi [lindex $top_imaginary 0]
        if {hypot($pr, $pi) == 0.0} {
            set pr $tiny
        }
        set magnitude [expr {$pr * $pr + $pi * $pi}]
        set ar [lindex $next_real 0]
        set ai [lindex $next_imaginary 0]
        set fr [expr {($ar * $pr + $ai * $pi) / $magnitude}]
        set fi [expr {($ai * $pr - $ar * $pi) / $magnitude}]
        set rest_real [lmap a [lrange $next_real 1 end] p [lrange $top_real 1 end] q [lrange $top_imaginary 1 end] {
            expr {$a - $fr * $p + $fi * $q}
        }]
        set rest_imaginary [lmap b [lrange $next_imaginary 1 end] p [lrange $top_real 1 end] q [lrange $top_imaginary 1 end] {
            expr {$b - $fr * $q - $fi * $p}
        }]
        lset top_real 0 $pr
        lset top_imaginary 0 $pi
        lappend upper_real $top_real
        lappend upper_imaginary $top_imaginary
        lappend steps [list $swap $fr $fi]
        set top_real $rest_real
        set top_imaginary $rest_imaginary
    }
    if {hypot([lindex $top_real 0], [lindex $top_imaginary 0]) == 0.0} {
        lset top_real 0 $tiny
    }
    lappend upper_real $top_real
    lappend upper_imaginary $top_imaginary
    list $steps $upper_real $upper_imaginary
}

proc lubnis::matrix::hessenberg_substitute {factors vr vi} {
    lassign $factors steps upper_real upper_imaginary
    set n [llength $upper_real]

    # FORWARD
    set k 0
    foreach entry $steps {
        lassign $entry swap fr fi
        if {$swap} {
            set value [lindex $vr $k]
            lset vr $k [lindex $vr $k+1]
            lset vr $k+1 $value
            set value [lindex $vi $k]
            lset vi $k [lindex $vi $k+1]
            lset vi $k+1 $value
        }
        set br [lindex $vr $k]
        set bi [lindex $vi $k]
        lset vr $k+1 [expr {[lindex $vr $k+1] - $fr * $br + $fi * $bi}]
        lset vi $k+1 [expr {[lindex $vi $k+1] - $fr * $bi - $fi * $br}]
        incr k
    }

    # BACK
    set xr {}
    set xi {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set row_real [lindex $upper_real $k]
        set row_imaginary [lindex $upper_imaginary $k]
        set sr [lindex $vr $k]
        set si [lindex $vi $k]
        foreach p [lrange $row_real 1 end] q [lrange $row_imaginary 1 end] u $xr v $xi {
            set sr [expr {$sr - $p * $u + $q * $v}]
            set si [expr {$si - $p * $v - $q * $u}]
        }
        set pr [lindex $row_real 0]
        set pi [lindex $row_imaginary 0]
        set magnitude [expr {$pr * $pr + $pi * $pi}]
        set xr [linsert $xr 0 [expr {($sr * $pr + $si * $pi) / $magnitude}]]
        set xi [linsert $xi 0 [expr {($si * $pr - $sr * $pi) / $magnitude}]]
    }
    list $xr $xi
}

# Inverse iteration on an upper Hessenberg matrix. Returns the unit vector
# as real and imaginary parts.
proc lubnis::matrix::hessenberg_vector {H lambda scale} {
    variable refinements
    variable epsilon
    lassign $lambda re im
    set shift [expr {1e-10 * max($scale, hypot($re, $im))}]
    set factors [hessenberg_factor $H [expr {$re + $shift}] [expr {$im + $shift}] [expr {$epsilon * $scale}]]
    set n [llength $H]
    set vr {}
    set vi {}
    for {set k 0} {$k < $n} {incr k} {
        lappend vr [expr {cos($k) / sqrt($n)}]
        lappend vi [expr {sin($k) / sqrt($n)}]
    }
    for {set step 0} {$step < $refinements} {incr step} {
        lassign [hessenberg_substitute $factors $vr $vi] xr xi
        set length 0.0
        foreach a $xr b $xi {
            set length [expr {$length + $a * $a + $b * $b}]
        }
        set length [expr {sqrt($length)}]
        set vr [lmap a $xr {expr {$a / $length}}]
        set vi [lmap b $xi {expr {$b / $length}}]
    }
    list $vr $vi
}

# TRANSFER
# One entry of (G + sC)^-1 over many frequencies: the descriptor reduced to
# its state, balanced and brought to Hessenberg form once, so that each
# frequency is an n^2 solve. The entry's node must hold capacitance.
proc lubnis::matrix::transfer {G C index} {
    set state [state $G $C]
    set position [lsearch -exact [dict get $state dynamic] $index]
    if {$position < 0} {
        error "variable $index has no capacitance, so its entry has a direct part"
    }
    set n [llength [dict get $state dynamic]]
    set unit [lrepeat $n 0.0]
    lset unit $position 1.0
    set b [lindex [solve [dict get $state Cdd] [list $unit]] 0]
    lassign [balance [dict get $state A]] balanced scales
    set b [lmap value $b scale $scales {expr {$value / $scale}}]
    set c [lmap value $unit scale $scales {expr {$value * $scale}}]
    lassign [reduction $balanced] H reflections
    foreach reflection $reflections {
        set b [reflect $reflection $b]
        set c [reflect $reflection $c]
    }
    dict create H $H b $b c $c scale [largest $balanced]
}

# c (j omega - H)^-1 b, as {re im}
proc lubnis::matrix::transfer_at {transfer omega} {
    variable epsilon
    set H [dict get $transfer H]
    set factors [hessenberg_factor $H 0.0 $omega [expr {$epsilon * [dict get $transfer scale]}]]
    lassign [hessenberg_substitute $factors [dict get $transfer b] [lrepeat [llength $H] 0.0]] xr xi
    set re 0.0
    set im 0.0
    foreach weight [dict get $transfer c] a $xr b $xi {
        set re [expr {$re - $weight * $a}]
        set im [expr {$im - $weight * $b}]
    }
    list $re $im
}

# EIGENVALUES
# The larger root of the 2 x 2 block comes from the mean, the smaller from
# the determinant, so a block holding roots decades apart keeps both.
proc lubnis::matrix::block {a b c d} {
    set mean [expr {0.5 * ($a + $d)}]
    set half [expr {0.5 * ($a - $d)}]
    set discriminant [expr {$half * $half + $b * $c}]
    if {$discriminant < 0.0} {
        set imaginary [expr {sqrt(-$discriminant)}]
        return [list [list $mean $imaginary] [list $mean [expr {-$imaginary}]]]
    }
    set root [expr {sqrt($discriminant)}]
    set outer [expr {$mean >= 0.0 ? $mean + $root : $mean - $root}]
    if {$outer == 0.0} {
        return {{0.0 0.0} {0.0 0.0}}
    }
    list [list $outer 0.0] [list [expr {($a * $d - $b * $c) / $outer}] 0.0]
}

# Francis double-shift sweep over rows and columns low..high. Entries
# outside that block are left stale, because no Schur vectors are formed.
proc lubnis::matrix::sweep {name low high trace determinant} {
    upvar 1 $name H
    set h00 [lindex $H $low $low]
    set h01 [lindex $H $low $low+1]
    set h10 [lindex $H $low+1 $low]
    set h11 [lindex $H $low+1 $low+1]
    set h21 [lindex $H $low+2 $low+1]
    set x [list [expr {$h00 * $h00 + $h01 * $h10 - $trace * $h00 + $determinant}] \
        [expr {$h10 * ($h00 + $h11 - $trace)}] [expr {$h10 * $h21}]]
    for {set k $low} {$k < $high} {incr k} {
        set last [expr {min($k + 2, $high)}]
        if {$k > $low} {
            set x [lmap row [lrange $H $k $last] {lindex $row $k-1}]
        }
        set reflection [reflector [lrange $x 0 [expr {$last - $k}]]]
        if {$reflection eq ""} {
            continue
        }
        lassign $reflection v beta alpha
        set first [expr {$k > $low ? $k - 1 : $k}]
        reflect_rows H $v $beta $k [list $first $high]
        reflect_columns H $v $beta $k [list $low [expr {min($k + 3, $high)}]]
        if {$k > $low} {
            lset H $k $k-1 $alpha
            for {set i [expr {$k + 1}]} {$i <= $last} {incr i} {
                lset H $i $k-1 0.0
            }
        }
    }
}

proc lubnis::matrix::eigenvalues {A} {
    variable epsilon
    variable iterations
    set A [square $A matrix]
    set n [llength $A]
    set balanced [lindex [balance $A] 0]
    set H [hessenberg $balanced]
    set scale [largest $H]
    set values {}
    set high [expr {$n - 1}]
    set count 0
    while {$high >= 0} {
        for {set low $high} {$low > 0} {incr low -1} {
            set neighbours [expr {abs([lindex $H $low-1 $low-1]) + abs([lindex $H $low $low])}]
            if {$neighbours == 0.0} {
                set neighbours $scale
            }
            if {abs([lindex $H $low $low-1]) <= $epsilon * $neighbours} {
                lset H $low $low-1 0.0
                break
            }
        }

        # DEFLATION
        if {$low == $high} {
            lappend values [list [lindex $H $high $high] 0.0]
            incr high -1
            set count 0
            continue
        }
        if {$low == $high - 1} {
            lappend values {*}[block [lindex $H $low $low] [lindex $H $low $high] \
                [lindex $H $high $low] [lindex $H $high $high]]
            incr high -2
            set count 0
            continue
        }
        if {$count >= $iterations} {
            error "eigenvalues did not converge in $iterations QR sweeps at row $high of $n"
        }
        incr count

        # SHIFTS
        # Every tenth sweep without a deflation takes an exceptional shift,
        # to break the cycles the standard shift can fall into.
        set d [lindex $H $high $high]
        if {$count % 10 == 0} {
            set spread [expr {abs([lindex $H $high $high-1]) + abs([lindex $H $high-1 $high-2])}]
            set trace [expr {2.0 * $d + 1.5 * $spread}]
            set determinant [expr {$d * $d + 1.5 * $spread * $d + $spread * $spread}]
        } else {
            set a [lindex $H $high-1 $high-1]
            set trace [expr {$a + $d}]
            set determinant [expr {$a * $d - [lindex $H $high-1 $high] * [lindex $H $high $high-1]}]
        }
        sweep H $low $high $trace $determinant
    }

    # REFINEMENT
    # An eigenvalue far below the largest entry carries that entry's
    # rounding from the sweeps, so it is refined by inverse iteration. A
    # change beyond 1e-12 of the largest entry is more than that rounding
    # (another or a defective eigenvalue), so the refined value is dropped,
    # as it is when the shifted matrix is singular to working precision.
    set top [largest $balanced]
    set values [lmap value $values {
        lassign $value re im
        if {$im < 0.0} {
            list [lindex $refined 0] [expr {-[lindex $refined 1]}]
        } else {
            set refined $value
            if {hypot($re, $im) < 1e-3 * $top} {
                try {
                    lassign [lindex [iterate $balanced $value] 1] fr fi
                    if {hypot($fr - $re, $fi - $im) < 1e-12 * $top} {
                        set refined [list $fr [expr {$im == 0.0 ? 0.0 : $fi}]]
                    }
                } trap {LUBNIS MATRIX SINGULAR} {} {}
            }
            set refined
        }
    }]
    lsort -real -decreasing -index 0 [lsort -real -decreasing -index 1 $values]
}

# INVERSE ITERATION
# mu sits just off lambda, so the pivots stay clear of the singular limit
# in factor. Returns the unit vector and the eigenvalue mu + 1 / (v^H y).
proc lubnis::matrix::iterate {balanced lambda} {
    variable refinements
    lassign $lambda re im
    set shift [expr {1e-10 * max([largest $balanced], hypot($re, $im))}]
    set mr [expr {$re + $shift}]
    set mi [expr {$im + $shift}]
    set shifted {}
    set i 0
    foreach row $balanced {
        set entries [lmap a $row {list $a 0.0}]
        lset entries $i [list [expr {[lindex $row $i] - $mr}] [expr {-$mi}]]
        lappend shifted $entries
        incr i
    }

    # Entries start at phases of 0, 1, 2 ... radians, so that a symmetric
    # or antisymmetric eigenvector has a share in the start.
    set n [llength $balanced]
    set v {}
    for {set k 0} {$k < $n} {incr k} {
        lappend v [list [expr {cos($k) / sqrt($n)}] [expr {sin($k) / sqrt($n)}]]
    }
    set steps [factor $shifted]
    for {set step 0} {$step < $refinements} {incr step} {
        set y [lindex [substitute $steps [list $v]] 0]
        set pr 0.0
        set pi 0.0
        foreach a $v b $y {
            lassign $a ar ai
            lassign $b br bi
            set pr [expr {$pr + $ar * $br + $ai * $bi}]
            set pi [expr {$pi + $ar * $bi - $ai * $br}]
        }
        set length [norm $y]
        set v [lmap entry $y {lmap part $entry {expr {$part / $length}}}]
    }
    set size [expr {$pr * $pr + $pi * $pi}]
    list $v [list [expr {$mr + $pr / $size}] [expr {$mi - $pi / $size}]]
}

# EIGENVECTORS
proc lubnis::matrix::eigenvector {A lambda {balancing {}} {reduced {}}} {
    lassign [parts [list $lambda] eigenvalue] re im
    if {$balancing eq {}} {
        set balancing [balance [square $A matrix]]
    }
    lassign $balancing balanced scales
    set scale [largest $balanced]
    if {$reduced eq {}} {
        set reduced [reduction $balanced]
    }
    lassign $reduced H reflections
    lassign [hessenberg_vector $H [list $re $im] $scale] vr vi
    lassign [unreduce $reflections $vr $vi] vr vi
    set y [lmap a $vr b $vi {list $a $b}]

    # RESIDUAL CHECK
    set residual {}
    foreach row $balanced entry $y {
        set sr [expr {-$re * [lindex $entry 0] + $im * [lindex $entry 1]}]
        set si [expr {-$re * [lindex $entry 1] - $im * [lindex $entry 0]}]
        foreach a $row value $y {
            set sr [expr {$sr + $a * [lindex $value 0]}]
            set si [expr {$si + $a * [lindex $value 1]}]
        }
        lappend residual [list $sr $si]
    }
    set limit [expr {1e-6 * max($scale, hypot($re, $im))}]
    if {[norm $residual] > $limit} {
        error [format "no eigenvector for %.6g%+.6gj: residual %.3g against %.3g" \
            $re $im [norm $residual] $limit]
    }

    # UNIT LENGTH, LARGEST ENTRY REAL
    # A real eigenvalue keeps a real vector, so the rounding left in the
    # imaginary parts is dropped.
    set x [lmap entry $y factor $scales {lmap part $entry {expr {$part * $factor}}}]
    set top 0.0
    foreach entry $x {
        lassign $entry a b
        if {hypot($a, $b) > $top} {
            set top [expr {hypot($a, $b)}]
            lassign $entry tr ti
        }
    }
    set size [expr {$top * [norm $x]}]
    set cr [expr {$tr / $size}]
    set ci [expr {-$ti / $size}]
    lmap entry $x {
        lassign $entry a b
        list [expr {$a * $cr - $b * $ci}] [expr {$im == 0.0 ? 0.0 : $a * $ci + $b * $cr}]
    }
}

# conjugate values, conjugate vectors
proc lubnis::matrix::modes {A} {
    set values [eigenvalues $A]
    dict create values $values vectors [eigenvectors $A $values]
}

proc lubnis::matrix::eigenvectors {A values} {
    set balancing [balance [square $A matrix]]
    set reduced [reduction [lindex $balancing 0]]
    set vectors {}
    foreach value $values {
        lassign $value re im
        set partner -1
        if {$im < 0.0} {
            set partner [lsearch -exact [lmap other $values {
                expr {[lindex $other 0] == $re && [lindex $other 1] == -$im}
            }] 1]
        }
        if {$partner >= 0} {
            lappend vectors [lmap entry [lindex $vectors $partner] {
                list [lindex $entry 0] [expr {0.0 - [lindex $entry 1]}]
            }]
        } else {
            lappend vectors [eigenvector $A $value $balancing $reduced]
        }
    }
    return $vectors
}

# DESCRIPTOR REDUCTION
# C dx/dt + G x = b u. Variables with neither a row nor a column in C are
# eliminated through their own rows of G.
proc lubnis::matrix::state {G C} {
    set G [square $G "conductance matrix"]
    set C [square $C "capacitance matrix"]
    set n [llength $G]
    if {[llength $C] != $n} {
        error "capacitance matrix is [llength $C] x [llength $C], conductance matrix $n x $n"
    }
    set dynamic {}
    set algebraic {}
    for {set i 0} {$i < $n} {incr i} {
        set empty 1
        foreach a [lindex $C $i] b [lmap row $C {lindex $row $i}] {
            if {$a != 0.0 || $b != 0.0} {
                set empty 0
                break
            }
        }
        if {$empty} {
            lappend algebraic $i
        } else {
            lappend dynamic $i
        }
    }
    if {[llength $dynamic] == 0} {
        error "capacitance matrix is zero, so there is no state"
    }

    set Gdd [pick $G $dynamic $dynamic]
    set Gda [pick $G $dynamic $algebraic]
    set Gaa [pick $G $algebraic $algebraic]
    set Cdd [pick $C $dynamic $dynamic]
    set coupling {}
    set reduced $Gdd
    if {[llength $algebraic] > 0} {
        try {
            set coupling [transpose [solve $Gaa [transpose [pick $G $algebraic $dynamic]]]]
        } trap {LUBNIS MATRIX SINGULAR} {} {
            error "singular conductance matrix over the algebraic variables $algebraic"
        }
        set reduced [lmap row $Gdd other [multiply $Gda $coupling] {
            lmap a $row b $other {expr {$a - $b}}
        }]
    }
    try {
        set columns [solve $Cdd [transpose $reduced]]
    } trap {LUBNIS MATRIX SINGULAR} {} {
        error "singular capacitance matrix over the variables [floating $Cdd $dynamic]"
    }
    set A [lmap row [transpose $columns] {lmap a $row {expr {0.0 - $a}}}]
    dict create dynamic $dynamic algebraic $algebraic A $A \
        size $n Cdd $Cdd Gaa $Gaa Gda $Gda coupling $coupling
}

# Variables of a singular block of C, found by dropping one variable at a
# time while the rest stays singular.
proc lubnis::matrix::floating {Cdd dynamic} {
    set kept {}
    for {set i 0} {$i < [llength $dynamic]} {incr i} {
        lappend kept $i
    }
    foreach i $kept {
        set trial [lsearch -all -inline -not -exact $kept $i]
        if {[llength $trial] == 0} {
            continue
        }
        try {
            solve [pick $Cdd $trial $trial] {}
        } trap {LUBNIS MATRIX SINGULAR} {} {
            set kept $trial
        }
    }
    lmap i $kept {lindex $dynamic $i}
}

proc lubnis::matrix::initial {state b} {
    dict with state {}
    vectors [list $b] $size "injection vector"
    set b [numbers $b "injection vector"]
    set charge [lmap i $dynamic {lindex $b $i}]
    if {[llength $algebraic] > 0} {
        set y [lindex [solve $Gaa [list [lmap i $algebraic {lindex $b $i}]]] 0]
        set charge [lmap q $charge g [product $Gda $y] {expr {$q - $g}}]
    }
    lindex [solve $Cdd [list $charge]] 0
}

proc lubnis::matrix::expand {state xd} {
    dict with state {}
    vectors [list $xd] [llength $dynamic] "dynamic state"
    set xd [numbers $xd "dynamic state"]
    set x [lrepeat $size 0.0]
    foreach i $dynamic value $xd {
        lset x $i $value
    }
    if {[llength $algebraic] > 0} {
        foreach i $algebraic value [product $coupling $xd] {
            lset x $i [expr {0.0 - $value}]
        }
    }
    return $x
}

# CROSS-CHECK FILE
# read by checks/eigen_numpy.py
proc lubnis::matrix::write_check {path G C values} {
    set lines {}
    foreach name {G C} matrix [list $G $C] {
        lappend lines $name
        foreach row $matrix {
            lappend lines [join [lmap a $row {format %.17g $a}] \t]
        }
    }
    lappend lines eigenvalues
    foreach value $values {
        lappend lines [format "%.17g\t%.17g" {*}$value]
    }
    set channel [open $path w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
}
