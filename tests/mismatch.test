package require tcltest 2.5

foreach file {spec ngspice tables lookup design passives netlist confirm mismatch} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] lib lubnis $file.tcl]
}

namespace eval lubnis::test::mismatch {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable output [file join $root build tests mismatch]
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(PDK)]} {
        set ::env(PDK) sky130A
    }
    variable conditions [lubnis::spec::conditions $root]
    variable typical [dict create tt [dict get $conditions tt]]
    variable studied [lubnis::design::load [file join $root tests cases design_studied.tcl]]
    variable limits [lubnis::spec::limits [file join $root signoff neg_inductor.limits.toml]]
    variable runs [dict create]
    variable timings [dict create]
    file delete -force $output
    file mkdir $output

    # HELPERS
    # samples at tt, run once a key
    proc samples {key seeds} {
        variable output
        variable typical
        variable studied
        variable runs
        variable timings
        if {![dict exists $runs $key]} {
            set started [clock milliseconds]
            set figures [lubnis::mismatch::run $studied $typical $seeds op [file join $output $key] 2]
            dict set timings $key [expr {([clock milliseconds] - $started) / 1000.0}]
            dict set runs $key [dict get $figures tt]
        }
        dict get $runs $key
    }

    proc typical_deck {} {
        variable typical
        variable studied
        lubnis::confirm::deck "mismatch at tt" [dict get $typical tt] [lubnis::netlist::block $studied] \
            [lubnis::mismatch::plan $studied op] $::env(PDK)
    }

    # one deck as written
    proc deck_figures {name text} {
        variable output
        variable studied
        set folder [file join $output $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel $text
        close $channel
        lubnis::ngspice::init $folder
        set result [dict get [lubnis::ngspice::simulate [list $name $folder] 1] $name]
        if {[dict get $result status] != 0} {
            error "ngspice failed on $name: [dict get $result message]"
        }
        lubnis::confirm::figures [dict get $result log] \
            [lubnis::confirm::expected [lubnis::mismatch::plan $studied op]]
    }

    # hand-made samples
    proc made {tank bref port bias2 {zin {}}} {
        set values [dict create]
        foreach end {vtune0 vtune3p3} {
            dict set values op.$end.tank.v $tank
            dict set values op.$end.bref.v $bref
            dict set values op.$end.port.v $port
            dict set values op.$end.bias2.v $bias2
        }
        dict merge $values $zin
    }

    proc zin {ratio flatness q_min {current 3}} {
        dict create tune.lneg_ratio $ratio zin.flat_dev_pct $flatness zin.q_min $q_min supply.idd_ma $current
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    proc message {script} {
        catch {uplevel 1 $script} message
        return $message
    }

    # SEEDS
    test mismatch-1.1 {a range, a list and a single seed} -body {
        list [lubnis::mismatch::seeds 1-5] [lubnis::mismatch::seeds 7,3,12] [lubnis::mismatch::seeds 4] \
            [llength [lubnis::mismatch::seeds 1-30]] [lubnis::mismatch::seeds 2147483647]
    } -result {{1 2 3 4 5} {7 3 12} 4 30 2147483647}

    test mismatch-1.2 {an empty list, a seed that is not a positive integer, a backward range and a repeat fail} -body {
        join [lmap text {{} 0 -3 1.5 x 1-0 5-2 1,,2 1,x 2,2 01 1-20000 2147483648} {
            message {lubnis::mismatch::seeds $text}
        }] \n
    } -result [join {
        {the seed list is empty}
        {seed 0 is not a positive integer}
        {seed -3 is not a positive integer}
        {seed 1.5 is not a positive integer}
        {seed x is not a positive integer}
        {seed 0 is not a positive integer}
        {seeds 5-2 run backwards}
        {the seed list 1,,2 has an empty entry}
        {seed x is not a positive integer}
        {seed 2 is given twice}
        {seed 01 is not a positive integer}
        {seeds 1-20000 are more than 10000 samples}
        {seed 2147483648 is larger than 2147483647}
    } \n]

    # DECK
    test mismatch-2.1 {a sample deck is the nominal deck with the switch on and one seed card after it} -body {
        set nominal [split [typical_deck] \n]
        set sample [split [lubnis::mismatch::sample 17 [join $nominal \n]] \n]
        set index [lsearch -exact $nominal {.param MC_MM_SWITCH=0}]
        list [llength [lsearch -all -regexp -nocase $sample {^\.option.*\mseed\M}]] \
            [lsearch -all -inline -regexp -nocase $sample {mc_mm_switch}] \
            [lsearch -all -inline -regexp -nocase $sample {^\.option.*\mseed\M}] \
            [expr {[lreplace $nominal $index $index {.param MC_MM_SWITCH=1} {.option seed=17}] eq $sample}]
    } -result {1 {{.param MC_MM_SWITCH=1}} {{.option seed=17}} 1}

    test mismatch-2.2 {the switch off keeps the nominal switch line beside the seed card} -body {
        set sample [split [lubnis::mismatch::sample 3 [typical_deck] 0] \n]
        lsearch -all -inline -regexp -nocase $sample {mc_mm_switch|\mseed\M}
    } -result {{.param MC_MM_SWITCH=0} {.option seed=3}}

    test mismatch-2.3 {a deck without the switch, with two, with it on or with a seed card fails} -body {
        set deck [typical_deck]
        join [list \
            [message {lubnis::mismatch::sample 1 [string map {{.param MC_MM_SWITCH=0} {}} $deck]}] \
            [message {lubnis::mismatch::sample 1 [string map {{.param MC_MM_SWITCH=0} ".param MC_MM_SWITCH=0\n.param mc_mm_switch=0"} $deck]}] \
            [message {lubnis::mismatch::sample 1 [string map {{.param MC_MM_SWITCH=0} {.param MC_MM_SWITCH=1}} $deck]}] \
            [message {lubnis::mismatch::sample 2 [lubnis::mismatch::sample 1 $deck]}] \
            [message {lubnis::mismatch::sample 2 "$deck\n.options SEED=4"}] \
            [message {lubnis::mismatch::sample 0 $deck}] \
            [message {lubnis::mismatch::sample 1 $deck on}]] \n
    } -result [join {
        {the deck has 0 lines of MC_MM_SWITCH, not one}
        {the deck has 2 lines of MC_MM_SWITCH, not one}
        {the deck's switch line is .param MC_MM_SWITCH=1, not .param MC_MM_SWITCH=0}
        {the deck's switch line is .param MC_MM_SWITCH=1, not .param MC_MM_SWITCH=0}
        {the deck already has a seed card}
        {seed 0 is not a positive integer}
        {mismatch switch is on (known: 0, 1)}
    } \n]

    test mismatch-2.4 {benches: op with its nets and transistors, zin, and nothing else} -body {
        set plain [lubnis::design::load [file join $cases confirm_design_plain.tcl]]
        list [lubnis::mismatch::plan $studied {op zin}] \
            [message {lubnis::mismatch::plan $studied {zin pulse}}] \
            [message {lubnis::mismatch::plan $studied {}}] \
            [message {lubnis::mismatch::plan $plain op}]
    } -result [list {op {nets {tank bref port bias2 bias1 gate1 gate2 source_n1} devices {cascode1_n inverter1_n}} zin {}} \
        {no mismatch bench pulse (known: op, zin)} {no bench (known: op, zin)} \
        {the op bench needs net bref, which the plain form does not have}]

    # SUMMARY OF HAND-MADE FIGURES
    test mismatch-3.1 {least ratio and q_min and greatest flatness with their seeds, in either order} -body {
        set results {}
        foreach order {forward backward} {
            set samples [dict create]
            set rows {3 {1.80 9.0 4.0} 11 {1.60 12.0 5.0} 5 {1.70 7.0 3.5}}
            if {$order eq "backward"} {
                set rows [concat {*}[lreverse [lmap {seed row} $rows {list $seed $row}]]]
            }
            foreach {seed row} $rows {
                dict set samples $seed [made 1.5 1.5 1.5 1.5 [zin {*}$row]]
            }
            set found [dict get [lubnis::mismatch::summary [dict create tt $samples] $limits] tt]
            lappend results [dict get $found tune.lneg_ratio] [dict get $found zin.flat_dev_pct] [dict get $found zin.q_min]
        }
        set swapped [dict create 3 [made 1.5 1.5 1.5 1.5 [zin 1.60 12.0 3.5]] 11 [made 1.5 1.5 1.5 1.5 [zin 1.80 9.0 4.0]]]
        set found [dict get [lubnis::mismatch::summary [dict create tt $swapped] $limits] tt]
        lappend results [dict get $found tune.lneg_ratio] [dict get $found zin.flat_dev_pct] [dict get $found zin.q_min]
    } -result [list {value 1.60 seed 11} {value 12.0 seed 11} {value 3.5 seed 5} \
        {value 1.60 seed 11} {value 12.0 seed 11} {value 3.5 seed 5} \
        {value 1.60 seed 3} {value 12.0 seed 3} {value 3.5 seed 3}]

    test mismatch-3.2 {a tie goes to the lower seed in either order} -body {
        set results {}
        foreach seeds {{4 9} {9 4}} {
            set samples [dict create]
            foreach seed $seeds {
                dict set samples $seed [made 1.5 1.5 1.5 1.5 [zin 1.7 10.0 4.0]]
            }
            set found [dict get [lubnis::mismatch::summary [dict create tt $samples] $limits] tt]
            lappend results [lmap figure {tune.lneg_ratio zin.flat_dev_pct zin.q_min} {dict get $found $figure seed}]
        }
        return $results
    } -result {{4 4 4} {4 4 4}}

    test mismatch-3.3 {a value just past each limit is a miss, one just inside or on it is not} -body {
        set samples [dict create \
            1 [made 1.5 1.5 1.5 1.5 [zin 1.4999 14.9999 3.0001 5.9999]] \
            2 [made 1.5 1.5 1.5 1.5 [zin 1.5001 15.0001 2.9999 6.0001]] \
            3 [made 1.5 1.5 1.5 1.5 [zin 1.5 15 3 6]] \
            4 [made 1.5 1.5 1.5 1.5 [zin 1.4999 15.0001 2.9999 6.0001]]]
        dict get [lubnis::mismatch::summary [dict create tt $samples] $limits] tt misses
    } -result {tune.lneg_ratio 2 zin.flat_dev_pct 2 zin.q_min 2 supply.idd_ma 2}

    test mismatch-3.4 {the limits are the binding rows of the limits file} -body {
        set samples [dict create 1 [made 1.5 1.5 1.5 1.5 [zin 1.4 16 2 7]]]
        list [dict get [lubnis::mismatch::summary [dict create tt $samples]] tt misses] \
            [dict get [lubnis::mismatch::summary [dict create tt $samples] {zin.q_min {min 1}}] tt misses]
    } -result {{tune.lneg_ratio 1 zin.flat_dev_pct 1 zin.q_min 1 supply.idd_ma 1} {zin.q_min 0}}

    # Tank offsets of 0.1, 0.2 and 0.6 V have a mean of 0.3 V and a sigma of
    # sqrt((0.04 + 0.01 + 0.09)/2) V.
    test mismatch-3.5 {mean and sample sigma of tank - bref and port - bias2 against a hand calculation} -body {
        set samples [dict create 2 [made 1.7 1.6 1.5 1.52] 5 [made 1.8 1.6 1.5 1.48] 8 [made 2.2 1.6 1.5 1.50]]
        set found [dict get [lubnis::mismatch::summary [dict create tt $samples] $limits] tt]
        set results {}
        foreach end {vtune0 vtune3p3} {
            lappend results [near [dict get $found tank $end mean] 0.3 1e-12] \
                [near [dict get $found tank $end sigma] [expr {sqrt(0.07)}] 1e-12] \
                [near [dict get $found port $end mean] 0.0 1e-12] \
                [near [dict get $found port $end sigma] 0.02 1e-12]
        }
        lappend results [dict get $found samples] [dict exists $found misses] [dict exists $found tune.lneg_ratio]
    } -result {1 1 1 1 1 1 1 1 3 0 0}

    test mismatch-3.6 {one sample has a mean and no sigma} -body {
        set found [dict get [lubnis::mismatch::summary [dict create tt [dict create 1 [made 1.7 1.6 1.5 1.5]]] $limits] tt]
        list [near [dict get $found tank vtune0 mean] 0.1 1e-12] [dict get $found tank vtune0 sigma]
    } -result {1 {}}

    test mismatch-3.7 {a garbled value, a missing figure, a bad seed or no figures at all fail} -body {
        set good [made 1.7 1.6 1.5 1.5 [zin 1.7 10 4]]
        set garbled $good
        dict set garbled zin.q_min 4.0x
        set nan $good
        dict set nan tune.lneg_ratio nan
        set spaced $good
        dict set spaced op.vtune3p3.bref.v " 1.6"
        set missing $good
        dict unset missing op.vtune3p3.bias2.v
        set short $good
        dict unset short zin.flat_dev_pct
        join [lmap figures [list \
                [dict create tt [dict create 1 $good 2 $garbled]] \
                [dict create tt [dict create 1 $good 2 $nan]] \
                [dict create ff_cold [dict create 3 $spaced]] \
                [dict create tt [dict create 1 $good 2 $missing]] \
                [dict create tt [dict create 1 $good 7 $short]] \
                [dict create tt [dict create 1 [made 1.7 1.6 1.5 1.5] 2 [zin 1.7 10 4]]] \
                [dict create tt [dict create 0 $good]] \
                [dict create tt [dict create 1 {pulse.decay_ns 50}]] \
                [dict create tt {}] \
                {}] {
            message {lubnis::mismatch::summary $figures $limits}
        }] \n
    } -result [join {
        {figure zin.q_min at tt seed 2 is 4.0x, not a number}
        {figure tune.lneg_ratio at tt seed 2 is nan, not a number}
        {figure op.vtune3p3.bref.v at ff_cold seed 3 is  1.6, not a number}
        {missing figure op.vtune3p3.bias2.v at tt seed 2}
        {missing figure zin.flat_dev_pct at tt seed 7}
        {missing figure tune.lneg_ratio at tt seed 1}
        {seed 0 at tt is not a positive integer}
        {no zin or op figures at tt}
        {no mismatch samples at tt}
        {no mismatch figures}
    } \n]

    test mismatch-3.8 {the table has a row a condition and dashes where a bench did not run} -body {
        set summary [lubnis::mismatch::summary [dict create \
            tt [dict create 1 [made 1.7 1.6 1.5 1.5 [zin 1.7 10 4]] 2 [made 1.8 1.6 1.5 1.5 [zin 1.4 10 4]]] \
            ff_cold [dict create 1 [made 1.7 1.6 1.5 1.5]]] $limits]
        set lines [split [lubnis::mismatch::table $summary $limits] \n]
        list [regexp {^condition +samples +least ratio \(seed\) +greatest flat \(seed\) +least q_min \(seed\) +misses ratio/flat/q_min/idd +tank-bref vtune0} [lindex $lines 0]] \
            [regexp {^tt +2 +1\.4 \(2\) +10 \(1\) +4 \(1\) +1/0/0/0 +150\.0/70\.7 } [lindex $lines 1]] \
            [regexp {^ff_cold +1 +- +- +- +- +100\.0/- } [lindex $lines 2]] \
            [lindex $lines end]
    } -result {1 1 1 {misses count the samples with ratio < 1.5, flat > 15, q_min < 3, idd > 6}}

    # SAMPLES IN NGSPICE
    test mismatch-4.1 {a repeated seed gives identical figures in another run} -body {
        set first [dict get [samples pair {1 2}] 1]
        set again [dict get [samples repeated 1] 1]
        list [expr {[llength [dict keys $first]] == [llength [lubnis::confirm::expected [lubnis::mismatch::plan $studied op]]]}] \
            [expr {$first eq $again}]
    } -result {1 1}

    test mismatch-4.2 {two seeds give different figures} -body {
        set figures [samples pair {1 2}]
        set differ {}
        foreach net {tank port} {
            lappend differ [expr {abs([dict get $figures 1 op.vtune0.$net.v] - [dict get $figures 2 op.vtune0.$net.v]) > 1e-3}]
        }
        return $differ
    } -result {1 1}

    test mismatch-4.3 {the switch off with a seed gives the nominal operating point within 1e-6} -body {
        set nominal [dict get [lubnis::confirm::run [lubnis::netlist::block $studied] $typical \
            [lubnis::mismatch::plan $studied op] [file join $output nominal] 1] tt]
        set off [deck_figures off [lubnis::mismatch::sample 1 [typical_deck] 0]]
        set apart {}
        dict for {figure value} $nominal {
            if {![near [dict get $off $figure] $value 1e-6]} {
                lappend apart "$figure $value [dict get $off $figure]"
            }
        }
        list [dict size $nominal] $apart \
            [expr {abs([dict get [samples pair {1 2}] 1 op.vtune0.tank.v] - [dict get $nominal op.vtune0.tank.v]) > 1e-3}]
    } -result {22 {} 1}

    test mismatch-4.4 {run folders by condition and seed, each deck a sample of its own condition's block} -body {
        samples pair {1 2}
        set decks {}
        foreach seed {1 2} {
            set channel [open [file join $output pair run tt_seed$seed deck.spice]]
            set deck [read $channel]
            close $channel
            lappend decks [lsearch -all -inline -regexp [split $deck \n] {MC_MM_SWITCH|\mseed=}] \
                [string match "*[string trim [lubnis::netlist::block $studied]]*" $deck]
        }
        list {*}$decks [lsort [glob -tails -directory [file join $output pair run] *]]
    } -result {{{.param MC_MM_SWITCH=1} {.option seed=1}} 1 {{.param MC_MM_SWITCH=1} {.option seed=2}} 1 {tt_seed1 tt_seed2}}

    test mismatch-4.5 {a kit-law condition runs its own lengthened block} -body {
        set law [dict create ff_cold_law [dict get $conditions ff_cold_law]]
        set figures [lubnis::mismatch::run $studied $law 3 op [file join $output law] 1]
        set channel [open [file join $output law run ff_cold_law_seed3 deck.spice]]
        set deck [read $channel]
        close $channel
        set lengthened [lubnis::netlist::block $studied [dict get $law ff_cold_law]]
        list [dict keys $figures] [dict keys [dict get $figures ff_cold_law]] \
            [string match "*[string trim $lengthened]*" $deck] [expr {$lengthened ne [lubnis::netlist::block $studied]}]
    } -result {ff_cold_law 3 1 1}

    test mismatch-4.6 {a failed sample fails the whole call and names its condition and seed} -setup {
        set stub [file join $output stub]
        file mkdir $stub
        set channel [open [file join $stub ngspice] w]
        puts $channel "#!/bin/sh\nif grep -qx '.option seed=2' deck.spice; then echo \"stand-in ngspice\"; exit 3; fi\nexec [auto_execok ngspice] \"\$@\""
        close $channel
        file attributes [file join $stub ngspice] -permissions 0755
        set path $::env(PATH)
        set ::env(PATH) $stub:$path
    } -body {
        list [catch {lubnis::mismatch::run $studied $typical {1 2} op [file join $output stubbed] 2} message] \
            [string match {mismatch failed at tt seed 2: *ngspice failed*stubbed*tt_seed2*} $message] \
            [string match {*tt_seed1*} $message]
    } -cleanup {
        set ::env(PATH) $path
    } -result {1 1 0}

    test mismatch-4.7 {a kit that is not there fails before any sample} -setup {
        set kit $::env(PDK)
        set ::env(PDK) nokit
    } -body {
        list [catch {lubnis::mismatch::run $studied $typical 1 op [file join $output nokit] 1} message] \
            [string match {mismatch run failed: *nokit*} $message]
    } -cleanup {
        set ::env(PDK) $kit
    } -result {1 1}

    # COMMAND
    test mismatch-5.1 {the command writes the figures with their generator and the summary} -body {
        set out [file join $output command]
        lubnis::mismatch::main $root [list --design [file join $root tests cases design_studied.tcl] --corners tt --seeds 1-2 --benches op --out $out --jobs 2]
        set channel [open [file join $out figures.tsv]]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set channel [open [file join $out summary.txt]]
        set summary [read $channel]
        close $channel
        set rows [lrange $lines 2 end]
        list [string match {# * bin/lubnis mismatch --design * --corners tt --seeds 1-2 --benches op *} [lindex $lines 0]] \
            [lindex $lines 1] [llength $rows] [lsort -unique [lmap row $rows {lrange [split $row \t] 0 1}]] \
            [expr {[lrange [split [lindex $rows 0] \t] 2 end] eq [list op.vtune0.tank.v [dict get [samples pair {1 2}] 1 op.vtune0.tank.v]]}] \
            [regexp -line {^tt +2 } $summary] [string match "# *bin/lubnis mismatch*" $summary]
    } -match glob -output {*tank-bref vtune0*} -result [list 1 [join {condition seed figure value} \t] 44 {{tt 1} {tt 2}} 1 1 1]

    test mismatch-5.2 {bad options, seeds, benches, jobs or corners fail before any run} -body {
        set out [file join $output refused]
        set results {}
        foreach arguments {
            {--corners}
            {--seed 1-2}
            {--seeds {} --out OUT}
            {--seeds 0,1 --out OUT}
            {--seeds 2.5 --out OUT}
            {--benches op,pulse --out OUT}
            {--jobs 0 --out OUT}
            {--corners nocorner --out OUT}
            {--corners tt, --out OUT}
        } {
            lappend results [message {lubnis::mismatch::main $root [string map [list OUT $out] $arguments]}]
        }
        lappend results [file exists $out]
        join $results \n
    } -match glob -result [join {
        {usage: lubnis mismatch *}
        {lubnis mismatch: unknown option --seed*usage: lubnis mismatch *}
        {lubnis mismatch: the seed list is empty}
        {lubnis mismatch: seed 0 is not a positive integer}
        {lubnis mismatch: seed 2.5 is not a positive integer}
        {lubnis mismatch: no mismatch bench pulse (known: op, zin)}
        {lubnis mismatch: --jobs is 0}
        {lubnis mismatch: no corner nocorner (known: tt, ff_cold, ss_hot, *)}
        {lubnis mismatch: the corner list tt, has an empty entry}
        0
    } \n]

    foreach {key seconds} $timings {
        puts [outputChannel] [format "mismatch: %s ran in %.1f s" $key $seconds]
    }

    cleanupTests
}
namespace delete lubnis::test::mismatch
