# Rows are checked with the number pattern of lookup.tcl, and the runs go
# through ngspice.tcl; both are sourced beside this file.
namespace eval lubnis::tables {
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable finger {nfet_g5v0d10v5 6.5 pfet_g5v0d10v5 16.5 varactor 20.0}
    variable strip 0.29             ;# source and drain strip of the g5v0d10v5 generator, um
    variable frequency 100e6        ;# varactor figures

    variable grids {
        full {
            lengths {0.5 0.6 0.8 1 1.5 2 3 4}
            vgs {0 3.6 0.05}
            vds {0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1 1.2 1.4 1.6 1.8 2 2.2 2.4 2.6 2.8 3 3.2 3.4 3.6}
            vsb {0 0.25 0.5 0.75 1 1.25 1.5 1.75 2}
            varactor_lengths {0.5 1 2 4.1}
            varactor_vgs {-3.3 3.3 0.1}
            varactor_vbs {-0.3 0 0.6 1.2 1.8 2.4 3 3.6}
        }
        coarse {
            lengths {0.5 1}
            vgs {0 3.6 0.2}
            vds {0 0.8 1.6 2.4 3.2}
            vsb {0 0.5}
            varactor_lengths {1 4.1}
            varactor_vgs {-3.3 3.3 0.3}
            varactor_vbs {0 1.8 3.6}
        }
    }

    variable columns {vgs vds vsb l id gm gds gmb cgg cgd cgs cdb csb cdd css vth vdsat}
    variable units {V V V um A/um S/um S/um S/um F/um F/um F/um F/um F/um F/um F/um V V}
    variable varactor_columns {vgs vbs l c r}
    variable varactor_units {V V um F/um2 ohm*um2}
    variable parameters {id gm gds gmbs cgg cgs cgd cdd css cbd cbs capbd capbs cgso cgdo cgbo vth vdsat}
}

# An inner finger, whose source and drain strips are each shared with a
# neighbour, as Magic extracts the middle fingers of a generated device.
proc lubnis::tables::junctions {width} {
    variable strip
    set area [expr {$width * $strip / 2.0}]
    set perimeter [expr {$width + $strip}]
    dict create ad $area as $area pd $perimeter ps $perimeter
}

proc lubnis::tables::models {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined]
    if {![file isdirectory [file join $path continuous]]} {
        error "kit $kit: no ngspice models at $path"
    }
    return $path
}

# Model lines for a corner, the same files that signoff includes for it.
proc lubnis::tables::header {corner kit} {
    set models [models $kit]
    set names {low low typical nom high high}
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach file [list parameters_fet_[dict get $corner process] \
            parameters_res_[dict get $names [dict get $corner res]] \
            parameters_cap_[dict get $names [dict get $corner cap]] \
            models_global models_fet] {
        set path [file join $models continuous $file.spice]
        if {![file readable $path]} {
            error "kit $kit has no $file.spice for process [dict get $corner process]"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option wnflag=1" ".temp [dict get $corner temp]"
    join $lines \n
}

# Grid values are kept as short text, so a bias read back from ngspice
# matches its grid value exactly (and -0 reads as 0).
proc lubnis::tables::grid_value {value} {
    format %.6g [expr {$value + 0.0}]
}

proc lubnis::tables::sweep {first last step} {
    set count [expr {round(($last - $first) / $step)}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [grid_value [expr {$first + $index * $step}]]
    }
    return $values
}

# Splits a list of values into runs of equal steps, each as first last step.
proc lubnis::tables::segments {values} {
    set values [lmap value $values {grid_value $value}]
    set segments {}
    set first [lindex $values 0]
    set previous $first
    set step {}
    foreach value [lrange $values 1 end] {
        set difference [grid_value [expr {$value - $previous}]]
        if {$step eq {}} {
            set step $difference
        } elseif {$difference != $step} {
            lappend segments [list $first $previous $step]
            set first $value
            set step {}
        }
        set previous $value
    }
    lappend segments [list $first $previous [expr {$step eq {} ? 1 : $step}]]
    return $segments
}

proc lubnis::tables::instance {device index} {
    set prefix [expr {$device eq "varactor" ? "v" : [string index $device 0]}]
    return x$prefix$index
}

proc lubnis::tables::model {device} {
    expr {$device eq "varactor" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__$device"}
}

proc lubnis::tables::parameter {device index name} {
    set model [model $device]
    return "@m.[instance $device $index].m$model\[$name\]"
}

proc lubnis::tables::device_line {device index nodes length} {
    variable finger
    set width [dict get $finger $device]
    set line "[instance $device $index] $nodes [model $device] l=$length w=$width nf=1"
    dict for {key value} [junctions $width] {
        append line " $key=[format %.6g $value]"
    }
    return $line
}

# The table's figures of one transistor, as ngspice vector expressions.
# Overlap capacitances are reported apart from the intrinsic ones, and
# cgd, cgs, cbd and cbs are charge derivatives, negative for a capacitor.
proc lubnis::tables::figures {device index} {
    variable finger
    variable parameters
    set width [dict get $finger $device]
    foreach name $parameters {
        set $name [parameter $device $index $name]
    }
    set prefix [string index $device 0]$index
    list \
        ${prefix}_id "$id/$width" \
        ${prefix}_gm "$gm/$width" \
        ${prefix}_gds "$gds/$width" \
        ${prefix}_gmb "$gmbs/$width" \
        ${prefix}_cgg "($cgg+$cgso+$cgdo+$cgbo)/$width" \
        ${prefix}_cgd "($cgdo-$cgd)/$width" \
        ${prefix}_cgs "($cgso-$cgs)/$width" \
        ${prefix}_cdb "($capbd-$cbd)/$width" \
        ${prefix}_csb "($capbs-$cbs)/$width" \
        ${prefix}_cdd "($cdd+$capbd+$cgdo)/$width" \
        ${prefix}_css "($css+$capbs+$cgso)/$width" \
        ${prefix}_vth $vth \
        ${prefix}_vdsat $vdsat
}

# One deck a corner. The PMOS terminals are driven as negated copies of the
# NMOS ones, so one sweep gives both devices in source-referred magnitudes.
proc lubnis::tables::deck {name corner kit grid} {
    variable devices
    variable parameters
    variable frequency
    set lengths [dict get $grid lengths]
    set lines [list "* lubnis tables at $name" [header $corner $kit] {}]

    lappend lines "* SWEEP SOURCES" \
        "vgate ngate 0 0" "vdrain ndrain 0 0" "vbody nbody 0 0" \
        "egate pgate 0 ngate 0 -1" "edrain pdrain 0 ndrain 0 -1" "ebody pbody 0 nbody 0 -1" {}
    lappend lines "* TRANSISTORS"
    set index 0
    foreach length $lengths {
        incr index
        lappend lines [device_line nfet_g5v0d10v5 $index "ndrain ngate 0 nbody" $length]
        lappend lines [device_line pfet_g5v0d10v5 $index "pdrain pgate 0 pbody" $length]
    }

    # Each varactor gate has its own meter, so one AC run reads every length.
    lappend lines {} "* VARACTORS" "vwell well 0 0" "vterminal terminal 0 0" "vtank tank terminal dc 0 ac 1"
    set index 0
    foreach length [dict get $grid varactor_lengths] {
        incr index
        lappend lines "vmeter$index tank gate$index 0"
        lappend lines [device_line varactor $index "terminal gate$index terminal well" $length]
    }

    lappend lines {} ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    set saved {v(ndrain) v(nbody)}
    foreach device $devices {
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            foreach name $parameters {
                lappend saved [parameter $device $index $name]
            }
        }
    }
    for {set index 1} {$index <= [llength [dict get $grid varactor_lengths]]} {incr index} {
        lappend saved vmeter$index#branch
    }
    lappend lines "save [join $saved]"

    # One nested sweep for each run of equal drain steps keeps the number
    # of plots, and so of let commands, small.
    lassign [dict get $grid vgs] first last step
    lappend lines {} "* TRANSISTOR SWEEPS"
    set figures {}
    foreach device $devices {
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            lappend figures {*}[figures $device $index]
        }
    }
    lappend lines "foreach body [lmap value [dict get $grid vsb] {format %.6g [expr {-$value}]}]"
    lappend lines "  alter vbody dc = \$body"
    foreach segment [segments [dict get $grid vds]] {
        lappend lines "  dc vgate $first $last $step vdrain [join $segment]"
        foreach {name formula} $figures {
            lappend lines "  let $name = $formula"
        }
        lappend lines "  wrdata mos.txt ndrain nbody [join [dict keys $figures]]"
        lappend lines "  destroy all"
    }
    lappend lines "end"

    set count [llength [dict get $grid varactor_lengths]]
    set readings {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend readings "\$&g$index \$&b$index"
    }
    lappend lines {} "* VARACTOR SWEEPS"
    lappend lines "foreach terminal [lmap value [dict get $grid varactor_vbs] {format %.6g [expr {-$value}]}]"
    lappend lines "  alter vterminal dc = \$terminal"
    lappend lines "  foreach gate [sweep {*}[dict get $grid varactor_vgs]]"
    lappend lines "    alter vtank dc = \$gate"
    lappend lines "    ac lin 1 $frequency $frequency"
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "    let g$index = real(vmeter$index#branch)" "    let b$index = imag(vmeter$index#branch)"
    }
    lappend lines "    echo varactor_row \$terminal \$gate [join $readings]"
    lappend lines "    destroy all"
    lappend lines "  end" "end"
    lappend lines ".endc" ".end" {}
    join $lines \n
}

# READING THE RUNS
proc lubnis::tables::transistor_rows {path grid} {
    variable devices
    variable columns
    set lengths [dict get $grid lengths]
    set vgs_values [sweep {*}[dict get $grid vgs]]
    set vds_values [lmap value [dict get $grid vds] {grid_value $value}]
    set vsb_values [lmap value [dict get $grid vsb] {grid_value $value}]
    set expected [expr {[llength $vgs_values] * [llength $vds_values] * [llength $vsb_values]}]
    set figures [lrange $columns 4 end]
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set rows [dict create]
    foreach device $devices {
        dict set rows $device {}
    }
    set names {}
    set count 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {llength $line} size]} {
            error "$path:$number: cannot read the line"
        }
        if {![string is double -strict [lindex $line 0]]} {
            set names $line
            set bias [lmap name {v-sweep ndrain nbody} {column $path $number $names $name}]
            set blocks {}
            foreach device $devices {
                set index 0
                foreach length $lengths {
                    incr index
                    set prefix [string index $device 0]$index
                    set first [column $path $number $names ${prefix}_[lindex $figures 0]]
                    set last [expr {$first + [llength $figures] - 1}]
                    if {[lrange $names $first $last] ne [lmap figure $figures {string cat ${prefix}_$figure}]} {
                        error "$path:$number: the figures of $prefix are not in table order"
                    }
                    lappend blocks $device $length $first $last
                }
            }
            continue
        }
        if {$names eq {}} {
            error "$path:$number: data before a header"
        }
        if {$size != [llength $names]} {
            error "$path:$number: $size fields under [llength $names] names"
        }
        if {![regexp $::lubnis::lookup::spaced $line]} {
            error "$path:$number: a field is not a number"
        }
        lassign [lmap position $bias {lindex $line $position}] vgs vds body
        set vgs [grid_value $vgs]
        set vds [grid_value $vds]
        set vsb [grid_value [expr {-$body}]]
        if {$vgs ni $vgs_values || $vds ni $vds_values || $vsb ni $vsb_values} {
            error "$path:$number: bias $vgs $vds $vsb is off the grid"
        }
        foreach {device length first last} $blocks {
            dict lappend rows $device [join [list $vgs $vds $vsb $length {*}[lrange $line $first $last]] \t]
        }
        incr count
    }
    if {$count != $expected} {
        error "$path: $count bias points, expected $expected"
    }
    return $rows
}

proc lubnis::tables::column {path number names name} {
    set found [lsearch -exact $names $name]
    if {$found < 0} {
        error "$path:$number: no column $name"
    }
    return $found
}

proc lubnis::tables::varactor_rows {log grid} {
    variable finger
    variable frequency
    set lengths [dict get $grid varactor_lengths]
    set vgs_values [sweep {*}[dict get $grid varactor_vgs]]
    set vbs_values [lmap value [dict get $grid varactor_vbs] {grid_value $value}]
    set width [dict get $finger varactor]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set rows {}
    set count 0
    foreach line [split $log \n] {
        if {![string match "varactor_row *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 2 + 2 * [llength $lengths]} {
            error "varactor row has [llength $fields] fields: $line"
        }
        if {![regexp $::lubnis::lookup::spaced [join $fields]]} {
            error "varactor row has a field that is not a number: $line"
        }
        set fields [lassign $fields terminal gate]
        set vbs [grid_value [expr {-$terminal}]]
        set vgs [grid_value $gate]
        if {$vgs ni $vgs_values || $vbs ni $vbs_values} {
            error "varactor bias $vgs $vbs is off the grid"
        }
        foreach length $lengths {g b} $fields {
            if {$b <= 0} {
                error "varactor at L $length, vgs $vgs, vbs $vbs is not capacitive (B = $b S)"
            }
            set area [expr {$width * $length}]
            set magnitude [expr {$g * $g + $b * $b}]
            lappend rows [format "%s\t%s\t%s\t%.7g\t%.7g" $vgs $vbs $length \
                [expr {$magnitude / ($omega * $b) / $area}] [expr {$g / $magnitude * $area}]]
        }
        incr count
    }
    set expected [expr {[llength $vgs_values] * [llength $vbs_values]}]
    if {$count != $expected} {
        error "varactor: $count bias points, expected $expected"
    }
    return $rows
}

# WRITING
proc lubnis::tables::text {header columns units rows} {
    set lines {}
    foreach {key value} $header {
        lappend lines "# $key: $value"
    }
    lappend lines "# units: [join $units]" [join $columns \t] {*}$rows
    return [join $lines \n]\n
}

proc lubnis::tables::header_fields {table name corner kit generator} {
    variable finger
    variable frequency
    set width [dict get $finger $table]
    set junction [junctions $width]
    set fields [list table $table generator $generator kit $kit corner $name \
        process [dict get $corner process] temp_c [dict get $corner temp] \
        res [dict get $corner res] cap [dict get $corner cap] \
        finger [format "w=%s nf=1 ad=%.6g as=%.6g pd=%.6g ps=%.6g" $width \
            [dict get $junction ad] [dict get $junction as] [dict get $junction pd] [dict get $junction ps]]]
    if {$table eq "varactor"} {
        lappend fields device "pfet_g5v0d10v5, drain and source at vtune, bulk at vdd, gate at the tank" \
            frequency_hz [format %g $frequency] \
            voltages "vgs = V(tank) - V(vtune), vbs = V(vdd) - V(vtune)" \
            figures "series C per gate area and series R times gate area of 1/Y at the gate" \
            axes {vgs vbs l}
    } else {
        lappend fields device $table \
            voltages "source-referred magnitudes, vsb is the reverse body bias" \
            figures "per um of width, cdb and csb to the bulk, cdd and css the total of each node" \
            axes {vgs vds vsb l}
    }
    return $fields
}

# COMMAND
proc lubnis::tables::main {root arguments} {
    variable grids
    variable devices
    variable columns
    variable units
    variable varactor_columns
    variable varactor_units

    set options [dict create --corners {} --out build/tables --kit {} \
        --spec [file join $root signoff neg_inductor.limits.toml] --jobs {} --grid full]
    if {[llength $arguments] % 2 != 0} {
        error "usage: lubnis tables \[--corners A,B\] \[--out DIR\] \[--kit NAME\] \[--spec FILE\[,FILE\]\] \[--jobs N\] \[--grid full|coarse\]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "lubnis tables: unknown option $key"
        }
        dict set options $key $value
    }
    set kit [dict get $options --kit]
    if {$kit eq {}} {
        set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne {} ? $::env(PDK) : "sky130A"}]
    }
    models $kit
    set gridname [dict get $options --grid]
    if {![dict exists $grids $gridname]} {
        error "lubnis tables: no grid $gridname (full or coarse)"
    }
    set grid [dict get $grids $gridname]
    set jobs [dict get $options --jobs]
    if {$jobs eq {}} {
        set jobs [exec nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "lubnis tables: --jobs is $jobs"
    }

    set known [dict create]
    foreach path [split [dict get $options --spec] ,] {
        dict for {name corner} [lubnis::spec::corners $path] {
            if {[dict exists $known $name]} {
                error "lubnis tables: corner $name is in more than one file"
            }
            dict set known $name $corner
        }
    }
    set names [split [dict get $options --corners] ,]
    if {$names eq {}} {
        set names [dict keys $known]
    }
    foreach name $names {
        if {![dict exists $known $name]} {
            error "lubnis tables: no corner $name in [dict get $options --spec] (corners: [join [dict keys $known] {, }])"
        }
    }
    set generator "bin/lubnis tables --corners [join $names ,] --grid $gridname --kit $kit"

    # DECKS
    set out [file normalize [dict get $options --out]]
    set runs {}
    foreach name $names {
        set folder [file join $out run $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.spice] w]
        puts -nonewline $channel [deck $name [dict get $known $name] $kit $grid]
        close $channel
        lubnis::ngspice::init $folder
        lappend runs $name $folder
    }
    set results [lubnis::ngspice::simulate $runs $jobs]

    # TABLES
    # Nothing is written until every corner has run and read cleanly.
    set failures {}
    set tables {}
    foreach name $names {
        set result [dict get $results $name]
        set folder [file join $out run $name]
        puts [format "tables %s: %.1f s" $name [dict get $result seconds]]
        try {
            if {[dict get $result status] != 0} {
                error "ngspice failed: [dict get $result message]"
            }
            foreach line [split [dict get $result log] \n] {
                if {[regexp -nocase {error} $line]} {
                    error "ngspice: [string trim $line]"
                }
            }
            set corner [dict get $known $name]
            set rows [transistor_rows [file join $folder mos.txt] $grid]
            foreach device $devices {
                lappend tables [file join $out ${device}_$name.tsv] \
                    [text [header_fields $device $name $corner $kit $generator] \
                        $columns $units [dict get $rows $device]]
            }
            lappend tables [file join $out varactor_$name.tsv] \
                [text [header_fields varactor $name $corner $kit $generator] \
                    $varactor_columns $varactor_units [varactor_rows [dict get $result log] $grid]]
        } on error message {
            lappend failures "$name: $message (logs in $folder)"
        }
    }
    if {$failures ne {}} {
        error "no table written: [join $failures {; }]"
    }
    try {
        foreach {path content} $tables {
            set channel [open $path.partial w]
            puts -nonewline $channel $content
            close $channel
        }
        foreach {path content} $tables {
            file rename -force $path.partial $path
        }
    } on error message {
        foreach {path content} $tables {
            file delete $path.partial
        }
        error "no table written: $message"
    }

    # Each cache is made from its .tsv as it now lies on disk.
    foreach {path content} $tables {
        set stamp [source_stamp $path]
        if {[catch {store_cache $path [lubnis::lookup::load $path] $stamp} message]} {
            error "tables written, but not their caches: $message"
        }
    }
    foreach {path content} $tables {
        puts $path
        puts [cache_path $path]
    }
}

# CACHE
# A table cache sits beside its .tsv and holds the loaded table, the figures
# as little-endian doubles. It is trusted only while the .tsv's size and crc
# and the reader's own crc are those it records.
namespace eval lubnis::tables {
    variable cache_word lubnis-table-cache
    variable cache_version 1
}

# A path that ends in .cache already would name itself as its cache, and a
# rebuild would write over it, so it is refused.
proc lubnis::tables::cache_path {path} {
    set cache [file rootname $path].cache
    if {$cache eq $path} {
        error "$path is a cache, not a table"
    }
    return $cache
}

# Size and crc of a .tsv, read before it is parsed, so that a file changed
# during the parse leaves a stale cache and never a wrong one.
proc lubnis::tables::source_stamp {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    dict create bytes [string length $bytes] crc [zlib crc32 $bytes] reader [reader_crc]
}

# A change to the parser rebuilds every cache, because the cache must give
# what the parser gives now.
proc lubnis::tables::reader_crc {} {
    set text [info args ::lubnis::lookup::load]\n[info body ::lubnis::lookup::load]\n$::lubnis::lookup::row
    zlib crc32 [encoding convertto utf-8 $text]
}

# Shortest of 15 to 17 digits that reads back to the same double.
proc lubnis::tables::exact_text {value} {
    foreach digits {15 16} {
        set text [format %.${digits}g $value]
        if {$text == $value} {
            return $text
        }
    }
    format %.17g $value
}

# The stamp is taken now, so the table must have been read from this .tsv
# as it lies on disk. A table read from another file is refused.
proc lubnis::tables::write_cache {path table} {
    if {[file normalize [dict get $table path]] ne [file normalize $path]} {
        error "cannot cache $path: the table was read from [dict get $table path]"
    }
    store_cache $path $table [source_stamp $path]
}

proc lubnis::tables::store_cache {path table stamp} {
    variable cache_word
    variable cache_version
    set cache [cache_path $path]
    set header [dict get $table header]
    set axes [dict get $table axes]
    set grid [dict get $table grid]
    set figures [dict get $table figures]

    # Shape checks
    if {![dict exists $header axes] || [dict get $header axes] ne $axes} {
        error "cannot cache $path: the axes are not those of its header"
    }
    set points 1
    set strides {}
    foreach axis $axes {
        lappend strides $points
        set points [expr {$points * [llength [dict get $grid $axis]]}]
    }
    if {$strides ne [dict get $table strides] || [lsort -unique $axes] ne [lsort [dict keys $grid]]} {
        error "cannot cache $path: the strides or grid do not follow the axes"
    }
    set unique {}
    foreach figure $figures {
        if {$figure ni $unique} {
            lappend unique $figure
        }
    }
    if {$unique ne [dict keys [dict get $table data]]} {
        error "cannot cache $path: the data are not keyed by the figures"
    }

    # Payload
    set payload {}
    foreach figure $figures {
        set values [dict get $table data $figure]
        if {[llength $values] != $points} {
            error "cannot cache $path: $figure has [llength $values] values for a grid of $points points"
        }
        append payload [binary format q* $values]
    }

    # Text header
    set lines [list "$cache_word $cache_version" \
        "source_bytes [dict get $stamp bytes]" \
        "source_crc [dict get $stamp crc]" \
        "reader_crc [dict get $stamp reader]"]
    dict for {key value} $header {
        lappend lines "header $key $value"
    }
    lappend lines "axes $axes"
    dict for {axis values} $grid {
        lappend lines "grid [list $axis {*}[lmap value $values {exact_text $value}]]"
    }
    lappend lines "strides $strides" "figures [list {*}$figures]" "points $points" \
        "values [expr {$points * [llength $figures]}]" "payload_crc [zlib crc32 $payload]"
    set text [encoding convertto utf-8 [join $lines \n]\n]
    append text "header_crc [zlib crc32 $text]\n"

    # Temporary name in the same folder, so the rename is atomic and a
    # reader in another process never sees half a cache.
    set partial $cache.[pid].partial
    try {
        set channel [open $partial wb]
        try {
            puts -nonewline $channel $text
            puts -nonewline $channel $payload
        } finally {
            close $channel
        }
        file rename -force $partial $cache
    } on error message {
        catch {file delete $partial}
        error "cannot write $cache: $message"
    }
    return $cache
}

proc lubnis::tables::garbled {cache path problem} {
    error "table cache $cache is garbled: $problem; delete it and the next load rebuilds it from $path, or rewrite the tables with lubnis tables"
}

# Every field of the cache as a dict, after every check that does not need
# the .tsv. Any fault fails, so a garbled cache is never read or replaced.
proc lubnis::tables::read_cache {cache path} {
    variable cache_word
    variable cache_version
    set count {^(0|[1-9][0-9]*)$}
    set number "^$::lubnis::lookup::number\$"
    if {[catch {open $cache rb} channel]} {
        garbled $cache $path "cannot open it ($channel)"
    }
    try {
        set first [gets $channel]
        if {[lindex [split $first] 0] ne $cache_word} {
            garbled $cache $path "the first line is not $cache_word and a version"
        }
        if {$first ne "$cache_word $cache_version"} {
            garbled $cache $path "unknown version [lrange [split $first] 1 end], this reader knows $cache_version"
        }
        set text $first\n
        set fields [dict create header {} grid {}]
        set ended 0
        set line 1
        while {[gets $channel raw] >= 0} {
            incr line
            if {[regexp "^header_crc (\[0-9\]+)\$" $raw -> header_crc]} {
                if {$header_crc != [zlib crc32 $text]} {
                    garbled $cache $path "the header crc is wrong"
                }
                set ended 1
                break
            }
            append text $raw\n
            if {[catch {encoding convertfrom utf-8 $raw} decoded]
                    || ![regexp {^(\w+) (.*)$} $decoded -> key value]} {
                garbled $cache $path "cannot read header line $line"
            }
            switch -- $key {
                header {
                    if {![regexp {^(\w+) (.*)$} $value -> name content]} {
                        garbled $cache $path "cannot read header line $line"
                    }
                    dict set fields header $name $content
                }
                grid {
                    if {![string is list $value] || [llength $value] < 2} {
                        garbled $cache $path "cannot read grid line $line"
                    }
                    set values [lassign $value axis]
                    foreach text_value $values {
                        if {![regexp $number $text_value]} {
                            garbled $cache $path "grid value $text_value of $axis is not a number"
                        }
                    }
                    dict set fields grid $axis [lmap text_value $values {expr {double($text_value)}}]
                }
                source_bytes - source_crc - reader_crc - points - values - payload_crc {
                    if {![regexp $count $value]} {
                        garbled $cache $path "$key is $value"
                    }
                    dict set fields $key $value
                }
                axes - strides - figures {
                    if {![string is list $value]} {
                        garbled $cache $path "$key is not a list"
                    }
                    dict set fields $key $value
                }
                default {
                    garbled $cache $path "unknown header line $key"
                }
            }
        }
        if {!$ended} {
            garbled $cache $path "the header has no header_crc line"
        }
        set payload [read $channel]
    } finally {
        close $channel
    }

    # Counts against the grid
    foreach key {source_bytes source_crc reader_crc axes strides figures points values payload_crc} {
        if {![dict exists $fields $key]} {
            garbled $cache $path "the header has no $key"
        }
    }
    set header [dict get $fields header]
    set axes [dict get $fields axes]
    if {![dict exists $header axes] || [dict get $header axes] ne $axes} {
        garbled $cache $path "the axes are not those of the table header"
    }
    set points 1
    set strides {}
    foreach axis $axes {
        if {![dict exists $fields grid $axis]} {
            garbled $cache $path "no grid line for axis $axis"
        }
        lappend strides $points
        set points [expr {$points * [llength [dict get $fields grid $axis]]}]
    }
    if {[llength [dict keys [dict get $fields grid]]] != [llength [lsort -unique $axes]]} {
        garbled $cache $path "a grid line for an axis that is not in the table"
    }
    if {$strides ne [dict get $fields strides]} {
        garbled $cache $path "strides [dict get $fields strides] do not match the grid"
    }
    if {$points != [dict get $fields points]} {
        garbled $cache $path "[dict get $fields points] points for a grid of $points"
    }
    set values [expr {$points * [llength [dict get $fields figures]]}]
    if {$values != [dict get $fields values] || $values == 0} {
        garbled $cache $path "[dict get $fields values] values for [llength [dict get $fields figures]] figures on $points points"
    }
    if {[string length $payload] != 8 * $values} {
        garbled $cache $path "the payload is [string length $payload] bytes, $values values need [expr {8 * $values}]"
    }
    if {[zlib crc32 $payload] != [dict get $fields payload_crc]} {
        garbled $cache $path "the payload crc is wrong"
    }
    dict set fields strides $strides
    dict set fields payload $payload
    return $fields
}

# Loads a .tsv through its cache and returns what lubnis::lookup::load
# returns. A missing or stale cache is rebuilt, and a garbled one fails.
proc lubnis::tables::load {path} {
    set stamp [source_stamp $path]
    set cache [cache_path $path]
    if {![file exists $cache]} {
        set reason "there was none"
    } else {
        set fields [read_cache $cache $path]
        if {[dict get $fields source_bytes] != [dict get $stamp bytes]
                || [dict get $fields source_crc] != [dict get $stamp crc]} {
            set reason "$path has changed"
        } elseif {[dict get $fields reader_crc] != [dict get $stamp reader]} {
            set reason "lubnis::lookup::load has changed"
        } else {
            set figures [dict get $fields figures]
            set points [dict get $fields points]
            set names {}
            for {set index 0} {$index < [llength $figures]} {incr index} {
                lappend names column$index
            }
            binary scan [dict get $fields payload] [string repeat q$points [llength $figures]] {*}$names
            set data [dict create]
            foreach figure $figures name $names {
                dict set data $figure [set $name]
            }
            set grid [dict create]
            foreach axis [dict get $fields axes] {
                dict set grid $axis [dict get $fields grid $axis]
            }
            return [dict create path $path header [dict get $fields header] \
                axes [dict get $fields header axes] grid $grid strides [dict get $fields strides] \
                figures $figures data $data]
        }
    }

    set table [lubnis::lookup::load $path]
    if {[catch {store_cache $path $table $stamp} message]} {
        puts stderr "$message; $path was read without it"
    } else {
        puts stderr "rebuilt $cache, because $reason"
    }
    return $table
}
