package require tcltest 2.5

foreach file {spec ngspice design passives netlist} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::law {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests law]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable resistors {{0.35 13.66} {0.69 5.74}}

    # Body factors, 1 + tc1 dT + tc2 dT^2 with tc1 = -1.47e-3 - 5e-7 rs,
    # tc2 = 2.7e-6 and dT from 25 C
    variable factors {
        {process ff temp -40 res low cap low} 1.1622075
        {process tt temp -40 res typical cap typical} 1.1719575
        {process ss temp -40 res high cap high} 1.1817075
        {process ff temp 85 res low cap low} 0.87052
        {process tt temp 85 res typical cap typical} 0.86152
        {process ss temp 85 res high cap high} 0.85252
    }

    # Older model set: body law given on the instance, ngspice's tnom
    variable older {tc1 -1.47e-3 tc2 2.7e-6 tnom 27}
    variable totals {-40 64.04e3 27 57.72e3 85 53.37e3}   ;# 0.35 x 10 um, ohm
    variable lengths {short 10 long 20}                    ;# um
    variable run {}

    # HELPERS
    proc near {measured expected relative} {
        expr {abs($measured - $expected) <= $relative * abs($expected)}
    }

    proc condition {name} {
        variable root
        dict get [lubnis::spec::conditions $root] $name
    }

    # Heads as the kit's subckt gives them, each with its own model's law.
    proc heads {parameters w l} {
        set block [dict get $parameters resistor]
        set scope [lubnis::passives::scope $block [dict get $parameters values] [dict create w $w l $l]]
        set total 0.0
        foreach link [dict get $block chain] {
            if {[dict get $link value voltages] ne {}} {
                continue
            }
            set law [lmap key {tc1 tc2 tnom} {lubnis::passives::evaluate [dict get $link $key] $scope}]
            set factor [lubnis::passives::temperature_factor {*}$law [dict get $parameters temp]]
            set total [expr {$total + $factor * [lubnis::passives::evaluate [dict get $link value] $scope]}]
        }
        if {$total <= 0} {
            error "no heads at w $w l $l"
        }
        return $total
    }

    proc body {parameters w l} {
        expr {[dict get [lubnis::passives::resistor $parameters $w $l] r_dc] - [heads $parameters $w $l]}
    }

    proc deck {} {
        variable lengths
        set library [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice sky130.lib.spice]
        if {![file readable $library]} {
            error "no model set at $library"
        }
        set lines [list "* res_xhigh_po_0p35 body law in the older model set" ".lib $library tt"]
        dict for {name length} $lengths {
            lappend lines "v$name $name 0 dc 1m" \
                "x$name $name 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=$length"
        }
        lappend lines ".control" "foreach t -40 27 85" "option temp=\$t" "op" "echo \"temp \$t\""
        dict for {name length} $lengths {
            lappend lines "let r_$name = 1m / (-i(v$name))"
        }
        lappend lines "print [lmap name [dict keys $lengths] {string cat r_ $name}]" "end" ".endc" ".end" {}
        join $lines \n
    }

    # Resistances that the deck printed, as temp -> {short R long R}. A
    # missing, repeated or garbled value fails.
    proc readings {log} {
        variable lengths
        variable totals
        set found [dict create]
        set temp {}
        foreach line [split $log \n] {
            if {[regexp {^temp (\S+)$} $line -> temp]} {
                if {[dict exists $found $temp]} {
                    error "ngspice printed temp $temp twice"
                }
                dict set found $temp {}
            } elseif {[regexp {^r_(\w+)\s*=\s*(.*)$} $line -> name value]} {
                set value [string trim $value]
                if {$temp eq {} || ![dict exists $lengths $name] || [dict exists $found $temp $name]} {
                    error "ngspice printed r_$name out of place: $line"
                }
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "ngspice printed a garbled r_$name at $temp C: $value"
                }
                dict set found $temp $name $value
            }
        }
        foreach temp [dict keys $totals] {
            foreach name [dict keys $lengths] {
                if {![dict exists $found $temp $name]} {
                    error "ngspice printed no r_$name at $temp C"
                }
            }
        }
        return $found
    }

    proc simulated {} {
        variable output
        variable run
        if {$run ne {}} {
            return $run
        }
        set folder [file join $output older]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel [deck]
        close $channel
        lubnis::ngspice::init $folder
        set result [dict get [lubnis::ngspice::simulate [list older $folder] 1] older]
        if {[dict get $result status] != 0 || [regexp -nocase {error} [dict get $result log]]} {
            error "ngspice failed in $folder"
        }
        set run [readings [dict get $result log]]
        puts "older model set: ngspice ran in [dict get $result seconds] s"
        return $run
    }

    # FACTOR
    test law-1.1 {body factor at -40 and 85 C for low, typical and high passives, to 1e-9} -body {
        set wrong {}
        foreach {condition expected} $factors {
            set factor [lubnis::passives::law [lubnis::passives::parameters $condition]]
            if {abs($factor - $expected) > 1e-9} {
                lappend wrong "$condition: $factor against $expected"
            }
        }
        return $wrong
    } -result {}

    test law-1.2 {temperature factor is 1 at tnom and fails on a garbled coefficient} -body {
        list [lubnis::passives::temperature_factor -2.62e-3 2.7e-6 25 25] \
            [expr {abs([lubnis::passives::temperature_factor -2.32e-3 2.7e-6 25 -40] - 1.1622075) <= 1e-12}] \
            [catch {lubnis::passives::temperature_factor -2.62e-3 2.7u 25 85} message] $message
    } -result {1.0 1 1 {tc2 2.7u is not a number}}

    test law-1.3 {a chain without one body, or a body model without tc1, fails} -body {
        set parameters [lubnis::passives::parameters {process ff temp -40 res low cap low}]
        set headless $parameters
        dict set headless resistor chain [lmap link [dict get $parameters resistor chain] {
            if {[dict get $link value voltages] ne {}} continue
            set link
        }]
        set untempered $parameters
        dict unset untempered resistor models resbody values tc1
        list [catch {lubnis::passives::law $headless} message] $message \
            [catch {lubnis::passives::law $untempered} message] $message
    } -match glob -result {1 {*models_resistors.spice: expected one body that reads node voltages, found 0} 1 {*models_resistors.spice: model resbody gives no tc1}}

    # GARBLED CONDITIONS
    test law-2.1 {an unknown res corner fails in a conditions file and in the kit parameters} -body {
        list [catch {lubnis::spec::conditions $root [file join $cases conditions_res_nominal.toml]} message] $message \
            [catch {lubnis::passives::parameters {process ff temp -40 res nominal cap low}} message] $message
    } -match glob -result {1 {*conditions_res_nominal.toml:6: corner res is nominal (known: low, typical, high)} 1 {res corner nominal is not low, typical or high}}

    test law-2.2 {an unknown cap corner fails in a conditions file and in the kit parameters} -body {
        list [catch {lubnis::spec::conditions $root [file join $cases conditions_cap_hgh.toml]} message] $message \
            [catch {lubnis::passives::parameters {process ss temp 85 res high cap hgh}} message] $message
    } -match glob -result {1 {*conditions_cap_hgh.toml:7: corner cap is hgh (known: low, typical, high)} 1 {cap corner hgh is not low, typical or high}}

    test law-2.3 {an unknown law fails in a conditions file, in the factor and in the netlist} -body {
        set condition {process ff temp -40 res low cap low law kits}
        set design [lubnis::design::load [file join $cases confirm_design_degenerated.tcl]]
        list [catch {lubnis::spec::conditions $root [file join $cases conditions_law_kits.toml]} message] $message \
            [catch {lubnis::passives::law [lubnis::passives::parameters $condition]} message] $message \
            [catch {lubnis::netlist::block $design $condition} message] $message
    } -match glob -result {1 {*conditions_law_kits.toml:8: corner law is kits (known: flat, kit)} 1 {law kits is not flat or kit} 1 {condition: law is kits (known: flat, kit)}}

    test law-2.4 {a supply with a unit or of 0 V fails and names its line} -body {
        list [catch {lubnis::spec::conditions $root [file join $cases conditions_vdd_unit.toml]} message] $message \
            [catch {lubnis::spec::conditions $root [file join $cases conditions_vdd_zero.toml]} message] $message
    } -match glob -result {1 {*conditions_vdd_unit.toml:4: corner vdd is 3.3V} 1 {*conditions_vdd_zero.toml:4: corner vdd is 0}}

    test law-2.5 {a misspelt key fails and names its line} -body {
        lubnis::spec::conditions $root [file join $cases conditions_key_misspelt.toml]
    } -returnCodes error -match glob -result {*conditions_key_misspelt.toml:8: unknown corner key lw (known: name, process, vdd, temp, res, cap, law, tables)}

    # LENGTHENED BODY
    foreach name {ff_cold_law ss_hot_law} {
        test law-3.1.$name "lengthened body is the factor times the drawn one at $name, to 1e-9" -body {
            set parameters [lubnis::passives::parameters [condition $name]]
            set factor [lubnis::passives::law $parameters]
            set wrong {}
            foreach geometry $resistors {
                lassign $geometry w l
                set length [lubnis::passives::lengthened $parameters $w $l $factor]
                set ratio [expr {[body $parameters $w $length] / [body $parameters $w $l]}]
                if {![near $ratio $factor 1e-9]} {
                    lappend wrong "$geometry: l $length gives $ratio against $factor"
                }
            }
            return $wrong
        } -result {}
    }

    test law-3.2 {a factor that is not a positive number, or a subckt without leff, fails} -body {
        set parameters [lubnis::passives::parameters [condition ff_cold_law]]
        set shapeless $parameters
        dict set shapeless resistor params [dict remove [dict get $parameters resistor params] leff]
        list [catch {lubnis::passives::lengthened $parameters 0.35 13.66 0} message] $message \
            [catch {lubnis::passives::lengthened $parameters 0.35 13.66 1.16x} message] $message \
            [catch {lubnis::passives::lengthened $shapeless 0.35 13.66 1.16} message] $message
    } -match glob -result {1 {factor 0 must be positive} 1 {factor 1.16x is not a number} 1 {*no value for leff in *}}

    # OLDER MODEL SET IN NGSPICE
    test law-4.1 {body ratio at -40 and 85 C to 27 C in ngspice equals the law, to 1e-4} -body {
        set readings [simulated]
        set bodies [dict map {temp values} $readings {
            expr {[dict get $values long] - [dict get $values short]}
        }]
        set wrong {}
        foreach temp {-40 85} {
            set ratio [expr {[dict get $bodies $temp] / [dict get $bodies 27]}]
            set factor [lubnis::passives::temperature_factor \
                [dict get $older tc1] [dict get $older tc2] [dict get $older tnom] $temp]
            if {![near $ratio $factor 1e-4]} {
                lappend wrong "$temp C: ratio $ratio against $factor"
            }
        }
        return $wrong
    } -result {}

    test law-4.2 {the 10 um resistor reads 64.04, 57.72 and 53.37 kOhm, to 0.1 %} -body {
        set readings [simulated]
        set wrong {}
        dict for {temp expected} $totals {
            set value [dict get $readings $temp short]
            if {![near $value $expected 1e-3]} {
                lappend wrong "$temp C: $value against $expected"
            }
        }
        return $wrong
    } -result {}

    test law-4.3 {a garbled or missing value in the ngspice log fails} -body {
        set complete "temp -40\nr_short = 6.405118e+04\nr_long = 1.275146e+05\ntemp 27\nr_short = 5.773059e+04\nr_long = 1.148734e+05\ntemp 85\nr_short = 5.337761e+04\nr_long = 1.061674e+05\n"
        list [dict size [readings $complete]] \
            [catch {readings [string map {1.148734e+05 1.14873x} $complete]} message] $message \
            [catch {readings [string map {5.773059e+04 nan} $complete]} message] $message \
            [catch {readings [string map {"r_long = 1.061674e+05\n" {}} $complete]} message] $message \
            [catch {readings [string map {"temp 27" "temp -40"} $complete]} message] $message
    } -result {3 1 {ngspice printed a garbled r_long at 27 C: 1.14873x} 1 {ngspice printed a garbled r_short at 27 C: nan} 1 {ngspice printed no r_long at 85 C} 1 {ngspice printed temp -40 twice}}

    # CONDITIONS
    test law-5.1 {25 conditions in order, 13 flat and 12 with the kit's law} -body {
        set conditions [lubnis::spec::conditions $root]
        set laws [lmap {name condition} $conditions {dict get $condition law}]
        list [dict keys $conditions] [llength [lsearch -all $laws flat]] [llength [lsearch -all $laws kit]]
    } -result {{tt ff_cold ss_hot ss_hot_3v0 ss_hot_3v6 ss_cold_3v0 ss_cold_3v6 ff_cold_3v0 ff_cold_3v6 ff_hot_3v0 ff_hot_3v6 ss_hot_low ff_cold_high ff_cold_law ss_hot_law ss_hot_3v0_law ss_hot_3v6_law ss_cold_3v0_law ss_cold_3v6_law ff_cold_3v0_law ff_cold_3v6_law ff_hot_3v0_law ff_hot_3v6_law ss_hot_low_law ff_cold_high_law} 13 12}

    test law-5.2 {every condition's tables corner has its process and temperature} -body {
        set tables [dict merge [lubnis::spec::corners [file join $root signoff neg_inductor.limits.toml]] \
            [lubnis::spec::corners [file join $root targets crossings.toml]]]
        set wrong {}
        dict for {name condition} [lubnis::spec::conditions $root] {
            set table [dict get $condition tables]
            if {![dict exists $tables $table]
                    || [dict get $tables $table process] ne [dict get $condition process]
                    || [dict get $tables $table temp] != [dict get $condition temp]} {
                lappend wrong "$name: tables $table"
            }
        }
        return $wrong
    } -result {}

    test law-5.3 {a condition without supply, law or tables reads 3.3 V, flat and its own name} -body {
        list [dict get [lubnis::spec::conditions $root [file join $cases conditions_defaults.toml]] ss_cold_plain] \
            [dict get [lubnis::spec::corners [file join $root targets crossings.toml]] ff_hot]
    } -result {{process ss temp -40 vdd 3.3 res high cap high law flat tables ss_cold} {process ff temp 85 res low cap low law flat tables ff_hot}}

    test law-5.4 {a name given twice in the file or beside a corner fails} -body {
        list [catch {lubnis::spec::conditions $root [file join $cases conditions_repeated.toml]} message] $message \
            [catch {lubnis::spec::conditions $root [file join $cases conditions_repeated_corner.toml]} message] $message
    } -match glob -result {1 {*conditions_repeated.toml:12: corner ss_hot_3v0 is given twice} 1 {*conditions_repeated_corner.toml:11: condition tt is given twice}}

    test law-5.5 {tables at another temperature, of another process or of no corner fail} -body {
        list [catch {lubnis::spec::conditions $root [file join $cases conditions_tables_temp.toml]} message] $message \
            [catch {lubnis::spec::conditions $root [file join $cases conditions_tables_process.toml]} message] $message \
            [catch {lubnis::spec::conditions $root [file join $cases conditions_tables_unknown.toml]} message] $message
    } -match glob -result {1 {*conditions_tables_temp.toml:1: condition ff_hot_3v6 is ff at 85 C, its tables ff_cold are ff at -40 C} 1 {*conditions_tables_process.toml:1: condition ss_cold_3v6 is ss at -40 C, its tables ff_cold are ff at -40 C} 1 {*conditions_tables_unknown.toml:1: condition ff_hot_3v6 names tables ff_warm, which is no table corner (known: tt, ff_cold, ss_hot, ss_cold, ff_hot)}}

    # NETLIST
    test law-6.1 {a flat condition writes the text without one} -body {
        set wrong {}
        foreach path [list [file join $root tests cases design_studied.tcl] [file join $cases confirm_design_degenerated.tcl]] {
            set design [lubnis::design::load $path]
            foreach name {tt ss_hot_3v6 ff_cold_high} {
                if {[lubnis::netlist::block $design [condition $name]] ne [lubnis::netlist::block $design]} {
                    lappend wrong "[file tail $path] at $name"
                }
            }
        }
        return $wrong
    } -result {}

    test law-6.2 {at ff_cold_law every resistor is lengthened and no other line changes} -body {
        set design [lubnis::design::load [file join $cases confirm_design_degenerated.tcl]]
        set parameters [lubnis::passives::parameters [condition ff_cold_law]]
        set factor [lubnis::passives::law $parameters]
        set flat [split [lubnis::netlist::block $design] \n]
        set kit [split [lubnis::netlist::block $design [condition ff_cold_law]] \n]
        set pattern {^(x\S+ \S+ \S+ vss sky130_fd_pr__res_xhigh_po W=(\S+)) L=(\S+)( mult=1 m=1)$}
        set wrong {}
        set resistors 0
        foreach old $flat new $kit {
            if {![regexp $pattern $old -> head w l tail]} {
                if {$new ne $old} {
                    lappend wrong "changed: $old"
                }
                continue
            }
            incr resistors
            if {![regexp $pattern $new -> new_head new_w new_l new_tail]
                    || $new_head ne $head || $new_tail ne $tail || $new_l == $l} {
                lappend wrong "not lengthened: $new"
                continue
            }
            set expected [lubnis::passives::lengthened $parameters $w $l $factor]
            if {![near $new_l $expected 1e-9] || ![near [expr {[body $parameters $w $new_l] / [body $parameters $w $l]}] $factor 1e-7]} {
                lappend wrong "$new: l $new_l against $expected"
            }
        }
        list $resistors [expr {[llength $kit] == [llength $flat]}] $wrong
    } -result {18 1 {}}

    cleanupTests
}
namespace delete lubnis::test::law
