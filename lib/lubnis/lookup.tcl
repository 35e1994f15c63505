package require csv

namespace eval lubnis::lookup {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE](?:-[0-9]{1,3}|\+?[0-9]{1,2}))?}
    variable row "^${number}(?:\t${number})*\$"
    variable spaced "^\\s*${number}(?:\\s+${number})*\\s*\$"
}

# Reads a table that lubnis tables wrote. Every value is checked, and the
# axes must form a full grid, so a lookup never falls into a hole.
proc lubnis::lookup::load {path} {
    variable row
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header [dict create]
    set columns {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$columns ne {}} {
                error "$path:$number: header line among the rows"
            }
            if {![regexp {^# (\w+): (.*)$} $line -> key value]} {
                error "$path:$number: cannot read header line: $line"
            }
            dict set header $key $value
            continue
        }
        if {$columns eq {}} {
            set columns [csv::split $line \t]
            continue
        }
        # Every field must be a plain decimal number, which also keeps NaN,
        # Inf and overflowing exponents out of the data.
        if {![regexp $row $line]} {
            error "$path:$number: a field is not a number: $line"
        }
        lappend rows $number [split $line \t]
    }

    foreach key {table kit corner axes units} {
        if {![dict exists $header $key]} {
            error "$path: header has no $key"
        }
    }
    if {$columns eq {}} {
        error "$path: no column names"
    }
    set axes [dict get $header axes]
    foreach axis $axes {
        if {$axis ni $columns} {
            error "$path: no column $axis, which the header names as an axis"
        }
    }
    set figures {}
    foreach column $columns {
        if {$column ni $axes} {
            lappend figures $column
        }
    }
    if {$figures eq {}} {
        error "$path: no figure columns"
    }
    if {[llength [dict get $header units]] != [llength $columns]} {
        error "$path: [llength [dict get $header units]] units for [llength $columns] columns"
    }
    if {$rows eq {}} {
        error "$path: no rows"
    }

    # AXES
    # Every field is a number already, so an axis value is keyed by its text.
    set positions [dict create]
    foreach column $columns {
        dict set positions $column [lsearch -exact $columns $column]
    }
    set width [llength $columns]
    set axis_positions [lmap axis $axes {dict get $positions $axis}]
    foreach {number fields} $rows {
        if {[llength $fields] != $width} {
            error "$path:$number: [llength $fields] fields under $width columns"
        }
        foreach axis $axes position $axis_positions {
            set axis_values($axis,[lindex $fields $position]) {}
        }
    }
    set grid [dict create]
    set stride 1
    set strides {}
    set axis_indices {}
    foreach axis $axes {
        set texts [lsort -real [lmap key [array names axis_values $axis,*] {
            string range $key [string length $axis,] end
        }]]
        set previous {}
        foreach text $texts {
            if {$previous ne {} && double($previous) == double($text)} {
                error "$path: $axis $text is written both as $previous and as $text"
            }
            set previous $text
        }
        set index [dict create]
        set position 0
        foreach text $texts {
            dict set index $text $position
            incr position
        }
        dict set grid $axis [lmap text $texts {expr {double($text)}}]
        lappend axis_indices $index
        lappend strides $stride
        set stride [expr {$stride * [llength $texts]}]
    }
    set size $stride

    # VALUES
    # Rows sorted into grid order; a repeated point sorts next to its first line.
    set keyed {}
    foreach {number fields} $rows {
        set flat 0
        foreach position $axis_positions index $axis_indices stride $strides {
            incr flat [expr {[dict get $index [lindex $fields $position]] * $stride}]
        }
        lappend keyed [list $flat $number $fields]
    }
    set keyed [lsort -integer -index 0 $keyed]
    set previous {-1 0}
    foreach entry $keyed {
        if {[lindex $entry 0] == [lindex $previous 0]} {
            error "$path:[lindex $entry 1]: the same grid point as line [lindex $previous 1]"
        }
        set previous $entry
    }
    if {[llength $keyed] != $size} {
        error "$path: [llength $keyed] rows for a grid of $size points"
    }
    foreach figure $figures {
        set position [dict get $positions $figure]
        set data($figure) [lmap entry $keyed {lindex $entry 2 $position}]
    }
    set columns_data [dict create]
    foreach figure $figures {
        dict set columns_data $figure $data($figure)
    }
    dict create path $path header $header axes $axes grid $grid strides $strides \
        figures $figures data $columns_data
}

proc lubnis::lookup::header {table key} {
    if {![dict exists $table header $key]} {
        error "[dict get $table path]: header has no $key"
    }
    dict get $table header $key
}

# Multilinear interpolation in every axis. A point outside the grid fails,
# because the tables are never extrapolated.
proc lubnis::lookup::value {table figure point} {
    if {$figure ni [dict get $table figures]} {
        error "[dict get $table path] has no figure $figure"
    }
    interpolate [dict get $table data $figure] [weights $table $point]
}

proc lubnis::lookup::coordinate {table point axis} {
    if {![dict exists $point $axis]} {
        error "no $axis given for [dict get $table path]"
    }
    set x [dict get $point $axis]
    if {![string is double -strict $x]} {
        error "$axis is $x, not a number"
    }
    return $x
}

# Flat index and weight of every grid corner around a point that carries
# a weight, found once for all the figures read there. The corners and the
# products come in the same order for every figure, so each sum is rounded
# alike.
proc lubnis::lookup::weights {table point} {
    set corners {0 1.0}
    foreach axis [dict get $table axes] stride [dict get $table strides] {
        set x [coordinate $table $point $axis]
        lassign [bracket [dict get $table grid $axis] $x $axis] index fraction
        set low [expr {1.0 - $fraction}]
        set base [expr {$index * $stride}]
        set next [expr {$base + $stride}]
        set expanded {}
        if {$low != 0.0} {
            foreach {flat weight} $corners {
                lappend expanded [expr {$flat + $base}] [expr {$weight * $low}]
            }
        }
        if {$fraction != 0.0} {
            foreach {flat weight} $corners {
                lappend expanded [expr {$flat + $next}] [expr {$weight * $fraction}]
            }
        }
        set corners $expanded
    }
    return $corners
}

# Slopes of a figure along the named axes, of the multilinear interpolation
# inside the cell that holds the point. The corner values are reduced one
# axis at a time, from the last, by interpolation or by difference. A point
# on a grid line takes the slopes of the cell above it.
proc lubnis::lookup::slopes {table figure point names} {
    if {![dict exists $table data $figure]} {
        error "[dict get $table path] has no figure $figure"
    }
    set flats {0}
    set cells {}
    foreach axis [dict get $table axes] stride [dict get $table strides] {
        set x [coordinate $table $point $axis]
        set grid [dict get $table grid $axis]
        lassign [bracket $grid $x $axis] index fraction
        if {[llength $grid] == 1} {
            lappend cells [list $axis 0.0 0.0]
            set flats [concat $flats $flats]
            continue
        }
        set base [expr {$index * $stride}]
        set next [expr {$base + $stride}]
        set flats [concat [lmap flat $flats {expr {$flat + $base}}] [lmap flat $flats {expr {$flat + $next}}]]
        lappend cells [list $axis $fraction [expr {[lindex $grid $index+1] - [lindex $grid $index]}]]
    }
    set stored [dict get $table data $figure]
    set corners [lmap flat $flats {lindex $stored $flat}]
    set found {}
    foreach name $names {
        if {$name ni [dict get $table axes]} {
            error "[dict get $table path] has no axis $name"
        }
        set values $corners
        foreach cell [lreverse $cells] {
            lassign $cell axis fraction spacing
            set half [expr {[llength $values] / 2}]
            set low [lrange $values 0 $half-1]
            set high [lrange $values $half end]
            if {$axis ne $name} {
                set values [lmap a $low b $high {expr {$a + $fraction * ($b - $a)}}]
            } elseif {$spacing == 0.0} {
                set values [lmap a $low {expr {0.0}}]
            } else {
                set values [lmap a $low b $high {expr {($b - $a) / $spacing}}]
            }
        }
        lappend found [lindex $values 0]
    }
    return $found
}

proc lubnis::lookup::interpolate {stored corners} {
    set sum 0.0
    foreach {flat weight} $corners {
        set sum [expr {$sum + $weight * [lindex $stored $flat]}]
    }
    return $sum
}

# Lower grid index and fraction towards the next one. A one-point axis
# takes only its own value.
proc lubnis::lookup::bracket {values x axis} {
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$x < $first - 1e-9 || $x > $last + 1e-9} {
        error "$axis $x is outside the table's $first to $last"
    }
    if {[llength $values] == 1} {
        return {0 0.0}
    }
    set low 0
    set high [expr {[llength $values] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $values $low]
    set x1 [lindex $values $high]
    set fraction [expr {min(1.0, max(0.0, ($x - $x0) / ($x1 - $x0)))}]
    list $low $fraction
}

proc lubnis::lookup::values {table point {figures {}}} {
    set corners [weights $table $point]
    if {$figures eq {}} {
        set figures [dict get $table figures]
    }
    set result [dict create]
    foreach figure $figures {
        if {![dict exists $table data $figure]} {
            error "[dict get $table path] has no figure $figure"
        }
        dict set result $figure [interpolate [dict get $table data $figure] $corners]
    }
    return $result
}

# GM/ID QUERIES
# The V_GS at which g_m/I_D falls to the target, found on the strong
# inversion side of its peak, and the usual figures there.
proc lubnis::lookup::gm_id {table target l {vds 1.65} {vsb 0.0}} {
    if {![string is double -strict $target] || $target <= 0} {
        error "g_m/I_D is $target"
    }
    set point [dict create vds $vds vsb $vsb l $l]
    set voltages [lreverse [dict get $table grid vgs]]
    set upper [lindex $voltages 0]
    set upper_ratio [ratio $table $point $upper]
    if {$upper_ratio > $target} {
        error "g_m/I_D of $target is below the least, [format %.3g $upper_ratio] S/A at vgs $upper, L $l"
    }
    set greatest $upper_ratio
    set found {}
    foreach lower [lrange $voltages 1 end] {
        set lower_ratio [ratio $table $point $lower]
        if {$lower_ratio < 0} {
            break
        }
        if {$lower_ratio >= $target} {
            set found [list $lower $upper]
            break
        }
        set greatest [expr {max($greatest, $lower_ratio)}]
        set upper $lower
    }
    if {$found eq {}} {
        error "g_m/I_D of $target is above the greatest, [format %.3g $greatest] S/A, at L $l"
    }

    lassign $found low high
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ratio $table $point $middle] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict set point vgs [expr {($low + $high) / 2.0}]
    set figures [values $table $point]
    set gm [dict get $figures gm]
    dict create vgs [dict get $point vgs] \
        gm_id [expr {$gm / [dict get $figures id]}] \
        id [dict get $figures id] \
        gm_gds [expr {$gm / [dict get $figures gds]}] \
        cgg_gm [expr {[dict get $figures cgg] / $gm}] \
        ft [expr {$gm / (2.0 * acos(-1) * [dict get $figures cgg])}] \
        figures $figures
}

# g_m/I_D at one vgs, or -1 where the device carries no current.
proc lubnis::lookup::ratio {table point vgs} {
    dict set point vgs $vgs
    set current [value $table id $point]
    if {$current <= 0} {
        return -1.0
    }
    expr {[value $table gm $point] / $current}
}

# INVERTER TRIP POINT
# The input that equals the output of an inverter, where the NMOS and PMOS
# currents of the given total widths (um) balance.
proc lubnis::lookup::trip_point {nmos pmos wn wp ln lp vdd} {
    foreach key {kit corner} {
        if {[header $nmos $key] ne [header $pmos $key]} {
            error "the NMOS table is [header $nmos $key] and the PMOS table [header $pmos $key]"
        }
    }
    foreach {name value} [list wn $wn wp $wp ln $ln lp $lp vdd $vdd] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name is $value"
        }
    }
    set low 0.0
    set high [expr {double($vdd)}]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set rest [expr {$vdd - $middle}]
        set pull_down [expr {$wn * [value $nmos id [dict create vgs $middle vds $middle vsb 0 l $ln]]}]
        set pull_up [expr {$wp * [value $pmos id [dict create vgs $rest vds $rest vsb 0 l $lp]]}]
        if {$pull_down > $pull_up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# COMMANDS
proc lubnis::lookup::settings {arguments allowed} {
    set settings [dict create]
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> key value] || $key ni $allowed} {
            error "cannot read $argument (expected [join [lmap key $allowed {string cat $key=VALUE}] {, }])"
        }
        if {![string is double -strict $value]} {
            error "$key is $value, not a number"
        }
        dict set settings $key $value
    }
    return $settings
}

# lubnis lookup TABLE vgs=V vds=V vsb=V l=L, or TABLE gm_id=S/A l=L [vds=V] [vsb=V]
proc lubnis::lookup::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: lubnis lookup TABLE AXIS=VALUE ... or lubnis lookup TABLE gm_id=VALUE l=L \[vds=V\] \[vsb=V\]"
    }
    set table [load [lindex $arguments 0]]
    set axes [dict get $table axes]
    set settings [settings [lrange $arguments 1 end] [concat $axes gm_id]]
    if {[dict exists $settings gm_id]} {
        if {![dict exists $settings l]} {
            error "a g_m/I_D query needs l"
        }
        set found [gm_id $table [dict get $settings gm_id] [dict get $settings l] \
            [expr {[dict exists $settings vds] ? [dict get $settings vds] : 1.65}] \
            [expr {[dict exists $settings vsb] ? [dict get $settings vsb] : 0.0}]]
        set figures [dict get $found figures]
        dict unset found figures
        set figures [dict merge $found $figures]
    } else {
        set figures [values $table $settings]
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# lubnis trip NMOS_TABLE PMOS_TABLE wn=UM wp=UM ln=UM lp=UM vdd=V
proc lubnis::lookup::trip_main {arguments} {
    if {[llength $arguments] != 7} {
        error "usage: lubnis trip NMOS_TABLE PMOS_TABLE wn=UM wp=UM ln=UM lp=UM vdd=V"
    }
    set settings [settings [lrange $arguments 2 end] {wn wp ln lp vdd}]
    foreach key {wn wp ln lp vdd} {
        if {![dict exists $settings $key]} {
            error "lubnis trip needs $key"
        }
    }
    set trip [trip_point [load [lindex $arguments 0]] [load [lindex $arguments 1]] \
        {*}[lmap key {wn wp ln lp vdd} {dict get $settings $key}]]
    puts [format "trip_v = %.6g" $trip]
}
