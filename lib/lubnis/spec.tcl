namespace eval lubnis::spec {}

# Reads the [[corner]] tables of a limits file. Only the corner tables are
# parsed, and a line in them that is not a plain key = value fails.
proc lubnis::spec::corners {path} {
    if {![file readable $path]} {
        error "no limits file at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners [dict create]
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne {}} {
                set corners [add $corners $current $path]
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : {}}]
            continue
        }
        if {$current eq {}} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } else {
            error "$path:$number: cannot read corner line: $line"
        }
    }
    if {$current ne {}} {
        set corners [add $corners $current $path]
    }
    if {[dict size $corners] == 0} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}

proc lubnis::spec::add {corners corner path} {
    set line [dict get $corner line]
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            error "$path:$line: corner has no $key"
        }
    }
    if {![string is double -strict [dict get $corner temp]]} {
        error "$path:$line: corner temp is [dict get $corner temp]"
    }
    foreach key {res cap} {
        set value [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        if {$value ni {low typical high}} {
            error "$path:$line: corner $key is $value"
        }
        dict set corner $key $value
    }
    set name [dict get $corner name]
    dict unset corner name
    dict unset corner line
    dict set corners $name $corner
    return $corners
}
