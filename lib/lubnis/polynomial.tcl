namespace eval lubnis::complex {}
namespace eval lubnis::polynomial {
    variable iterations 500
    variable residual 1e-10
    variable expansion 1e-4
}

# COMPLEX NUMBERS
# A complex number is the list {real imaginary}.
proc lubnis::complex::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc lubnis::complex::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc lubnis::complex::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Smith's division, which keeps the quotient from overflowing.
proc lubnis::complex::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    if {$br == 0.0 && $bi == 0.0} {
        error "complex division by zero"
    }
    if {abs($br) >= abs($bi)} {
        set ratio [expr {$bi / double($br)}]
        set denominator [expr {$br + $bi * $ratio}]
        return [list [expr {($ar + $ai * $ratio) / $denominator}] [expr {($ai - $ar * $ratio) / $denominator}]]
    }
    set ratio [expr {$br / double($bi)}]
    set denominator [expr {$br * $ratio + $bi}]
    list [expr {($ar * $ratio + $ai) / $denominator}] [expr {($ai * $ratio - $ar) / $denominator}]
}

proc lubnis::complex::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc lubnis::complex::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

# POLYNOMIALS
# Coefficients are real and listed from the highest power down.
proc lubnis::polynomial::check {coefficients} {
    if {[llength $coefficients] == 0} {
        error "polynomial has no coefficients"
    }
    foreach coefficient $coefficients {
        if {![string is double -strict $coefficient]
            || [catch {expr {abs(double($coefficient))}} magnitude]
            || $magnitude > 1.7976931348623157e308} {
            error "polynomial coefficient '$coefficient' is not a finite number"
        }
    }
}

# Horner's rule for p(z) and p'(z) at a complex z.
proc lubnis::polynomial::evaluate {coefficients z} {
    set value {0.0 0.0}
    set slope {0.0 0.0}
    foreach coefficient $coefficients {
        set slope [lubnis::complex::add [lubnis::complex::multiply $slope $z] $value]
        set value [lubnis::complex::add [lubnis::complex::multiply $value $z] [list $coefficient 0.0]]
    }
    list $value $slope
}

# Sum of |a_k| |z|^k, the scale against which a residual is judged.
proc lubnis::polynomial::bound {coefficients z} {
    set radius [lubnis::complex::magnitude $z]
    set sum 0.0
    foreach coefficient $coefficients {
        set sum [expr {$sum * $radius + abs($coefficient)}]
    }
    return $sum
}

# Starting points on circles whose radii come from the upper convex hull of
# log|a_k| (the Newton polygon), so roots decades apart each get a start
# near their own magnitude.
proc lubnis::polynomial::starts {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set points {}
    for {set power 0} {$power <= $degree} {incr power} {
        set coefficient [lindex $coefficients [expr {$degree - $power}]]
        if {$coefficient != 0.0} {
            lappend points [list $power [expr {log(abs($coefficient))}]]
        }
    }
    set hull {}
    foreach point $points {
        while {[llength $hull] >= 2} {
            lassign [lindex $hull end-1] x1 y1
            lassign [lindex $hull end] x2 y2
            lassign $point x3 y3
            if {($x2 - $x1) * ($y3 - $y1) - ($y2 - $y1) * ($x3 - $x1) >= 0} {
                set hull [lrange $hull 0 end-1]
            } else {
                break
            }
        }
        lappend hull $point
    }
    set starts {}
    set pi [expr {acos(-1)}]
    set offset 0.4
    for {set index 0} {$index < [llength $hull] - 1} {incr index} {
        lassign [lindex $hull $index] low lowlog
        lassign [lindex $hull [expr {$index + 1}]] high highlog
        set count [expr {$high - $low}]
        set radius [expr {exp(($lowlog - $highlog) / double($count))}]
        for {set member 0} {$member < $count} {incr member} {
            set angle [expr {2.0 * $pi * $member / $count + $offset + 2.0 * $pi * $index / $degree}]
            lappend starts [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
        }
    }
    return $starts
}

# Roots by Aberth's iteration. Zero roots are split off first. Every root
# must leave a residual below the limit against the rounding bound, or the
# call fails.
proc lubnis::polynomial::roots {coefficients} {
    variable iterations
    variable residual
    check $coefficients
    while {[llength $coefficients] > 0 && [lindex $coefficients 0] == 0.0} {
        set coefficients [lrange $coefficients 1 end]
    }
    if {[llength $coefficients] == 0} {
        error "polynomial is zero"
    }
    set zeros {}
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0.0} {
        set coefficients [lrange $coefficients 0 end-1]
        lappend zeros {0.0 0.0}
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree == 0} {
        return $zeros
    }
    if {$degree == 1} {
        lassign $coefficients a1 a0
        return [list {*}$zeros [list [expr {-double($a0) / $a1}] 0.0]]
    }

    set estimates [starts $coefficients]
    set done [lrepeat $degree 0]
    set epsilon 2.220446049250313e-16
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set moving 0
        for {set index 0} {$index < $degree} {incr index} {
            if {[lindex $done $index]} {
                continue
            }
            set z [lindex $estimates $index]
            lassign [evaluate $coefficients $z] value slope
            if {[lubnis::complex::magnitude $value] <= 4.0 * $epsilon * [bound $coefficients $z]} {
                lset done $index 1
                continue
            }
            incr moving
            set sum {0.0 0.0}
            for {set other 0} {$other < $degree} {incr other} {
                if {$other != $index} {
                    set difference [lubnis::complex::subtract $z [lindex $estimates $other]]
                    if {[lubnis::complex::magnitude $difference] > 0.0} {
                        set sum [lubnis::complex::add $sum [lubnis::complex::divide {1.0 0.0} $difference]]
                    }
                }
            }
            if {[lubnis::complex::magnitude $slope] == 0.0} {
                set step [lubnis::complex::scale $z 1e-3]
            } else {
                set ratio [lubnis::complex::divide $value $slope]
                set step [lubnis::complex::divide $ratio \
                    [lubnis::complex::subtract {1.0 0.0} [lubnis::complex::multiply $ratio $sum]]]
            }
            lset estimates $index [lubnis::complex::subtract $z $step]
        }
        if {$moving == 0} {
            break
        }
    }

    # RESIDUAL CHECK
    set result $zeros
    foreach z $estimates {
        lassign [evaluate $coefficients $z] value slope
        set limit [expr {$residual * [bound $coefficients $z]}]
        if {!([lubnis::complex::magnitude $value] <= $limit)} {
            error [format "root finder left a residual of %.3g at %s against %.3g" \
                [lubnis::complex::magnitude $value] [format_complex $z] $limit]
        }
        if {abs([lindex $z 1]) <= 4.0 * $epsilon * [lubnis::complex::magnitude $z]} {
            lset z 1 0.0
        }
        lappend result $z
    }
    agree $coefficients [lrange $result [llength $zeros] end]
    return $result
}

# Deflation check: the roots multiplied out must give the coefficients
# back. A root found twice while another is missed passes the residual
# check but fails here. The limit is loose because each root of a triple
# cluster stops about 1e-5 away on its own.
proc lubnis::polynomial::agree {coefficients roots} {
    variable expansion
    set degree [expr {[llength $coefficients] - 1}]
    if {[llength $roots] != $degree} {
        error "[llength $roots] roots for a polynomial of degree $degree"
    }
    set product {{1.0 0.0}}
    set sizes {1.0}
    foreach root $roots {
        set next {}
        set next_sizes {}
        set previous {0.0 0.0}
        set previous_size 0.0
        set magnitude [lubnis::complex::magnitude $root]
        foreach term [concat $product [list {0.0 0.0}]] size [concat $sizes 0.0] {
            lappend next [lubnis::complex::subtract $term [lubnis::complex::multiply $root $previous]]
            lappend next_sizes [expr {$size + $magnitude * $previous_size}]
            set previous $term
            set previous_size $size
        }
        set product $next
        set sizes $next_sizes
    }
    set lead [lindex $coefficients 0]
    foreach coefficient $coefficients term $product size $sizes {
        set difference [lubnis::complex::subtract [lubnis::complex::scale $term $lead] [list $coefficient 0.0]]
        if {[lubnis::complex::magnitude $difference] > $expansion * abs($lead) * $size} {
            error [format "roots multiplied out give %s against the coefficient %.6g" \
                [format_complex [lubnis::complex::scale $term $lead]] $coefficient]
        }
    }
}

proc lubnis::polynomial::format_complex {z} {
    format "%.6g%+.6gj" {*}$z
}

# Roots ordered from the rightmost (slowest decaying or fastest growing) to
# the leftmost, conjugates with the positive imaginary part first. The real
# parts of a pair differ in their last digits, so they compare equal within
# 1e-12.
proc lubnis::polynomial::order {roots} {
    lsort -command lubnis::polynomial::compare $roots
}

proc lubnis::polynomial::compare {a b} {
    set real [expr {[lindex $b 0] - [lindex $a 0]}]
    if {abs($real) > 1e-12 * max(abs([lindex $a 0]), abs([lindex $b 0]))} {
        return [expr {$real > 0 ? 1 : -1}]
    }
    set imaginary [expr {[lindex $b 1] - [lindex $a 1]}]
    expr {$imaginary > 0 ? 1 : ($imaginary < 0 ? -1 : 0)}
}

# The root with the largest real part.
proc lubnis::polynomial::rightmost {roots} {
    if {[llength $roots] == 0} {
        error "no roots"
    }
    set best [lindex $roots 0]
    foreach root [lrange $roots 1 end] {
        if {[lindex $root 0] > [lindex $best 0]} {
            set best $root
        }
    }
    return $best
}
