package require tcltest 2.5
package require math::complexnumbers
package require json

foreach file {ngspice lookup polynomial gyrator paper} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::paper {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lubnis [file join $root bin lubnis]
    variable output [file join $root build tests paper]
    variable example [lubnis::gyrator::model $lubnis::paper::example]
    variable section3 {gm 7.4e-3 cp 0.6e-12 c 0.1e-12 rp 3000}

    # HELPERS
    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    proc run {arguments} {
        variable lubnis
        set status [catch {exec $lubnis {*}$arguments 2>@1} message]
        list $status $message
    }

    # Z_in as the parallel of R_neg + s L_neg, R_p and C_p, apart from Eq. (1).
    proc parallel {model s} {
        namespace import ::math::complexnumbers::*
        dict with model {}
        set z [complex {*}$s]
        set branch [+ [complex $rneg 0] [* $z [complex $lneg 0]]]
        set admittance [+ [/ [complex 1 0] $branch] [complex [expr {1.0 / $rp}] 0]]
        set admittance [+ $admittance [* $z [complex $cp 0]]]
        set result [/ [complex 1 0] $admittance]
        list [real $result] [imag $result]
    }

    proc polynomial_from_roots {roots} {
        set coefficients {1.0}
        foreach root $roots {
            set next {}
            set previous 0.0
            foreach coefficient [concat $coefficients 0.0] {
                lappend next [expr {$coefficient - $root * $previous}]
                set previous $coefficient
            }
            set coefficients $next
        }
        return $coefficients
    }

    proc real_roots {coefficients} {
        lsort -real [lmap root [lubnis::polynomial::roots $coefficients] {lindex $root 0}]
    }

    # THE MODEL
    test paper-1.1 {L_neg at the Section III numbers, hand value -12.78 nH} -body {
        set model [lubnis::gyrator::model $section3]
        near [expr {[dict get $model lneg] * 1e9}] -12.78 1e-3
    } -result 1

    test paper-1.2 {R_neg at the Section III numbers and R_p = 3 kOhm, hand value -6.09 Ohm} -body {
        set model [lubnis::gyrator::model $section3]
        near [dict get $model rneg] -6.087 1e-3
    } -result 1

    test paper-1.3 {omega_z and omega_0 of the example against hand values} -body {
        list [near [lubnis::gyrator::omega_z $example] 1.2e9 1e-12] \
            [near [lubnis::gyrator::omega_0 $example] 1.820256e10 1e-6]
    } -result {1 1}

    test paper-1.4 {Z_in of Eq. (1) equals the parallel network at complex s} -body {
        set results {}
        foreach s {{1e8 2e9} {-3e8 5e8} {0 6.283e8} {2e9 -1e10}} {
            lassign [lubnis::gyrator::zin $example $s] real imaginary
            lassign [parallel $example $s] expected_real expected_imaginary
            set scale [expr {hypot($expected_real, $expected_imaginary)}]
            lappend results [expr {hypot($real - $expected_real, $imaginary - $expected_imaginary) <= 1e-12 * $scale}]
        }
        set results
    } -result {1 1 1 1}

    test paper-1.5 {Z_in at DC is R_p in parallel with R_neg} -body {
        near [lindex [lubnis::gyrator::zin $example {0.0 0.0}] 0] [expr {2000.0 * -12 / 1988}] 1e-12
    } -result 1

    test paper-1.6 {with R_p and C_p out of the way, L, R and Q are those of the series branch} -body {
        set model [lubnis::gyrator::model {lneg -10e-9 rneg -12 cp 1e-24 rp 1e15}]
        set figures [lubnis::gyrator::figures $model 100e6]
        list [near [dict get $figures inductance] -10e-9 1e-6] [near [dict get $figures real] -12 1e-6] \
            [near [dict get $figures q] [expr {2 * acos(-1) * 1e8 * 1e-8 / 12}] 1e-6]
    } -result {1 1 1}

    test paper-1.7 {bad model parameters} -body {
        set messages {}
        foreach parameters {
            {lneg -10e-9 rneg -12 cp 0 rp 2000}
            {lneg -10e-9 rneg -12 cp 0.3e-12 rp -1}
            {lneg -10e-9 cp 0.3e-12 rp 2000}
            {lneg 10e-9 rneg -12 cp 0.3e-12 rp 2000}
            {gm 0 c 0.1e-12 cp 0.3e-12 rp 2000}
            {gm 7e-3 cp 0.3e-12 rp 2000}
            {gm 7e-3 c 1e-13 lneg -1e-8 cp 0.3e-12 rp 2000}
            {lneg -10e-9 rneg -12 rp 2000}
            {lneg -10e-9 rneg -12 c 1e-13 cp 0.3e-12 rp 2000}
        } {
            catch {lubnis::gyrator::model $parameters} message
            lappend messages $message
        }
        join $messages \n
    } -result {cp must be positive, not 0
rp must be positive, not -1
missing parameter rneg (gm, c, cp and rp, or lneg, rneg, cp and rp)
lneg must be negative, not 10e-9
gm must be positive, not 0
missing parameter c (gm, c, cp and rp, or lneg, rneg, cp and rp)
give gm and c, or lneg and rneg, not both
missing parameter cp
c needs gm (gm, c, cp and rp, or lneg, rneg, cp and rp)}

    # CHARACTERISTIC POLYNOMIAL
    test paper-2.1 {coefficients of the example with 5 nH against hand expansion} -body {
        lmap value [lubnis::gyrator::characteristic $example 5e-9 0.0] expected {-3e-26 -8.6e-17 -1.006e-5 -24000} {
            near $value $expected 1e-12
        }
    } -result {1 1 1 1}

    test paper-2.2 {every root makes the admittance of model and load vanish} -body {
        set lpos 5e-9
        set rpos 7.0
        set results {}
        foreach pole [lubnis::polynomial::roots [lubnis::gyrator::characteristic $example $lpos $rpos]] {
            set model_admittance [lubnis::complex::divide {1.0 0.0} [lubnis::gyrator::zin $example $pole]]
            set load [lubnis::complex::add [list $rpos 0.0] [lubnis::complex::scale $pole $lpos]]
            set load_admittance [lubnis::complex::divide {1.0 0.0} $load]
            set sum [lubnis::complex::add $model_admittance $load_admittance]
            lappend results [expr {[lubnis::complex::magnitude $sum] <= 1e-9 * [lubnis::complex::magnitude $load_admittance]}]
        }
        set results
    } -result {1 1 1}

    test paper-2.3 {a negative load is refused} -body {
        list [catch {lubnis::gyrator::stability $example -1e-9 0} message] $message \
            [catch {lubnis::gyrator::stability $example 1e-9 -1} message] $message
    } -result {1 {lpos must not be negative, not -1e-9} 1 {rpos must not be negative, not -1}}

    # ROUTH-HURWITZ
    foreach {number polynomial verdict about} {
        1 {1 2 3 1} stable {all roots in the left half-plane}
        2 {1 4 1 -6} unstable {one root in the right half-plane, (s - 1)(s + 2)(s + 3)}
        3 {1 1 1 1} undecided {a pair on the imaginary axis, (s + 1)(s^2 + 1)}
        4 {1 1 1 1 1} unstable {zero pivot that the epsilon method settles, two roots on the right}
        5 {1 0 1 2 0 2} undecided {zero pivot with a pair on the imaginary axis}
        6 {1 1 1 0} undecided {a root at the origin}
        7 {-1 -2 -3 -1} stable {negative leading coefficient}
        8 {0 1 2 3 1} stable {leading zero coefficient dropped}
        9 {1 0.1 0.3 0.03} undecided {a2 a1 - a3 a0 cancels to rounding: a pair on the imaginary axis}
        10 {1 1 4 30} unstable {two roots on the right, (s + 3)(s^2 - 2s + 10)}
    } {
        test paper-3.$number "Routh: $about" -body {
            dict get [lubnis::gyrator::routh $polynomial] verdict
        } -result $verdict
    }

    test paper-3.11 {sign changes count the roots on the right for polynomials from known roots} -body {
        set results {}
        foreach poles {{-1 -2 -3} {1 -2 -3} {1 2 -3} {0.5 2 3 -4} {-1e-3 -1e3 2e2}} {
            set right [llength [lmap pole $poles {expr {$pole > 0 ? 1 : [continue]}}]]
            lappend results [expr {[dict get [lubnis::gyrator::routh [polynomial_from_roots $poles]] changes] == $right}]
        }
        set results
    } -result {1 1 1 1 1}

    test paper-3.12 {undecided is never read as stable} -body {
        list [dict get [lubnis::gyrator::routh {1 1 1 1}] verdict] \
            [lubnis::gyrator::first_loss {{1.0 stable undecided} {2.0 undecided unstable}}]
    } -result {undecided 1.0}

    test paper-3.13 {garbled and empty polynomials fail} -body {
        set messages {}
        foreach polynomial {{1 x 2} {} {1 nan 2} {0 0 0}} {
            catch {lubnis::gyrator::routh $polynomial} message
            lappend messages $message
        }
        join $messages \n
    } -result {polynomial coefficient 'x' is not a finite number
polynomial has no coefficients
polynomial coefficient 'nan' is not a finite number
polynomial is zero}

    # ROOT FINDER
    test paper-4.1 {known real roots} -body {
        lmap value [real_roots {1 -6 11 -6}] expected {1 2 3} {near $value $expected 1e-12}
    } -result {1 1 1}

    test paper-4.2 {a repeated root} -body {
        lmap value [real_roots [polynomial_from_roots {-2 -2 -5}]] expected {-5 -2 -2} {near $value $expected 1e-7}
    } -result {1 1 1}

    test paper-4.3 {roots eight decades apart} -body {
        lmap value [real_roots [polynomial_from_roots {-1 -1e4 -1e8}]] expected {-1e8 -1e4 -1} {near $value $expected 1e-12}
    } -result {1 1 1}

    test paper-4.4 {a complex pair and zero roots} -body {
        set poles [lsort -real -index 1 [lubnis::polynomial::roots {1 0 1 0 0}]]
        lmap pole $poles expected {{0 -1} {0 0} {0 0} {0 1}} {
            expr {[lubnis::complex::magnitude [lubnis::complex::subtract $pole $expected]] <= 1e-12}
        }
    } -result {1 1 1 1}

    test paper-4.5 {roots of the example cubic satisfy the residual check against rounding} -body {
        set coefficients [lubnis::gyrator::characteristic $example 5e-9 0.0]
        set results {}
        foreach pole [lubnis::polynomial::roots $coefficients] {
            lassign [lubnis::polynomial::evaluate $coefficients $pole] value
            lappend results [expr {[lubnis::complex::magnitude $value] <= 1e-13 * [lubnis::polynomial::bound $coefficients $pole]}]
        }
        set results
    } -result {1 1 1}

    test paper-4.6 {an unconverged root fails the residual check} -setup {
        set saved $lubnis::polynomial::iterations
        set lubnis::polynomial::iterations 1
    } -body {
        catch {lubnis::polynomial::roots [polynomial_from_roots {-1 -1e4 -1e8}]} message
        string match "root finder left a residual*" $message
    } -cleanup {
        set lubnis::polynomial::iterations $saved
    } -result 1

    test paper-4.7 {garbled, empty and zero polynomials fail} -body {
        set messages {}
        foreach polynomial {{1 2 three} {} {0 0} {1 inf 2}} {
            catch {lubnis::polynomial::roots $polynomial} message
            lappend messages $message
        }
        join $messages \n
    } -result {polynomial coefficient 'three' is not a finite number
polynomial has no coefficients
polynomial is zero
polynomial coefficient 'inf' is not a finite number}

    test paper-4.8 {the slowest pole is the rightmost, in either order} -body {
        list [lubnis::polynomial::rightmost {{-3e9 0} {-2e8 1e10} {-2e8 -1e10}}] \
            [lubnis::polynomial::rightmost {{-2e8 1e10} {-2e8 -1e10} {-3e9 0}}] \
            [lubnis::polynomial::rightmost {{-1 0} {2 0}}] \
            [lubnis::polynomial::rightmost {{2 0} {-1 0}}]
    } -result {{-2e8 1e10} {-2e8 1e10} {2 0} {2 0}}

    test paper-4.11 {a conjugate pair whose real parts differ in the last digits orders positive imaginary first} -body {
        list [lubnis::polynomial::order {{-236449973.95109072 -1.8e10} {-236449973.95109099 1.8e10} {-2.4e9 0}}] \
            [lubnis::polynomial::order {{-236449973.95109099 1.8e10} {-2.4e9 0} {-236449973.95109072 -1.8e10}}]
    } -result {{{-236449973.95109099 1.8e10} {-236449973.95109072 -1.8e10} {-2.4e9 0}} {{-236449973.95109099 1.8e10} {-236449973.95109072 -1.8e10} {-2.4e9 0}}}

    test paper-4.9 {deflation check: a root found twice while another is missed fails} -body {
        list [catch {lubnis::polynomial::agree {1 6 11 6} {{-1 0} {-1 0} {-3 0}}} message] \
            [string match "roots multiplied out give*" $message] \
            [catch {lubnis::polynomial::agree {1 6 11 6} {{-3 0} {-1 0} {-2 0}}}] \
            [catch {lubnis::polynomial::agree {1 6 11 6} {{-1 0} {-2 0}}} message] $message
    } -result {1 1 0 1 {2 roots for a polynomial of degree 3}}

    test paper-4.10 {a triple root} -body {
        lmap value [real_roots [polynomial_from_roots {-2 -2 -2 -5}]] expected {-5 -2 -2 -2} {near $value $expected 1e-4}
    } -result {1 1 1 1}

    # BOUNDARIES
    # The paper-example test. The fault rneg_sign_flipped is caught here.
    test paper-5.1 {L_pos boundary of the paper example within 1 % of 5.85 nH} -body {
        set limit [dict get [lubnis::gyrator::boundaries $example 5e-9 0.0] inductance_limit]
        expr {$limit ne {} && [near $limit 5.85e-9 0.01]}
    } -result 1

    test paper-5.2 {R_pos boundary of the paper example within 1 % of 12.07 Ohm} -body {
        set limit [dict get [lubnis::gyrator::boundaries $example 5e-9 0.0] resistance_limit]
        expr {$limit ne {} && [near $limit 12.07 0.01]}
    } -result 1

    test paper-5.3 {L_pos boundary against the root of a2 a1 - a3 a0 by hand} -body {
        dict with example {}
        set k3 [expr {$cp * $rp * $lneg}]
        set k2 [expr {$cp * $rp * $rneg + $lneg}]
        set k1 [expr {$rneg + $rp}]
        set expected [expr {($k3 * $rp * $rneg / $k2 - $rp * $lneg) / $k1}]
        near [dict get [lubnis::gyrator::boundaries $example 5e-9 0.0] inductance_limit] $expected 1e-9
    } -result 1

    test paper-5.4 {R_pos boundary against a0 = 0 by hand} -body {
        near [dict get [lubnis::gyrator::boundaries $example 5e-9 0.0] resistance_limit] [expr {2000.0 * 12 / 1988}] 1e-9
    } -result 1

    proc window_verdict {first second reversed value} {
        set inside [expr {$value > $first && $value < $second}]
        if {$reversed} {
            set inside [expr {!$inside}]
        }
        expr {$inside ? "unstable" : "stable"}
    }

    test paper-5.5 {crossings and the first loss of stability, in both orders} -body {
        set forward [lubnis::gyrator::crossings [list [namespace current]::window_verdict 3.0 7.0 0] 1.0 10.0]
        set backward [lubnis::gyrator::crossings [list [namespace current]::window_verdict 3.0 7.0 1] 1.0 10.0]
        list [lmap crossing $forward {format "%.9f %s %s" {*}$crossing}] [format %.9f [lubnis::gyrator::first_loss $forward]] \
            [lmap crossing $backward {format "%.9f %s %s" {*}$crossing}] [format %.9f [lubnis::gyrator::first_loss $backward]] \
            [lubnis::gyrator::first_loss {{7.0 stable unstable} {3.0 stable unstable}}] \
            [lubnis::gyrator::first_loss {{3.0 stable unstable} {7.0 stable unstable}}] \
            [lubnis::gyrator::first_loss {{3.0 unstable stable}}]
    } -result {{{3.000000000 stable unstable} {7.000000000 unstable stable}} 3.000000000 {{3.000000000 unstable stable} {7.000000000 stable unstable}} 7.000000000 3.0 3.0 {}}

    test paper-5.6 {a boundary scan needs a range} -body {
        catch {lubnis::gyrator::crossings [list [namespace current]::window_verdict 3.0 7.0 0] 0 10} message
        set message
    } -result {boundary scan needs 0 < low < high, not 0 and 10}

    test paper-5.7 {the paper's conditions just past each limit} -body {
        lmap load {{5e-9 0} {5.0001e-9 0} {0 11.999} {0 12.0}} {
            dict get [lubnis::gyrator::simplified $example {*}$load] verdict
        }
    } -result {stable unstable stable unstable}

    # COMMANDS
    test paper-6.1 {lubnis model at the Section III numbers} -body {
        lassign [run {model gm=7.4m c=0.1p cp=0.6p rp=3k freq=100meg}] status message
        list $status [regexp {l_neg\s+-12\.78} $message] [regexp {r_neg\s+-6\.08} $message] \
            [regexp {no unit of resistance} $message]
    } -result {0 1 1 1}

    test paper-6.2 {lubnis stability --json} -body {
        lassign [run {stability lneg=-10n rneg=-12 cp=0.3p rp=2k lpos=5n rpos=0 --json}] status message
        set result [json::json2dict $message]
        list $status [dict get $result routh verdict] [dict get $result simplified verdict] \
            [llength [dict get $result roots]] [near [dict get $result boundaries lpos] 5.849e-9 1e-4] \
            [near [dict get $result boundaries rpos] 12.0724 1e-5]
    } -result {0 stable stable 3 1 1}

    test paper-6.3 {lubnis stability from g_m reads as text} -body {
        lassign [run {stability gm=7.4m c=0.1p cp=0.6p rp=3k lpos=6n rpos=3}] status message
        list $status [regexp {verdict\s+(stable|unstable|undecided)} $message] [regexp {ROUTH TABLE} $message]
    } -result {0 1 1}

    test paper-6.4 {bad input exits non-zero with a message} -body {
        set results {}
        foreach arguments {
            {stability lneg=-10n rneg=-12 cp=0.3p rp=2k lpos=5n}
            {stability lneg=-10n rneg=abc cp=0.3p rp=2k lpos=5n rpos=0}
            {stability lneg=-10n rneg=-12 cp=0 rp=2k lpos=5n rpos=0}
            {stability lneg=-10n rneg=-12 cp=0.3p rp=-2k lpos=5n rpos=0}
            {stability lneg=-10n rneg=-12 cp=0.3p rp=2k lpos=-5n rpos=0}
            {stability lneg=-10n rneg=-12 cp=0.3p rp=2k lpos=5n rpos=0 --xml}
            {model lneg=-10n rneg=-12 cp=0.3p rp=2k q=3}
            {model lneg=-10n lneg=-12n rneg=-12 cp=0.3p rp=2k}
            {model lneg=-10n rneg=-12 cp=0.3p rp=2k freq=100meg,x}
            {model lneg=-10n rneg=-12 cp=0.3p rp}
            {model lneg=-10nH rneg=-12 cp=0.3p rp=2k}
        } {
            lassign [run $arguments] status message
            lappend results [list $status [lindex [split $message \n] 0]]
        }
        join $results \n
    } -result {1 {lubnis: missing parameter rpos}
1 {lubnis: rneg is not a number: 'abc'}
1 {lubnis: cp must be positive, not 0.0}
1 {lubnis: rp must be positive, not -2000.0}
1 {lubnis: lpos must not be negative, not -5e-9}
1 {lubnis: unknown option --xml}
1 {lubnis: unknown parameter q (known: gm, c, cp, rp, lneg, rneg, freq)}
1 {lubnis: parameter lneg given twice}
1 {lubnis: freq is not a number: 'x'}
1 {lubnis: expected name=value, not 'rp'}
1 {lubnis: lneg is not a number: '-10nH'}}

    test paper-6.5 {lubnis paper-example prints both boundaries and draws the committed picture} -setup {
        file delete -force $output
    } -body {
        lassign [run [list paper-example --out $output]] status message
        set channel [open [file join $output paper_example.svg]]
        set drawn [read $channel]
        close $channel
        set channel [open [file join $root doc paper_example.svg]]
        set committed [read $channel]
        close $channel
        list $status [regexp {boundary\s+L_pos 5\.849\d nH} $message] [regexp {boundary\s+R_pos 12\.07\d+ Ohm} $message] \
            [expr {$drawn eq $committed}] [file exists [file join $output locus.tsv]]
    } -result {0 1 1 1 1}

    cleanupTests
}
namespace delete lubnis::test::paper
