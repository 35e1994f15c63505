package require tcltest 2.5

namespace eval lubnis::test::design {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests design]
    source [file join $root lib lubnis design.tcl]

    proc failure {path} {
        list [catch {lubnis::design::load $path} message] $message
    }

    # Draws inverter_pair from a design point in a folder of its own and
    # returns Magic's exit status with the GDS it left.
    proc layout {name design} {
        variable root
        variable output
        set copy [file join $output $name]
        file delete -force $copy
        file mkdir $copy
        foreach folder {layout lib} {
            file copy [file join $root $folder] $copy
        }
        set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
        set status [catch {
            exec env LUBNIS_CELL=inverter_pair LUBNIS_DESIGN=$design \
                magic -dnull -noconsole -rcfile $rc [file join $copy layout build.tcl] \
                </dev/null >/dev/null 2>@1
        }]
        list $status [file exists [file join $copy build gds inverter_pair.gds]]
    }

    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }

    # READER
    test design-1.1 {the committed design point reads with every size} -body {
        set design [lubnis::design::load [file join $root design neg_inductor.tcl]]
        list [dict get $design form] [dict get $design inverter1 wn] [dict get $design cascode1 wp] \
            [lubnis::design::size $design inverter2 wp] [lubnis::design::size $design inverter2 fingers_n]
    } -result {tank_hold 15.6 55 39.6 2}

    test design-1.2 {a missing file fails} -body {
        lindex [failure [file join $output missing.tcl]] 0
    } -result 1

    test design-1.3 {a missing PMOS width fails and names it} -body {
        failure [file join $cases design_garbled.tcl]
    } -match glob -result {1 {*has no inverter1 wp}}

    test design-1.4 {zero fingers fail} -body {
        failure [file join $cases design_zero_fingers.tcl]
    } -match glob -result {1 {*inverter2 fingers_n is 0}}

    test design-1.5 {a width that is not a number fails} -body {
        failure [file join $cases design_text_width.tcl]
    } -match glob -result {1 {*inverter1 wp is wide}}

    test design-1.6 {LUBNIS_DESIGN overrides the default path} -body {
        set saved [array get ::env LUBNIS_DESIGN]
        set ::env(LUBNIS_DESIGN) [file join $cases design_narrow.tcl]
        set found [lubnis::design::path $root]
        unset ::env(LUBNIS_DESIGN)
        array set ::env $saved
        list $found [lubnis::design::path [file join / nowhere]]
    } -result [list [file join [file join $root tests cases] design_narrow.tcl] /nowhere/design/neg_inductor.tcl]

    # LAYOUT
    test design-2.1 {the layout script draws the narrowed design} -body {
        layout narrow [file join $cases design_narrow.tcl]
    } -result {0 1}

    test design-2.2 {the layout script fails on a garbled design and writes no GDS} -body {
        layout garbled [file join $cases design_garbled.tcl]
    } -result {1 0}

    test design-2.3 {the layout script fails on a missing design and writes no GDS} -body {
        layout missing [file join $output missing.tcl]
    } -result {1 0}

    test design-2.4 {the layout script draws odd and unequal finger counts} -body {
        set design [lubnis::design::load [file join $cases design_narrow.tcl]]
        dict set design inverter1 fingers_n 1
        dict set design inverter1 fingers_p 3
        dict set design cascode1 fingers_n 3
        dict set design cascode1 fingers_p 5
        dict set design inverter2 fingers_n 3
        dict set design inverter2 fingers_p 1
        file mkdir $output
        set path [file join $output design_odd_fingers.tcl]
        set file [open $path w]
        puts $file [list dict create {*}$design]
        close $file
        layout odd_fingers $path
    } -result {0 1}

    cleanupTests
}
namespace delete lubnis::test::design
