package require tcltest 2.5

foreach file {spec ngspice tables lookup polynomial gyrator design matrix passives netlist confirm nodal workers rules mismatch size} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::size {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests size]
    variable tables [file join $root build tables]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    file delete -force $output
    file mkdir $output
    variable targets [lubnis::size::load_targets [file join $root targets neg_inductor.tcl] $root]
    variable rows [dict get $targets resolved_rows]
    variable committed [lubnis::design::load [file join $root design neg_inductor.tcl]]
    variable start [lubnis::design::load [file join $root targets starts replica_full.tcl]]

    # HELPERS
    proc failure {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    proc write {name text} {
        variable output
        set path [file join $output $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # The default targets with some keys replaced.
    proc targets_text {replacements} {
        variable root
        set text [read_text [file join $root targets neg_inductor.tcl]]
        foreach {old new} $replacements {
            if {[string first $old $text] < 0} {
                error "the targets have no $old"
            }
            set text [string map [list $old $new] $text]
        }
        return $text
    }

    # One condition, no mismatch cases, one variable and one round.
    proc small_targets {name {replacements {}}} {
        set text [targets_text [concat {
            {conditions all} {conditions {tt}}
            {decay_conditions {ff_cold ss_hot ss_hot_3v0 ss_hot_3v6}} {decay_conditions {}}
            {seeds {1 30}} {seeds {1 2}}
            {rounds 5 more 6} {rounds 1 more 0}
        } $replacements]]
        set text [regsub {cases \{\n.*?\n        \}\n        rows} $text "cases {}\n        rows"]
        set text [regsub {(tank_hold \{\n            starts \{)[^\}]*\}} $text "\\1targets/starts/replica_full.tcl\}"]
        set text [regsub {(\n                inverter1_width [^\n]*)\n.*?(\n            \}\n        \}\n        plain)} $text {\1\2}]
        set text [regsub {repair \{[^\}]*\}} $text {repair {inverter1_width}}]
        write $name $text
    }

    proc entry {row value} {
        variable rows
        list $row tt $value [lubnis::size::margin [dict get $rows $row] $value] {}
    }

    # MARGINS
    test size-1.1 {a value just past each limit has a negative margin, one just inside a positive one} -body {
        set found {}
        foreach {row inside outside} {
            tuning_ratio 1.5001 1.4999 flatness 14.999 15.001 q_band 3.0001 2.9999
            decay 199.99 200.01 supply_current 5.999 6.001 cascode 0.0001 -0.0001
        } {
            lappend found $row [expr {[lindex [entry $row $inside] 3] > 0}] [expr {[lindex [entry $row $outside] 3] < 0}]
        }
        return $found
    } -result {tuning_ratio 1 1 flatness 1 1 q_band 1 1 decay 1 1 supply_current 1 1 cascode 1 1}

    test size-1.2 {margins are relative to the limit, the cascode's to its scale} -body {
        list [format %.4f [lindex [entry q_band 3.6] 3]] [format %.4f [lindex [entry flatness 12] 3]] \
            [format %.4f [lindex [entry cascode -0.05] 3]]
    } -result {0.2000 0.2000 -0.2500}

    test size-1.3 {the worst is the least margin whichever order the conditions come in} -body {
        set first {{q_band tt 3.5 0.1667 {}} {q_band ff_cold 3.2 0.0667 {}} {flatness tt 14 0.0667 {}}}
        set second [lreverse $first]
        list [lrange [lubnis::size::worst $first] 0 1] [lrange [lubnis::size::worst $second] 0 1] \
            [lrange [lubnis::size::worst {{flatness ss_hot 16 -0.0667 {}} {q_band tt 2 -0.3333 {}}}] 0 1] \
            [lrange [lubnis::size::worst {{q_band tt 2 -0.3333 {}} {flatness ss_hot 16 -0.0667 {}}}] 0 1]
    } -result {{q_band ff_cold} {flatness tt} {q_band tt} {q_band tt}}

    test size-1.4 {a candidate beats another on its least margin, then the next} -body {
        list [lubnis::size::better {0.1 0.2 0.3} {0.05 0.9 0.9}] [lubnis::size::better {0.05 0.9 0.9} {0.1 0.2 0.3}] \
            [lubnis::size::better {0.1 0.3 0.3} {0.1 0.2 0.9}] [lubnis::size::better {0.1 0.2 0.3} {0.1 0.2 0.3}]
    } -result {1 0 1 0}

    test size-1.5 {the rows take their limits from the specification} -body {
        dict map {row entry} $rows {list [dict get $entry sense] [dict get $entry limit]}
    } -result {tuning_ratio {min 1.5} flatness {max 15} q_band {min 3} decay {max 200} supply_current {max 6} cascode {min 0.0}}

    test size-1.6 {a mismatch case judges only the mismatch rows, a plain form no cascode} -body {
        set figures [dict create tt {ratio 1.6 flat_dev_pct 10 q_min 4 decay_ns 50 idd_ma 3 cascode_margin 0.2} \
            tt_low {ratio 1.6 flat_dev_pct 10 q_min 4 decay_ns 50 idd_ma 3 cascode_margin 0.2}]
        set cases {tt {condition tt} tt_low {condition tt end 0.0 moves {tank -1}}}
        list [lmap entry [lubnis::size::margins $figures $rows tank_hold $cases {tuning_ratio flatness q_band cascode}] {lrange $entry 0 1}] \
            [llength [lubnis::size::margins $figures $rows plain $cases {tuning_ratio}]]
    } -result {{{tuning_ratio tt} {flatness tt} {q_band tt} {decay tt} {supply_current tt} {cascode tt} {tuning_ratio tt_low} {flatness tt_low} {q_band tt_low} {cascode tt_low}} 6}

    test size-1.7 {a failed evaluation or a missing figure is a margin of -1 with its reason} -body {
        set cases {tt {condition tt}}
        list [lindex [lubnis::size::margins {tt {failed {DC point not found}}} $rows plain $cases {}] 0] \
            [lindex [lubnis::size::margins {tt {ratio 1.6}} $rows plain $cases {}] 1]
    } -result {{tuning_ratio tt {} -1.0 {DC point not found}} {flatness tt {} -1.0 {no flat_dev_pct}}}

    # TARGETS
    test size-2.1 {a missing, garbled or incomplete targets file fails with a clear message} -body {
        variable root
        join [list \
            [failure {lubnis::size::load_targets [file join $output none.tcl] $root}] \
            [failure {lubnis::size::load_targets [write garbled.tcl "dict create rows \{"] $root}] \
            [failure {lubnis::size::load_targets [write short.tcl "dict create rows {}"] $root}] \
            [failure {lubnis::size::load_targets [write unknown_condition.tcl [targets_text {{conditions all} {conditions {tt nowhere}}}]] $root}] \
            [failure {lubnis::size::load_targets [write bad_limit.tcl [targets_text {{limits {}} {limits {q_band {min three}}}}]] $root}] \
            [failure {lubnis::size::load_targets [write bad_range.tcl [targets_text {{range {0.5 4.0}} {range {1.5 4.0}}}]] $root}] \
            [failure {lubnis::size::load_targets [write bad_step.tcl [targets_text {{steps {1.2 1.08 1.03}} {steps {1.2 0.9}}}]] $root}] \
            [failure {lubnis::size::load_targets [write bad_repair.tcl [targets_text {{hold_switched hold_switch cascode1_width} {hold_switched hold_switch cascode_width}}]] $root}]] \n
    } -match glob -result [join {
        {1 {no targets file at */none.tcl}}
        {1 {*garbled.tcl: missing close-brace}}
        {1 {*short.tcl has no specification}}
        {1 {*unknown_condition.tcl: no condition nowhere (known: tt, ff_cold, *)}}
        {1 {*bad_limit.tcl: row q_band min is 'three', not a number}}
        {1 {*bad_range.tcl: variable reference_nmos range {1.5 4.0} does not hold its start}}
        {1 {*bad_step.tcl: search step 0.9 is not above 1}}
        {1 {*bad_repair.tcl: repair variable cascode_width is no variable of any form}}
    } \n]

    test size-2.2 {a limit in the targets stands in for the specification's} -body {
        set loaded [lubnis::size::load_targets [write ratio_ten.tcl [targets_text {{limits {}} {limits {tuning_ratio {min 10}}}}]] $root]
        dict get $loaded resolved_rows tuning_ratio
    } -result {model ratio sense min limit 10 scale 10 form {}}

    # DESIGN FROM VARIABLES
    test size-3.1 {a scale variable multiplies every size it names, a count adds fingers at the start's finger width, each finger then on the grid} -body {
        set variables [dict get $targets forms tank_hold variables]
        set design [lubnis::size::compose $start $variables {inverter1_width 1.25 varactor_fingers 2}]
        list [dict get $design inverter1 wn] [dict get $design replica1 wp] [dict get $design cascode1 wn] \
            [dict get $design varactor] [dict get $design inverter2 wn]
    } -result {16.26 41.26 32.52 {w 280 l 4.1 fingers 14} 13}

    test size-3.2 {every size of the committed point is on the kit's grid and within the generators' rules} -body {
        lubnis::rules::violations $committed
    } -result {}

    test size-3.3 {a composed point is quantised to the grid} -body {
        set variables [dict get $targets forms tank_hold variables]
        lubnis::rules::violations [lubnis::size::compose $start $variables {filter1_resistor 1.0371 hold_fixed 1.3333}]
    } -result {}

    # LAYOUT ALLOWANCE
    test size-4.1 {the allowance puts wiring on every pulsed net and each bottom plate on its net} -body {
        set amounts [lubnis::size::allowance $start 10e-15]
        set plate [lubnis::rules::bottom_plate [dict get $start filter1_capacitor w] [dict get $start filter1_capacitor l]]
        list [lsort [dict keys $amounts]] [lsort [lubnis::netlist::nets $start]] \
            [expr {abs([dict get $amounts gate1] - 10e-15 - $plate) < 1e-21}] [dict get $amounts port] \
            [expr {[dict get $amounts gate2] > 10e-15}] [dict get $amounts tank]
    } -result [list [lsort [lubnis::netlist::nets $start]] [lsort [lubnis::netlist::nets $start]] 1 10e-15 1 10e-15]

    test size-4.2 {a capacitor whose bottom plate the design puts on the port carries it there} -body {
        set turned $start
        dict set turned filter1_capacitor bottom port
        dict set turned filter2_capacitor bottom tank
        set amounts [lubnis::size::allowance $turned 10e-15]
        set first [lubnis::rules::bottom_plate [dict get $start filter1_capacitor w] [dict get $start filter1_capacitor l]]
        set second [lubnis::rules::bottom_plate [dict get $start filter2_capacitor w] [dict get $start filter2_capacitor l]]
        list [expr {abs([dict get $amounts port] - 10e-15 - $first) < 1e-21}] [dict get $amounts gate1] \
            [expr {abs([dict get $amounts tank] - 10e-15 - $second) < 1e-21}] [dict get $amounts gate2]
    } -result {1 10e-15 1 10e-15}

    test size-4.3 {the netlist turns a capacitor so the bottom plate lands where the design puts it} -body {
        set turned $start
        dict set turned filter1_capacitor bottom port
        list [lsearch -inline -regexp [split [lubnis::netlist::block $start] \n] {^xfilter1_capacitor}] \
            [lsearch -inline -regexp [split [lubnis::netlist::block $turned] \n] {^xfilter1_capacitor}] \
            [failure {dict set turned filter1_capacitor bottom tank; lubnis::netlist::block $turned}]
    } -result {{xfilter1_capacitor port gate1 sky130_fd_pr__cap_mim_m3_1 W=27.95 L=27.95 MF=1 m=1} {xfilter1_capacitor gate1 port sky130_fd_pr__cap_mim_m3_1 W=27.95 L=27.95 MF=1 m=1} {1 {design: filter1_capacitor bottom is tank, not port or gate1}}}

    test size-4.4 {a capacitor of count three is three capacitors of the same size} -body {
        lsearch -all -inline -regexp [split [lubnis::netlist::block $start] \n] {^xreplica2_capacitor}
    } -result {{xreplica2_capacitor_1 bias2 vss sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8 MF=1 m=1} {xreplica2_capacitor_2 bias2 vss sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8 MF=1 m=1} {xreplica2_capacitor_3 bias2 vss sky130_fd_pr__cap_mim_m3_1 W=28.8 L=28.8 MF=1 m=1}}

    test size-4.5 {the allowance adds the same capacitance to the model and to the netlist} -body {
        set amounts {port 1e-14 gate1 2.5e-14}
        set block [lubnis::netlist::loaded [lubnis::netlist::block $start] $amounts]
        list [lsearch -all -inline -regexp [split $block \n] {^c_allowance}] [lubnis::nodal::capacitors $amounts] \
            [failure {lubnis::netlist::loaded "no end" {port 1e-15}}]
    } -result {{{c_allowance_port port vss 1e-14} {c_allowance_gate1 gate1 vss 2.5e-14}} {{c port vss 1e-14} {c gate1 vss 2.5e-14}} {1 {the block has no .ends line}}}

    test size-4.6 {a capacitor count that is not a whole number of at least one, or an unknown size, fails to load} -body {
        variable root
        set text [read_text [file join $root targets starts replica_full.tcl]]
        list [failure {lubnis::design::load [write count_zero.tcl [string map {{count 3} {count 0}} $text]]}] \
            [failure {lubnis::design::load [write bottom_bad.tcl [string map {{w 27.95 l 27.95} {w 27.95 l 27.95 bottom Port}} $text]]}] \
            [failure {lubnis::design::load [write plate.tcl [string map {{w 27.95 l 27.95} {w 27.95 l 27.95 plate port}} $text]]}]
    } -match glob -result {{1 {*count_zero.tcl: replica2_capacitor count is 0}} {1 {*bottom_bad.tcl: filter1_capacitor bottom is Port}} {1 {*plate.tcl: filter1_capacitor has an unknown size plate}}}

    # OFFSETS
    # The adjoint's slope of the tank against a current into it, beside a
    # second DC solve with that current.
    test size-5.1 {offset currents move the tank by the asked voltage, and the adjoint slope matches a second DC solve} -body {
        set condition [dict get [lubnis::spec::conditions $root] tt]
        set loaded [lubnis::nodal::tables $tables tt $condition]
        set devices [lubnis::nodal::devices [lubnis::netlist::block $start $condition]]
        set passives [lubnis::passives::parameters $condition]
        set nominal [lubnis::nodal::solve_dc $devices $loaded $passives 3.3 0.0]
        set injections [lubnis::nodal::offset_currents $devices $loaded $passives 3.3 0.0 {tank -0.2 port 0.1}]
        set moved [lubnis::nodal::solve_dc $devices $loaded $passives 3.3 0.0 [dict get $nominal voltages] $injections]
        set small [lubnis::nodal::solve_dc $devices $loaded $passives 3.3 0.0 [dict get $nominal voltages] {tank 1e-8}]
        set index [dict get $nominal index]
        set count [llength [dict get $nominal jacobian]]
        set unit [lrepeat $count 0.0]
        lset unit [dict get $index tank] 1.0
        set response [lindex [lubnis::matrix::solve [dict get $nominal jacobian] [list $unit]] 0 [dict get $index tank]]
        set solved [expr {([dict get $small voltages tank] - [dict get $nominal voltages tank]) / 1e-8}]
        list [format %.4f [expr {[dict get $moved voltages tank] - [dict get $nominal voltages tank]}]] \
            [format %.4f [expr {[dict get $moved voltages port] - [dict get $nominal voltages port]}]] \
            [expr {abs($response / $solved - 1) < 1e-3}]
    } -result {-0.2000 0.1000 1}

    test size-5.2 {the spread of the tank is the root sum of the device shares, led by inverter 1 and its replica} -body {
        set condition [dict get [lubnis::spec::conditions $root] tt]
        set loaded [lubnis::nodal::tables $tables tt $condition]
        set devices [lubnis::nodal::devices [lubnis::netlist::block $start $condition]]
        set passives [lubnis::passives::parameters $condition]
        set dc [lubnis::nodal::solve_dc $devices $loaded $passives 3.3 0.0]
        set one [lubnis::nodal::offset_spread $devices $loaded $dc tank]
        set kit [lubnis::nodal::offset_spread $devices $loaded $dc tank {nmos 0.0082 pmos 0.012}]
        set total 0.0
        dict for {name share} [dict get $one shares] {
            set total [expr {$total + $share}]
        }
        set leaders [lrange [dict keys [lsort -stride 2 -index 1 -real -decreasing [dict get $kit shares]]] 0 3]
        list [expr {abs(sqrt($total) / [dict get $one sigma] - 1) < 1e-12}] \
            [expr {[dict get $kit sigma] < [dict get $one sigma] * 0.012 && [dict get $kit sigma] > [dict get $one sigma] * 0.0082}] \
            [lsort [lmap name $leaders {expr {[string match {x*inverter1_*} $name] || [string match {xreplica1*} $name]}}]]
    } -result {1 1 {1 1 1 1}}

    test size-5.3 {an unknown evaluation option or a negative allowance fails} -body {
        list [failure {lubnis::nodal::evaluate_options {spreads {tank}}}] \
            [failure {lubnis::nodal::evaluate_options {allowance {port -1e-15}}}]
    } -result {{1 {unknown evaluation option spreads (known: allowance, extra, injections, spread, thresholds)}} {1 {evaluation option allowance: port is -1e-15}}}

    test size-5.4 {the kit's threshold mismatch of both transistors is read from its globals} -body {
        lubnis::size::thresholds
    } -result {nmos 8.200e-03 pmos 1.200e-02}

    # CHECK
    proc stored {} {
        dict create coefficient 1.3 sigmas 3.5 allowance {wiring 10e-15 second 15e-15} cases {
            tt {ratio 1.8 flat_dev_pct 10.0 q_min 4.0 idd_ma 3.0 decay_ns 60.0 cascode_margin 0.3}
            ss_hot {ratio 1.6 flat_dev_pct 14.0 q_min 3.2 idd_ma 2.5 decay_ns 150.0 cascode_margin 0.3}
        }
    }

    proc compare {found} {
        variable rows
        lubnis::size::compare [stored] $found $rows tank_hold {tt {condition tt} ss_hot {condition ss_hot}} {} \
            {relative 0.002 absolute {flat_dev_pct 0.02 cascode_margin 0.001} decay 0.02} {ss_hot}
    }

    test size-6.1 {figures within their tolerance pass, one just past it fails} -body {
        set same [dict get [stored] cases]
        set inside $same
        dict set inside tt ratio [expr {1.8 * 1.0019}]
        dict set inside tt flat_dev_pct 10.019
        set past $same
        dict set past tt ratio [expr {1.8 * 1.0021}]
        set past_flat $same
        dict set past_flat tt flat_dev_pct 9.979
        list [compare $same] [compare $inside] [lindex [failure {compare $past}] 0] [lindex [failure {compare $past_flat}] 0]
    } -match glob -result {{size check: 11 figures at 2 cases within tolerance*} {size check: *} 1 1}

    test size-6.2 {a met margin that turns negative fails though its figure drifted within tolerance} -body {
        set found [dict get [stored] cases]
        set stored [stored]
        dict set stored cases ss_hot flat_dev_pct 14.99
        dict set found ss_hot flat_dev_pct 15.005
        variable rows
        failure {lubnis::size::compare $stored $found $rows tank_hold {tt {condition tt} ss_hot {condition ss_hot}} {} \
            {relative 0.002 absolute {flat_dev_pct 0.02 cascode_margin 0.001} decay 0.02} {ss_hot}}
    } -result {1 {size check failed:
flatness at ss_hot: margin +0.07 % turned -0.03 %}}

    test size-6.3 {decay from transients on a decay condition is not compared, elsewhere it is} -body {
        set found [dict get [stored] cases]
        dict set found ss_hot decay_ns 400.0
        set slow $found
        dict set slow tt decay_ns 62.0
        list [lindex [compare $found] 0] [failure {compare $slow}]
    } -result {size {1 {size check failed:
tt: decay_ns drifted from 60.0 to 62 (tolerance 1.2)}}}

    test size-6.4 {a missing case or figure fails} -body {
        set found [dict get [stored] cases]
        list [failure {compare [dict remove $found tt]}] [failure {compare [dict set found tt [dict remove [dict get $found tt] q_min]]}] \
            [failure {compare [dict set found tt {failed {DC point not found}}]}]
    } -result {{1 {size check failed:
tt: no figures}} {1 {size check failed:
tt: q_min not evaluated}} {1 {size check failed:
tt: DC point not found}}}

    test size-6.5 {the search's cache reads its own lines back and fails on a garbled one} -body {
        set good [write cache_good.tsv "0123456789ABCDEF0123456789abcdef\t{ratio 1.6 q_min 4.0}\n"]
        set bad [write cache_bad.tsv "0123456789ABCDEF0123456789abcdef\t{ratio 1.6 q_min}\n"]
        set count [lubnis::size::read_cache $good]
        set value [dict get $lubnis::size::cache 0123456789ABCDEF0123456789abcdef q_min]
        set failed [failure {lubnis::size::read_cache $bad}]
        lubnis::size::read_cache {}
        list $count $value [lindex $failed 0] [string match {*cache_bad.tsv: cannot read line: *} [lindex $failed 1]]
    } -result {1 4.0 1 1}

    test size-6.6 {the cache's digest follows each table's size, so a rebuilt table misses the cache} -body {
        file mkdir [file join $output tables_one] [file join $output tables_two]
        foreach {folder text} {tables_one "a b\n" tables_two "a b c\n"} {
            set channel [open [file join $output $folder nfet_tt.tsv] w]
            puts -nonewline $channel $text
            close $channel
            file mtime [file join $output $folder nfet_tt.tsv] 1700000000
        }
        list [expr {[lubnis::size::sources [file join $output tables_one]] eq [lubnis::size::sources [file join $output tables_two]]}] \
            [expr {[lubnis::size::sources [file join $output tables_one]] eq [lubnis::size::sources [file join $output tables_one]]}]
    } -result {0 1}

    # COMMAND
    test size-7.1 {--check on the committed point at one condition passes, and fails with a prediction edited past its tolerance} -body {
        set small [small_targets check.tcl]
        set text [read_text [file join $root design neg_inductor.tcl]]
        if {![regexp {\n            tt \{ratio (\S+) } $text -> ratio]} {
            error "the committed point has no tt ratio"
        }
        set edited [write edited.tcl [string map [list "tt \{ratio $ratio " "tt \{ratio [format %.6g [expr {$ratio * 1.0025}]] "] $text]]
        set passed [exec tclsh [file join $root bin lubnis] size --check --targets $small --jobs 1 --out [file join $output check] 2>@1]
        list [string match {size check: * figures at 1 cases within tolerance*} $passed] \
            [catch {exec tclsh [file join $root bin lubnis] size --check --targets $small --design $edited --jobs 1 --out [file join $output check] 2>@1} message] \
            [string match "*tt: ratio drifted from [format %.6g [expr {$ratio * 1.0025}]] to*" $message]
    } -result {1 1 1}

    test size-7.2 {a target that no point can meet exits non-zero, names the row and says so in the design point's first line} -body {
        set small [small_targets ratio_ten_small.tcl {{limits {}} {limits {tuning_ratio {min 10}}}}]
        set design [file join $output missed.tcl]
        list [catch {exec tclsh [file join $root bin lubnis] size --targets $small --design $design --forms tank_hold \
                --jobs 2 --out [file join $output missed] 2>@1} message] \
            [regexp {the best point misses tuning_ratio at tt by 8[0-9]\.[0-9] %} $message] \
            [string match "# MISSES tuning_ratio at tt *" [lindex [split [read_text $design] \n] 0]] \
            [dict get [lubnis::design::load $design] status]
    } -result {1 1 1 missed}

    test size-7.3 {a garbled or missing design point fails --check with a clear message} -body {
        set small [small_targets garbled_check.tcl]
        list [catch {exec tclsh [file join $root bin lubnis] size --check --targets $small \
                --design [file join $cases design_garbled.tcl] --jobs 1 --out [file join $output garbled] 2>@1} message] $message \
            [catch {exec tclsh [file join $root bin lubnis] size --check --targets $small \
                --design [file join $output nowhere.tcl] --jobs 1 --out [file join $output garbled] 2>@1} message] \
            [string match {*nowhere.tcl*} $message]
    } -match glob -result {1 {lubnis: *design_garbled.tcl*} 1 1}

    test size-7.4 {a design point without predictions fails --check} -body {
        set small [small_targets bare_check.tcl]
        list [catch {exec tclsh [file join $root bin lubnis] size --check --targets $small \
                --design [file join $root targets starts replica_full.tcl] --jobs 1 --out [file join $output bare] 2>@1} message] $message
    } -match glob -result {1 {lubnis: *replica_full.tcl has no predictions*}}

    cleanupTests
}
namespace delete lubnis::test::size
