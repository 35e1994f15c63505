package require tcltest 2.5

foreach file {ngspice tables passives} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::passives {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build tests passives]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable kit $::env(PDK)
    variable frequency 100e6
    variable conditions {
        tt_27 {process tt temp 27 res typical cap typical}
        ss_85 {process ss temp 85 res high cap high}
        ff_cold {process ff temp -40 res low cap low}
    }
    variable resistors {{0.35 13.66} {0.35 2.75} {0.69 5.74}}
    variable squares {24.3 12.1}
    variable well 3.3               ;# substrate above the r1 end for one resistor, V
    variable runs [dict create]
    variable loaded [dict create]

    # HELPERS
    proc near {measured expected relative} {
        expr {abs($measured - $expected) <= $relative * abs($expected)}
    }

    # A figure off by more than the tolerance, as text, so a failing test
    # names every figure that is off.
    proc check {label ours theirs relative} {
        if {[near $ours $theirs $relative]} {
            return {}
        }
        list "$label: [format %.7g $ours] against ngspice [format %.7g $theirs]"
    }

    proc parameters {name} {
        variable conditions
        variable loaded
        if {![dict exists $loaded $name]} {
            dict set loaded $name [lubnis::passives::parameters [dict get $conditions $name]]
        }
        dict get $loaded $name
    }

    # One deck a condition. Every instance has its own source, so one
    # operating point and one AC run read them all. The chain of an
    # instance is resistive, so the imaginary part of its admittance is
    # the capacitance at the driven end alone.
    proc deck {name} {
        variable conditions
        variable resistors
        variable squares
        variable well
        variable frequency
        variable kit
        set models [file join [lubnis::tables::models $kit] continuous]
        set lines [list "* passives against the kit at $name" \
            [lubnis::tables::header [dict get $conditions $name] $kit] \
            ".include [file join $models models_resistors.spice]" \
            ".include [file join $models models_capacitors.spice]" {} "* RESISTORS"]
        set operating {}
        set small {}
        set index 0
        foreach geometry $resistors {
            incr index
            set size "sky130_fd_pr__res_xhigh_po w=[lindex $geometry 0] l=[lindex $geometry 1]"
            lappend lines "vz$index z$index 0 dc 0 ac 1" "xz$index z$index 0 0 $size" \
                "vo$index o$index 0 dc 0 ac 1" "xo$index 0 o$index 0 $size" \
                "vd$index d$index 0 dc 1m" "xd$index d$index 0 0 $size" \
                "vb$index b$index 0 dc 1.2 ac 1" "xb$index b$index 0 0 $size"
            lappend operating "i_d$index = -i(vd$index)" "i_b$index = -i(vb$index)"
            lappend small "g_z$index = real(-i(vz$index))" "b_z$index = imag(-i(vz$index))" \
                "b_o$index = imag(-i(vo$index))" "g_b$index = real(-i(vb$index))"
        }
        lappend lines "vs s 0 dc 1.2 ac 1" "vwell well 0 $well" \
            "xs s 0 well sky130_fd_pr__res_xhigh_po w=[lindex $resistors 1 0] l=[lindex $resistors 1 1]"
        lappend operating "i_s = -i(vs)"
        lappend small "g_s = real(-i(vs))"

        lappend lines {} "* CAPACITORS"
        set index 0
        foreach side $squares {
            incr index
            lappend lines "vm$index m$index 0 dc 0 ac 1" "xm$index m$index 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
            lappend small "b_m$index = imag(-i(vm$index))"
        }

        lappend lines {} ".control" "op"
        foreach formula $operating {
            lappend lines "let $formula"
        }
        lappend lines "print [lmap formula $operating {lindex $formula 0}]" "ac lin 1 $frequency $frequency"
        foreach formula $small {
            lappend lines "let $formula"
        }
        lappend lines "print [lmap formula $small {lindex $formula 0}]" ".endc" ".end" {}
        join $lines \n
    }

    # Runs the deck of a condition once and returns what ngspice printed.
    proc reference {name} {
        variable output
        variable runs
        if {[dict exists $runs $name]} {
            return [dict get $runs $name]
        }
        set folder [file join $output $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel [deck $name]
        close $channel
        lubnis::ngspice::init $folder
        set result [dict get [lubnis::ngspice::simulate [list $name $folder] 1] $name]
        if {[dict get $result status] != 0 || [regexp -nocase {error} [dict get $result log]]} {
            error "ngspice failed in $folder"
        }
        dict set runs $name [dict get $result log]
        dict get $runs $name
    }

    proc printed {name vector} {
        if {![regexp -line "^$vector\\s*=\\s*(\\S+)\$" [reference $name] -> value]
                || ![string is double -strict $value]} {
            error "ngspice printed no $vector at $name"
        }
        return $value
    }

    # A copy of the kit's continuous models under build/tests/passives with
    # one file edited. An edit that finds nothing to change fails.
    proc scratch {name file pattern replacement} {
        variable output
        variable kit
        set source [file join [lubnis::tables::models $kit] continuous]
        set folder [file join $output $name libs.tech combined continuous]
        file delete -force [file join $output $name]
        file mkdir $folder
        foreach path [glob -directory $source parameters_*.spice models_global.spice \
                models_resistors.spice models_capacitors.spice] {
            file copy $path $folder
        }
        set path [file join $folder $file]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "the edit $pattern does not apply to $file"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $name
    }

    proc scratch_parameters {name condition} {
        variable output
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $output
        try {
            lubnis::passives::parameters $condition $name
        } finally {
            set ::env(PDK_ROOT) $saved
        }
    }

    # PARAMETERS
    test passives-1.1 {a kit without parameter files fails and names the path} -body {
        lubnis::passives::parameters {process tt temp 27 res typical cap typical} nokit
    } -returnCodes error -result "no kit file at [file join $::env(PDK_ROOT) nokit libs.tech combined continuous parameters_fet_tt.spice]"

    test passives-1.2 {a garbled number in a parameter file fails and names its line} -body {
        set name [scratch passives_garbled_number parameters_res_high.spice \
            {^(\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{[0-9.]+)} {\1O}]
        scratch_parameters $name {process ss temp 85 res high cap high}
    } -returnCodes error -match glob \
        -result {*passives_garbled_number/*/parameters_res_high.spice:*: sw_sky130_fd_pr__res_xhigh_po_rs: cannot read the number*}

    test passives-1.3 {a parameter line cut short fails and names its line} -body {
        set name [scratch passives_garbled_short parameters_res_nom.spice \
            {^(\.param sw_poly_head_res = \{[0-9.]+\+corner_factor\*).*$} {\1}]
        scratch_parameters $name {process tt temp 27 res typical cap typical}
    } -returnCodes error -match glob \
        -result {*passives_garbled_short/*/parameters_res_nom.spice:*: sw_poly_head_res: cannot evaluate*}

    test passives-1.4 {a model file without the resistor subckt fails} -body {
        set name [scratch passives_no_subckt models_resistors.spice \
            {^(\.subckt\s+sky130_fd_pr__res_xhigh_po) } {\1_renamed }]
        scratch_parameters $name {process tt temp 27 res typical cap typical}
    } -returnCodes error -match glob -result {*models_resistors.spice has no subckt sky130_fd_pr__res_xhigh_po}

    test passives-1.5 {a body that reads a voltage off its chain fails} -body {
        set name [scratch passives_body_voltage models_resistors.spice {abs\(v\(t1,t2\)\)} {abs(v(r0,t2))}]
        set parameters [scratch_parameters $name {process tt temp 27 res typical cap typical}]
        lubnis::passives::resistor $parameters 0.35 13.66 1.2
    } -returnCodes error -result {rbody reads v(r0,t2), which is not settled from the r1 end}

    test passives-1.6 {an unknown corner or process fails} -body {
        list [catch {lubnis::passives::parameters {process tt temp 27 res medium cap typical}} message] $message \
            [catch {lubnis::passives::parameters {process xx temp 27 res typical cap typical}} message] $message \
            [catch {lubnis::passives::parameters {process tt res typical cap typical}} message] $message
    } -result {1 {res corner medium is not low, typical or high} 1 {process xx is not one of tt ss ff sf fs} 1 {condition has no temp: process tt res typical cap typical}}

    # RESISTORS AGAINST NGSPICE
    foreach name [dict keys $conditions] {
        test passives-2.1.$name "r_dc and r at 0 V and 1.2 V at $name, to 0.1 %" -body {
            set wrong {}
            set index 0
            foreach geometry $resistors {
                incr index
                set zero [lubnis::passives::resistor [parameters $name] {*}$geometry]
                set biased [lubnis::passives::resistor [parameters $name] {*}$geometry 1.2]
                lappend wrong {*}[check "$geometry r_dc at 0 V" [dict get $zero r_dc] [expr {1e-3 / [printed $name i_d$index]}] 0.001]
                lappend wrong {*}[check "$geometry r at 0 V" [dict get $zero r] [expr {1.0 / [printed $name g_z$index]}] 0.001]
                lappend wrong {*}[check "$geometry r_dc at 1.2 V" [dict get $biased r_dc] [expr {1.2 / [printed $name i_b$index]}] 0.001]
                lappend wrong {*}[check "$geometry r at 1.2 V" [dict get $biased r] [expr {1.0 / [printed $name g_b$index]}] 0.001]
                lappend wrong {*}[check "$geometry current at 1.2 V" [dict get $biased current] [printed $name i_b$index] 0.001]
            }
            return $wrong
        } -result {}

        test passives-2.2.$name "r_dc and r with the substrate $well V above r1 at $name, to 0.1 %" -body {
            set biased [lubnis::passives::resistor [parameters $name] {*}[lindex $resistors 1] 1.2 $well]
            concat [check "r_dc" [dict get $biased r_dc] [expr {1.2 / [printed $name i_s]}] 0.001] \
                [check "r" [dict get $biased r] [expr {1.0 / [printed $name g_s]}] 0.001]
        } -result {}

        test passives-2.3.$name "parasitic capacitance at each end at $name, to 1 %" -body {
            set omega [expr {2.0 * acos(-1) * $frequency}]
            set wrong {}
            set index 0
            foreach geometry $resistors {
                incr index
                set figures [lubnis::passives::resistor [parameters $name] {*}$geometry]
                lappend wrong {*}[check "$geometry c0" [dict get $figures c0] [expr {[printed $name b_z$index] / $omega}] 0.01]
                lappend wrong {*}[check "$geometry c1" [dict get $figures c1] [expr {[printed $name b_o$index] / $omega}] 0.01]
            }
            return $wrong
        } -result {}

        test passives-3.1.$name "MIM capacitors at cap [dict get $conditions $name cap], to 0.1 %" -body {
            set omega [expr {2.0 * acos(-1) * $frequency}]
            set wrong {}
            set index 0
            foreach side $squares {
                incr index
                lappend wrong {*}[check "MIM $side" [lubnis::passives::capacitor [parameters $name] $side $side] \
                    [expr {[printed $name b_m$index] / $omega}] 0.001]
            }
            return $wrong
        } -result {}
    }

    test passives-2.4 {a reversed voltage gives the opposite current through the same resistance} -body {
        set forward [lubnis::passives::resistor [parameters tt_27] 0.35 2.75 1.2]
        set reverse [lubnis::passives::resistor [parameters tt_27] 0.35 2.75 -1.2]
        list [near [dict get $reverse current] [expr {-[dict get $forward current]}] 1e-9] \
            [near [dict get $reverse r] [dict get $forward r] 1e-6]
    } -result {1 1}

    test passives-2.5 {a geometry or bias that is not a positive number fails} -body {
        list [catch {lubnis::passives::resistor [parameters tt_27] 0 2.75} message] $message \
            [catch {lubnis::passives::resistor [parameters tt_27] 0.35 2.75 high} message] $message \
            [catch {lubnis::passives::capacitor [parameters tt_27] 24.3 {}} message] $message
    } -result {1 {w 0 and l 2.75 must be positive} 1 {v_across high is not a number} 1 {l  is not a number}}

    # LENGTH FOR A RESISTANCE
    foreach name {tt_27 ss_85} {
        test passives-4.1.$name "resistor_length returns a length with the target r_dc at $name, to 0.01 %" -body {
            set wrong {}
            foreach {w target} {0.35 50e3 0.35 20e3 0.69 18e3 0.69 3e3} {
                set length [lubnis::passives::resistor_length [parameters $name] $w $target]
                set r_dc [dict get [lubnis::passives::resistor [parameters $name] $w $length] r_dc]
                if {![near $r_dc $target 1e-4]} {
                    lappend wrong "w $w target $target: l $length gives $r_dc"
                }
            }
            return $wrong
        } -result {}
    }

    test passives-4.2 {a resistance out of reach fails} -body {
        list [catch {lubnis::passives::resistor_length [parameters tt_27] 0.35 100} message] $message \
            [catch {lubnis::passives::resistor_length [parameters tt_27] 0.35 1e9} message]
    } -match glob -result {1 {no length gives 100 ohm at w 0.35: from * ohm at l 0.5 to * ohm at l 1000.0} 1}

    cleanupTests
}
namespace delete lubnis::test::passives
