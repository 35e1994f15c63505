namespace eval lubnis::design {
    variable inverters {inverter1 inverter2}
}

# Reads a design point. The file is sourced in a child interpreter, so a
# design point can only return its dict and touch nothing else.
proc lubnis::design::load {path} {
    variable inverters
    set interpreter [interp create]
    try {
        set design [$interpreter eval [list source $path]]
    } finally {
        interp delete $interpreter
    }
    foreach inverter $inverters {
        foreach key {l wn wp fingers_n fingers_p} {
            if {![dict exists $design $inverter $key]} {
                error "$path has no $inverter $key"
            }
            set value [dict get $design $inverter $key]
            if {[string match fingers_* $key]} {
                set valid [expr {[string is integer -strict $value] && $value >= 1}]
            } else {
                set valid [expr {[string is double -strict $value] && $value > 0}]
            }
            if {!$valid} {
                error "$path: $inverter $key is $value"
            }
        }
    }
    return $design
}

proc lubnis::design::path {root} {
    if {[info exists ::env(LUBNIS_DESIGN)] && $::env(LUBNIS_DESIGN) ne {}} {
        return [file normalize $::env(LUBNIS_DESIGN)]
    }
    file join $root design neg_inductor.tcl
}
