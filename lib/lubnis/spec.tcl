namespace eval lubnis::spec {
    variable keys {name process vdd temp res cap law tables}
    variable laws {flat kit}
}

# Reads the [[corner]] tables of a limits file. Only the corner tables are
# parsed, and a line in them that is not a plain key = value fails.
proc lubnis::spec::corners {path} {
    set corners [entries $path]
    dict for {name corner} $corners {
        dict unset corners $name line
    }
    return $corners
}

# The [[KIND]] tables of a file in order, each as the line it starts on,
# its values and the line of each value. A line in them that is not a
# plain key = value fails.
proc lubnis::spec::tables {path kind} {
    if {![file readable $path]} {
        error "no limits file at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set current {}
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne {}} {
                lappend found $current
            }
            set current [expr {$line eq "\[\[$kind\]\]" ? [dict create line $number values {} lines {}] : {}}]
            continue
        }
        if {$current eq {}} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]} {
            dict set current values $key $value
            dict set current lines $key $number
        } else {
            error "$path:$number: cannot read $kind line: $line"
        }
    }
    return $found
}

# Corner tables as corners returns them, each with the line it starts on.
proc lubnis::spec::entries {path} {
    variable keys
    set corners [dict create]
    foreach table [tables $path corner] {
        dict for {key line} [dict get $table lines] {
            if {$key ni $keys} {
                error "$path:$line: unknown corner key $key (known: [join $keys {, }])"
            }
        }
        set corner [dict merge [dict get $table values] \
            [dict create line [dict get $table line] lines [dict get $table lines]]]
        set corners [add $corners $corner $path]
    }
    if {[dict size $corners] == 0} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}

# Checks one corner table and adds it under its name. An error names the
# line of the value at fault, or the table's first line for a missing key.
proc lubnis::spec::add {corners corner path} {
    variable laws
    set line [dict get $corner line]
    set lines [dict get $corner lines]
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            error "$path:$line: corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict exists $corners $name]} {
        error "$path:[dict get $lines name]: corner $name is given twice"
    }
    if {![string is double -strict [dict get $corner temp]]} {
        error "$path:[dict get $lines temp]: corner temp is [dict get $corner temp]"
    }
    if {[dict exists $corner vdd]} {
        set vdd [dict get $corner vdd]
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "$path:[dict get $lines vdd]: corner vdd is $vdd"
        }
    }
    foreach {key known default} [list res {low typical high} typical cap {low typical high} typical \
            law $laws flat] {
        if {![dict exists $corner $key]} {
            dict set corner $key $default
            continue
        }
        if {[dict get $corner $key] ni $known} {
            error "$path:[dict get $lines $key]: corner $key is [dict get $corner $key] (known: [join $known {, }])"
        }
    }
    if {![dict exists $corner tables]} {
        dict set corner tables $name
    }
    dict unset corner name
    dict unset corner lines
    dict set corners $name $corner
    return $corners
}

# CONDITIONS
# Every condition the sizer scores: the specification's corners, then the
# conditions file in its order. A condition's tables must be a table
# corner of the same process and temperature.
proc lubnis::spec::conditions {root {path {}}} {
    if {$path eq {}} {
        set path [file join $root targets conditions.toml]
    }
    set limits [file join $root signoff neg_inductor.limits.toml]
    set specified [entries $limits]
    set tables [dict merge $specified [entries [file join $root targets crossings.toml]]]

    set conditions [dict create]
    foreach {file listed} [list $limits $specified $path [entries $path]] {
        dict for {name corner} $listed {
            set where $file:[dict get $corner line]
            if {[dict exists $conditions $name]} {
                error "$where: condition $name is given twice"
            }
            set table [dict get $corner tables]
            if {![dict exists $tables $table]} {
                error "$where: condition $name names tables $table, which is no table corner (known: [join [dict keys $tables] {, }])"
            }
            set process [dict get $tables $table process]
            set temp [dict get $tables $table temp]
            if {$process ne [dict get $corner process] || $temp != [dict get $corner temp]} {
                error "$where: condition $name is [dict get $corner process] at [dict get $corner temp] C, its tables $table are $process at $temp C"
            }
            set vdd [expr {[dict exists $corner vdd] ? [dict get $corner vdd] : 3.3}]
            dict set conditions $name [dict create process [dict get $corner process] temp [dict get $corner temp] \
                vdd $vdd res [dict get $corner res] cap [dict get $corner cap] law [dict get $corner law] tables $table]
        }
    }
    return $conditions
}

# Binding limits of a limits file: figure -> {min|max value}, from the
# [[spec]] tables that are not stretch rows and carry a single bound.
proc lubnis::spec::limits {path} {
    set rows [lmap table [tables $path spec] {
        dict merge [dict get $table values] [dict create line [dict get $table line]]
    }]
    set found [dict create]
    foreach row $rows {
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            continue
        }
        if {![dict exists $row figure]} {
            error "$path:[dict get $row line]: spec row has no figure"
        }
        set bounds {}
        foreach sense {min max} {
            if {[dict exists $row $sense]} {
                if {![string is double -strict [dict get $row $sense]]} {
                    error "$path:[dict get $row line]: $sense is [dict get $row $sense]"
                }
                lappend bounds $sense [dict get $row $sense]
            }
        }
        if {[llength $bounds] != 2} {
            error "$path:[dict get $row line]: spec row [dict get $row figure] needs one bound"
        }
        dict set found [dict get $row figure] $bounds
    }
    if {[dict size $found] == 0} {
        error "$path has no binding \[\[spec\]\] row"
    }
    return $found
}
