package require tcltest 2.5

foreach file {design rules} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::rules {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build tests rules]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable studied [lubnis::design::load [file join $root tests cases design_studied.tcl]]

    # HELPERS
    # decimal text in whole nm
    proc nanometres {text} {
        if {![regexp {^([0-9]+)(?:\.([0-9]{1,3})0*)?$} $text -> whole fraction]} {
            return -1
        }
        expr {[scan $whole %d] * 1000 + [scan [string range ${fraction}000 0 2] %d]}
    }

    # environment for one script
    proc environment {settings script} {
        set saved {}
        foreach {name value} $settings {
            lappend saved $name [info exists ::env($name)] [expr {[info exists ::env($name)] ? $::env($name) : {}}]
            set ::env($name) $value
        }
        try {
            uplevel 1 $script
        } finally {
            foreach {name existed value} $saved {
                if {$existed} {
                    set ::env($name) $value
                } else {
                    unset ::env($name)
                }
            }
        }
    }

    proc failure {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    # every part quantised
    proc legal {design} {
        dict for {part kind} [dict get $lubnis::design::forms [dict get $design form]] {
            dict set design $part [lubnis::rules::quantise_part [kind $part $kind] [dict get $design $part]]
        }
        dict for {part kind} $lubnis::design::optional {
            if {[dict exists $design $part]} {
                dict set design $part [lubnis::rules::quantise_part $kind [dict get $design $part]]
            }
        }
        return $design
    }

    proc kind {part kind} {
        if {$kind eq "mos" && [dict exists $lubnis::rules::transistors $part]} {
            return [dict get $lubnis::rules::transistors $part]
        }
        return $kind
    }

    # The 24.3 um capacitor is drawn twice: whole for the order of the
    # extracted terminals, and with metal3 alone for its capacitance.
    proc magic_capacitor {} {
        variable output
        file delete -force $output
        file mkdir $output
        set script [file join $output capacitor.tcl]
        set channel [open $script w]
        puts $channel [string map [list @OUTPUT@ $output] {
            cd @OUTPUT@
            foreach cell {whole plate} {
                load $cell -force
                box values 0 0 0 0
                sky130::sky130_fd_pr__cap_mim_m3_1_draw \
                    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 24.3 l 24.3}]
                if {$cell eq "plate"} {
                    box values -100000 -100000 100000 100000
                    foreach layer {m4 via3 mimcap mimcc} {
                        erase $layer
                    }
                }
                box values -2610 0 -2610 0
                label bottom FreeSans 0 0 0 0 c m3
                if {$cell eq "whole"} {
                    box values 0 0 0 0
                    label top FreeSans 0 0 0 0 c m4
                }
                extract all
                ext2spice cthresh 0
                ext2spice
            }
            quit -noprompt
        }]
        close $channel
        set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
        exec magic -dnull -noconsole -rcfile $rc $script </dev/null >/dev/null 2>@1

        set instance {}
        foreach line [split [lubnis::rules::text [file join $output whole.spice]] \n] {
            if {[string match X* $line]} {
                set instance $line
            }
        }
        set capacitance {}
        foreach line [split [lubnis::rules::text [file join $output plate.spice]] \n] {
            if {[regexp {^C\S* bottom VSUBS ([0-9.]+)f} $line -> femtofarads]} {
                set capacitance [expr {$femtofarads * 1e-15}]
            }
        }
        list $instance $capacitance
    }

    # KIT RULES
    test rules-1.1 {the grid comes from the technology file and the step is two grid units} -body {
        list [lubnis::rules::grid] [lubnis::rules::step]
    } -result {0.005 0.01}

    test rules-1.2 {transistor limits come from the generators' defaults} -body {
        list [lubnis::rules::limits nmos w] [lubnis::rules::limits pmos l] [lubnis::rules::limits pair fingers_n]
    } -result {{minimum 0.42 maximum {} values {}} {minimum 0.5 maximum {} values {}} {minimum 1 maximum {} values {}}}

    test rules-1.3 {res_xhigh_po comes in the kit's fixed widths, one generator each} -body {
        lubnis::rules::widths sky130_fd_pr__res_xhigh_po
    } -result {0.35 sky130_fd_pr__res_xhigh_po_0p35 0.69 sky130_fd_pr__res_xhigh_po_0p69 1.41 sky130_fd_pr__res_xhigh_po_1p41 2.85 sky130_fd_pr__res_xhigh_po_2p85 5.73 sky130_fd_pr__res_xhigh_po_5p73}

    test rules-1.4 {the MIM capacitor's sides are limited on both sides and it draws arrays} -body {
        set defaults [lubnis::rules::defaults sky130_fd_pr__cap_mim_m3_1]
        list [lubnis::rules::limits capacitor w] [lubnis::rules::limits capacitor l] \
            [dict exists $defaults nx] [dict exists $defaults ny]
    } -result {{minimum 2 maximum 30 values {}} {minimum 2 maximum 30 values {}} 1 1}

    # BOTTOM PLATE
    # The generator draws metal3 around the 24.3 um square capm by 0.2 um
    # on three sides, and on the contact side by 0.2 + 1.2 + 0.32 / 2 +
    # 0.1 = 1.66 um: a plate of 26.16 by 24.7 um, 646.152 um^2 and
    # 101.72 um around. sky130A.tech, extraction style ngspice in its
    # default variant, gives metal3 to substrate 12.37 aF/um^2
    # (defaultareacap) and 40.99 aF/um (defaultperimeter):
    # 646.152 * 12.37 + 101.72 * 40.99 = 7992.90 + 4169.50 = 12162.40 aF.
    test rules-2.1 {the bottom plate of a 24.3 um capacitor against the hand calculation} -body {
        set plate [lubnis::rules::plate 24.3 24.3]
        set rates [lubnis::rules::substrate [dict get $plate type]]
        set hand [expr {(26.16 * 24.7 * 12.37 + 2 * (26.16 + 24.7) * 40.99) * 1e-18}]
        set ours [lubnis::rules::bottom_plate 24.3 24.3]
        list [dict get $plate type] [dict get $plate width] [dict get $plate length] \
            [dict get $rates area] [dict get $rates perimeter] \
            [expr {abs($ours - $hand) <= 1e-9 * $hand}] [format %.5g $ours]
    } -result {m3 26.16 24.7 12.37 40.99 1 1.2162e-14}

    test rules-2.2 {Magic extracts the same plate capacitance and puts the bottom plate second} -body {
        lassign [magic_capacitor] instance capacitance
        list [lindex $instance 3] [lindex $instance [lubnis::rules::bottom_terminal]] \
            [expr {abs($capacitance - [lubnis::rules::bottom_plate 24.3 24.3]) <= 1e-3 * $capacitance}]
    } -result {sky130_fd_pr__cap_mim_m3_1 bottom 1}

    test rules-2.3 {the bottom plate is the second node of the instance line} -body {
        set line "xfilter1_capacitor port gate1 sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1 m=1"
        list [lubnis::rules::bottom_terminal] [lindex $line [lubnis::rules::bottom_terminal]]
    } -result {2 gate1}

    test rules-2.4 {a plate side off the step is refused} -body {
        failure {lubnis::rules::bottom_plate 24.305 24.3}
    } -result {1 {sky130_fd_pr__cap_mim_m3_1 w 24.305 um is not a whole number of 0.01 um steps}}

    # LIMITS
    test rules-3.1 {capacitor sides just past the limits are clamped, each to its own} -body {
        list [lubnis::rules::quantise_part capacitor {w 30.01 l 1.99}] \
            [lubnis::rules::quantise_part capacitor {w 1.99 l 30.01}]
    } -result {{w 30 l 2} {w 2 l 30}}

    test rules-3.2 {transistor sizes just under the minimum are clamped per finger} -body {
        list [lubnis::rules::quantise nmos l 0.49] [lubnis::rules::quantise pmos w 0.82 2] \
            [lubnis::rules::quantise_part pair {l 0.49 wn 0.8 wp 0.43 fingers_n 2 fingers_p 1}]
    } -result {0.5 0.84 {l 0.5 wn 0.84 wp 0.43 fingers_n 2 fingers_p 1}}

    test rules-3.3 {resistor widths go to the nearest of the kit's, lengths to the minimum} -body {
        list [lubnis::rules::quantise_part resistor {w 0.34 l 0.49}] \
            [lubnis::rules::quantise resistor w 5.74] [lubnis::rules::quantise resistor w 0.5] \
            [lubnis::rules::quantise resistor w 1.1]
    } -result {{w 0.35 l 0.5} 5.73 0.35 1.41}

    test rules-3.4 {fingers become whole numbers of at least one} -body {
        list [lubnis::rules::quantise mos fingers 0.4] [lubnis::rules::quantise pair fingers_p 2.6]
    } -result {1 3}

    test rules-3.5 {sizes that are not positive numbers, missing fingers and unknown kinds are refused} -body {
        list [failure {lubnis::rules::quantise capacitor w 0}] \
            [failure {lubnis::rules::quantise pair wn wide 2}] \
            [failure {lubnis::rules::quantise mos w 3}] \
            [failure {lubnis::rules::quantise inductor w 3}] \
            [failure {lubnis::rules::quantise capacitor fingers 3}]
    } -result {{1 {capacitor w 0 is not a positive number}} {1 {pair wn wide is not a positive number}} {1 {mos w needs its fingers}} {1 {no kind inductor (known: pair, mos, nmos, pmos, varactor, resistor, capacitor)}} {1 {capacitor has no size fingers}}}

    # GRID
    test rules-4.1 {quantised sizes are whole steps, and transistor widths whole steps a finger} -body {
        set step [expr {2 * [nanometres [lubnis::rules::grid]]}]
        set wrong {}
        foreach {kind key value fingers} {
            pair l 0.5037 {} pair wn 1.625 1 pair wp 4.125 1 pair wn 13.0 3 pair wp 66.01 7
            mos w 2.003 1 mos l 1.0049 {} varactor w 160.0 9 varactor l 4.1051 {}
            resistor l 13.6632 {} resistor l 5.485 {} capacitor w 24.305 {} capacitor l 17.2049 {}
            capacitor w 29.996 {}
        } {
            set quantised [lubnis::rules::quantise $kind $key $value $fingers]
            set count [expr {$fingers eq {} ? 1 : $fingers}]
            set length [nanometres $quantised]
            if {$length < 0 || $length % ($step * $count) != 0} {
                lappend wrong "$kind $key $value: $quantised"
            }
        }
        return $wrong
    } -result {}

    test rules-4.2 {the studied point quantised part by part has no violations} -body {
        lubnis::rules::violations [legal $studied]
    } -result {}

    # KIT FILES
    test rules-5.1 {a kit root without the kit fails and names the missing file} -setup {
        set empty [file join $output empty]
        file delete -force $empty
        file mkdir $empty
    } -body {
        environment [list PDK_ROOT $empty] {
            list [failure {lubnis::rules::defaults sky130_fd_pr__cap_mim_m3_1}] [failure {lubnis::rules::grid}]
        }
    } -match glob -result {{1 {kit sky130A: no Magic device generators at */empty/sky130A/libs.tech/magic/sky130A.tcl}} {1 {kit sky130A: no Magic technology file at */empty/sky130A/libs.tech/magic/sky130A.tech}}}

    test rules-5.2 {a kit that does not exist fails} -body {
        environment {PDK nokit} {
            failure {lubnis::rules::quantise capacitor w 24.3}
        }
    } -match glob -result {1 {kit nokit: no Magic device generators at */nokit/libs.tech/magic/nokit.tcl}}

    test rules-5.3 {a device without a generator fails} -body {
        list [failure {lubnis::rules::defaults sky130_fd_pr__nokit_device}] \
            [failure {lubnis::rules::widths sky130_fd_pr__nokit_device}]
    } -result {{1 {sky130A.tcl has no proc sky130::sky130_fd_pr__nokit_device_defaults}} {1 {sky130A.tcl has no generator of sky130_fd_pr__nokit_device}}}

    # VIOLATIONS
    test rules-6.1 {an off-grid length and a too-wide capacitor are both named} -body {
        set design [legal $studied]
        dict set design filter1_resistor l 13.663
        dict set design tank_capacitor w 31.0
        lubnis::rules::violations $design
    } -match glob -result {{filter1_resistor l 13.663 um is off the 0.005 um grid (nearest 13.66)} {tank_capacitor w 31.0 um is above the maximum 30 um of sky130_fd_pr__cap_mim_m3_1 (nearest 30); the generator draws arrays, nx 2 of 15.5 um}}

    test rules-6.2 {the studied point's violations} -body {
        lubnis::rules::violations $studied
    } -result {{reference wn 1.625 um is an odd number of 0.005 um grid units, which the generator draws as 1.63 um (nearest 1.63)} {reference wp 4.125 um is an odd number of 0.005 um grid units, which the generator draws as 4.13 um (nearest 4.13)} {replica2_capacitor w 49.85 um is above the maximum 30 um of sky130_fd_pr__cap_mim_m3_1 (nearest 30); the generator draws arrays, nx 2 of 24.93 um} {replica2_capacitor l 49.85 um is above the maximum 30 um of sky130_fd_pr__cap_mim_m3_1 (nearest 30); the generator draws arrays, ny 2 of 24.93 um}}

    test rules-6.3 {the kit's own check adds its tap-spacing warning for a wide switch} -body {
        set design [legal $studied]
        dict set design hold_switch {w 870.0 l 1.0 fingers 30}
        lubnis::rules::violations $design
    } -match glob -result {{hold_switch: sky130_fd_pr__nfet_g5v0d10v5 check: *tap distance*}}

    test rules-6.4 {a kit check that never ends fails} -body {
        set design [legal $studied]
        dict set design varactor {w 160.0 l 29.5 fingers 1}
        failure {lubnis::rules::violations $design}
    } -result {1 {sky130::sky130_fd_pr__pfet_g5v0d10v5_check failed: printed over 20000 characters without ending}}

    test rules-6.5 {fingers that are not whole and widths outside the kit's set are named} -body {
        set design [legal $studied]
        dict set design vcn_diode fingers 2.5
        dict set design hold_fixed w 0.5
        lubnis::rules::violations $design
    } -match glob -result {{hold_fixed w 0.5 um is not a width of sky130_fd_pr__res_xhigh_po (0.35, 0.69, 1.41, 2.85, 5.73 um; nearest 0.35)} {vcn_diode fingers 2.5 is not a whole number of at least 1 (nearest 3)} {vcn_diode w 32.5 um (3 fingers of 10.83333333 um) is off the 0.005 um grid (nearest 32.49)}}

    cleanupTests
}
namespace delete lubnis::test::rules
