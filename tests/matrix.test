package require tcltest 2.5

source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis matrix.tcl]

namespace eval lubnis::test::matrix {
    namespace import ::tcltest::*

    variable repository [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $repository checks eigen_numpy.py]
    variable cases [file join $repository tests cases]
    variable output [file join $repository build tests matrix]
    file mkdir $output

    # HELPERS
    # Every entry within tolerance times its own magnitude. Entries are
    # numbers or {re im}. Returns 1, or the first entry that is off.
    proc near {actual expected tolerance} {
        if {[llength $actual] != [llength $expected]} {
            return "[llength $actual] entries, not [llength $expected]"
        }
        set index 0
        foreach a $actual e $expected {
            lassign [concat $a 0.0] ar ai
            lassign [concat $e 0.0] er ei
            if {!(hypot($ar - $er, $ai - $ei) <= $tolerance * hypot($er, $ei))} {
                return "entry $index is $a, not $e"
            }
            incr index
        }
        return 1
    }

    proc failure {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    proc complex_product {A x} {
        lmap row $A {
            set sr 0.0
            set si 0.0
            foreach a $row b $x {
                lassign [concat $a 0.0] ar ai
                lassign $b br bi
                set sr [expr {$sr + $ar * $br - $ai * $bi}]
                set si [expr {$si + $ar * $bi + $ai * $br}]
            }
            list $sr $si
        }
    }

    # |A v - lambda v| / (|lambda| |v|)
    proc residual {A lambda vector} {
        lassign $lambda re im
        set difference [lmap product [complex_product $A $vector] entry $vector {
            lassign $product pr pi
            lassign $entry a b
            list [expr {$pr - $re * $a + $im * $b}] [expr {$pi - $re * $b - $im * $a}]
        }]
        expr {[lubnis::matrix::norm $difference] / (hypot($re, $im) * [lubnis::matrix::norm $vector])}
    }

    # Node 0 is ground. Every inductor adds a current variable after the
    # node voltages.
    proc network {nodes elements} {
        set size $nodes
        foreach {kind a b value} $elements {
            if {$kind eq "L"} {
                incr size
            }
        }
        set G [lrepeat $size [lrepeat $size 0.0]]
        set C $G
        set current $nodes
        foreach {kind a b value} $elements {
            switch $kind {
                R {stamp G $a $b [expr {1.0 / $value}]}
                C {stamp C $a $b $value}
                L {
                    foreach node [list $a $b] sign {1.0 -1.0} {
                        if {$node > 0} {
                            lset G $node-1 $current $sign
                            lset G $current $node-1 [expr {-$sign}]
                        }
                    }
                    lset C $current $current $value
                    incr current
                }
            }
        }
        list $G $C
    }

    proc stamp {name a b value} {
        upvar 1 $name M
        foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$i > 0 && $j > 0} {
                lset M $i-1 $j-1 [expr {[lindex $M $i-1 $j-1] + $sign * $value}]
            }
        }
    }

    # Tank of 1 pF and 10 nH at node a, 1 uF from a to b, 1 kOhm from b to
    # m and 15 kOhm from m to ground. Variables a, b, m and the inductor
    # current.
    variable tank {ct 1e-12 l 10e-9 cc 1e-6 r1 1e3 r2 15e3}

    proc tank_network {} {
        variable tank
        dict with tank {}
        set g1 [expr {1.0 / $r1}]
        set g2 [expr {1.0 / $r2}]
        set G [list {0.0 0.0 0.0 1.0} [list 0.0 $g1 -$g1 0.0] \
            [list 0.0 -$g1 [expr {$g1 + $g2}] 0.0] {-1.0 0.0 0.0 0.0}]
        set C [list [list [expr {$ct + $cc}] -$cc 0.0 0.0] [list -$cc $cc 0.0 0.0] \
            {0.0 0.0 0.0 0.0} [list 0.0 0.0 0.0 $l]]
        list $G $C
    }

    # Admittance at a set to zero and multiplied out:
    # s^3 L Ct R Cc + s^2 L (Ct + Cc) + s R Cc + 1 with R = R1 + R2.
    proc tank_roots {} {
        variable tank
        dict with tank {}
        set r [expr {$r1 + $r2}]
        set a3 [expr {$l * $ct * $r * $cc}]
        set a2 [expr {$l * ($ct + $cc)}]
        set a1 [expr {$r * $cc}]
        set slow [expr {-1.0 / $a1}]
        for {set step 0} {$step < 6} {incr step} {
            set value [expr {(($a3 * $slow + $a2) * $slow + $a1) * $slow + 1.0}]
            set slope [expr {(3.0 * $a3 * $slow + 2.0 * $a2) * $slow + $a1}]
            set slow [expr {$slow - $value / $slope}]
        }
        set b [expr {$a2 + $a3 * $slow}]
        set c [expr {$a1 + $b * $slow}]
        set re [expr {-$b / (2.0 * $a3)}]
        set im [expr {sqrt($c / $a3 - $re * $re)}]
        list [list $slow 0.0] [list $re $im] [list $re [expr {-$im}]]
    }

    # Near -60 and -3e8 +/- j3e9: a tank of 10 pF, 10 nH and 167 Ohm, 1 uF
    # into 1 kOhm and 15.67 kOhm, and a 16-section RC line hung from node 3.
    proc line_network {} {
        set elements {C 1 0 10e-12 L 1 0 10e-9 R 1 0 167 C 1 2 1e-6 R 2 3 1e3 R 3 0 15.67e3}
        for {set k 0} {$k < 16} {incr k} {
            lappend elements R [expr {$k + 3}] [expr {$k + 4}] [expr {2000.0 + 500.0 * $k}] \
                C [expr {$k + 4}] 0 [expr {1e-12 * (1 + $k % 3)}]
        }
        network 19 $elements
    }

    proc ladder {sections} {
        set elements [list R 1 0 1e3 R $sections 0 1e3]
        for {set k 1} {$k <= $sections} {incr k} {
            lappend elements C $k 0 1e-12
            if {$k < $sections} {
                lappend elements R $k [expr {$k + 1}] 1e3
            }
        }
        network $sections $elements
    }

    proc ladder_roots {sections} {
        set pi [expr {acos(-1.0)}]
        for {set k 1} {$k <= $sections} {incr k} {
            lappend roots [list [expr {-(2.0 - 2.0 * cos($k * $pi / ($sections + 1))) * 1e9}] 0.0]
        }
        return $roots
    }

    proc check {path} {
        variable script
        set status [catch {exec python3 $script $path 2>@1} message]
        set lines [lsearch -all -inline -not [split $message \n] "child process exited abnormally"]
        list $status [lindex $lines end]
    }

    # LINEAR SYSTEMS
    test matrix-1.1 {real solve with two right-hand sides} -body {
        near [concat {*}[lubnis::matrix::solve {{2 1} {1 3}} {{3 5} {1 0}}]] {0.8 1.4 0.6 -0.2} 1e-15
    } -result 1

    test matrix-1.2 {real solve with a zero in the first pivot place} -body {
        near [lindex [lubnis::matrix::solve {{0 2 1} {1 1 1} {2 1 0}} {{7 6 4}}] 0] {1 2 3} 1e-15
    } -result 1

    test matrix-1.3 {complex solve} -body {
        near [lindex [lubnis::matrix::csolve {{{1 1} {2 0}} {{0 -1} {3 1}}} {{{-1 1} {3 -4}}}] 0] \
            {{1 2} {0 -1}} 1e-15
    } -result 1

    test matrix-1.4 {complex solve pivots on the imaginary entry} -body {
        near [lindex [lubnis::matrix::csolve {{{0 0} {1 0}} {{0 2} {1 1}}} {{{0 1} {-1 3}}}] 0] \
            {{1 0} {0 1}} 1e-15
    } -result 1

    test matrix-1.5 {25 x 25 complex solve gives the vector back} -body {
        set size 25
        set system {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set j 0} {$j < $size} {incr j} {
                lappend row [list [expr {1.0 / ($i + $j + 1) + ($i == $j ? 2.0 : 0.0)}] \
                    [expr {($i - $j) / double($size)}]]
            }
            lappend system $row
        }
        set known [lmap k [lsearch -all [lrepeat $size x] x] {list [expr {$k + 1.0}] [expr {-$k / 3.0}]}]
        near [lindex [lubnis::matrix::csolve $system [list [complex_product $system $known]]] 0] $known 1e-12
    } -result 1

    test matrix-1.6 {singular real matrix fails} -body {
        failure {lubnis::matrix::solve {{1 2} {2 4}} {{1 1}}}
    } -match glob -result {1 {singular matrix: pivot 0 in column 1*}}

    test matrix-1.7 {pivot of one rounding step fails} -body {
        failure {lubnis::matrix::solve {{1 1} {1 1.0000000000000002}} {{1 2}}}
    } -match glob -result {1 {singular matrix: pivot 2.22e-16 in column 1 is below 4.44e-16}}

    test matrix-1.8 {singular complex matrix fails} -body {
        failure {lubnis::matrix::csolve {{{1 1} {2 2}} {{1 0} {2 0}}} {{{1 0} {1 0}}}}
    } -match glob -result {1 {singular matrix*}}

    test matrix-1.9 {non-square matrix fails} -body {
        list [failure {lubnis::matrix::solve {{1 2 3} {4 5 6}} {{1 2}}}] \
            [failure {lubnis::matrix::csolve {{{1 0} {2 0}}} {{{1 0}}}}]
    } -result {{1 {matrix is not square: row 0 has 3 entries for 2 rows}} {1 {matrix is not square: row 0 has 2 entries for 1 rows}}}

    test matrix-1.10 {garbled entries fail} -body {
        list [failure {lubnis::matrix::solve {{1 2} {3 x4}} {{1 1}}}] \
            [failure {lubnis::matrix::solve {{1 2} {3 4}} {{1 Inf}}}] \
            [failure {lubnis::matrix::csolve {{{1 0} 2} {{3 0} {4 0}}} {{{1 0} {1 0}}}}]
    } -result {{1 {matrix row 1 column 1: 'x4' is not a finite number}} {1 {right-hand side 0 column 1: 'Inf' is not a finite number}} {1 {matrix row 0 column 1: '2' is not a complex entry {re im}}}}

    test matrix-1.11 {right-hand side of the wrong length fails} -body {
        failure {lubnis::matrix::solve {{1 0} {0 1}} {{1 2 3}}}
    } -result {1 {right-hand side 0 has 3 entries, not 2}}

    # EIGENVALUES
    test matrix-2.1 {diagonal matrix sorted either way} -body {
        list [lubnis::matrix::eigenvalues {{-1 0 0} {0 -5 0} {0 0 -3}}] \
            [lubnis::matrix::eigenvalues {{-5 0 0} {0 -3 0} {0 0 -1}}]
    } -result {{{-1.0 0.0} {-3.0 0.0} {-5.0 0.0}} {{-1.0 0.0} {-3.0 0.0} {-5.0 0.0}}}

    test matrix-2.2 {s^2 + 2s + 5 gives -1 +/- j2 as exact conjugates} -body {
        set values [lubnis::matrix::eigenvalues {{0 1} {-5 -2}}]
        list [near $values {{-1 2} {-1 -2}} 1e-15] \
            [expr {[lindex $values 0 0] == [lindex $values 1 0] && [lindex $values 0 1] == -[lindex $values 1 1]}]
    } -result {1 1}

    test matrix-2.3 {three-node RC ladder, -(2 - 2 cos(k pi/4))/(RC)} -body {
        lassign [ladder 3] G C
        set reduced [lubnis::matrix::state $G $C]
        list [near [concat {*}[dict get $reduced A]] {-2e9 1e9 0 1e9 -2e9 1e9 0 1e9 -2e9} 1e-15] \
            [near [lubnis::matrix::eigenvalues [dict get $reduced A]] [ladder_roots 3] 1e-12]
    } -result {1 1}

    test matrix-2.4 {twelve-node RC ladder} -body {
        lassign [ladder 12] G C
        near [lubnis::matrix::eigenvalues [dict get [lubnis::matrix::state $G $C] A]] [ladder_roots 12] 1e-12
    } -result 1

    test matrix-2.5 {series RLC, s^2 + s R/L + 1/(LC)} -body {
        lassign {10.0 1e-6 1e-9} resistance inductance capacitance
        set re [expr {-$resistance / (2.0 * $inductance)}]
        set im [expr {sqrt(1.0 / ($inductance * $capacitance) - $re * $re)}]
        near [lubnis::matrix::eigenvalues [list \
            [list [expr {-$resistance / $inductance}] [expr {-1.0 / $inductance}]] \
            [list [expr {1.0 / $capacitance}] 0.0]]] [list [list $re $im] [list $re [expr {-$im}]]] 1e-12
    } -result 1

    test matrix-2.6 {1 uF coupling and 10 nH, 1 pF tank, eight decades within 1e-6} -body {
        near [lubnis::matrix::eigenvalues [dict get [lubnis::matrix::state {*}[tank_network]] A]] \
            [tank_roots] 1e-6
    } -result 1

    test matrix-2.7 {cyclic permutations need the exceptional shift} -body {
        list [near [lubnis::matrix::eigenvalues {{0 0 1} {1 0 0} {0 1 0}}] \
                [list {1 0} [list -0.5 [expr {sqrt(0.75)}]] [list -0.5 [expr {-sqrt(0.75)}]]] 1e-14] \
            [near [lindex [lubnis::matrix::eigenvalues {{0 0 0 1} {1 0 0 0} {0 1 0 0} {0 0 1 0}}] 0] {1 0} 1e-14]
    } -result {1 1}

    test matrix-2.8 {non-square and garbled matrices fail} -body {
        list [failure {lubnis::matrix::eigenvalues {{1 2} {3 4} {5 6}}}] \
            [failure {lubnis::matrix::eigenvalues {{1 2} {3 NaN}}}]
    } -result {{1 {matrix is not square: row 0 has 2 entries for 3 rows}} {1 {matrix row 1 column 1: 'NaN' is not a finite number}}}

    test matrix-2.9 {no partial result when the sweeps run out} -setup {
        set saved $lubnis::matrix::iterations
        set lubnis::matrix::iterations 0
    } -body {
        failure {lubnis::matrix::eigenvalues {{-2 1 0} {1 -2 1} {0 1 -2}}}
    } -cleanup {
        set lubnis::matrix::iterations $saved
    } -result {1 {eigenvalues did not converge in 0 QR sweeps at row 2 of 3}}

    test matrix-2.10 {nine sweeps are too few for the cyclic permutation} -setup {
        set saved $lubnis::matrix::iterations
        set lubnis::matrix::iterations 9
    } -body {
        failure {lubnis::matrix::eigenvalues {{0 0 0 1} {1 0 0 0} {0 1 0 0} {0 0 1 0}}}
    } -cleanup {
        set lubnis::matrix::iterations $saved
    } -match glob -result {1 {eigenvalues did not converge in 9 QR sweeps*}}

    # DESCRIPTOR REDUCTION
    # Nodes 0 and 2 carry 1 nF and 2 nF, node 1 none. 1 kOhm joins 0 to 1
    # and 1 to 2, 2 kOhm takes 2 to ground.
    variable divider {
        {1e-3 -1e-3 0.0} {-1e-3 2e-3 -1e-3} {0.0 -1e-3 1.5e-3}
    }
    variable divider_capacitance {{1e-9 0 0} {0 0 0} {0 0 2e-9}}

    test matrix-3.1 {node without capacitance is eliminated} -body {
        variable divider
        variable divider_capacitance
        set reduced [lubnis::matrix::state $divider $divider_capacitance]
        list [dict get $reduced dynamic] [dict get $reduced algebraic] \
            [near [concat {*}[dict get $reduced A]] {-5e5 5e5 2.5e5 -5e5} 1e-14]
    } -result {{0 2} 1 1}

    test matrix-3.2 {unit charge into the node without capacitance splits evenly} -body {
        variable divider
        variable divider_capacitance
        near [lubnis::matrix::initial [lubnis::matrix::state $divider $divider_capacitance] {0 1 0}] \
            {0.5e9 0.25e9} 1e-14
    } -result 1

    test matrix-3.3 {expanded state puts node 1 halfway} -body {
        variable divider
        variable divider_capacitance
        near [lubnis::matrix::expand [lubnis::matrix::state $divider $divider_capacitance] {1.0 3.0}] \
            {1.0 2.0 3.0} 1e-15
    } -result 1

    test matrix-3.4 {two nodes joined only by a capacitor fail} -body {
        failure {lubnis::matrix::state {{1e-3 0 0} {0 1e-3 0} {0 0 1e-3}} \
            {{1e-12 -1e-12 0} {-1e-12 1e-12 0} {0 0 1e-12}}}
    } -result {1 {singular capacitance matrix over the variables 0 1}}

    test matrix-3.5 {G and C of different sizes fail} -body {
        list [failure {lubnis::matrix::state {{1 0} {0 1}} {{1e-12}}}] \
            [failure {lubnis::matrix::state {{1 0} {0}} {{1e-12 0} {0 1e-12}}}]
    } -result {{1 {capacitance matrix is 1 x 1, conductance matrix 2 x 2}} {1 {conductance matrix is not square: row 1 has 1 entries for 2 rows}}}

    # EIGENVECTORS
    test matrix-4.1 {A v = lambda v for the tank pair within 1e-9} -body {
        set reduced [dict get [lubnis::matrix::state {*}[tank_network]] A]
        set lambda [lindex [lubnis::matrix::eigenvalues $reduced] 1]
        set vector [lubnis::matrix::eigenvector $reduced $lambda]
        list [expr {[lindex $lambda 1] > 0.0}] [expr {[residual $reduced $lambda $vector] < 1e-9}] \
            [expr {abs([lubnis::matrix::norm $vector] - 1.0) < 1e-14}]
    } -result {1 1 1}

    test matrix-4.2 {modes give conjugate vectors to conjugate values} -body {
        set result [lubnis::matrix::modes {{0 1} {-5 -2}}]
        lassign [dict get $result vectors] first second
        list [dict get $result values] \
            [near $second [lmap entry $first {list [lindex $entry 0] [expr {-[lindex $entry 1]}]}] 0.0] \
            [near $first [list [list [expr {-1.0 / sqrt(30.0)}] [expr {-2.0 / sqrt(30.0)}]] [list [expr {sqrt(5.0 / 6.0)}] 0.0]] 1e-14]
    } -result {{{-1.0 2.0} {-1.0 -2.0}} 1 1}

    test matrix-4.3 {every mode of the twelve-node ladder, antisymmetric ones included} -body {
        lassign [ladder 12] G C
        set reduced [dict get [lubnis::matrix::state $G $C] A]
        set result [lubnis::matrix::modes $reduced]
        set worst 0.0
        foreach lambda [dict get $result values] vector [dict get $result vectors] {
            set worst [expr {max($worst, [residual $reduced $lambda $vector])}]
        }
        expr {$worst < 1e-12}
    } -result 1

    test matrix-4.4 {a value that is no eigenvalue fails} -body {
        failure {lubnis::matrix::eigenvector {{0 1} {-5 -2}} {1 0}}
    } -match glob -result {1 {no eigenvector for 1+0j: residual*}}

    # NUMPY CROSS-CHECK
    test matrix-5.1 {numpy agrees on the tank network Tcl wrote} -body {
        lassign [tank_network] G C
        set path [file join $output eigen_tank.tsv]
        lubnis::matrix::write_check $path $G $C \
            [lubnis::matrix::eigenvalues [dict get [lubnis::matrix::state $G $C] A]]
        lassign [check $path] status message
        list $status [string match "eigen cross-check passed: 3 eigenvalues, *" $message]
    } -result {0 1}

    test matrix-5.2 {numpy agrees on the 20-variable line network} -body {
        lassign [line_network] G C
        set values [lubnis::matrix::eigenvalues [dict get [lubnis::matrix::state $G $C] A]]
        set path [file join $output eigen_line.tsv]
        lubnis::matrix::write_check $path $G $C $values
        lassign [check $path] status message
        list [llength $G] [expr {[lindex $values 0 0] > -61.0 && [lindex $values 0 0] < -59.0}] \
            $status [string match "eigen cross-check passed: 19 eigenvalues, *" $message]
    } -result {20 1 0 1}

    test matrix-5.3 {an eigenvalue 0.9e-6 off passes} -body {
        lindex [check [file join $cases eigen_inside.tsv]] 0
    } -result 0

    foreach {number name message} {
        1 moved {*-31250000+9.99996217e+09j (*eigen_moved.tsv line 13) has no numpy partner*1.1e-06}
        2 missing {*eigen_missing.tsv lists 2 eigenvalues, numpy finds 3}
        3 garbled {*eigen_garbled.tsv line 3: '0.00.1' is not a number}
        4 no_c {*eigen_no_c.tsv line 6: the C section is missing before eigenvalues}
        5 nan {*eigen_nan.tsv line 12: 'nan' is not finite}
        6 short {*eigen_short.tsv line 8: 3 fields in a row of C, not 4}
        7 absent {*cannot read*}
    } {
        test matrix-6.$number "$name input fails the numpy check" -body {
            lassign [check [file join $cases eigen_$name.tsv]] status text
            list $status [string match "eigen cross-check FAILED: $message" $text]
        } -result {1 1}
    }

    # TRANSFER
    # Three nodes with a transconductor between them: the port entry of
    # (G + j omega C)^-1 through the reduced state against csolve.
    variable network_g {{1e-3 -2e-4 0.0} {5e-3 2e-3 -1e-3} {0.0 -1e-3 1.5e-3}}
    variable network_c {{1e-12 0.0 0.0} {0.0 2e-12 -0.5e-12} {0.0 -0.5e-12 3e-12}}

    proc direct {G C omega index} {
        set rows [lmap g_row $G c_row $C {lmap g $g_row c $c_row {list $g [expr {$omega * $c}]}}]
        set drive [lrepeat [llength $G] {0.0 0.0}]
        lset drive $index {1.0 0.0}
        lindex [lubnis::matrix::csolve $rows [list $drive]] 0 $index
    }

    test matrix-9.1 {a transfer entry equals the direct solve at 1 MHz, 100 MHz and 10 GHz, both ends} -body {
        variable network_g
        variable network_c
        set results {}
        foreach index {0 2} {
            set transfer [lubnis::matrix::transfer $network_g $network_c $index]
            foreach frequency {1e6 1e8 1e10} {
                set omega [expr {2.0 * acos(-1) * $frequency}]
                lappend results [near [list [lubnis::matrix::transfer_at $transfer $omega]] \
                    [list [direct $network_g $network_c $omega $index]] 1e-10]
            }
        }
        set results
    } -result {1 1 1 1 1 1}

    test matrix-9.3 {an entry at a node without capacitance fails the transfer} -body {
        failure {lubnis::matrix::transfer {{1e-3 -1e-3} {-1e-3 2e-3}} {{0.0 0.0} {0.0 1e-12}} 0}
    } -result {1 {variable 0 has no capacitance, so its entry has a direct part}}

    test matrix-9.4 {the reflections of the reduction take the form's vectors back: A Q y = Q H y} -body {
        set A {{4.0 1.0 -2.0 0.5} {1.0 -3.0 0.25 2.0} {0.5 2.0 1.0 -1.0} {3.0 -1.0 0.75 2.0}}
        lassign [lubnis::matrix::reduction $A] H reflections
        set y {1.0 -2.0 0.5 3.0}
        set zero {0.0 0.0 0.0 0.0}
        set left [lubnis::matrix::product $A [lindex [lubnis::matrix::unreduce $reflections $y $zero] 0]]
        set right [lindex [lubnis::matrix::unreduce $reflections [lubnis::matrix::product $H $y] $zero] 0]
        list [near $left $right 1e-12] [expr {abs([lindex $H 3 0]) + abs([lindex $H 3 1]) + abs([lindex $H 2 0])}]
    } -result {1 0.0}

    cleanupTests
}
namespace delete lubnis::test::matrix
