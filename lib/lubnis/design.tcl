namespace eval lubnis::design {
    variable kinds {
        pair {l wn wp fingers_n fingers_p}
        mos {w l fingers}
        varactor {w l fingers}
        resistor {w l}
        capacitor {w l}
    }
    variable forms {
        tank_hold {
            inverter1 pair cascode1 pair inverter2 pair
            replica1 pair replica1_cascode pair replica2 pair reference pair
            hold_fixed resistor hold_switched resistor hold_switch mos
            filter1_capacitor capacitor filter1_resistor resistor
            filter2_capacitor capacitor filter2_resistor resistor
            varactor varactor tank_capacitor capacitor
            vcn_resistor resistor vcn_diode mos vcn_source_resistor resistor vcn_capacitor capacitor
            vcp_resistor resistor vcp_diode mos vcp_source_resistor resistor vcp_capacitor capacitor
        }
        plain {
            inverter1 pair inverter2 pair replica1 pair replica2 pair
            filter1_capacitor capacitor filter1_resistor resistor
            filter2_capacitor capacitor filter2_resistor resistor
            varactor varactor tank_capacitor capacitor
        }
    }
    variable optional {
        replica1_capacitor capacitor replica2_capacitor capacitor
        degeneration1 resistor degeneration2 resistor
    }

    # sizes a kind may add, and what the sizer writes beside the parts
    variable options {capacitor {count bottom}}
    variable records {predictions}
}

# Reads a design point. The file is sourced in a child interpreter, so a
# design point can only return its dict and touch nothing else.
proc lubnis::design::load {path} {
    variable forms
    variable optional
    variable records
    set interpreter [interp create]
    try {
        set design [$interpreter eval [list source $path]]
    } finally {
        interp delete $interpreter
    }
    if {[catch {dict size $design}]} {
        error "$path does not return a dict"
    }
    foreach key {status form} {
        if {![dict exists $design $key]} {
            error "$path has no $key"
        }
    }
    set form [dict get $design form]
    if {![dict exists $forms $form]} {
        error "$path: form is $form (known: [join [dict keys $forms] {, }])"
    }
    set parts [dict get $forms $form]
    dict for {part kind} $parts {
        if {![dict exists $design $part]} {
            error "$path has no $part"
        }
        check $path $part $kind [dict get $design $part]
    }
    dict for {part kind} $optional {
        if {[dict exists $design $part]} {
            check $path $part $kind [dict get $design $part]
        }
    }
    foreach key [dict keys $design] {
        if {$key ni {status form} && $key ni $records && ![dict exists $parts $key]
                && ![dict exists $optional $key]} {
            error "$path: $key is not a part of the $form form"
        }
    }
    return $design
}

proc lubnis::design::check {path part kind sizes} {
    variable kinds
    variable options
    if {[catch {dict size $sizes}]} {
        error "$path: $part is not a list of sizes"
    }
    set allowed [dict get $kinds $kind]
    if {[dict exists $options $kind]} {
        lappend allowed {*}[dict get $options $kind]
    }
    if {[dict exists $sizes count]} {
        set count [dict get $sizes count]
        if {![string is integer -strict $count] || $count < 1} {
            error "$path: $part count is $count"
        }
    }
    if {[dict exists $sizes bottom] && ![regexp {^[a-z][a-z0-9_]*$} [dict get $sizes bottom]]} {
        error "$path: $part bottom is [dict get $sizes bottom]"
    }
    foreach key [dict get $kinds $kind] {
        if {![dict exists $sizes $key]} {
            error "$path has no $part $key"
        }
        set value [dict get $sizes $key]
        if {[string match fingers* $key]} {
            set valid [expr {[string is integer -strict $value] && $value >= 1}]
        } else {
            set valid [expr {[string is double -strict $value] && $value > 0}]
        }
        if {!$valid} {
            error "$path: $part $key is $value"
        }
    }
    foreach key [dict keys $sizes] {
        if {$key ni $allowed} {
            error "$path: $part has an unknown size $key"
        }
    }
}

proc lubnis::design::size {design part key} {
    if {![dict exists $design $part $key]} {
        error "design has no $part $key"
    }
    dict get $design $part $key
}

proc lubnis::design::path {root} {
    if {[info exists ::env(LUBNIS_DESIGN)] && $::env(LUBNIS_DESIGN) ne {}} {
        return [file normalize $::env(LUBNIS_DESIGN)]
    }
    file join $root design neg_inductor.tcl
}
