namespace eval lubnis::mismatch {
    variable available {op zin}
    variable nets {tank bref port bias2 bias1 gate1 gate2 source_n1}
    variable devices {cascode1_n inverter1_n}
    variable nominal_switch {.param MC_MM_SWITCH=0}
    # ngspice skips a larger seed with a warning or wraps it, and the
    # sample would not repeat.
    variable largest 2147483647
    variable most 10000
    variable offsets {tank {tank bref} port {port bias2}}
    variable extremes {
        tune.lneg_ratio least
        zin.flat_dev_pct greatest
        zin.q_min least
    }
    variable short {tune.lneg_ratio ratio zin.flat_dev_pct flat zin.q_min q_min supply.idd_ma idd}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# SEEDS
proc lubnis::mismatch::check_seed {seed} {
    variable largest
    if {![regexp {^[1-9][0-9]*$} $seed]} {
        error "seed $seed is not a positive integer"
    }
    if {[string length $seed] > [string length $largest] || $seed > $largest} {
        error "seed $seed is larger than $largest"
    }
}

proc lubnis::mismatch::seeds {text} {
    variable most
    if {[string trim $text] eq {}} {
        error "the seed list is empty"
    }

    # range
    if {[regexp {^([^,-]+)-([^,-]+)$} $text -> first last]} {
        check_seed $first
        check_seed $last
        if {$last < $first} {
            error "seeds $text run backwards"
        }
        if {$last - $first >= $most} {
            error "seeds $text are more than $most samples"
        }
        set seeds {}
        for {set seed $first} {$seed <= $last} {incr seed} {
            lappend seeds $seed
        }
        return $seeds
    }

    # list in its order
    set seeds {}
    foreach seed [split $text ,] {
        if {$seed eq {}} {
            error "the seed list $text has an empty entry"
        }
        check_seed $seed
        if {$seed in $seeds} {
            error "seed $seed is given twice"
        }
        lappend seeds $seed
    }
    return $seeds
}

# SAMPLE DECK
# The kit draws each device's mismatch with agauss while ngspice expands
# the device's subcircuit, which is after it has read the seed card, so a
# seed gives the same draws in every run.
proc lubnis::mismatch::sample {seed deck {state 1}} {
    variable nominal_switch
    check_seed $seed
    if {$state ni {0 1}} {
        error "mismatch switch is $state (known: 0, 1)"
    }
    set lines [split $deck \n]
    set found [lsearch -all -regexp -nocase $lines {^\.param\s+mc_mm_switch\M}]
    if {[llength $found] != 1} {
        error "the deck has [llength $found] lines of MC_MM_SWITCH, not one"
    }
    set index [lindex $found 0]
    if {[lindex $lines $index] ne $nominal_switch} {
        error "the deck's switch line is [lindex $lines $index], not $nominal_switch"
    }
    if {[lsearch -regexp -nocase $lines {^\.options?\s.*\mseed\s*=}] >= 0} {
        error "the deck already has a seed card"
    }
    join [lreplace $lines $index $index ".param MC_MM_SWITCH=$state" ".option seed=$seed"] \n
}

# BENCHES
proc lubnis::mismatch::plan {design names} {
    variable available
    variable nets
    variable devices
    if {$names eq {}} {
        error "no bench (known: [join $available {, }])"
    }
    set benches [dict create]
    foreach name $names {
        switch -- $name {
            op {
                set known [lubnis::netlist::nets $design]
                foreach net $nets {
                    if {$net ni $known} {
                        error "the op bench needs net $net, which the [dict get $design form] form does not have"
                    }
                }
                set transistors [lubnis::netlist::transistors $design]
                foreach device $devices {
                    if {$device ni $transistors} {
                        error "the op bench needs transistor $device, which the [dict get $design form] form does not have"
                    }
                }
                dict set benches op [dict create nets $nets devices $devices]
            }
            zin {
                dict set benches zin {}
            }
            default {
                error "no mismatch bench $name (known: [join $available {, }])"
            }
        }
    }
    return $benches
}

# RUNS
proc lubnis::mismatch::folder {name seed} {
    return ${name}_seed$seed
}

proc lubnis::mismatch::run {design conditions seeds benches out jobs} {
    set plan [plan $design $benches]
    if {[dict size $conditions] == 0} {
        error "no condition to run"
    }
    if {$seeds eq {}} {
        error "the seed list is empty"
    }
    foreach seed $seeds {
        check_seed $seed
    }
    if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "a seed is given twice in $seeds"
    }

    # a block per condition
    set runs [dict create]
    set samples [dict create]
    dict for {name condition} $conditions {
        set block [lubnis::netlist::block $design $condition]
        foreach seed $seeds {
            dict set runs [folder $name $seed] [list $condition $plan $block [list lubnis::mismatch::sample $seed]]
            dict set samples [folder $name $seed] [list $name $seed]
        }
    }

    # samples named in a failure
    try {
        set found [lubnis::confirm::runs {} $runs $out $jobs]
    } on error message {
        set failed {}
        dict for {run sample} $samples {
            if {[string first " $run: " $message] >= 0} {
                lappend failed [join $sample " seed "]
            }
        }
        if {$failed eq {}} {
            error "mismatch run failed: $message"
        }
        error "mismatch failed at [join $failed {, }]: $message"
    }

    # by condition and seed
    set figures [dict create]
    dict for {run sample} $samples {
        lassign $sample name seed
        dict set figures $name $seed [dict get $found $run]
    }
    return $figures
}

proc lubnis::mismatch::value {name seed values figure} {
    if {![dict exists $values $figure]} {
        error "missing figure $figure at $name seed $seed"
    }
    set value [dict get $values $figure]
    if {![regexp "^${lubnis::lookup::number}\$" $value]} {
        error "figure $figure at $name seed $seed is $value, not a number"
    }
    return $value
}

proc lubnis::mismatch::ordered {name samples} {
    if {[catch {dict size $samples} size] || $size == 0} {
        error "no mismatch samples at $name"
    }
    dict for {seed values} $samples {
        if {![regexp {^[1-9][0-9]*$} $seed]} {
            error "seed $seed at $name is not a positive integer"
        }
        if {[catch {dict size $values}]} {
            error "figures at $name seed $seed are not a list of figures and values"
        }
    }
    lsort -integer [dict keys $samples]
}

proc lubnis::mismatch::benches_of {name samples} {
    set ran {}
    foreach {bench pattern} {op {^op\.} zin {^(zin|tune|supply)\.}} {
        dict for {seed values} $samples {
            if {[lsearch -regexp [dict keys $values] $pattern] >= 0} {
                lappend ran $bench
                break
            }
        }
    }
    if {$ran eq {}} {
        error "no zin or op figures at $name"
    }
    return $ran
}

proc lubnis::mismatch::extreme {name samples seeds figure sense} {
    # rising seeds, a tie keeps the lower
    set best {}
    foreach seed $seeds {
        set value [value $name $seed [dict get $samples $seed] $figure]
        if {$best eq {} || ($sense eq "least" ? $value < [dict get $best value] : $value > [dict get $best value])} {
            set best [dict create value $value seed $seed]
        }
    }
    return $best
}

proc lubnis::mismatch::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    if {$count < 2} {
        return [dict create mean $mean sigma {}]
    }

    # sample sigma over n - 1
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}]
}

proc lubnis::mismatch::ends {} {
    lmap vtune $lubnis::confirm::ends {lubnis::confirm::label $vtune}
}

proc lubnis::mismatch::summary {figures {limits {}}} {
    variable root
    variable extremes
    variable offsets
    if {$limits eq {}} {
        set limits [lubnis::spec::limits [file join $root signoff neg_inductor.limits.toml]]
    }
    if {[catch {dict size $figures} size] || $size == 0} {
        error "no mismatch figures"
    }
    set printed [lubnis::confirm::expected {zin {}}]

    set summary [dict create]
    dict for {name samples} $figures {
        set seeds [ordered $name $samples]
        set ran [benches_of $name $samples]
        set result [dict create samples [llength $seeds]]

        # extremes and misses
        if {"zin" in $ran} {
            foreach {figure sense} $extremes {
                dict set result $figure [extreme $name $samples $seeds $figure $sense]
            }
            set misses [dict create]
            dict for {figure bound} $limits {
                if {$figure ni $printed} {
                    continue
                }
                lassign $bound sense limit
                set count 0
                foreach seed $seeds {
                    set value [value $name $seed [dict get $samples $seed] $figure]
                    if {$sense eq "min" ? $value < $limit : $value > $limit} {
                        incr count
                    }
                }
                dict set misses $figure $count
            }
            dict set result misses $misses
        }

        # offsets at each end
        if {"op" in $ran} {
            dict for {offset pair} $offsets {
                lassign $pair upper lower
                foreach end [ends] {
                    set differences [lmap seed $seeds {
                        set values [dict get $samples $seed]
                        expr {[value $name $seed $values op.$end.$upper.v] - [value $name $seed $values op.$end.$lower.v]}
                    }]
                    dict set result $offset $end [statistics $differences]
                }
            }
        }
        dict set summary $name $result
    }
    return $summary
}

# TABLE
proc lubnis::mismatch::table {summary limits} {
    variable extremes
    variable offsets
    variable short

    # benches that ran
    set names [dict keys $summary]
    set zin 0
    set op 0
    set missed {}
    foreach name $names {
        if {[dict exists $summary $name misses]} {
            set zin 1
            lappend missed {*}[dict keys [dict get $summary $name misses]]
        }
        if {[dict exists $summary $name [lindex [dict keys $offsets] 0]]} {
            set op 1
        }
    }
    set figures {}
    foreach figure [dict keys $limits] {
        if {$figure in $missed} {
            lappend figures $figure
        }
    }
    set labels [lmap figure $figures {expr {[dict exists $short $figure] ? [dict get $short $figure] : $figure}}]

    # header
    set header [list condition samples]
    if {$zin} {
        foreach {figure sense} $extremes {
            lappend header "$sense [dict get $short $figure] (seed)"
        }
        lappend header "misses [join $labels /]"
    }
    if {$op} {
        dict for {offset pair} $offsets {
            foreach end [ends] {
                lappend header "[join $pair -] $end"
            }
        }
    }

    # a row per condition
    set rows [list $header]
    foreach name $names {
        set result [dict get $summary $name]
        set row [list $name [dict get $result samples]]
        if {$zin} {
            foreach {figure sense} $extremes {
                if {[dict exists $result $figure]} {
                    lappend row [format "%.4g (%d)" [dict get $result $figure value] [dict get $result $figure seed]]
                } else {
                    lappend row -
                }
            }
            if {[dict exists $result misses]} {
                lappend row [join [lmap figure $figures {dict get $result misses $figure}] /]
            } else {
                lappend row -
            }
        }
        if {$op} {
            foreach offset [dict keys $offsets] {
                foreach end [ends] {
                    lappend row [spread $result $offset $end]
                }
            }
        }
        lappend rows $row
    }

    # aligned columns
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines [lmap row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        string trimright [join $cells "  "]
    }]

    # legend
    lappend lines {}
    if {$op} {
        lappend lines "offsets as mean/sigma in mV, sigma over n - 1"
    }
    if {$figures ne {}} {
        set bounds {}
        foreach figure $figures label $labels {
            lassign [dict get $limits $figure] sense limit
            lappend bounds "$label [expr {$sense eq "min" ? "<" : ">"}] [format %g $limit]"
        }
        lappend lines "misses count the samples with [join $bounds {, }]"
    }
    join $lines \n
}

proc lubnis::mismatch::spread {result offset end} {
    if {![dict exists $result $offset $end]} {
        return -
    }
    set mean [format %.1f [expr {1e3 * [dict get $result $offset $end mean]}]]
    set sigma [dict get $result $offset $end sigma]
    if {$sigma eq {}} {
        return $mean/-
    }
    return $mean/[format %.1f [expr {1e3 * $sigma}]]
}

# COMMAND
proc lubnis::mismatch::main {root arguments} {
    set usage "usage: lubnis mismatch \[--design FILE\] \[--corners A,B|all\] \[--seeds FIRST-LAST|N,N,...\] \[--benches op,zin\] \[--out DIR\] \[--jobs N\]"
    set options [dict create --design {} --corners tt --seeds 1-30 --benches zin --out build/mismatch --jobs {}]
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "lubnis mismatch: unknown option $key\n$usage"
        }
        dict set options $key $value
    }

    # jobs, seeds, design and benches
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lubnis mismatch: --jobs is $jobs"
    }
    if {[catch {seeds [dict get $options --seeds]} seeds]} {
        error "lubnis mismatch: $seeds"
    }
    set path [dict get $options --design]
    if {$path eq {}} {
        set path [lubnis::design::path $root]
    }
    set design [lubnis::design::load $path]
    set benches [split [dict get $options --benches] ,]
    if {[catch {plan $design $benches} message]} {
        error "lubnis mismatch: $message"
    }

    # conditions
    set known [lubnis::spec::conditions $root]
    set names [split [dict get $options --corners] ,]
    if {$names eq "all"} {
        set names [dict keys $known]
    }
    if {$names eq {}} {
        error "lubnis mismatch: no corner given\n$usage"
    }
    set conditions [dict create]
    foreach name $names {
        if {$name eq {}} {
            error "lubnis mismatch: the corner list [dict get $options --corners] has an empty entry"
        }
        if {![dict exists $known $name]} {
            error "lubnis mismatch: no corner $name (known: [join [dict keys $known] {, }])"
        }
        dict set conditions $name [dict get $known $name]
        if {[catch {lubnis::netlist::block $design [dict get $known $name]} message]} {
            error "$path: $message"
        }
    }
    set limits [lubnis::spec::limits [file join $root signoff neg_inductor.limits.toml]]

    # samples
    set out [file normalize [dict get $options --out]]
    file mkdir $out
    foreach file {figures.tsv summary.txt} {
        file delete [file join $out $file]
    }
    set started [clock milliseconds]
    set figures [run $design $conditions $seeds $benches $out $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set summary [summary $figures $limits]
    set count [expr {[dict size $conditions] * [llength $seeds]}]

    # FIGURES FILE
    set command [list bin/lubnis mismatch --design $path --corners [join $names ,] \
        --seeds [dict get $options --seeds] --benches [join $benches ,] --out $out --jobs $jobs]
    set text "# mismatch figures written by [join $command]\n"
    append text [join {condition seed figure value} \t]\n
    dict for {name samples} $figures {
        dict for {seed values} $samples {
            dict for {figure value} $values {
                append text [join [list $name $seed $figure $value] \t]\n
            }
        }
    }
    set channel [open [file join $out figures.tsv] w]
    puts -nonewline $channel $text
    close $channel

    # SUMMARY FILE
    set table [table $summary $limits]
    set timing [format "%d samples in %.1f s on %d jobs, %.2f s of one job a sample" \
        $count $seconds $jobs [expr {$seconds * min($jobs, $count) / $count}]]
    set channel [open [file join $out summary.txt] w]
    puts $channel "# mismatch summary written by [join $command]\n$table\n$timing"
    close $channel
    puts $table
    puts $timing
    puts [file join $out figures.tsv]
    puts [file join $out summary.txt]
}
