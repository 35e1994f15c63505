package require tcltest 2.5

foreach file {spec ngspice tables lookup design} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::tables {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lubnis [file join $root bin lubnis]
    variable built [file join $root build tables]
    variable cases [file join $root tests cases]
    variable reduced [file join $cases tables]
    variable output [file join $root build tests tables]
    variable limits [file join $root signoff neg_inductor.limits.toml]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable kit $::env(PDK)
    variable corners [lubnis::spec::corners $limits]
    variable loaded [dict create]

    # HELPERS
    # Tables built by `make tables`; a missing one fails the test that needs it.
    proc built {device corner} {
        variable built
        variable loaded
        set path [file join $built ${device}_$corner.tsv]
        if {![dict exists $loaded $path]} {
            if {![file exists $path]} {
                error "no table at $path (make tables builds it)"
            }
            dict set loaded $path [lubnis::lookup::load $path]
        }
        dict get $loaded $path
    }

    proc reduced {device} {
        variable reduced
        variable loaded
        set path [file join $reduced ${device}_tt.tsv]
        if {![dict exists $loaded $path]} {
            dict set loaded $path [lubnis::lookup::load $path]
        }
        dict get $loaded $path
    }

    # Runs lubnis tables into a fresh folder and returns its exit status,
    # its message and the tables it left.
    proc command {name arguments {environment {}}} {
        variable lubnis
        variable output
        set folder [file join $output $name]
        file delete -force $folder
        file mkdir $folder
        set status [catch {
            exec env {*}$environment $lubnis tables --out $folder {*}$arguments 2>@1
        } message]
        list $status $message [lsort [glob -nocomplain -directory $folder -tails *.tsv *.partial]]
    }

    # Rows of a table file as a dict from the axis values to the figures,
    # read apart from lubnis::lookup.
    proc rows {path} {
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set axes {}
        set columns {}
        set rows [dict create]
        foreach line $lines {
            if {[regexp {^# axes: (.*)$} $line -> axes]} {
                continue
            }
            if {$line eq {} || [string index $line 0] eq "#"} {
                continue
            }
            set fields [split $line \t]
            if {$columns eq {}} {
                set columns $fields
                continue
            }
            set key {}
            set figures {}
            foreach column $columns field $fields {
                if {$column in $axes} {
                    lappend key [expr {double($field)}]
                } else {
                    dict set figures $column $field
                }
            }
            dict set rows $key $figures
        }
        return $rows
    }

    proc near {measured expected relative} {
        expr {abs($measured - $expected) <= $relative * abs($expected)}
    }

    # Writes a deck for a corner and returns what ngspice printed.
    proc simulate {name corner text} {
        variable output
        variable corners
        variable kit
        set folder [file join $output $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.spice] w]
        puts $channel "* $name\n[lubnis::tables::header [dict get $corners $corner] $kit]\n$text"
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
        close $channel
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.spice 2>@1} log]
        } finally {
            cd $here
        }
        set channel [open [file join $folder run.log] w]
        puts $channel $log
        close $channel
        if {$status != 0 || [regexp -nocase {error} $log]} {
            error "ngspice failed in $folder"
        }
        return $log
    }

    proc printed {log name} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} {
            error "ngspice printed no $name"
        }
        return $value
    }

    # SECOND SIMULATION OF A TABLE POINT
    # One transistor at the point's bias: an operating point, then an AC run
    # at 1 MHz with each terminal driven in turn. Y_XT is the current into
    # terminal X for 1 V at terminal T. The operating point gives the model's
    # figures at its inner nodes, as the table holds them; the AC run gives
    # them at the terminals, behind the source and drain strip resistance.
    proc second {device corner point} {
        set width [dict get $lubnis::tables::finger $device]
        set sign [expr {$device eq "nfet_g5v0d10v5" ? 1 : -1}]
        set gate [expr {$sign * [dict get $point vgs]}]
        set drain [expr {$sign * [dict get $point vds]}]
        set body [expr {-$sign * [dict get $point vsb]}]
        set instance [lubnis::tables::device_line $device 1 "d g s b" [dict get $point l]]
        set raw {id gm gds gmbs cgg cgs cgd cdd css cbd cbs capbd capbs cgso cgdo cgbo vth vdsat}
        set text "vg g 0 dc $gate ac 0\nvd d 0 dc $drain ac 0\nvs s 0 dc 0 ac 0\nvb b 0 dc $body ac 0\n$instance\n"
        append text ".control\nop\nlet current = -i(vd)\nprint current\n"
        foreach name $raw {
            append text "let op_$name = [lubnis::tables::parameter $device 1 $name]\nprint op_$name\n"
        }
        foreach driven {g d s b} {
            append text "alter v$driven acmag = 1\nac lin 1 1meg 1meg\n"
            foreach terminal {g d s b} {
                append text "let y${terminal}$driven = -i(v$terminal)\nlet re_y${terminal}$driven = real(y${terminal}$driven)\n"
                append text "let im_y${terminal}$driven = imag(y${terminal}$driven)\nprint re_y${terminal}$driven im_y${terminal}$driven\n"
            }
            append text "alter v$driven acmag = 0\ndestroy ac1\n"
        }
        append text ".endc\n.end\n"
        set log [simulate [string map {. _} "point_${device}_${corner}_[join [dict values $point] _]"] $corner $text]

        foreach name $raw {
            set $name [printed $log op_$name]
        }
        set operating [dict create \
            id [expr {$id / $width}] gm [expr {$gm / $width}] gds [expr {$gds / $width}] gmb [expr {$gmbs / $width}] \
            cgg [expr {($cgg + $cgso + $cgdo + $cgbo) / $width}] \
            cgd [expr {(-$cgd + $cgdo) / $width}] \
            cgs [expr {(-$cgs + $cgso) / $width}] \
            cdb [expr {(-$cbd + $capbd) / $width}] \
            csb [expr {(-$cbs + $capbs) / $width}] \
            cdd [expr {($cdd + $capbd + $cgdo) / $width}] \
            css [expr {($css + $capbs + $cgso) / $width}] \
            vth $vth vdsat $vdsat]

        set omega [expr {2.0 * acos(-1) * 1e6}]
        foreach terminal {g d s b} {
            foreach driven {g d s b} {
                set re($terminal$driven) [printed $log re_y$terminal$driven]
                set im($terminal$driven) [expr {[printed $log im_y$terminal$driven] / $omega}]
            }
        }
        set terminals [dict create \
            id [expr {$sign * [printed $log current] / $width}] \
            gm [expr {$re(dg) / $width}] \
            gds [expr {$re(dd) / $width}] \
            gmb [expr {$re(db) / $width}] \
            cgg [expr {$im(gg) / $width}] \
            cgd [expr {-$im(gd) / $width}] \
            cgs [expr {-$im(gs) / $width}] \
            cdb [expr {-$im(bd) / $width}] \
            csb [expr {-$im(bs) / $width}] \
            cdd [expr {$im(dd) / $width}] \
            css [expr {$im(ss) / $width}]]
        dict create operating $operating terminals $terminals
    }

    # Each figure of the table point against the operating point to 1 %, and
    # against the terminals to 2 %, which leaves room for the strip
    # resistance and still catches a lost overlap or a swapped terminal.
    proc compare {device corner point} {
        set table [lubnis::lookup::values [built $device $corner] $point]
        set other [second $device $corner $point]
        set wrong {}
        foreach {kind tolerance} {operating 0.01 terminals 0.02} {
            dict for {figure value} [dict get $other $kind] {
                set stored [dict get $table $figure]
                if {![near $stored $value $tolerance]} {
                    lappend wrong "$kind $figure [format %.5g $stored] against [format %.5g $value]"
                }
            }
        }
        return $wrong
    }

    # CORNERS OF THE SPECIFICATION
    test tables-1.1 {the limits file gives the three corners with their passive corners} -body {
        set corners [lubnis::spec::corners $limits]
        list [dict keys $corners] [dict get $corners ff_cold] [dict get $corners tt res]
    } -result {{tt ff_cold ss_hot} {process ff vdd 3.3 temp -40 res low cap low law flat tables ff_cold} typical}

    test tables-1.2 {a garbled corner line fails and names it} -body {
        lubnis::spec::corners [file join $cases limits_garbled_corner.toml]
    } -returnCodes error -match glob -result {*:8: cannot read corner line: temp = hot}

    test tables-1.3 {a missing limits file fails} -body {
        lubnis::spec::corners [file join $output missing.toml]
    } -returnCodes error -match glob -result {no limits file at *}

    # COMMAND ERRORS
    # None of these may leave a table or a partial one behind.
    test tables-2.1 {a corner that does not exist fails before anything runs} -body {
        command nosuch {--corners tt,nosuch}
    } -match glob -result {1 {*no corner nosuch in *(corners: tt, ff_cold, ss_hot)*} {}}

    test tables-2.2 {the made-up kit nokit fails} -body {
        command nokit {--corners tt --kit nokit}
    } -match glob -result {1 {*kit nokit: no ngspice models at *nokit*} {}}

    test tables-2.3 {nokit from the environment fails} -body {
        command nokit_environment {--corners tt} {PDK=nokit}
    } -match glob -result {1 {*kit nokit: no ngspice models at *} {}}

    test tables-2.4 {an unknown option and a bad grid fail} -body {
        list [lrange [command option {--corner tt}] 0 1] [lrange [command grid {--grid fine}] 0 1]
    } -match glob -result {{1 {*unknown option --corner*}} {1 {*no grid fine*}}}

    # A stand-in ngspice spoils one run; no corner's table may be written.
    proc spoiled {how} {
        variable cases
        set real [exec sh -c {command -v ngspice}]
        command spoiled_$how {--corners tt,ss_hot --grid coarse} \
            [list PATH=[file join $cases ngspice_stub]:$::env(PATH) LUBNIS_REAL_NGSPICE=$real LUBNIS_STUB=$how]
    }

    test tables-2.5 {a failing ngspice writes no table} -body {
        spoiled fail
    } -match glob -result {1 {*no table written: tt: ngspice failed*} {}}

    test tables-2.6 {a cut transistor output writes no table} -body {
        spoiled truncate
    } -match glob -result {1 {*no table written: tt: *bias points, expected 190*} {}}

    test tables-2.7 {a garbled transistor output writes no table} -body {
        spoiled garble
    } -match glob -result {1 {*no table written: tt: *mos.txt:*: a field is not a number*} {}}

    test tables-2.8 {a lost varactor row writes no table} -body {
        spoiled varactor
    } -match glob -result {1 {*no table written: tt: varactor: 68 bias points, expected 69*} {}}

    test tables-2.9 {a garbled varactor row writes no table} -body {
        spoiled varactor_garble
    } -match glob -result {1 {*no table written: tt: varactor row has a field that is not a number: varactor_row * nan *} {}}

    # REDUCED TABLES
    # The committed tables under tests/cases come from their generator.
    test tables-3.1 {the reduced tables are what their generator writes now} -body {
        set result [command regenerate {--corners tt --grid coarse}]
        set folder [file join $output regenerate]
        set wrong {}
        foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5 varactor} {
            set fresh [rows [file join $folder ${device}_tt.tsv]]
            set committed [rows [file join $reduced ${device}_tt.tsv]]
            if {[lsort [dict keys $fresh]] ne [lsort [dict keys $committed]]} {
                lappend wrong "$device grid"
                continue
            }
            dict for {key figures} $committed {
                dict for {figure value} $figures {
                    set other [dict get $fresh $key $figure]
                    if {abs($other - $value) > 1e-6 * abs($value) + 1e-30} {
                        lappend wrong "$device $key $figure"
                    }
                }
            }
        }
        list [lindex $result 0] [lrange $wrong 0 4]
    } -result {0 {}}

    test tables-3.2 {the reduced tables name their generator} -body {
        lmap device {nfet_g5v0d10v5 pfet_g5v0d10v5 varactor} {
            lubnis::lookup::header [reduced $device] generator
        }
    } -result [lrepeat 3 {bin/lubnis tables --corners tt --grid coarse --kit sky130A}]

    # INTERPOLATION
    test tables-4.1 {a grid point gives its stored value exactly} -body {
        set row [dict get [rows [file join $reduced nfet_g5v0d10v5_tt.tsv]] {1.2 1.6 0.0 1.0}]
        set point {vgs 1.2 vds 1.6 vsb 0 l 1}
        list [expr {[lubnis::lookup::value [reduced nfet_g5v0d10v5] gm $point] == [dict get $row gm]}] \
            [expr {[lubnis::lookup::value [reduced nfet_g5v0d10v5] cgd $point] == [dict get $row cgd]}]
    } -result {1 1}

    test tables-4.2 {the last point of every axis gives its stored value exactly} -body {
        set row [dict get [rows [file join $reduced pfet_g5v0d10v5_tt.tsv]] {3.6 3.2 0.5 1.0}]
        expr {[lubnis::lookup::value [reduced pfet_g5v0d10v5] id {vgs 3.6 vds 3.2 vsb 0.5 l 1}] == [dict get $row id]}
    } -result 1

    test tables-4.3 {between two vgs points, a hand linear interpolation} -body {
        set rows [rows [file join $reduced nfet_g5v0d10v5_tt.tsv]]
        set low [dict get $rows {1.2 1.6 0.0 1.0} id]
        set high [dict get $rows {1.4 1.6 0.0 1.0} id]
        set hand [expr {$low + (1.27 - 1.2) / 0.2 * ($high - $low)}]
        near [lubnis::lookup::value [reduced nfet_g5v0d10v5] id {vgs 1.27 vds 1.6 vsb 0 l 1}] $hand 1e-12
    } -result 1

    test tables-4.4 {between two lengths, a hand linear interpolation} -body {
        set rows [rows [file join $reduced nfet_g5v0d10v5_tt.tsv]]
        set short [dict get $rows {1.6 1.6 0.5 0.5} gm]
        set long [dict get $rows {1.6 1.6 0.5 1.0} gm]
        set hand [expr {$short + (0.8 - 0.5) / 0.5 * ($long - $short)}]
        near [lubnis::lookup::value [reduced nfet_g5v0d10v5] gm {vgs 1.6 vds 1.6 vsb 0.5 l 0.8}] $hand 1e-12
    } -result 1

    test tables-4.5 {between points in vgs and vds, a hand bilinear interpolation} -body {
        set rows [rows [file join $reduced pfet_g5v0d10v5_tt.tsv]]
        set a [dict get $rows {1.4 0.8 0.0 0.5} cgg]
        set b [dict get $rows {1.6 0.8 0.0 0.5} cgg]
        set c [dict get $rows {1.4 1.6 0.0 0.5} cgg]
        set d [dict get $rows {1.6 1.6 0.0 0.5} cgg]
        set s 0.25
        set t [expr {(1.0 - 0.8) / 0.8}]
        set hand [expr {(1 - $s) * (1 - $t) * $a + $s * (1 - $t) * $b + (1 - $s) * $t * $c + $s * $t * $d}]
        near [lubnis::lookup::value [reduced pfet_g5v0d10v5] cgg {vgs 1.45 vds 1.0 vsb 0 l 0.5}] $hand 1e-12
    } -result 1

    test tables-4.6 {the varactor table interpolates in its own axes} -body {
        set rows [rows [file join $reduced varactor_tt.tsv]]
        set low [dict get $rows {-0.9 1.8 4.1} c]
        set high [dict get $rows {-0.6 1.8 4.1} c]
        set hand [expr {($low + $high) / 2.0}]
        near [lubnis::lookup::value [reduced varactor] c {vgs -0.75 vbs 1.8 l 4.1}] $hand 1e-12
    } -result 1

    test tables-4.7 {a point outside the grid fails} -body {
        list [catch {lubnis::lookup::value [reduced nfet_g5v0d10v5] id {vgs 3.7 vds 1 vsb 0 l 1}} message] $message \
            [catch {lubnis::lookup::value [reduced nfet_g5v0d10v5] id {vgs 1 vds 1 vsb 0 l 0.4}} message] $message
    } -result {1 {vgs 3.7 is outside the table's 0.0 to 3.6} 1 {l 0.4 is outside the table's 0.5 to 1.0}}

    test tables-4.8 {a missing axis and an unknown figure fail} -body {
        list [catch {lubnis::lookup::value [reduced nfet_g5v0d10v5] id {vgs 1 vds 1 l 1}} message] $message \
            [catch {lubnis::lookup::value [reduced nfet_g5v0d10v5] gain {vgs 1 vds 1 vsb 0 l 1}} message] $message
    } -match glob -result {1 {no vsb given for *} 1 {*has no figure gain}}

    # READER ERRORS
    proc refused {name} {
        variable cases
        list [catch {lubnis::lookup::load [file join $cases tables_bad $name]} message] $message
    }

    test tables-5.1 {a missing table fails} -body {
        refused missing.tsv
    } -match glob -result {1 {no table at *missing.tsv}}

    test tables-5.2 {a garbled value fails and names its line} -body {
        refused garbled_value.tsv
    } -match glob -result {1 {*garbled_value.tsv:10: a field is not a number: *}}

    test tables-5.3 {NaN fails} -body {
        refused nan.tsv
    } -match glob -result {1 {*nan.tsv:11: a field is not a number: *}}

    test tables-5.4 {a missing axis column fails} -body {
        refused missing_axis.tsv
    } -match glob -result {1 {*no column l, which the header names as an axis}}

    test tables-5.5 {a row short of a field fails} -body {
        refused missing_field.tsv
    } -match glob -result {1 {*missing_field.tsv:10: 3 fields under 4 columns}}

    test tables-5.6 {a grid with a hole fails} -body {
        refused hole.tsv
    } -match glob -result {1 {*hole.tsv: 3 rows for a grid of 4 points}}

    test tables-5.7 {a repeated grid point fails} -body {
        refused repeated.tsv
    } -match glob -result {1 {*repeated.tsv:10: the same grid point as line 8}}

    test tables-5.8 {a header without axes fails} -body {
        refused no_axes.tsv
    } -match glob -result {1 {*no_axes.tsv: header has no axes}}

    test tables-5.9 {a small good table reads and interpolates} -body {
        set table [lubnis::lookup::load [file join $cases tables_bad good.tsv]]
        list [lubnis::lookup::value $table id {vgs 0.5 l 1}] [lubnis::lookup::value $table gm {vgs 1 l 1.5}]
    } -result {1.5 6.0}

    test tables-5.10 {an axis value written two ways fails} -body {
        refused two_spellings.tsv
    } -match glob -result {1 {*two_spellings.tsv: l 1* is written both as 1* and as 1*}}

    # GM/ID QUERIES
    test tables-6.1 {the g_m/I_D of a grid point returns that point} -body {
        set row [dict get [rows [file join $reduced nfet_g5v0d10v5_tt.tsv]] {1.2 1.6 0.0 1.0}]
        set target [expr {[dict get $row gm] / [dict get $row id]}]
        set found [lubnis::lookup::gm_id [reduced nfet_g5v0d10v5] $target 1 1.6 0]
        list [expr {abs([dict get $found vgs] - 1.2) < 1e-9}] [near [dict get $found id] [dict get $row id] 1e-9]
    } -result {1 1}

    test tables-6.2 {between grid points the answer has the target g_m/I_D and the hand figures} -body {
        set found [lubnis::lookup::gm_id [reduced pfet_g5v0d10v5] 8.0 0.5 1.6 0]
        set figures [dict get $found figures]
        set hand_ft [expr {[dict get $figures gm] / (2 * acos(-1) * [dict get $figures cgg])}]
        list [near [dict get $found gm_id] 8.0 1e-9] \
            [near [dict get $found ft] $hand_ft 1e-12] \
            [near [dict get $found cgg_gm] [expr {[dict get $figures cgg] / [dict get $figures gm]}] 1e-12] \
            [near [dict get $found gm_gds] [expr {[dict get $figures gm] / [dict get $figures gds]}] 1e-12]
    } -result {1 1 1 1}

    test tables-6.3 {a higher g_m/I_D lies at a lower vgs} -body {
        set weak [dict get [lubnis::lookup::gm_id [reduced nfet_g5v0d10v5] 12.0 1] vgs]
        set strong [dict get [lubnis::lookup::gm_id [reduced nfet_g5v0d10v5] 4.0 1] vgs]
        expr {$weak < $strong}
    } -result 1

    test tables-6.4 {a g_m/I_D above the device's greatest fails} -body {
        lubnis::lookup::gm_id [reduced nfet_g5v0d10v5] 80.0 1
    } -returnCodes error -match glob -result {g_m/I_D of 80.0 is above the greatest, * S/A, at L 1}

    test tables-6.5 {a g_m/I_D below the least fails} -body {
        lubnis::lookup::gm_id [reduced nfet_g5v0d10v5] 0.1 1
    } -returnCodes error -match glob -result {g_m/I_D of 0.1 is below the least, *}

    test tables-6.6 {a g_m/I_D answer against an operating point at its vgs, to 3 %} -body {
        set found [lubnis::lookup::gm_id [built nfet_g5v0d10v5 tt] 10.0 1 1.65 0]
        set instance [lubnis::tables::device_line nfet_g5v0d10v5 1 "d g 0 0" 1]
        set text "vg g 0 [dict get $found vgs]\nvd d 0 1.65\n$instance\n.control\nop\n"
        append text "let density = [lubnis::tables::parameter nfet_g5v0d10v5 1 id] / 6.5\n"
        append text "let ratio = [lubnis::tables::parameter nfet_g5v0d10v5 1 gm] / [lubnis::tables::parameter nfet_g5v0d10v5 1 id]\n"
        append text "print density ratio\n.endc\n.end\n"
        set log [simulate gm_id_operating_point tt $text]
        list [near [dict get $found id] [printed $log density] 0.03] [near 10.0 [printed $log ratio] 0.03]
    } -result {1 1}

    # COMMAND LINE QUERIES
    proc query {arguments} {
        variable lubnis
        list [catch {exec $lubnis {*}$arguments 2>@1} message] $message
    }

    test tables-6.7 {lubnis lookup prints every figure of a point} -body {
        lassign [query [list lookup [file join $reduced nfet_g5v0d10v5_tt.tsv] vgs=1.2 vds=1.6 vsb=0 l=1]] status text
        set row [dict get [rows [file join $reduced nfet_g5v0d10v5_tt.tsv]] {1.2 1.6 0.0 1.0}]
        regexp -line {^gm = (\S+)$} $text -> gm
        list $status [llength [split $text \n]] [near $gm [dict get $row gm] 1e-5]
    } -result {0 13 1}

    test tables-6.8 {lubnis lookup fails on a missing, garbled or columnless table} -body {
        lmap name {missing.tsv garbled_value.tsv missing_axis.tsv} {
            lindex [query [list lookup [file join $cases tables_bad $name] vgs=0 l=1]] 0
        }
    } -result {1 1 1}

    test tables-6.9 {lubnis lookup fails on an unknown or non-numeric setting} -body {
        list [query [list lookup [file join $cases tables_bad good.tsv] vgs=0 width=1]] \
            [query [list lookup [file join $cases tables_bad good.tsv] vgs=low l=1]]
    } -match glob -result {{1 {lubnis: cannot read width=1 *}} {1 {lubnis: vgs is low, not a number*}}}

    test tables-6.10 {lubnis trip prints the trip point of the lookup} -body {
        set nmos [file join $reduced nfet_g5v0d10v5_tt.tsv]
        set pmos [file join $reduced pfet_g5v0d10v5_tt.tsv]
        lassign [query [list trip $nmos $pmos wn=26 wp=66 ln=1 lp=1 vdd=3.2]] status text
        regexp {trip_v = (\S+)} $text -> trip
        list $status [near $trip [lubnis::lookup::trip_point [reduced nfet_g5v0d10v5] [reduced pfet_g5v0d10v5] 26 66 1 1 3.2] 1e-5]
    } -result {0 1}

    # TRIP POINTS
    test tables-7.1 {the currents balance at the trip point} -body {
        set nmos [reduced nfet_g5v0d10v5]
        set pmos [reduced pfet_g5v0d10v5]
        set trip [lubnis::lookup::trip_point $nmos $pmos 26 66 1 1 3.2]
        set rest [expr {3.2 - $trip}]
        set down [expr {26 * [lubnis::lookup::value $nmos id [list vgs $trip vds $trip vsb 0 l 1]]}]
        set up [expr {66 * [lubnis::lookup::value $pmos id [list vgs $rest vds $rest vsb 0 l 1]]}]
        near $down $up 1e-6
    } -result 1

    test tables-7.2 {a wider NMOS lowers the trip point, a wider PMOS raises it} -body {
        set nmos [reduced nfet_g5v0d10v5]
        set pmos [reduced pfet_g5v0d10v5]
        set balanced [lubnis::lookup::trip_point $nmos $pmos 26 66 1 1 3.2]
        set strong_n [lubnis::lookup::trip_point $nmos $pmos 66 26 1 1 3.2]
        set strong_p [lubnis::lookup::trip_point $nmos $pmos 13 132 1 1 3.2]
        list [expr {$strong_n < $balanced}] [expr {$strong_p > $balanced}]
    } -result {1 1}

    test tables-7.3 {tables of two corners cannot make one inverter} -body {
        lubnis::lookup::trip_point [reduced nfet_g5v0d10v5] [built pfet_g5v0d10v5 ss_hot] 26 66 1 1 3.2
    } -returnCodes error -result {the NMOS table is tt and the PMOS table ss_hot}

    # Trip point of inverter 1 from the tables against a DC sweep of the
    # inverter_pair schematic at the same corner, to 10 mV.
    proc swept_trip {corner} {
        variable root
        variable output
        set folder [file join $output netlist]
        if {![file exists [file join $folder inverter_pair.spice]]} {
            file mkdir [file join $folder home]
            exec env -u LUBNIS_DESIGN HOME=[file join $folder home] LUBNIS_NETLIST_DIR=$folder \
                bash [file join $root xschem netlist.sh] inverter_pair 2>@1
        }
        set text ".include [file join $folder inverter_pair.spice]\n"
        append text "vdd vdd 0 3.3\nvss vss 0 0\nvin gate1 0 0\nvin2 gate2 0 0\n"
        append text "xdut gate1 tank gate2 port vdd vss inverter_pair\n"
        append text ".control\ndc vin 0 3.3 0.001\nlet difference = v(tank) - v(gate1)\n"
        append text "meas dc trip when difference = 0\n.endc\n.end\n"
        printed [simulate swept_trip_$corner $corner $text] trip
    }

    foreach corner {tt ff_cold ss_hot} {
        test tables-7.4.$corner "trip point from the tables within 10 mV of a DC sweep at $corner" -body {
            set design [lubnis::design::load [file join $root design neg_inductor.tcl]]
            set sizes [lubnis::design::cell $design inverter_pair inverter1]
            set table_trip [lubnis::lookup::trip_point [built nfet_g5v0d10v5 $corner] [built pfet_g5v0d10v5 $corner] \
                [dict get $sizes wn] [dict get $sizes wp] [dict get $sizes l] [dict get $sizes l] 3.3]
            set swept [swept_trip $corner]
            expr {abs($table_trip - $swept) < 0.010 ? "within" : "table $table_trip, sweep $swept"}
        } -result within
    }

    # TABLE POINTS AGAINST A SECOND SIMULATION
    foreach corner {tt ss_hot} {
        foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
            foreach point {{vgs 1.55 vds 1.6 vsb 0 l 1} {vgs 1.2 vds 0.8 vsb 0.5 l 0.5}} {
                test tables-8.$device.$corner.[dict get $point l] \
                    "$device table point $point at $corner against an operating point and AC run" -body {
                    compare $device $corner $point
                } -result {}
            }
        }
    }

    # VARACTOR
    # The same varactor at one bias, AC at 100 MHz, against the table. In
    # strong inversion its capacitance is near the oxide's, 3.9 e0 / 11.75 nm.
    proc varactor_second {corner vgs vbs length} {
        set width [dict get $lubnis::tables::finger varactor]
        set instance [lubnis::tables::device_line varactor 1 "terminal gate terminal well" $length]
        set text "vwell well 0 0\nvterminal terminal 0 [expr {-$vbs}]\nvgate gate terminal dc $vgs ac 1\n$instance\n"
        append text ".control\nac lin 1 100meg 100meg\nlet admittance = -i(vgate)\n"
        append text "let re_y = real(admittance)\nlet im_y = imag(admittance)\nprint re_y im_y\n.endc\n.end\n"
        set log [simulate [string map {. _ - m} "varactor_${corner}_${vgs}_${vbs}_$length"] $corner $text]
        set g [printed $log re_y]
        set b [printed $log im_y]
        set omega [expr {2.0 * acos(-1) * 100e6}]
        set magnitude [expr {$g * $g + $b * $b}]
        set resistance [expr {$g / $magnitude}]
        set reactance [expr {-$b / $magnitude}]
        set area [expr {$width * $length}]
        dict create c [expr {-1.0 / ($omega * $reactance) / $area}] r [expr {$resistance * $area}]
    }

    foreach corner {tt ss_hot} {
        foreach bias {{-1.8 0 4.1} {1.5 3.6 1}} {
            test tables-9.1.$corner.[join $bias _] "varactor table point $bias at $corner against an AC run" -body {
                set table [lubnis::lookup::values [built varactor $corner] \
                    [dict create vgs [lindex $bias 0] vbs [lindex $bias 1] l [lindex $bias 2]]]
                set other [varactor_second $corner {*}$bias]
                list [near [dict get $table c] [dict get $other c] 0.01] [near [dict get $table r] [dict get $other r] 0.01]
            } -result {1 1}
        }
    }

    test tables-9.2 {the inverted varactor's capacitance is within 10 % of the oxide's} -body {
        set oxide [expr {3.9 * 8.854e-12 / 11.75e-9 * 1e-12}]
        set c [lubnis::lookup::value [built varactor tt] c {vgs -3.3 vbs 0 l 4.1}]
        near $c $oxide 0.10
    } -result 1

    test tables-9.3 {vtune at 3.3 V gives more capacitance than at 0 V with the tank at 1.55 V} -body {
        set table [built varactor tt]
        set high [lubnis::lookup::value $table c {vgs -1.75 vbs 0 l 4.1}]
        set low [lubnis::lookup::value $table c {vgs 1.55 vbs 3.3 l 4.1}]
        expr {$high / $low > 2.0}
    } -result 1

    # JUNCTIONS
    # The inner finger's areas and perimeters against the middle finger of a
    # three-finger device that Magic draws and extracts.
    test tables-10.1 {the unit finger's junctions are those Magic extracts} -body {
        set folder [file join $output magic]
        file delete -force $folder
        file mkdir $folder
        set script [file join $folder fingers.tcl]
        set channel [open $script w]
        puts $channel "drc off\nload fingers -silent\ntech unlock *\nsnap internal"
        set x 0
        foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
            set width [dict get $lubnis::tables::finger $device]
            puts $channel "box values ${x}um 0 ${x}um 0"
            puts $channel "magic::gencell sky130::sky130_fd_pr__$device [string index $device 0]1 w $width l 1 nf 3 guard 0 full_metal 1"
            incr x 100
        }
        puts $channel "select top cell\nextract all\next2spice lvs\next2spice -o fingers.spice\nquit -noprompt"
        close $channel
        set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
        set here [pwd]
        cd $folder
        try {
            exec magic -dnull -noconsole -rcfile $rc $script </dev/null >magic.out 2>@1
        } finally {
            cd $here
        }
        set channel [open [file join $folder fingers.spice]]
        set text [read $channel]
        close $channel
        set wrong {}
        foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
            set width [dict get $lubnis::tables::finger $device]
            set expected [lubnis::tables::junctions $width]
            set inner {}
            foreach line [split $text \n] {
                if {![regexp "sky130_fd_pr__$device ad=(\\S+) pd=(\\S+) as=(\\S+) ps=(\\S+) w=$width" $line -> ad pd as ps]} {
                    continue
                }
                if {$ad == $as} {
                    lappend inner [dict create ad $ad as $as pd $pd ps $ps]
                }
            }
            if {[llength $inner] != 1} {
                lappend wrong "$device: [llength $inner] inner fingers"
                continue
            }
            dict for {key value} [lindex $inner 0] {
                if {abs($value - [dict get $expected $key]) > 1e-6} {
                    lappend wrong "$device $key $value against [dict get $expected $key]"
                }
            }
        }
        return $wrong
    } -result {}

    # TABLE CACHE
    # Every case works on copies in its own folder under build/tests, so no
    # cache is written beside the committed tables.
    variable parses 0

    proc cache_folder {name args} {
        variable output
        set folder [file join $output cache $name]
        file delete -force $folder
        file mkdir $folder
        foreach source $args {
            file copy $source $folder
        }
        return $folder
    }

    proc bytes {path} {
        set channel [open $path rb]
        set content [read $channel]
        close $channel
        return $content
    }

    proc overwrite {path content} {
        set channel [open $path wb]
        puts -nonewline $channel $content
        close $channel
    }

    # Counts the parses of a .tsv, to tell a load from the cache apart.
    proc counted {args} {
        variable parses
        incr parses
    }

    proc count_parses {} {
        variable parses 0
        trace add execution ::lubnis::lookup::load enter [namespace code counted]
    }

    proc stop_counting {} {
        trace remove execution ::lubnis::lookup::load enter [namespace code counted]
    }

    # What differs between two loaded tables, doubles compared bit for bit.
    proc differences {cached parsed} {
        set wrong {}
        if {[dict keys $cached] ne [dict keys $parsed]} {
            lappend wrong keys
        }
        foreach key {path header axes strides figures} {
            if {[dict get $cached $key] ne [dict get $parsed $key]} {
                lappend wrong $key
            }
        }
        foreach key {grid data} {
            if {[dict keys [dict get $cached $key]] ne [dict keys [dict get $parsed $key]]} {
                lappend wrong "$key names"
                continue
            }
            dict for {name values} [dict get $parsed $key] {
                if {[binary format q* [dict get $cached $key $name]] ne [binary format q* $values]} {
                    lappend wrong "$key $name"
                }
            }
        }
        return $wrong
    }

    # Builds the cache of the reduced varactor table, spoils it with an edit
    # of its bytes and loads again. Returns the status, the message and
    # whether the spoiled cache was left as it was.
    proc spoiled_cache {name edit} {
        variable reduced
        set folder [cache_folder $name [file join $reduced varactor_tt.tsv]]
        set path [file join $folder varactor_tt.tsv]
        set cache [file join $folder varactor_tt.cache]
        lubnis::tables::load $path
        overwrite $cache [apply [list content $edit [namespace current]] [bytes $cache]]
        set spoiled [bytes $cache]
        set status [catch {lubnis::tables::load $path} message]
        list $status $message [expr {[bytes $cache] eq $spoiled}]
    }

    # Edits the text header and writes a matching header crc, so that the
    # checks behind the crc are reached.
    proc resealed {content from to} {
        set end [string first "\nheader_crc " $content]
        set text [string map [list $from $to] [string range $content 0 $end]]
        set rest [string range $content [expr {[string first \n $content [expr {$end + 1}]] + 1}] end]
        return "${text}header_crc [zlib crc32 $text]\n$rest"
    }

    set built_line "rebuilt *varactor_tt.cache, because there was none\n"
    set garbled_tail "; delete it and the next load rebuilds it from *varactor_tt.tsv, or rewrite the tables with lubnis tables"

    test tables-11.1 {a value edited in place, same size, rebuilds the cache and is read} -body {
        set folder [cache_folder edited [file join $reduced varactor_tt.tsv]]
        set path [file join $folder varactor_tt.tsv]
        lubnis::tables::load $path
        set before [bytes $path]
        overwrite $path [string map {3.01449e-15 3.01448e-15} $before]
        set table [lubnis::tables::load $path]
        list [expr {[file size $path] == [string length $before]}] \
            [expr {[zlib crc32 [bytes $path]] != [zlib crc32 $before]}] \
            [lubnis::lookup::value $table c {vgs -3.3 vbs 0 l 1}] \
            [lubnis::lookup::value [lubnis::tables::load $path] c {vgs -3.3 vbs 0 l 1}]
    } -match glob -result {1 1 3.01448e-15 3.01448e-15} \
        -errorOutput "${built_line}rebuilt *varactor_tt.cache, because *varactor_tt.tsv has changed\n"

    test tables-11.2 {a .tsv that gained a repeated row fails as the parser does} -body {
        set folder [cache_folder gained [file join $reduced varactor_tt.tsv]]
        set path [file join $folder varactor_tt.tsv]
        lubnis::tables::load $path
        set text [bytes $path]
        overwrite $path "$text[lindex [split [string trim $text] \n] end]\n"
        catch {lubnis::lookup::load $path} parser
        list [catch {lubnis::tables::load $path} message] [expr {$message eq $parser}] $message
    } -match glob -result {1 1 {*varactor_tt.tsv:155: the same grid point as line 154}} -errorOutput $built_line

    test tables-11.3 {a .tsv that lost a row fails as the parser does} -body {
        set folder [cache_folder lost [file join $reduced varactor_tt.tsv]]
        set path [file join $folder varactor_tt.tsv]
        lubnis::tables::load $path
        overwrite $path [join [lrange [split [bytes $path] \n] 0 end-2] \n]\n
        catch {lubnis::lookup::load $path} parser
        list [catch {lubnis::tables::load $path} message] [expr {$message eq $parser}] $message
    } -match glob -result {1 1 {*varactor_tt.tsv: 137 rows for a grid of 138 points}} -errorOutput $built_line

    test tables-11.4 {rows that widen the grid, then their removal, each rebuild the cache} -body {
        set folder [cache_folder widened [file join $cases tables_bad good.tsv]]
        set path [file join $folder good.tsv]
        lubnis::tables::load $path
        set before [bytes $path]
        overwrite $path "${before}2\t1\t5\t10\n2\t2\t6\t12\n"
        set wide [lubnis::tables::load $path]
        overwrite $path $before
        set narrow [lubnis::tables::load $path]
        list [dict get $wide grid vgs] [lubnis::lookup::value $wide id {vgs 2 l 2}] [dict get $narrow grid vgs]
    } -match glob -result {{0.0 1.0 2.0} 6.0 {0.0 1.0}} \
        -errorOutput "rebuilt *good.cache, because there was none\nrebuilt *good.cache, because *good.tsv has changed\nrebuilt *good.cache, because *good.tsv has changed\n"

    test tables-11.5 {a cache one byte short fails, names the file and is left as it was} -body {
        spoiled_cache short {string range $content 0 end-1}
    } -match glob -result "1 {table cache *varactor_tt.cache is garbled: the payload is 2207 bytes, 276 values need 2208$garbled_tail} 1" \
        -errorOutput $built_line

    test tables-11.6 {a cache one byte long fails} -body {
        spoiled_cache long {string cat $content x}
    } -match glob -result "1 {table cache *varactor_tt.cache is garbled: the payload is 2209 bytes, 276 values need 2208$garbled_tail} 1" \
        -errorOutput $built_line

    test tables-11.7 {a cache cut inside its text header fails} -body {
        spoiled_cache header_cut {string range $content 0 99}
    } -match glob -result "1 {table cache *varactor_tt.cache is garbled: the header has no header_crc line$garbled_tail} 1" \
        -errorOutput $built_line

    test tables-11.8 {one payload byte changed fails} -body {
        spoiled_cache payload_byte {
            string replace $content end-100 end-100 [format %c [expr {[scan [string index $content end-100] %c] ^ 1}]]
        }
    } -match glob -result "1 {table cache *varactor_tt.cache is garbled: the payload crc is wrong$garbled_tail} 1" \
        -errorOutput $built_line

    test tables-11.9 {a changed header value and an unreadable header line fail} -body {
        list [lrange [spoiled_cache header_value {string map {"header corner tt" "header corner ts"} $content}] 1 2] \
            [lrange [spoiled_cache header_line {string map {"\npoints " "\npoints: "} $content}] 1 2]
    } -match glob -result [list "{table cache *varactor_tt.cache is garbled: the header crc is wrong$garbled_tail} 1" \
        "{table cache *varactor_tt.cache is garbled: cannot read header line *$garbled_tail} 1"] \
        -errorOutput $built_line$built_line

    test tables-11.10 {an unknown version and a file that is no cache fail} -body {
        list [lindex [spoiled_cache version {string map {"lubnis-table-cache 1\n" "lubnis-table-cache 2\n"} $content}] 1] \
            [lindex [spoiled_cache tsv_text {return "# table: varactor\n"}] 1]
    } -match glob -result [list "table cache *varactor_tt.cache is garbled: unknown version 2, this reader knows 1$garbled_tail" \
        "table cache *varactor_tt.cache is garbled: the first line is not lubnis-table-cache and a version$garbled_tail"] \
        -errorOutput $built_line$built_line

    test tables-11.11 {counts that do not match the grid fail behind a good header crc} -body {
        lmap {from to} {"\npoints 138\n" "\npoints 137\n" "\nvalues 276\n" "\nvalues 277\n" "\nstrides 1 23 69\n" "\nstrides 1 23 68\n"} {
            lrange [spoiled_cache counts "resealed \$content [list $from] [list $to]"] 0 1
        }
    } -match glob -result [list "1 {table cache *garbled: 137 points for a grid of 138$garbled_tail}" \
        "1 {table cache *garbled: 277 values for 2 figures on 138 points$garbled_tail}" \
        "1 {table cache *garbled: strides 1 23 68 do not match the grid$garbled_tail}"] \
        -errorOutput $built_line$built_line$built_line

    test tables-11.12 {a missing cache is rebuilt, and the next load reads it without parsing} -setup {
        count_parses
    } -body {
        set folder [cache_folder missing [file join $reduced nfet_g5v0d10v5_tt.tsv]]
        set path [file join $folder nfet_g5v0d10v5_tt.tsv]
        set first [lubnis::tables::load $path]
        set exists [file exists [file join $folder nfet_g5v0d10v5_tt.cache]]
        set second [lubnis::tables::load $path]
        list $exists $parses [differences $second $first]
    } -cleanup {
        stop_counting
    } -match glob -result {1 1 {}} -errorOutput "rebuilt *nfet_g5v0d10v5_tt.cache, because there was none\n"

    test tables-11.13 {each reduced table from its cache equals the parsed table exactly} -setup {
        count_parses
    } -body {
        set devices {nfet_g5v0d10v5 pfet_g5v0d10v5 varactor}
        set folder [cache_folder exact {*}[lmap device $devices {file join $reduced ${device}_tt.tsv}]]
        set wrong {}
        foreach device $devices {
            set path [file join $folder ${device}_tt.tsv]
            set parsed [lubnis::lookup::load $path]
            lubnis::tables::write_cache $path $parsed
            set cached [lubnis::tables::load $path]
            foreach difference [differences $cached $parsed] {
                lappend wrong "$device $difference"
            }
        }
        list $wrong $parses
    } -cleanup {
        stop_counting
    } -result {{} 3} -errorOutput {}

    test tables-11.14 {with a cache in place, a missing or garbled .tsv fails as the parser does} -body {
        set folder [cache_folder bad_source [file join $cases tables_bad good.tsv]]
        set path [file join $folder good.tsv]
        lubnis::tables::write_cache $path [lubnis::lookup::load $path]
        file rename $path $path.kept
        set missing [list [catch {lubnis::tables::load $path} message] $message]
        file copy [file join $cases tables_bad garbled_value.tsv] $path
        catch {lubnis::lookup::load $path} parser
        list $missing [catch {lubnis::tables::load $path} message] [expr {$message eq $parser}]
    } -match glob -result {{1 {no table at *good.tsv}} 1 1} -errorOutput {}

    test tables-11.15 {a cache that cannot be written still gives the parsed table} -body {
        set folder [cache_folder unwritable [file join $reduced varactor_tt.tsv]]
        set path [file join $folder varactor_tt.tsv]
        set cache [file join $folder varactor_tt.cache]
        file mkdir [file join $cache.[pid].partial blocked]
        set table [lubnis::tables::load $path]
        list [differences $table [lubnis::lookup::load $path]] [file exists $cache]
    } -match glob -result {{} 0} \
        -errorOutput "cannot write *varactor_tt.cache: *; *varactor_tt.tsv was read without it\n"

    test tables-11.16 {a changed parser rebuilds the cache} -setup {
        set arguments [info args ::lubnis::lookup::load]
        set body [info body ::lubnis::lookup::load]
    } -body {
        set folder [cache_folder parser [file join $reduced varactor_tt.tsv]]
        set path [file join $folder varactor_tt.tsv]
        lubnis::tables::load $path
        proc ::lubnis::lookup::load $arguments "$body\n"
        lubnis::tables::load $path
        return
    } -cleanup {
        proc ::lubnis::lookup::load $arguments $body
    } -match glob -errorOutput "${built_line}rebuilt *varactor_tt.cache, because lubnis::lookup::load has changed\n"

    test tables-11.17 {write_cache refuses a table whose figure is short of the grid} -body {
        set folder [cache_folder short_figure [file join $cases tables_bad good.tsv]]
        set path [file join $folder good.tsv]
        set table [lubnis::lookup::load $path]
        dict set table data gm [lrange [dict get $table data gm] 0 end-1]
        list [catch {lubnis::tables::write_cache $path $table} message] $message \
            [file exists [file join $folder good.cache]]
    } -match glob -result {1 {cannot cache *good.tsv: gm has 3 values for a grid of 4 points} 0}

    test tables-11.18 {lubnis tables leaves a cache beside each table, read without parsing} -setup {
        count_parses
    } -body {
        set result [command cached {--corners tt --grid coarse}]
        set folder [file join $output cached]
        foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5 varactor} {
            lubnis::tables::load [file join $folder ${device}_tt.tsv]
        }
        list [lindex $result 0] [lsort [glob -nocomplain -directory $folder -tails *.cache *.partial]] $parses
    } -cleanup {
        stop_counting
    } -result {0 {nfet_g5v0d10v5_tt.cache pfet_g5v0d10v5_tt.cache varactor_tt.cache} 0} -errorOutput {}

    test tables-11.19 {axis values of 17 digits, a negative zero and a non-ASCII header read back exactly} -body {
        set folder [cache_folder digits]
        set path [file join $folder digits.tsv]
        set channel [open $path w]
        puts $channel "# table: nfet_g5v0d10v5\n# generator: written for tests/tables.test\n# kit: sky130A\n# corner: tt"
        puts $channel "# temp: 27 \u00b0C\n# axes: vgs\n# units: V A/um\nvgs\tid\n-0\t1\n0.30000000000000004\t2\n1.0000000000000002\t-0"
        close $channel
        lubnis::tables::load $path
        set cached [lubnis::tables::load $path]
        list [differences $cached [lubnis::lookup::load $path]] [dict get $cached header temp]
    } -result [list {} "27 \u00b0C"] -match glob -errorOutput "rebuilt *digits.cache, because there was none\n"

    test tables-11.20 {write_cache refuses a table read from another .tsv} -body {
        set folder [cache_folder other_table [file join $cases tables_bad good.tsv] [file join $reduced varactor_tt.tsv]]
        set path [file join $folder good.tsv]
        set table [lubnis::lookup::load [file join $folder varactor_tt.tsv]]
        list [catch {lubnis::tables::write_cache $path $table} message] $message \
            [file exists [file join $folder good.cache]]
    } -match glob -result {1 {cannot cache *good.tsv: the table was read from *varactor_tt.tsv} 0}

    test tables-11.21 {a path that ends in .cache is refused and left as it was} -body {
        set folder [cache_folder cache_suffix [file join $cases tables_bad good.tsv]]
        set path [file join $folder good.cache]
        file rename [file join $folder good.tsv] $path
        set before [bytes $path]
        list [catch {lubnis::tables::load $path} message] $message [expr {[bytes $path] eq $before}]
    } -match glob -result {1 {*good.cache is a cache, not a table} 1} -errorOutput {}

    cleanupTests
}
namespace delete lubnis::test::tables
