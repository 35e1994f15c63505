namespace eval lubnis::size {
    variable script [file join [file dirname [file normalize [info script]]] worker.tcl]
    variable target_keys {
        specification design rows limits unscored conditions decay_conditions allowance
        mismatch forms search check
    }
    variable generator "bin/lubnis size"
    variable started 0
    variable cache [dict create]
    variable cache_path {}
    variable sources [dict create]
    variable library [file dirname [file normalize [info script]]]
}
package require md5

# TARGETS
proc lubnis::size::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is '$value', not a number"
    }
    return $value
}

proc lubnis::size::whole {value what {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$what is '$value', not a whole number of at least $least"
    }
    return $value
}

proc lubnis::size::keys {value what known {required {}}} {
    if {[catch {dict size $value}]} {
        error "$what is not a dict"
    }
    foreach key [dict keys $value] {
        if {$key ni $known} {
            error "$what has an unknown key $key (known: [join $known {, }])"
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
    return $value
}

# Rows with their limits, from the specification unless the targets give
# one: row -> model figure, sense, limit, scale, form.
proc lubnis::size::rows {targets path root} {
    set specified [lubnis::spec::limits [file join $root [dict get $targets specification]]]
    set rows [dict create]
    dict for {name row} [keys [dict get $targets rows] "$path: rows" [dict keys [dict get $targets rows]]] {
        keys $row "$path: row $name" {figure model min max scale form} {model}
        set bounds [dict filter $row key min max]
        if {[dict exists [dict get $targets limits] $name]} {
            set bounds [keys [dict get $targets limits $name] "$path: limits $name" {min max}]
        } elseif {[dict size $bounds] == 0} {
            if {![dict exists $row figure]} {
                error "$path: row $name has neither a figure of the specification nor a limit"
            }
            if {![dict exists $specified [dict get $row figure]]} {
                error "$path: row $name: the specification has no binding row of [dict get $row figure]"
            }
            set bounds [dict get $specified [dict get $row figure]]
        }
        if {[dict size $bounds] != 1} {
            error "$path: row $name needs exactly one of min and max"
        }
        lassign $bounds sense limit
        number $limit "$path: row $name $sense"
        set scale [expr {[dict exists $row scale] ? [dict get $row scale] : abs($limit)}]
        if {![string is double -strict $scale] || $scale <= 0} {
            error "$path: row $name has scale '$scale'"
        }
        dict set rows $name [dict create model [dict get $row model] sense $sense limit $limit scale $scale \
            form [expr {[dict exists $row form] ? [dict get $row form] : {}}]]
    }
    dict for {name bounds} [dict get $targets limits] {
        if {![dict exists $rows $name]} {
            error "$path: limits name $name, which is no row"
        }
    }
    return $rows
}

proc lubnis::size::load_targets {path root} {
    variable target_keys
    if {![file readable $path]} {
        error "no targets file at $path"
    }
    set interpreter [interp create -safe]
    try {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {$interpreter eval $text} targets]} {
            error "$path: $targets"
        }
    } finally {
        interp delete $interpreter
    }
    keys $targets "$path" $target_keys $target_keys

    # CONDITIONS
    set known [lubnis::spec::conditions $root]
    set names [dict get $targets conditions]
    if {$names eq "all"} {
        set names [dict keys $known]
    }
    set conditions [dict create]
    foreach name $names {
        if {![dict exists $known $name]} {
            error "$path: no condition $name (known: [join [dict keys $known] {, }])"
        }
        dict set conditions $name [dict get $known $name]
    }
    if {[dict size $conditions] == 0} {
        error "$path: no conditions"
    }
    foreach name [dict get $targets decay_conditions] {
        if {![dict exists $conditions $name]} {
            error "$path: decay condition $name is not scored"
        }
    }

    set rows [rows $targets $path $root]
    keys [dict get $targets allowance] "$path: allowance" {wiring second} {wiring second}
    foreach key {wiring second} {
        if {[number [dict get $targets allowance $key] "$path: allowance $key"] < 0} {
            error "$path: allowance $key is negative"
        }
    }

    # MISMATCH CASES
    set mismatch [keys [dict get $targets mismatch] "$path: mismatch" {calibration seeds sigmas cases rows} \
        {calibration seeds sigmas cases rows}]
    if {![dict exists $known [dict get $mismatch calibration]]} {
        error "$path: mismatch calibration [dict get $mismatch calibration] is no condition"
    }
    lassign [dict get $mismatch seeds] first last
    whole $first "$path: mismatch first seed"
    whole $last "$path: mismatch last seed" [expr {$first + 1}]
    if {[number [dict get $mismatch sigmas] "$path: mismatch sigmas"] <= 0} {
        error "$path: mismatch sigmas must be positive"
    }
    dict for {name case} [dict get $mismatch cases] {
        keys $case "$path: mismatch case $name" {condition end moves} {condition end moves}
        if {![dict exists $conditions [dict get $case condition]]} {
            error "$path: mismatch case $name names condition [dict get $case condition], which is not scored"
        }
        if {[dict get $case end] ni {0.0 3.3}} {
            error "$path: mismatch case $name end is [dict get $case end] (known: 0.0, 3.3)"
        }
        dict for {net sign} [keys [dict get $case moves] "$path: mismatch case $name moves" {tank port}] {
            if {$sign ni {-1 1}} {
                error "$path: mismatch case $name moves $net by $sign (known: -1, 1)"
            }
        }
    }
    foreach row [dict get $mismatch rows] {
        if {![dict exists $rows $row]} {
            error "$path: mismatch row $row is no row"
        }
    }

    # FORMS
    dict for {form entry} [dict get $targets forms] {
        if {![dict exists $lubnis::design::forms $form]} {
            error "$path: form $form (known: [join [dict keys $lubnis::design::forms] {, }])"
        }
        keys $entry "$path: form $form" {starts variables} {starts variables}
        if {[dict get $entry starts] eq {}} {
            error "$path: form $form has no start"
        }
        dict for {name variable} [dict get $entry variables] {
            keys $variable "$path: variable $name" {scale count range} {range}
            if {[dict exists $variable scale] == [dict exists $variable count]} {
                error "$path: variable $name needs exactly one of scale and count"
            }
            lassign [dict get $variable range] low high
            number $low "$path: variable $name range"
            number $high "$path: variable $name range"
            if {$low > $high || ([dict exists $variable scale] && ($low <= 0 || $low > 1 || $high < 1))} {
                error "$path: variable $name range {$low $high} does not hold its start"
            }
        }
    }
    keys [dict get $targets search] "$path: search" {steps rounds more per_row finalists window stop repair repair_rounds} \
        {steps rounds more per_row finalists window stop repair repair_rounds}
    foreach step [dict get $targets search steps] {
        if {[number $step "$path: search step"] <= 1} {
            error "$path: search step $step is not above 1"
        }
    }
    foreach key {rounds per_row finalists} {
        whole [dict get $targets search $key] "$path: search $key"
    }
    whole [dict get $targets search more] "$path: search more" 0
    whole [dict get $targets search repair_rounds] "$path: search repair_rounds" 0
    foreach name [dict get $targets search repair] {
        set found 0
        dict for {form entry} [dict get $targets forms] {
            incr found [dict exists $entry variables $name]
        }
        if {!$found} {
            error "$path: repair variable $name is no variable of any form"
        }
    }
    keys [dict get $targets check] "$path: check" {relative absolute decay} {relative absolute decay}

    set normal [file normalize $path]
    if {[string first [file normalize $root]/ $normal] == 0} {
        set path [string range $normal [string length [file normalize $root]/] end]
    }
    dict set targets path $path
    dict set targets resolved_rows $rows
    dict set targets resolved_conditions $conditions
    return $targets
}

# DESIGN FROM VARIABLES
# A scale variable multiplies its sizes of the start point, a count adds
# fingers at the start's finger width. Sizes are then put on the kit's grid
# and within the generators' rules.
proc lubnis::size::compose {start variables values} {
    set design $start
    dict for {name value} $values {
        set variable [dict get $variables $name]
        if {[dict exists $variable scale]} {
            dict for {part sizes} [dict get $variable scale] {
                foreach key $sizes {
                    dict set design $part $key [expr {[dict get $design $part $key] * $value}]
                }
            }
        } else {
            lassign [dict get $variable count] part key
            set fingers [dict get $start $part $key]
            set added [expr {$fingers + $value}]
            dict set design $part $key $added
            dict set design $part w [expr {[dict get $start $part w] * $added / double($fingers)}]
        }
    }
    quantise $design
}

proc lubnis::size::quantise {design} {
    set form [dict get $design form]
    set kinds [dict merge [dict get $lubnis::design::forms $form] $lubnis::design::optional]
    dict for {part kind} $kinds {
        if {[dict exists $design $part]} {
            dict set design $part [lubnis::rules::quantise_part $kind [dict get $design $part]]
        }
    }
    return $design
}

# Start values of the variables: 1 for a scale, 0 for a count.
proc lubnis::size::origin {variables} {
    set values [dict create]
    dict for {name variable} $variables {
        dict set values $name [expr {[dict exists $variable scale] ? 1.0 : 0}]
    }
    return $values
}

# LAYOUT ALLOWANCE
# Wiring on every pulsed net and each MIM bottom plate on its net; the
# second level adds more on every pulsed net.
proc lubnis::size::allowance {design wiring} {
    set nets [lubnis::netlist::nets $design]
    set amounts [dict create]
    foreach net $nets {
        dict set amounts $net $wiring
    }
    set bottom [lubnis::rules::bottom_terminal]
    foreach line [split [lubnis::netlist::block $design] \n] {
        if {![regexp {^x(\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)} $line -> name first second w l]} {
            continue
        }
        set net [expr {$bottom == 1 ? $first : $second}]
        if {$net in {vdd vss vtune}} {
            continue
        }
        if {$net ni $nets} {
            error "capacitor $name has its bottom plate on $net, which is no net of the block"
        }
        dict set amounts $net [expr {[dict get $amounts $net] + [lubnis::rules::bottom_plate $w $l]}]
    }
    return $amounts
}

proc lubnis::size::extra {design second} {
    set amounts [dict create]
    foreach net [lubnis::netlist::nets $design] {
        dict set amounts $net $second
    }
    return $amounts
}

# FIGURES OF ONE EVALUATION
# The judged figures with where each worst lies, small enough to pass
# between processes.
proc lubnis::size::figures {result} {
    set found [dict create ratio [dict get $result ratio] idd_ma [dict get $result idd_ma] \
        lneg_low_nh [dict get $result lneg_low_nh] lneg_high_nh [dict get $result lneg_high_nh]]

    # FLATNESS AND Q
    set ends [dict get $result ends]
    set band [lubnis::nodal::band_figures [lmap vtune $ends {dict get $result end $vtune sweep}]]
    lassign [dict get $band flat_at] index frequency sense
    dict set found flat_where [list $frequency [lindex $ends $index] $sense]
    lassign [dict get $band q_at] index frequency
    dict set found q_where [list $frequency [lindex $ends $index]]
    dict set found flat_dev_pct [dict get $band flat_dev_pct]
    dict set found q_min [dict get $band q_min]

    # LINEAR DECAY AT BOTH LEVELS
    # Every net counts, those whose kick is too large for the linear model
    # too, because their transients come only on the finalists. The count of
    # such nets is kept beside the figure.
    set decay -1.0
    set large 0
    foreach vtune [dict get $result ends] {
        foreach {level key} {first decays second extra_decays} {
            dict for {net entry} [dict get $result end $vtune $key] {
                if {[dict get $entry path] ne "linear"} {
                    incr large
                }
                if {[dict get $entry linear] > $decay} {
                    set decay [dict get $entry linear]
                    dict set found decay_where [list $net $vtune $level linear]
                }
            }
        }
    }
    dict set found decay_ns $decay
    dict set found large_kicks $large

    # CASCODES AND DC POINT
    set margin Inf
    foreach vtune [dict get $result ends] {
        foreach device [dict get $result end $vtune operating devices] {
            if {[dict get $device name] in {xcascode1_n xcascode1_p} && [dict get $device margin] < $margin} {
                set margin [dict get $device margin]
                dict set found cascode_where [list [dict get $device name] $vtune]
            }
        }
        set voltages [dict get $result end $vtune voltages]
        foreach net {tank bref port bias2 gate1 bias1} {
            if {[dict exists $voltages $net]} {
                dict set found voltages $vtune $net [dict get $voltages $net]
            }
        }
        dict for {net spread} [dict get $result end $vtune spreads] {
            dict set found spreads $vtune $net [dict get $spread sigma]
        }
    }
    if {$margin != Inf} {
        dict set found cascode_margin $margin
    }
    return $found
}

# One case of one candidate. A mismatch case first finds the spread of the
# moved nets at its end, then the currents that move them by that many
# sigmas, held at every vtune.
proc lubnis::size::task {entry case condition tables mismatch} {
    set design [dict get $entry design]
    set thresholds [dict get $mismatch thresholds]
    set options [dict create allowance [dict get $entry allowance] spread {tank port} thresholds $thresholds]
    if {![dict exists $case moves]} {
        dict set options extra [dict get $entry extra]
        return [figures [lubnis::nodal::evaluate $design $condition $tables {} $options]]
    }
    set devices [lubnis::nodal::devices [lubnis::netlist::block $design $condition]]
    set passives [lubnis::passives::parameters $condition]
    set vdd [dict get $condition vdd]
    set end [dict get $case end]
    set dc [lubnis::nodal::solve_dc $devices $tables $passives $vdd $end]
    set moves [dict create]
    set sigmas [dict create]
    dict for {net sign} [dict get $case moves] {
        set sigma [expr {[dict get $mismatch coefficient] \
            * [dict get [lubnis::nodal::offset_spread $devices $tables $dc $net $thresholds] sigma]}]
        dict set sigmas $net $sigma
        dict set moves $net [expr {$sign * [dict get $mismatch sigmas] * $sigma}]
    }
    dict set options injections [lubnis::nodal::offset_currents $devices $tables $passives $vdd $end $moves]
    set found [figures [lubnis::nodal::evaluate $design $condition $tables {} $options]]
    dict set found moves $moves
    dict set found sigmas $sigmas
    return $found
}

# WORKERS
# A job is a list of tasks {candidate case}; a worker loads each table
# corner once and writes the figures of its tasks.
proc lubnis::size::work {folder} {
    set job [lubnis::workers::read_dict [file join $folder job.dict] job]
    set loaded [dict create]
    set results [dict create]
    foreach task [dict get $job tasks] {
        lassign $task id name
        set case [dict get $job cases $name]
        set condition [dict get $job conditions [dict get $case condition]]
        set corner [dict get $condition tables]
        if {![dict exists $loaded $corner]} {
            dict set loaded $corner [lubnis::nodal::tables [dict get $job tables] $corner $condition]
        }
        try {
            dict set results $id $name [task [dict get $job candidates $id] $case $condition \
                [dict get $loaded $corner] [dict get $job mismatch]]
        } on error message {
            dict set results $id $name [dict create failed $message]
        }
    }
    set path [file join $folder results.dict]
    lubnis::workers::write $path.part $results
    file rename -force $path.part $path
}

# Every task on up to JOBS workers, tasks of one table corner kept
# together. Returns candidate -> case -> figures.
proc lubnis::size::batch {candidates cases tasks context jobs out} {
    variable cache
    variable cache_path

    # figures found before, by a digest of everything they depend on
    set keys [dict create]
    set known [dict create]
    set missing {}
    foreach task $tasks {
        lassign $task id name
        set key [md5::md5 -hex [list [dict get $candidates $id] [dict get $cases $name] \
            [dict get $context conditions [dict get $cases $name condition]] [dict get $context mismatch] \
            [sources [dict get $context tables]]]]
        dict set keys $id $name $key
        if {[dict exists $cache $key]} {
            dict set known $id $name [dict get $cache $key]
        } else {
            lappend missing $task
        }
    }
    if {$missing eq {}} {
        return $known
    }
    set found [spawn $candidates $cases $missing $context $jobs $out]
    set channel [expr {$cache_path eq {} ? {} : [open $cache_path a]}]
    dict for {id by_case} $found {
        dict for {name figures} $by_case {
            set key [dict get $keys $id $name]
            dict set cache $key $figures
            if {$channel ne {}} {
                puts $channel "$key\t[list $figures]"
            }
        }
    }
    if {$channel ne {}} {
        close $channel
    }
    dict for {id by_case} $found {
        dict for {name figures} $by_case {
            dict set known $id $name $figures
        }
    }
    return $known
}

# What a cached figure also depends on: the text of the library the
# workers run, and each table's size and time, so a changed model or a
# rebuilt table misses the cache.
proc lubnis::size::sources {tables} {
    variable sources
    if {[dict exists $sources $tables]} {
        return [dict get $sources $tables]
    }
    set text {}
    variable library
    foreach path [lsort [glob -directory $library *.tcl]] {
        set channel [open $path]
        append text [read $channel]
        close $channel
    }
    foreach path [lsort [glob -nocomplain -directory $tables *.tsv]] {
        append text [file tail $path] [file size $path] [file mtime $path]
    }
    dict set sources $tables [md5::md5 -hex $text]
}

# Figures of earlier searches into this one, from the cache file of the
# run folder. Only the search reads it; a check evaluates anew.
proc lubnis::size::read_cache {path} {
    variable cache
    variable cache_path
    set cache [dict create]
    set cache_path $path
    if {![file exists $path]} {
        return 0
    }
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {![regexp {^([0-9A-Fa-f]{32})\t(.*)$} $line -> key figures] || [catch {dict size [lindex $figures 0]}]} {
            close $channel
            error "$path: cannot read line: [string range $line 0 80]"
        }
        dict set cache $key [lindex $figures 0]
    }
    close $channel
    dict size $cache
}

proc lubnis::size::spawn {candidates cases tasks context jobs out} {
    variable script
    set order [lsort -index 2 [lmap task $tasks {
        lassign $task id name
        list $id $name [dict get $context conditions [dict get $cases $name condition] tables]
    }]]
    set count [expr {max(1, min($jobs, [llength $order]))}]
    set size [expr {([llength $order] + $count - 1) / $count}]
    set started {}
    for {set index 0} {$index < $count} {incr index} {
        set share [lmap task [lrange $order [expr {$index * $size}] [expr {($index + 1) * $size - 1}]] {
            lrange $task 0 1
        }]
        if {$share eq {}} {
            continue
        }
        set folder [file join $out worker_$index]
        file delete -force $folder
        file mkdir $folder
        set mine [dict create]
        foreach task $share {
            dict set mine [lindex $task 0] [dict get $candidates [lindex $task 0]]
        }
        lubnis::workers::write [file join $folder job.dict] [dict create kind size tasks $share \
            candidates $mine cases $cases conditions [dict get $context conditions] \
            tables [dict get $context tables] mismatch [dict get $context mismatch]]
        set channel [open |[list [info nameofexecutable] $script $folder >& [file join $folder worker.log]] w]
        lappend started $folder $share $channel
    }

    set results [dict create]
    set failures {}
    foreach {folder share channel} $started {
        if {[catch {close $channel} message]} {
            lappend failures "worker $folder: $message [lubnis::workers::output $folder]"
            continue
        }
        if {[catch {lubnis::workers::read_dict [file join $folder results.dict] result} found]} {
            lappend failures "worker $folder: $found"
            continue
        }
        foreach task $share {
            lassign $task id name
            if {![dict exists $found $id $name]} {
                lappend failures "worker $folder wrote no figures for $id at $name"
                continue
            }
            dict set results $id $name [dict get $found $id $name]
        }
    }
    if {$failures ne {}} {
        error [join $failures \n]
    }
    return $results
}

# MARGINS
# Relative margin of every scored row at every case: above zero is met.
# A failed evaluation is a margin of -1 on every row, named by its message.
proc lubnis::size::margin {row value} {
    set limit [dict get $row limit]
    set scale [dict get $row scale]
    if {[dict get $row sense] eq "min"} {
        return [expr {($value - $limit) / double($scale)}]
    }
    expr {($limit - $value) / double($scale)}
}

proc lubnis::size::scored {rows form mismatch_rows name case} {
    set found {}
    dict for {row entry} $rows {
        if {[dict get $entry form] ne {} && [dict get $entry form] ne $form} {
            continue
        }
        if {[dict exists $case moves] && $row ni $mismatch_rows} {
            continue
        }
        lappend found $row
    }
    return $found
}

proc lubnis::size::margins {figures rows form cases mismatch_rows} {
    set found {}
    dict for {name case} $cases {
        if {![dict exists $figures $name]} {
            continue
        }
        set values [dict get $figures $name]
        foreach row [scored $rows $form $mismatch_rows $name $case] {
            set entry [dict get $rows $row]
            if {[dict exists $values failed]} {
                lappend found [list $row $name {} -1.0 [dict get $values failed]]
                continue
            }
            set model [dict get $entry model]
            if {![dict exists $values $model]} {
                lappend found [list $row $name {} -1.0 "no $model"]
                continue
            }
            set value [dict get $values $model]
            lappend found [list $row $name $value [margin $entry $value] {}]
        }
    }
    return $found
}

# Least margin, the first of equal ones in case order.
proc lubnis::size::worst {margins} {
    set found {}
    foreach entry $margins {
        if {$found eq {} || [lindex $entry 3] < [lindex $found 3]} {
            set found $entry
        }
    }
    return $found
}

# Score of a candidate: its margins sorted, least first. One candidate beats
# another when its least differing margin among the first three is larger.
proc lubnis::size::score {margins} {
    lrange [lsort -real [lmap entry $margins {lindex $entry 3}]] 0 2
}

proc lubnis::size::better {first second} {
    foreach a $first b $second {
        if {$a eq {} || $b eq {}} {
            break
        }
        if {$a > $b + 1e-9} {
            return 1
        }
        if {$a < $b - 1e-9} {
            return 0
        }
    }
    return 0
}

# Cases that hold the least margins of each row, to score moves on.
proc lubnis::size::active {margins per_row} {
    set by_row [dict create]
    foreach entry $margins {
        dict lappend by_row [lindex $entry 0] $entry
    }
    set names {}
    dict for {row entries} $by_row {
        foreach entry [lrange [lsort -real -index 3 $entries] 0 [expr {$per_row - 1}]] {
            if {[lindex $entry 1] ni $names} {
                lappend names [lindex $entry 1]
            }
        }
    }
    return $names
}

# MECHANISM
proc lubnis::size::mechanism {row figures} {
    if {[dict exists $figures failed]} {
        return "no figures: [dict get $figures failed]"
    }
    set text [explain $row $figures]
    if {[dict exists $figures ngspice] && $row in {tuning_ratio flatness q_band supply_current}} {
        append text " (figure from ngspice, place from the model)"
    }
    return $text
}

proc lubnis::size::explain {row figures} {
    switch -- $row {
        tuning_ratio {
            set text [format "|L_neg| %.0f to %.0f nH" [dict get $figures lneg_low_nh] [dict get $figures lneg_high_nh]]
            if {[dict exists $figures voltages 3.3 tank]} {
                append text [format ", tank at %.3f V at vtune 3.3, so the varactor is %.2f V below vtune" \
                    [dict get $figures voltages 3.3 tank] [expr {3.3 - [dict get $figures voltages 3.3 tank]}]]
            }
            return $text
        }
        flatness {
            lassign [dict get $figures flat_where] frequency vtune sense
            set cause [expr {$frequency < 100e6 ? "filter corners and tank loss at the low end"
                : "port and gate1 capacitance against |L_neg| at the high end"}]
            return [format "L %s its 100 MHz value at %.0f MHz, vtune %s (%s)" $sense [expr {$frequency / 1e6}] $vtune $cause]
        }
        q_band {
            lassign [dict get $figures q_where] frequency vtune
            return [format "least Q at %.0f MHz, vtune %s" [expr {$frequency / 1e6}] $vtune]
        }
        decay {
            lassign [dict get $figures decay_where] net vtune level path
            set how [expr {$path eq "transient" ? "in an ngspice transient" : "in the linear model"}]
            return "a kick into $net at vtune $vtune decays slowest $how, $level allowance level"
        }
        supply_current {
            return "current of both inverters, replicas, reference and bias branches"
        }
        cascode {
            lassign [dict get $figures cascode_where] device vtune
            set tank [expr {[dict exists $figures voltages $vtune tank] ? [format ", tank at %.3f V" [dict get $figures voltages $vtune tank]] : ""}]
            return "[string range $device 1 end] nearest triode at vtune $vtune$tank"
        }
    }
    return {}
}

# TABLES
proc lubnis::size::format_value {value} {
    if {$value eq {}} {
        return -
    }
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    format %.3f $value
}

# Row by condition: each condition a line, each row its value and margin.
proc lubnis::size::table {margins rows} {
    set names {}
    set cells [dict create]
    foreach entry $margins {
        lassign $entry row name value margin
        if {$name ni $names} {
            lappend names $name
        }
        dict set cells $name $row [format "%s %+.0f%%" [format_value $value] [expr {100.0 * $margin}]]
    }
    set columns [dict keys $rows]
    set lines [list [format "%-32s %s" condition [join [lmap row $columns {format %-18s $row}] { }]]]
    foreach name $names {
        lappend lines [format "%-32s %s" $name [join [lmap row $columns {
            format %-18s [expr {[dict exists $cells $name $row] ? [dict get $cells $name $row] : "."}]
        }] { }]]
    }
    join $lines \n
}

proc lubnis::size::worst_line {margins figures} {
    lassign [worst $margins] row name value margin failure
    set text [format "worst margin %+.1f %% on %s at %s" [expr {100.0 * $margin}] $row $name]
    if {$failure ne {}} {
        return "$text: $failure"
    }
    append text ": [mechanism $row [dict get $figures $name]]"
}

# SEARCH
# Coordinate search: every variable one step each way, scored on the
# cases that hold each row's least margins. The best move and the moves
# that help, taken together, are then scored on every case, and the better
# of the two is taken if it beats the point. The step shrinks when neither
# does. A state from an earlier call carries the search on.
proc lubnis::size::moves {start variables values step design targets {only {}}} {
    set moves [dict create]
    set id 0
    dict for {name variable} $variables {
        if {$only ne {} && $name ni $only} {
            continue
        }
        lassign [dict get $variable range] low high
        foreach direction {1 -1} {
            set moved $values
            if {[dict exists $variable scale]} {
                set value [expr {[dict get $values $name] * ($direction > 0 ? $step : 1.0 / $step)}]
                if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
                    continue
                }
            } else {
                set start_count [dict get $start {*}[dict get $variable count]]
                set value [expr {[dict get $values $name] + $direction}]
                if {$start_count + $value < $low || $start_count + $value > $high} {
                    continue
                }
            }
            dict set moved $name $value
            set moved_design [compose $start $variables $moved]
            if {$moved_design eq $design} {
                continue
            }
            incr id
            dict set moves $id [dict create name $name value $value values $moved design $moved_design \
                candidate [candidate $moved_design $targets]]
        }
    }
    return $moves
}

proc lubnis::size::full {point context jobs out} {
    set cases [dict get $context cases]
    dict get [batch [dict create 0 $point] $cases [lmap name [dict keys $cases] {list 0 $name}] $context $jobs $out] 0
}

proc lubnis::size::search {form start entry context targets jobs out log {state {}} {rounds {}}} {
    set variables [dict get $entry variables]
    set rows [dict get $targets resolved_rows]
    set cases [dict get $context cases]
    set mismatch_rows [dict get $targets mismatch rows]
    set search [dict get $targets search]
    if {$rounds eq {}} {
        set rounds [dict get $search rounds]
    }
    set evaluated 0
    if {$state eq {}} {
        set values [origin $variables]
        set design [compose $start $variables $values]
        set figures [full [candidate $design $targets] $context $jobs $out]
        incr evaluated
        set margins [margins $figures $rows $form $cases $mismatch_rows]
        set step_index 0
        {*}$log [format "  start: %s" [worst_line $margins $figures]]
    } else {
        foreach key {values design figures margins step_index} {
            set $key [dict get $state $key]
        }
    }

    set steps [dict get $search steps]
    for {set round 1} {$round <= $rounds && $step_index < [llength $steps]} {incr round} {
        set step [lindex $steps $step_index]
        set names [active $margins [dict get $search per_row]]
        set moves [moves $start $variables $values $step $design $targets]
        if {[dict size $moves] == 0} {
            incr step_index
            continue
        }
        set subset [dict filter $cases script {name case} {expr {$name in $names}}]
        set candidates [dict map {id move} $moves {dict get $move candidate}]
        set tasks {}
        foreach id [dict keys $candidates] {
            foreach name $names {
                lappend tasks [list $id $name]
            }
        }
        set found [batch $candidates $subset $tasks $context $jobs $out]
        incr evaluated [dict size $candidates]

        # MOVES THAT HELP
        set current [score [margins [dict filter $figures script {name -} {expr {$name in $names}}] \
            $rows $form $subset $mismatch_rows]]
        set helping {}
        dict for {id move} $moves {
            set candidate_score [score [margins [dict get $found $id] $rows $form $subset $mismatch_rows]]
            if {[better $candidate_score $current]} {
                lappend helping [list $id $candidate_score]
            }
        }
        if {$helping eq {}} {
            {*}$log [format "  round %d, step %.3f: no move helps on %d cases (%s)" $round $step [llength $names] [elapsed]]
            incr step_index
            continue
        }
        set helping [lsort -command [list apply {{a b} {
            expr {[lubnis::size::better [lindex $a 1] [lindex $b 1]] ? -1 : [lubnis::size::better [lindex $b 1] [lindex $a 1]] ? 1 : 0}
        }}] $helping]
        set best [dict get $moves [lindex $helping 0 0]]
        set trials [dict create single $best]
        set combined $values
        set taken {}
        foreach entry $helping {
            set move [dict get $moves [lindex $entry 0]]
            if {[dict get $move name] ni $taken} {
                lappend taken [dict get $move name]
                dict set combined [dict get $move name] [dict get $move value]
            }
        }
        if {[llength $taken] > 1} {
            set combined_design [compose $start $variables $combined]
            dict set trials combined [dict create name [join $taken +] value {} values $combined \
                design $combined_design candidate [candidate $combined_design $targets]]
        }

        # TRIALS ON EVERY CASE
        set chosen {}
        set chosen_margins $margins
        dict for {kind trial} $trials {
            set trial_figures [full [dict get $trial candidate] $context $jobs $out]
            incr evaluated
            set trial_margins [margins $trial_figures $rows $form $cases $mismatch_rows]
            if {[better [score $trial_margins] [score $chosen_margins]]} {
                set chosen [dict merge $trial [dict create figures $trial_figures margins $trial_margins]]
                set chosen_margins $trial_margins
            }
        }
        if {$chosen eq {}} {
            {*}$log [format "  round %d, step %.3f: %d moves help on %d cases, not on all (%s)" \
                $round $step [llength $helping] [llength $names] [elapsed]]
            incr step_index
            continue
        }
        set values [dict get $chosen values]
        set design [dict get $chosen design]
        set figures [dict get $chosen figures]
        set margins [dict get $chosen margins]
        set what [expr {[dict get $chosen value] eq {} ? [dict get $chosen name]
            : [format "%s to %.4g" [dict get $chosen name] [dict get $chosen value]]}]
        {*}$log [format "  round %d, step %.3f: %s (%s), %s" $round $step $what [elapsed] [worst_line $margins $figures]]
    }
    dict create design $design values $values figures $figures margins $margins evaluated $evaluated \
        step_index $step_index
}

# PORT LEVERS
# Every variable one step each way at the case of the worst flatness, with
# the allowance, ranked by the flatness it gives.
proc lubnis::size::levers {form start entry values design figures margins context targets jobs out} {
    set variables [dict get $entry variables]
    set flat [lsearch -all -inline -index 0 $margins flatness]
    lassign [worst $flat] - name before
    set step [lindex [dict get $targets search steps] 0]
    set moves [moves $start $variables $values $step $design $targets]
    set candidates [dict map {id move} $moves {dict get $move candidate}]
    set found [batch $candidates [dict create $name [dict get $context cases $name]] \
        [lmap id [dict keys $candidates] {list $id $name}] $context $jobs $out]
    set ranked {}
    dict for {id move} $moves {
        set values [dict get $found $id $name]
        if {[dict exists $values failed]} {
            continue
        }
        lappend ranked [list [dict get $move name] [dict get $move value] [dict get $values flat_dev_pct] \
            [dict get $values q_min]]
    }
    dict create case $name flatness $before step $step ranked [lsort -real -index 2 $ranked]
}

proc lubnis::size::elapsed {} {
    variable started
    format "%.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc lubnis::size::candidate {design targets} {
    dict create design $design \
        allowance [allowance $design [dict get $targets allowance wiring]] \
        extra [extra $design [dict get $targets allowance second]]
}

# CASES
# Every scored condition, then the mismatch cases.
proc lubnis::size::cases {targets} {
    set cases [dict create]
    foreach name [dict keys [dict get $targets resolved_conditions]] {
        dict set cases $name [dict create condition $name]
    }
    dict for {name case} [dict get $targets mismatch cases] {
        if {[dict exists $cases $name]} {
            error "mismatch case $name has the name of a condition"
        }
        dict set cases $name $case
    }
    return $cases
}

# MISMATCH CALIBRATION
# The model's spread of tank and port from the kit's threshold mismatch on
# every transistor, against their spread over the seeds in ngspice, which
# also draws the current factors and the passives. The greatest ratio of
# the four (two nets, two ends) scales the model's spread in the cases.
proc lubnis::size::calibrate {design condition_name targets tables jobs out} {
    set condition [dict get $targets resolved_conditions $condition_name]
    lassign [dict get $targets mismatch seeds] first last
    set seeds {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        lappend seeds $seed
    }
    set simulated [lubnis::mismatch::run $design [dict create $condition_name $condition] $seeds op \
        [file join $out mismatch] $jobs]
    set loaded [lubnis::nodal::tables $tables [dict get $condition tables] $condition]
    set thresholds [thresholds]
    set result [lubnis::nodal::evaluate $design $condition $loaded {} [dict create spread {tank port} thresholds $thresholds]]
    set found [dict create]
    set coefficient 0.0
    foreach vtune {0.0 3.3} {
        set end [lubnis::confirm::label $vtune]
        foreach net {tank port} {
            set values [lmap seed $seeds {dict get $simulated $condition_name $seed op.$end.$net.v}]
            set sigma [dict get [lubnis::mismatch::statistics $values] sigma]
            set model [dict get $result end $vtune spreads $net sigma]
            set ratio [expr {$sigma / $model}]
            dict set found $net $vtune [dict create simulated $sigma model $model ratio $ratio]
            set coefficient [expr {max($coefficient, $ratio)}]
        }
    }
    dict create condition $condition_name seeds [list $first $last] nets $found coefficient $coefficient \
        thresholds $thresholds
}

# Threshold mismatch of each transistor kind, V um, from the kit's globals.
proc lubnis::size::thresholds {} {
    set path [file join [lubnis::tables::models [lubnis::confirm::kit]] continuous models_global.spice]
    if {![file readable $path]} {
        error "no kit globals at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {kind model} {nmos nfet_g5v0d10v5 pmos pfet_g5v0d10v5} {
        set pattern "\\msw_mm_vth0_sky130_fd_pr__${model}\\s*=\\s*(\\S+)"
        if {![regexp $pattern $text -> value] || ![string is double -strict $value] || $value <= 0} {
            error "$path gives no threshold mismatch of $model"
        }
        dict set found $kind $value
    }
    return $found
}

# FINALISTS
# The pulse test of many candidates at a few conditions, every net, both
# allowance levels and both ends, one ngspice run each on up to JOBS
# processes, a 250 ns window and each run stopped at its first net past
# 200 ns. Returns candidate -> condition -> decay_ns and where, empty
# without conditions.
proc lubnis::size::pulse_decays {candidates names targets jobs out} {
    if {$names eq {}} {
        return [dict map {id point} $candidates {dict create}]
    }
    set runs [dict create]
    set ends [dict create]
    set window [expr {1e-9 * [dict get $targets search window]}]
    set stop [dict get $targets search stop]
    dict for {id point} $candidates {
        set design [dict get $point design]
        set nets [lubnis::netlist::nets $design]
        foreach name $names {
            set condition [dict get $targets resolved_conditions $name]
            set block [lubnis::netlist::block $design $condition]
            foreach {level amounts} [list first [dict get $point allowance] \
                    second [merge_amounts [dict get $point allowance] [dict get $point extra]]] {
                set loaded [lubnis::netlist::loaded $block $amounts]
                foreach vtune {0.0 3.3} {
                    dict set ends [lubnis::confirm::label $vtune] $vtune
                    dict set runs $id.$name.$level.[lubnis::confirm::label $vtune] [list $condition \
                        [dict create pulse [dict create nets $nets ends [list $vtune] window $window stop $stop]] $loaded]
                }
            }
        }
    }
    set figures [lubnis::confirm::runs {} $runs $out $jobs]
    set found [dict create]
    dict for {run values} $figures {
        lassign [split $run .] id name level end
        dict for {figure value} $values {
            if {![regexp {^pulse\.[^.]+\.([^.]+)\.decay_ns$} $figure -> net]} {
                continue
            }
            if {![dict exists $found $id $name] || $value > [dict get $found $id $name decay_ns]} {
                dict set found $id $name [dict create decay_ns $value where [list $net [dict get $ends $end] $level]]
            }
        }
    }
    return $found
}

# AC ROWS IN NGSPICE
# zin, tune and supply of a point with the layout allowance at every
# condition, one ngspice run each.
proc lubnis::size::simulated {design targets jobs out} {
    set point [candidate $design $targets]
    set runs [dict create]
    dict for {name condition} [dict get $targets resolved_conditions] {
        dict set runs $name [list $condition [lubnis::confirm::plan $design zin] \
            [lubnis::netlist::loaded [lubnis::netlist::block $design $condition] [dict get $point allowance]]]
    }
    set figures [lubnis::confirm::runs {} $runs $out $jobs]
    dict map {name values} $figures {
        dict create ratio [dict get $values tune.lneg_ratio] flat_dev_pct [dict get $values zin.flat_dev_pct] \
            q_min [dict get $values zin.q_min] idd_ma [dict get $values supply.idd_ma] \
            lneg_low_nh [dict get $values zin.lneg_low_nh] lneg_high_nh [dict get $values zin.lneg_high_nh]
    }
}

# The model's figures with ngspice's standing in where it ran.
proc lubnis::size::with_simulated {figures simulated} {
    dict for {name values} $simulated {
        if {[dict exists $figures $name]} {
            dict set figures $name [dict merge [dict get $figures $name] $values [dict create ngspice 1]]
        }
    }
    return $figures
}

# REPAIR
# A finalist that misses decay in its transients is moved on the repair
# variables alone, each move judged by the pulse test at the conditions it
# misses and by the model on the cases of the least margins. The best
# move is then judged at every case and every decay condition.
proc lubnis::size::repair {point targets context jobs out log} {
    set form [dict get $point form]
    set rows [dict get $targets resolved_rows]
    set cases [dict get $context cases]
    set mismatch_rows [dict get $targets mismatch rows]
    set search [dict get $targets search]
    set entry [dict get $targets forms $form]
    set variables [dict get $entry variables]
    set levers [lmap name [dict get $search repair] {expr {[dict exists $variables $name] ? $name : [continue]}}]
    set start [dict get $point start_design]
    set limit [dict get $rows decay limit]
    set evaluated 0
    set steps [dict get $search steps]
    set step_index 0
    for {set round 1} {$round <= [dict get $search repair_rounds] && $step_index < [llength $steps] && $levers ne {}} {incr round} {
        set failing {}
        foreach name [dict get $targets decay_conditions] {
            if {[dict get $point figures $name decay_ns] > $limit} {
                lappend failing $name
            }
        }
        if {$failing eq {}} {
            break
        }
        set step [lindex $steps $step_index]
        set moves [moves $start $variables [dict get $point values] $step [dict get $point design] $targets $levers]
        set names [lsort -unique [concat [active [dict get $point margins] [dict get $search per_row]] $failing]]
        set subset [dict filter $cases script {name -} {expr {$name in $names}}]
        set candidates [dict map {id move} $moves {dict get $move candidate}]
        set tasks {}
        foreach id [dict keys $candidates] {
            foreach name $names {
                lappend tasks [list $id $name]
            }
        }
        set found [batch $candidates $subset $tasks $context $jobs [file join $out linear]]
        set pulsed [pulse_decays $candidates $failing $targets $jobs [file join $out pulse]]
        incr evaluated [dict size $candidates]

        set current [score [margins [dict filter [dict get $point figures] script {name -} {expr {$name in $names}}] \
            $rows $form $subset $mismatch_rows]]
        set best {}
        set best_score $current
        dict for {id move} $moves {
            set figures [settle_decays [dict get $found $id] [dict get $pulsed $id]]
            set candidate_score [score [margins $figures $rows $form $subset $mismatch_rows]]
            if {[better $candidate_score $best_score]} {
                set best $id
                set best_score $candidate_score
            }
        }
        if {$best eq {}} {
            {*}$log [format "  repair round %d, step %.3f: no move helps at %s (%s)" $round $step [join $failing {, }] [elapsed]]
            incr step_index
            continue
        }

        # BEST MOVE AT EVERY CASE
        set move [dict get $moves $best]
        set figures [full [dict get $move candidate] $context $jobs [file join $out linear]]
        set decays [pulse_decays [dict create 0 [dict get $move candidate]] [dict get $targets decay_conditions] \
            $targets $jobs [file join $out pulse]]
        set figures [settle_decays $figures [dict get $decays 0]]
        set margins [margins $figures $rows $form $cases $mismatch_rows]
        incr evaluated
        if {![better [score $margins] [score [dict get $point margins]]]} {
            {*}$log [format "  repair round %d, step %.3f: %s to %.4g helps at %s, not at every case (%s)" \
                $round $step [dict get $move name] [dict get $move value] [join $failing {, }] [elapsed]]
            incr step_index
            continue
        }
        dict set point values [dict get $move values]
        dict set point design [dict get $move design]
        dict set point figures $figures
        dict set point margins $margins
        {*}$log [format "  repair round %d, step %.3f: %s to %.4g (%s), %s" $round $step [dict get $move name] \
            [dict get $move value] [elapsed] [worst_line $margins $figures]]
    }
    dict set point repaired $evaluated
    return $point
}

proc lubnis::size::merge_amounts {first second} {
    set merged $first
    dict for {net value} $second {
        dict set merged $net [expr {([dict exists $merged $net] ? [dict get $merged $net] : 0.0) + $value}]
    }
    return $merged
}

# Linear decay replaced by the transient one where it was run.
proc lubnis::size::settle_decays {figures decays} {
    dict for {name entry} $decays {
        dict set figures $name decay_linear_ns [dict get $figures $name decay_ns]
        dict set figures $name decay_ns [dict get $entry decay_ns]
        lassign [dict get $entry where] net vtune level
        dict set figures $name decay_where [list $net $vtune $level transient]
    }
    return $figures
}

# DESIGN POINT FILE
# A point of the search as a design point without predictions.
proc lubnis::size::write_point {path design header} {
    file mkdir [file dirname $path]
    dict set design status searched
    set channel [open $path w]
    puts $channel $header
    puts $channel "dict create $design"
    close $channel
    lubnis::design::load $path
}

proc lubnis::size::design_text {design figures margins header calibration targets {simulated {}}} {
    set form [dict get $design form]
    set lines $header
    lappend lines "dict create \\"
    lappend lines "    status [dict get $design status] \\" "    form $form \\"
    set parts [dict merge [dict get $lubnis::design::forms $form] $lubnis::design::optional]
    dict for {part kind} $parts {
        if {[dict exists $design $part]} {
            lappend lines "    $part [list [sizes [dict get $design $part]]] \\"
        }
    }
    lappend lines "    predictions \{"
    lappend lines "        targets [list [dict get $targets path]]"
    lappend lines "        allowance [list [dict get $targets allowance]]"
    lappend lines "        coefficient [format %.6g [dict get $calibration coefficient]]"
    lappend lines "        calibration [list [dict get $calibration nets]]"
    lappend lines "        sigmas [dict get $targets mismatch sigmas]"
    lappend lines "        cases \{"
    dict for {name values} $figures {
        set kept {}
        foreach key {ratio flat_dev_pct q_min idd_ma decay_ns decay_linear_ns cascode_margin lneg_low_nh lneg_high_nh} {
            if {[dict exists $values $key]} {
                lappend kept $key [format %.6g [dict get $values $key]]
            }
        }
        lappend lines "            $name [list $kept]"
    }
    lappend lines "        \}"
    if {$simulated ne {}} {
        lappend lines "        simulated \{"
        dict for {name values} $simulated {
            lappend lines "            $name [list [dict map {key value} $values {format %.6g $value}]]"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    join $lines \n
}

proc lubnis::size::sizes {sizes} {
    set found {}
    dict for {key value} $sizes {
        lappend found $key [expr {[string is integer -strict $value] || ![string is double -strict $value]
            ? $value : [format %.6g $value]}]
    }
    return $found
}

# COMMAND
proc lubnis::size::main {root arguments} {
    set usage "usage: lubnis size \[--targets FILE\] \[--design FILE\] \[--tables DIR\] \[--out DIR\] \[--jobs N\] \[--forms A,B\] \[--check\]"
    set options [dict create --targets [file join $root targets neg_inductor.tcl] --design {} \
        --tables [file join $root build tables] --out [file join $root build size] --jobs {} --forms {}]
    set check 0
    set rest {}
    foreach argument $arguments {
        if {$argument eq "--check"} {
            set check 1
        } else {
            lappend rest $argument
        }
    }
    if {[llength $rest] % 2 != 0} {
        error $usage
    }
    foreach {key value} $rest {
        if {![dict exists $options $key]} {
            error "lubnis size: unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    whole $jobs "lubnis size: --jobs"
    set targets [load_targets [dict get $options --targets] $root]
    set design_path [dict get $options --design]
    if {$design_path eq {}} {
        set design_path [file join $root [dict get $targets design]]
    }
    set out [file normalize [dict get $options --out]]
    file mkdir $out
    if {$check} {
        return [check_point $targets $design_path [dict get $options --tables] $jobs $out]
    }
    size $targets $root $design_path [dict get $options --tables] $jobs $out [dict get $options --forms]
}

proc lubnis::size::size {targets root design_path tables jobs out forms} {
    set report [open [file join $out size.log] w]
    variable started
    set started [clock milliseconds]
    set log [list apply {{report text} {
        puts $text
        flush stdout
        puts $report $text
        flush $report
    }} $report]
    set cases [cases $targets]
    set rows [dict get $targets resolved_rows]
    {*}$log "[read_cache [file join $out cache.tsv]] figures from earlier searches in [file join $out cache.tsv]"
    if {$forms eq {}} {
        set forms [dict keys [dict get $targets forms]]
    } else {
        set forms [split $forms ,]
    }

    # CALIBRATION
    set first_form [lindex [dict keys [dict get $targets forms]] 0]
    set first_start [lubnis::design::load [file join $root [lindex [dict get $targets forms $first_form starts] 0]]]
    set calibration [calibrate $first_start [dict get $targets mismatch calibration] $targets $tables $jobs $out]
    {*}$log [format "mismatch: ngspice spread %.3f times the model's, from %d samples at %s" \
        [dict get $calibration coefficient] [expr {[lindex [dict get $targets mismatch seeds] 1] - [lindex [dict get $targets mismatch seeds] 0] + 1}] \
        [dict get $calibration condition]]
    set context [dict create conditions [dict get $targets resolved_conditions] tables $tables \
        mismatch [dict create coefficient [dict get $calibration coefficient] sigmas [dict get $targets mismatch sigmas] \
            thresholds [dict get $calibration thresholds]] cases $cases]

    # SEARCH OF EVERY FORM FROM EVERY START
    set evaluated 0
    set best [dict create]
    set points {}
    foreach form $forms {
        if {![dict exists $targets forms $form]} {
            error "no form $form in the targets"
        }
        set entry [dict get $targets forms $form]
        foreach path [dict get $entry starts] {
            set start [lubnis::design::load [file join $root $path]]
            if {[dict get $start form] ne $form} {
                error "$path is of form [dict get $start form], not $form"
            }
            {*}$log "$form from $path"
            set result [search $form $start $entry $context $targets $jobs [file join $out search] $log]
            incr evaluated [dict get $result evaluated]
            dict set result form $form
            dict set result start $path
            dict set result start_design $start
            write_point [file join $out points ${form}_[file rootname [file tail $path]].tcl] [dict get $result design] \
                "# Best $form point of the search from $path, written by bin/lubnis size."
            lappend points $result
            if {![dict exists $best $form]
                    || [better [score [dict get $result margins]] [score [dict get $best $form margins]]]} {
                dict set best $form $result
            }
        }

        # the form's best point searched on
        set result [dict get $best $form]
        {*}$log "$form on from [dict get $result start]"
        set more [search $form [dict get $result start_design] $entry $context $targets $jobs [file join $out search] $log \
            $result [dict get $targets search more]]
        incr evaluated [dict get $more evaluated]
        set result [dict merge $result [dict remove $more evaluated]]
        set points [lmap point $points {expr {[dict get $point form] eq $form && [dict get $point start] eq [dict get $result start]
            ? $result : $point}}]
        dict set best $form $result
    }
    set search_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    {*}$log [format "search: %d candidates in %.0f s on %d jobs" $evaluated $search_seconds $jobs]

    # FINALISTS
    # The form whose best point has the larger score, then its points in
    # order of score, each with the transient path at the decay conditions.
    set chosen_form {}
    dict for {form result} $best {
        if {$chosen_form eq {} || [better [score [dict get $result margins]] [score [dict get $best $chosen_form margins]]]} {
            set chosen_form $form
        }
    }
    set ranked [lsort -command [list apply {{a b} {
        expr {[lubnis::size::better [lubnis::size::score [dict get $a margins]] [lubnis::size::score [dict get $b margins]]] ? -1 : 1}
    }}] [lmap point $points {expr {[dict get $point form] eq $chosen_form ? $point : [continue]}}]]
    set final {}
    set index 0
    foreach point [lrange $ranked 0 [expr {[dict get $targets search finalists] - 1}]] {
        incr index
        set decays [dict get [pulse_decays [dict create 0 [candidate [dict get $point design] $targets]] \
            [dict get $targets decay_conditions] $targets $jobs [file join $out finalist_$index]] 0]
        set figures [settle_decays [dict get $point figures] $decays]
        set margins [margins $figures $rows $chosen_form $cases [dict get $targets mismatch rows]]
        {*}$log "finalist $index from [dict get $point start]: [worst_line $margins $figures]"
        dict set point figures $figures
        dict set point margins $margins
        write_point [file join $out points finalist_$index.tcl] [dict get $point design] \
            "# Finalist $index before repair, written by bin/lubnis size."
        set point [repair $point $targets $context $jobs [file join $out repair_$index] $log]
        incr evaluated [dict get $point repaired]
        set figures [dict get $point figures]
        set margins [dict get $point margins]
        {*}$log "finalist $index after repair: [worst_line $margins $figures]"

        # AC ROWS IN NGSPICE
        set simulated [simulated [dict get $point design] $targets $jobs [file join $out ngspice_$index]]
        dict set point simulated $simulated
        set margins [margins [with_simulated $figures $simulated] $rows $chosen_form $cases [dict get $targets mismatch rows]]
        dict set point margins $margins
        {*}$log "finalist $index with ngspice's AC rows: [worst_line $margins [with_simulated $figures $simulated]]"
        if {$final eq {} || [better [score $margins] [score [dict get $final margins]]]} {
            set final $point
        }
    }

    # MISMATCH AT THE CHOSEN POINT
    set design [dict get $final design]
    set own [calibrate $design [dict get $targets mismatch calibration] $targets $tables $jobs [file join $out chosen]]
    {*}$log [format "chosen point: ngspice spread %.3f times the model's from its own samples (search used %.3f)" \
        [dict get $own coefficient] [dict get $calibration coefficient]]
    set mismatch_cases [dict filter $cases script {name case} {dict exists $case moves}]
    set own_context [dict replace $context mismatch [dict create coefficient [dict get $own coefficient] \
        sigmas [dict get $targets mismatch sigmas] thresholds [dict get $own thresholds]]]
    set figures [dict get $final figures]
    if {[dict size $mismatch_cases] > 0} {
        set redone [dict get [batch [dict create 0 [candidate $design $targets]] $mismatch_cases \
            [lmap name [dict keys $mismatch_cases] {list 0 $name}] $own_context $jobs [file join $out chosen]] 0]
        set figures [dict merge $figures $redone]
    }
    set judged [with_simulated $figures [dict get $final simulated]]
    set margins [margins $judged $rows $chosen_form $cases [dict get $targets mismatch rows]]

    # PORT LEVERS
    set levers [levers $chosen_form [dict get $final start_design] [dict get $targets forms $chosen_form] \
        [dict get $final values] $design $figures [margins $figures $rows $chosen_form $cases [dict get $targets mismatch rows]] \
        $own_context $targets $jobs [file join $out levers]]
    {*}$log [format "\nLEVERS AT %s, MODEL'S FLATNESS %.2f %%, EACH VARIABLE ONE STEP OF %.2f" \
        [dict get $levers case] [dict get $levers flatness] [dict get $levers step]]
    foreach entry [dict get $levers ranked] {
        lassign $entry name value flatness q_min
        {*}$log [format "%-20s %-8.4g flatness %6.2f %%  q_min %.3f" $name $value $flatness $q_min]
    }

    # TABLES
    dict for {form result} $best {
        set shown [expr {$form eq $chosen_form ? $margins : [dict get $result margins]}]
        set shown_figures [expr {$form eq $chosen_form ? $judged : [dict get $result figures]}]
        set source [expr {$form eq $chosen_form ? "ngspice's zin, tune and supply at the 25 conditions, the model's elsewhere" : "the model"}]
        {*}$log "\nMARGINS OF THE BEST $form POINT (from [dict get [expr {$form eq $chosen_form ? $final : $result}] start]; $source)"
        {*}$log [table $shown $rows]
        {*}$log [worst_line $shown $shown_figures]
    }
    {*}$log "\nMISMATCH CASES OF THE CHOSEN POINT, [dict get $targets mismatch sigmas] sigma"
    dict for {name case} $mismatch_cases {
        set values [dict get $figures $name]
        if {[dict exists $values failed]} {
            {*}$log [format "%-32s failed: %s" $name [dict get $values failed]]
            continue
        }
        {*}$log [format "%-32s tank %+.0f mV port %+.0f mV: ratio %.3f flatness %.2f %% q_min %.3f" $name \
            [expr {1e3 * [dict get $values moves tank]}] [expr {1e3 * [dict get $values moves port]}] \
            [dict get $values ratio] [dict get $values flat_dev_pct] [dict get $values q_min]]
    }

    # DESIGN POINT
    set missed [expr {[lindex [worst $margins] 3] < 0}]
    lassign [worst $margins] row name value margin
    dict set design status [expr {$missed ? "missed" : "sized"}]
    set header [list "# Design point written by bin/lubnis size from [dict get $targets path]."]
    if {$missed} {
        set header [list "# MISSES $row at $name ([format %+.1f [expr {100.0 * $margin}]] %): [mechanism $row [dict get $judged $name]]." \
            "# Written by bin/lubnis size from [dict get $targets path]."]
    }
    lappend header "# Sizes in um, fingers and counts whole. Predictions are the nodal model's at" \
        "# every case with the layout allowance; decay_ns is the transient path's on the" \
        "# decay conditions and the linear one elsewhere."
    set channel [open $design_path w]
    puts $channel [design_text $design $figures $margins $header $own $targets [dict get $final simulated]]
    close $channel
    lubnis::design::load $design_path
    {*}$log "\nwrote $design_path"
    {*}$log [format "%d candidates, %.0f s in all" $evaluated [expr {([clock milliseconds] - $started) / 1000.0}]]
    close $report
    if {$missed} {
        error "the best point misses $row at $name by [format %.1f [expr {-100.0 * $margin}]] %: [mechanism $row [dict get $judged $name]]"
    }
}

# CHECK
# The committed point at every case on the linear model, against its
# stored predictions. Decay on the decay conditions came from transients,
# so there only the linear figure is compared.
proc lubnis::size::check_point {targets design_path tables jobs out} {
    set design [lubnis::design::load $design_path]
    if {![dict exists $design predictions]} {
        error "$design_path has no predictions"
    }
    set predictions [dict get $design predictions]
    foreach key {coefficient sigmas cases allowance} {
        if {![dict exists $predictions $key]} {
            error "$design_path: predictions have no $key"
        }
    }
    if {[dict get $predictions allowance] ne [dict get $targets allowance]} {
        error "$design_path was sized with the allowance [dict get $predictions allowance], the targets give [dict get $targets allowance]"
    }
    set cases [cases $targets]
    foreach name [dict keys $cases] {
        if {![dict exists $predictions cases $name]} {
            error "$design_path: predictions have no case $name"
        }
    }
    set context [dict create conditions [dict get $targets resolved_conditions] tables $tables \
        mismatch [dict create coefficient [dict get $predictions coefficient] sigmas [dict get $predictions sigmas] \
            thresholds [thresholds]]]
    set found [dict get [batch [dict create 0 [candidate $design $targets]] $cases \
        [lmap name [dict keys $cases] {list 0 $name}] $context $jobs $out] 0]
    set form [dict get $design form]
    set rows [dict get $targets resolved_rows]
    compare $predictions $found $rows $form $cases [dict get $targets mismatch rows] [dict get $targets check] \
        [dict get $targets decay_conditions]
}

# Drift of every stored figure and every met margin that turned negative.
# Returns the report lines, or fails with them.
proc lubnis::size::compare {predictions found rows form cases mismatch_rows tolerance decay_conditions} {
    set failures {}
    set compared 0
    set judged [dict create]
    dict for {name case} $cases {
        set stored [dict get $predictions cases $name]
        if {![dict exists $found $name]} {
            lappend failures "$name: no figures"
            continue
        }
        set values [dict get $found $name]
        if {[dict exists $values failed]} {
            lappend failures "$name: [dict get $values failed]"
            continue
        }
        set complete 1
        dict for {key value} $stored {
            number $value "$name $key prediction"
            set model $key
            if {$key eq "decay_ns" && $name in $decay_conditions} {
                continue
            }
            if {$key eq "decay_linear_ns"} {
                set model decay_ns
            }
            if {![dict exists $values $model]} {
                lappend failures "$name: $key not evaluated"
                set complete 0
                continue
            }
            set now [dict get $values $model]
            if {$model eq "decay_ns"} {
                set allowed [expr {[dict get $tolerance decay] * abs($value)}]
            } elseif {[dict exists $tolerance absolute $key]} {
                set allowed [dict get $tolerance absolute $key]
            } else {
                set allowed [expr {[dict get $tolerance relative] * abs($value)}]
            }
            incr compared
            if {abs($now - $value) > $allowed} {
                lappend failures [format "%s: %s drifted from %s to %.6g (tolerance %.3g)" $name $key $value $now $allowed]
            }
        }
        if {$complete} {
            dict set judged $name $case
        }
    }

    # MARGINS
    # Only cases with every figure, as the others have failed already.
    set stored_margins [margins [dict get $predictions cases] $rows $form $judged $mismatch_rows]
    set margins [margins $found $rows $form $judged $mismatch_rows]
    foreach before $stored_margins after $margins {
        lassign $before row name value margin
        if {[lindex $after 1] ne $name || [lindex $after 0] ne $row} {
            error "margins of $name are out of order"
        }
        if {$row eq "decay" && $name in $decay_conditions} {
            continue
        }
        if {$margin >= 0 && [lindex $after 3] < 0} {
            lappend failures [format "%s at %s: margin %+.2f %% turned %+.2f %%" $row $name \
                [expr {100.0 * $margin}] [expr {100.0 * [lindex $after 3]}]]
        }
    }
    if {$failures ne {}} {
        error "size check failed:\n[join $failures \n]"
    }
    return "size check: $compared figures at [dict size $cases] cases within tolerance, no met margin turned negative"
}

# CONFIRMATION
# The design point in ngspice beside the model: zin, tune and supply at
# every condition, the pulse test at every net at the decay conditions,
# each without and with the layout allowance as capacitors.
proc lubnis::size::confirm_main {root arguments} {
    set usage "usage: lubnis size-confirm \[--targets FILE\] \[--design FILE\] \[--tables DIR\] \[--out DIR\] \[--jobs N\] \[--benches zin,pulse\]"
    set options [dict create --targets [file join $root targets neg_inductor.tcl] --design {} \
        --tables [file join $root build tables] --out [file join $root build size confirm] --jobs {} --benches zin,pulse]
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "lubnis size-confirm: unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    whole $jobs "lubnis size-confirm: --jobs"
    set benches [split [dict get $options --benches] ,]
    foreach bench $benches {
        if {$bench ni {zin pulse}} {
            error "lubnis size-confirm: no bench $bench (known: zin, pulse)"
        }
    }
    set targets [load_targets [dict get $options --targets] $root]
    set design_path [dict get $options --design]
    if {$design_path eq {}} {
        set design_path [file join $root [dict get $targets design]]
    }
    set design [lubnis::design::load $design_path]
    set out [file normalize [dict get $options --out]]
    file mkdir $out
    set conditions [dict get $targets resolved_conditions]
    set point [candidate $design $targets]
    set started [clock milliseconds]

    # NGSPICE
    set runs [dict create]
    foreach {level amounts} [list none {} allowance [dict get $point allowance]] {
        dict for {name condition} $conditions {
            set block [lubnis::netlist::loaded [lubnis::netlist::block $design $condition] $amounts]
            if {"zin" in $benches} {
                dict set runs zin.$level.$name [list $condition [lubnis::confirm::plan $design zin] $block]
            }
            if {"pulse" in $benches && $name in [dict get $targets decay_conditions]} {
                dict set runs pulse.$level.$name [list $condition [lubnis::confirm::plan $design pulse] $block]
            }
        }
    }
    set simulated [lubnis::confirm::runs {} $runs $out $jobs]
    set ngspice_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # MODEL
    set model_started [clock milliseconds]
    set cases [dict create]
    foreach name [dict keys $conditions] {
        dict set cases $name [dict create condition $name]
    }
    set context [dict create conditions $conditions tables [dict get $options --tables] \
        mismatch [dict create coefficient 0 sigmas 0 thresholds [thresholds]]]
    set bare [dict create design $design allowance {} extra {}]
    set tasks [lmap name [dict keys $cases] {list 0 $name}]
    set predicted [dict create none [dict get [batch [dict create 0 $bare] $cases $tasks $context $jobs [file join $out model]] 0] \
        allowance [dict get [batch [dict create 0 $point] $cases $tasks $context $jobs [file join $out model]] 0]]
    set model_seconds [expr {([clock milliseconds] - $model_started) / 1000.0}]

    # TABLE
    set lines [list "# $design_path beside ngspice, written by bin/lubnis size-confirm" \
        [format "%-18s %-9s %15s %15s %15s %15s %15s" condition allowance "ratio" "flatness %" "q_min" "idd mA" "decay ns"]]
    foreach level {none allowance} {
        dict for {name condition} $conditions {
            set model [dict get $predicted $level $name]
            set cells {}
            foreach {figure key} {tune.lneg_ratio ratio zin.flat_dev_pct flat_dev_pct zin.q_min q_min supply.idd_ma idd_ma} {
                set simulated_value [expr {[dict exists $simulated zin.$level.$name $figure]
                    ? [format_value [dict get $simulated zin.$level.$name $figure]] : "-"}]
                lappend cells [format "%7s/%-7s" [format_value [dict get $model $key]] $simulated_value]
            }
            if {[dict exists $simulated pulse.$level.$name pulse.decay_ns]} {
                set stored [expr {$level eq "allowance" && [dict exists $design predictions cases $name decay_ns]
                    ? [format_value [dict get $design predictions cases $name decay_ns]] : "-"}]
                lappend cells [format "%7s/%-7s" $stored [format_value [dict get $simulated pulse.$level.$name pulse.decay_ns]]]
            } else {
                lappend cells [format %15s .]
            }
            lappend lines [format "%-18s %-9s %s" $name $level [join $cells { }]]
        }
    }
    lappend lines "model/ngspice; decay predicted by the transient path at the first and second allowance levels"
    lappend lines [format "ngspice %.0f s and model %.0f s on %d jobs for %d conditions" \
        $ngspice_seconds $model_seconds $jobs [dict size $conditions]]
    set text [join $lines \n]
    set channel [open [file join $out confirmation.txt] w]
    puts $channel $text
    close $channel

    # FIGURES FILE
    set channel [open [file join $out figures.tsv] w]
    puts $channel "# ngspice figures of $design_path, written by bin/lubnis size-confirm"
    puts $channel [join {run figure value} \t]
    dict for {run values} $simulated {
        dict for {figure value} $values {
            puts $channel [join [list $run $figure $value] \t]
        }
    }
    close $channel
    puts $text
}
