namespace eval lubnis::rules {
    variable devices {
        nmos sky130_fd_pr__nfet_g5v0d10v5
        pmos sky130_fd_pr__pfet_g5v0d10v5
        resistor sky130_fd_pr__res_xhigh_po
        capacitor sky130_fd_pr__cap_mim_m3_1
    }

    # devices carrying each size, by kind
    variable carried {
        pair {l {nmos pmos} wn nmos wp pmos fingers_n nmos fingers_p pmos}
        mos {w {nmos pmos} l {nmos pmos} fingers {nmos pmos}}
        nmos {w nmos l nmos fingers nmos}
        pmos {w pmos l pmos fingers pmos}
        varactor {w pmos l pmos fingers pmos}
        resistor {w resistor l resistor}
        capacitor {w capacitor l capacitor}
    }
    variable fingered {
        pair {wn fingers_n wp fingers_p}
        mos {w fingers} nmos {w fingers} pmos {w fingers} varactor {w fingers}
    }
    variable transistors {hold_switch nmos vcn_diode nmos vcp_diode pmos}

    variable interpreters [dict create]
    variable technologies [dict create]
    variable remembered [dict create]
    variable drawing [dict create]
    variable printed {}
}

# KIT FILES
proc lubnis::rules::kit {} {
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        return $::env(PDK)
    }
    return sky130A
}

proc lubnis::rules::kit_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {}} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc lubnis::rules::kit_file {extension} {
    set kit [kit]
    set path [file join [kit_root] $kit libs.tech magic $kit.$extension]
    if {![file isfile $path]} {
        set role [dict get {tcl {device generators} tech {technology file}} $extension]
        error "kit $kit: no Magic $role at $path"
    }
    return $path
}

proc lubnis::rules::text {path} {
    set channel [open $path]
    try {
        read $channel
    } finally {
        close $channel
    }
}

# The body runs in the caller and ends in its value, since a return
# there would skip the memory.
proc lubnis::rules::remembered {name arguments body} {
    variable remembered
    set key [list [kit_root] [kit] $name {*}$arguments]
    if {![dict exists $remembered $key]} {
        dict set remembered $key [uplevel 1 $body]
    }
    dict get $remembered $key
}

proc lubnis::rules::number {value} {
    format %.10g $value
}

# GENERATORS
proc lubnis::rules::commands {path} {
    set commands {}
    set command {}
    set number 0
    foreach line [split [text $path] \n] {
        incr number
        if {$command eq {}} {
            if {[regexp {^\s*(#|$)} $line]} {
                continue
            }
            set start $number
        }
        append command $line \n
        if {[info complete $command]} {
            lappend commands $start $command
            set command {}
        }
    }
    if {$command ne {}} {
        error "$path: the command from line $start never ends"
    }
    return $commands
}

# Magic's own commands are stand-ins in this interpreter, drawing into
# lubnis::rules::drawing, so the kit's generators run without Magic.
proc lubnis::rules::interpreter {} {
    variable interpreters
    set path [kit_file tcl]
    if {[dict exists $interpreters $path]} {
        return [dict get $interpreters $path]
    }
    set child [interp create -safe]
    try {
        foreach command {box pushbox popbox paint property snap tech cif puts} {
            interp alias $child $command {} lubnis::rules::magic_$command
        }
        $child eval {namespace eval sky130 {}; namespace eval magic {}}

        set procs 0
        set rules 0
        foreach {line command} [commands $path] {
            if {[regexp {^\s*proc\s+(sky130|magic)::} $command]} {
                $child eval $command
                incr procs
            } elseif {[regexp {^\s*namespace\s+eval\s+sky130\s} $command]
                    && [string match *ruleset* $command]} {
                $child eval $command
                incr rules
            }
        }
        if {$procs == 0 || $rules == 0} {
            error "$path holds no sky130 procs or no rule set"
        }
    } on error {message} {
        interp delete $child
        error "kit [kit]: $message"
    }
    dict set interpreters $path $child
    return $child
}

proc lubnis::rules::call {name args} {
    set child [interpreter]
    if {[$child eval [list info procs sky130::$name]] eq {}} {
        error "[file tail [kit_file tcl]] has no proc sky130::$name"
    }
    if {[catch {$child eval [list sky130::$name {*}$args]} result]} {
        error "sky130::$name failed: $result"
    }
    return $result
}

proc lubnis::rules::defaults {model} {
    remembered defaults [list $model] {
        set defaults [call ${model}_defaults]
        if {[catch {dict size $defaults}]} {
            error "sky130::${model}_defaults does not return a dict"
        }
        set defaults
    }
}

proc lubnis::rules::entry {defaults model key} {
    if {![dict exists $defaults $key]} {
        error "sky130::${model}_defaults has no $key"
    }
    set value [dict get $defaults $key]
    if {![string is double -strict $value]} {
        error "sky130::${model}_defaults: $key is $value"
    }
    number $value
}

# fixed widths of a family
proc lubnis::rules::widths {model} {
    remembered widths [list $model] {
        set names [[interpreter] eval [list info procs sky130::${model}_*_defaults]]
        if {$names eq {}} {
            error "[file tail [kit_file tcl]] has no generator of $model"
        }
        set widths {}
        foreach name $names {
            if {![regexp {([^:]+)_defaults$} $name -> device]} {
                error "$name is not a defaults proc"
            }
            set defaults [defaults $device]
            set minimum [entry $defaults $device wmin]
            set maximum [entry $defaults $device wmax]
            if {$minimum != $maximum} {
                error "$device is not drawn in one width: wmin $minimum, wmax $maximum"
            }
            lappend widths [list $minimum $device]
        }
        concat {*}[lsort -real -index 0 $widths]
    }
}

# layers a generator hands on
proc lubnis::rules::layers {model} {
    remembered layers [list $model] {
        set child [interpreter]
        if {[$child eval {info procs sky130::cap_draw}] eq {}} {
            error "[file tail [kit_file tcl]] has no proc sky130::cap_draw"
        }
        $child eval {
            rename sky130::cap_draw lubnis_cap_draw
            proc sky130::cap_draw {parameters} {
                return $parameters
            }
        }
        try {
            set parameters [call ${model}_draw [defaults $model]]
        } finally {
            $child eval {
                rename sky130::cap_draw {}
                rename lubnis_cap_draw sky130::cap_draw
            }
        }
        if {[catch {dict get $parameters bot_type}]} {
            error "sky130::${model}_draw hands no bot_type to sky130::cap_draw"
        }
        set parameters
    }
}

# paint in grid units
proc lubnis::rules::draw {model parameters} {
    variable drawing
    set drawing [dict create box {0 0 0 0} stack {} locked 0 snap lambda paints {}]
    call ${model}_draw [dict merge [defaults $model] $parameters]
    dict get $drawing paints
}

proc lubnis::rules::generator_check {model parameters} {
    variable printed
    set printed {}
    try {
        call ${model}_check [dict merge [defaults $model] $parameters]
    } finally {
        set text $printed
        set printed {}
    }
    set messages {}
    foreach line [split $text \n] {
        if {[string trim $line] ne {}} {
            lappend messages [string trim $line]
        }
    }
    return $messages
}

# MAGIC STAND-INS
# Magic keeps coordinates in whole grid units and rounds a distance in um
# to them.
proc lubnis::rules::units {value} {
    if {[regexp {^(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)um$} $value -> microns]} {
        return [expr {round($microns / [grid])}]
    }
    if {[string is integer -strict $value]} {
        return $value
    }
    error "box distance $value is neither um nor grid units"
}

proc lubnis::rules::magic_box {args} {
    variable drawing
    lassign [dict get $drawing box] left bottom right top
    set option [lindex $args 0]
    switch -- $option {
        values {
            if {[llength $args] == 1} {
                return [list $left $bottom $right $top]
            }
            lassign [lmap value [lrange $args 1 4] {units $value}] left bottom right top
        }
        size {
            lassign [lmap value [lrange $args 1 2] {units $value}] width height
            set right [expr {$left + $width}]
            set top [expr {$bottom + $height}]
        }
        grow - move {
            lassign $args - direction distance
            set distance [units $distance]
            set moved [expr {$option eq "move"}]
            switch -- $direction {
                e {
                    set right [expr {$right + $distance}]
                    if {$moved} {set left [expr {$left + $distance}]}
                }
                w {
                    set left [expr {$left - $distance}]
                    if {$moved} {set right [expr {$right - $distance}]}
                }
                n {
                    set top [expr {$top + $distance}]
                    if {$moved} {set bottom [expr {$bottom + $distance}]}
                }
                s {
                    set bottom [expr {$bottom - $distance}]
                    if {$moved} {set top [expr {$top - $distance}]}
                }
                default {
                    error "box $option $direction is not drawn here"
                }
            }
        }
        default {
            error "box $option is not drawn here"
        }
    }
    dict set drawing box [list $left $bottom $right $top]
    return {}
}

proc lubnis::rules::magic_pushbox {} {
    variable drawing
    dict lappend drawing stack [dict get $drawing box]
    return {}
}

proc lubnis::rules::magic_popbox {} {
    variable drawing
    set stack [dict get $drawing stack]
    if {$stack eq {}} {
        error "popbox with no box pushed"
    }
    dict set drawing box [lindex $stack end]
    dict set drawing stack [lrange $stack 0 end-1]
    return {}
}

proc lubnis::rules::magic_paint {type} {
    variable drawing
    lassign [dict get $drawing box] left bottom right top
    if {![dict get $drawing locked] && $right > $left && $top > $bottom} {
        dict lappend drawing paints [list $type $left $bottom $right $top]
    }
    return {}
}

proc lubnis::rules::magic_property {args} {
    return {}
}

proc lubnis::rules::magic_snap {args} {
    variable drawing
    if {$args ne {}} {
        dict set drawing snap [lindex $args 0]
    }
    dict get $drawing snap
}

proc lubnis::rules::magic_tech {option args} {
    variable drawing
    switch -- $option {
        lock {
            dict set drawing locked 1
        }
        unlock - revert {
            dict set drawing locked 0
        }
        default {
            error "tech $option is not drawn here"
        }
    }
    return {}
}

proc lubnis::rules::magic_cif {args} {
    if {$args ne {scale out}} {
        error "cif $args is not drawn here"
    }
    grid
}

# The kit's transistor check loops for ever, printing, when the finger
# width and the gate row are both too long, so a flood of text ends it.
proc lubnis::rules::magic_puts {args} {
    variable printed
    set newline \n
    if {[lindex $args 0] eq "-nonewline"} {
        set newline {}
        set args [lrange $args 1 end]
    }
    append printed [lindex $args end] $newline
    if {[string length $printed] > 20000} {
        error "printed over 20000 characters without ending"
    }
    return {}
}

# TECHNOLOGY FILE
# logical lines by section
proc lubnis::rules::sections {} {
    variable technologies
    set path [kit_file tech]
    if {[dict exists $technologies $path]} {
        return [dict get $technologies $path]
    }
    set sections [dict create]
    set section {}
    set logical {}
    set number 0
    foreach line [split [text $path] \n] {
        incr number
        if {$logical eq {}} {
            set start $number
        }
        if {[regexp {^(.*)\\$} $line -> head]} {
            append logical $head " "
            continue
        }
        append logical $line
        set line [string trim $logical]
        set logical {}
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq {}} {
            set section $line
        } elseif {$line eq "end"} {
            set section {}
        } else {
            dict lappend sections $section $start $line
        }
    }
    foreach name {types aliases cifoutput extract} {
        if {![dict exists $sections $name]} {
            error "$path has no $name section"
        }
    }
    dict set technologies $path $sections
    return $sections
}

proc lubnis::rules::words {line} {
    regexp -all -inline {\S+} $line
}

# gridlimit of the first style
proc lubnis::rules::grid {} {
    remembered grid {} {
        set styles 0
        foreach {number line} [dict get [sections] cifoutput] {
            set words [words $line]
            switch -- [lindex $words 0] {
                style {
                    if {[incr styles] > 1} {
                        break
                    }
                }
                scalefactor {
                    set unit [expr {"nanometers" in $words ? 0.001 : 0.01}]
                }
                gridlimit {
                    set limit [lindex $words 1]
                }
            }
        }
        if {![info exists unit] || ![info exists limit] || ![string is double -strict $limit]} {
            error "[file tail [kit_file tech]]: no scalefactor or gridlimit in the first cifoutput style"
        }
        number [expr {$limit * $unit}]
    }
}

# The generators draw every device about its centre, growing the box by
# half a size each way, so a size of an odd number of grid units comes
# out one unit larger (1.005 um is drawn 1.01 um). Sizes that are drawn
# as asked are whole numbers of two grid units.
proc lubnis::rules::step {} {
    number [expr {2 * [grid]}]
}

# default variant of first style
proc lubnis::rules::extraction_lines {} {
    remembered extraction_lines {} {
        set lines {}
        set styles 0
        set active 1
        set variant {}
        foreach {number line} [dict get [sections] extract] {
            set words [words $line]
            switch -- [lindex $words 0] {
                style {
                    if {[incr styles] > 1} {
                        break
                    }
                    set variant [lindex [split [join [lrange $words 3 end] {}] ,] 0]
                    continue
                }
                variants {
                    set named [split [join [lrange $words 1 end] {}] ,]
                    set active [expr {"*" in $named || $variant in $named}]
                    continue
                }
            }
            if {$active} {
                lappend lines $number $line
            }
        }
        set lines
    }
}

# plane and names of a type
proc lubnis::rules::type {name} {
    remembered type [list $name] {
        set found {}
        foreach {number line} [dict get [sections] types] {
            lassign [words $line] plane names
            set names [split $names ,]
            if {$name in $names} {
                set found [list [string trimleft $plane -] $names]
                break
            }
        }
        if {$found eq {}} {
            error "[file tail [kit_file tech]] has no type $name"
        }
        set found
    }
}

proc lubnis::rules::aliases {} {
    remembered aliases {} {
        set aliases [dict create]
        foreach {number line} [dict get [sections] aliases] {
            lassign [words $line] alias list
            dict set aliases $alias $list
        }
        set aliases
    }
}

# type list holding a type
proc lubnis::rules::covers {items name {depth 0}} {
    set names [lindex [type $name] 1]
    set aliases [aliases]
    foreach item [split $items ,] {
        set item [string trimleft [lindex [split $item /] 0] *]
        if {$item in $names} {
            return 1
        }
        if {[dict exists $aliases $item] && $depth < 8
                && [covers [dict get $aliases $item] $name [expr {$depth + 1}]]} {
            return 1
        }
    }
    return 0
}

# aF/um^2 and aF/um to substrate
proc lubnis::rules::substrate {name} {
    remembered substrate [list $name] {
        set plane [lindex [type $name] 0]
        set found {area {} perimeter {}}
        foreach {number line} [extraction_lines] {
            set words [words $line]
            switch -- [lindex $words 0] {
                units {
                    set units [lindex $words 1]
                }
                cscale {
                    set scale [lindex $words 1]
                }
                defaultareacap - defaultperimeter {
                    lassign $words rule types rule_plane value
                    if {[llength $words] == 4 && $rule_plane eq $plane && [covers $types $name]} {
                        set key [expr {$rule eq "defaultareacap" ? "area" : "perimeter"}]
                        dict lappend found $key $number $value
                    }
                }
            }
        }

        set path [file tail [kit_file tech]]
        if {![info exists units] || $units ne "microns" || ![info exists scale] || $scale != 1} {
            error "$path: extraction is not in microns with cscale 1"
        }
        set result [dict create plane $plane]
        foreach key {area perimeter} {
            set rules [dict get $found $key]
            if {[llength $rules] != 2 || ![string is double -strict [lindex $rules 1]]} {
                error "$path: [expr {[llength $rules] / 2}] $key capacitance rules for $name on $plane"
            }
            dict set result $key [lindex $rules 1]
            dict set result ${key}_line [lindex $rules 0]
        }
        set result
    }
}

# BOTTOM PLATE
# union of rectangles
proc lubnis::rules::outline {rectangles} {
    set xs {}
    set ys {}
    foreach rectangle $rectangles {
        lassign $rectangle left bottom right top
        lappend xs $left $right
        lappend ys $bottom $top
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    set covered [dict create]
    foreach rectangle $rectangles {
        lassign $rectangle left bottom right top
        for {set i [lsearch -exact $xs $left]} {[lindex $xs $i] < $right} {incr i} {
            for {set j [lsearch -exact $ys $bottom]} {[lindex $ys $j] < $top} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }

    set area 0
    set perimeter 0
    dict for {cell -} $covered {
        lassign [split $cell ,] i j
        set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        foreach {neighbour side} [list [expr {$i - 1}],$j $height [expr {$i + 1}],$j $height \
                $i,[expr {$j - 1}] $width $i,[expr {$j + 1}] $width] {
            if {![dict exists $covered $neighbour]} {
                incr perimeter $side
            }
        }
    }
    list $area $perimeter
}

proc lubnis::rules::drawable {label value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$label $value is not a positive number"
    }
    set units [expr {$value / [step]}]
    if {abs($units - round($units)) > 1e-6} {
        error "$label $value um is not a whole number of [step] um steps"
    }
}

# plate the generator draws
proc lubnis::rules::plate {width length {columns 1} {rows 1}} {
    set model [model capacitor]
    drawable "$model w" $width
    drawable "$model l" $length
    foreach count [list $columns $rows] {
        if {![string is integer -strict $count] || $count < 1} {
            error "$model array of $columns by $rows"
        }
    }

    set metal [dict get [layers $model] bot_type]
    set names [lindex [type $metal] 1]
    set rectangles {}
    foreach paint [draw $model [dict create w $width l $length nx $columns ny $rows]] {
        if {[lindex $paint 0] in $names} {
            lappend rectangles [lrange $paint 1 4]
        }
    }
    if {$rectangles eq {}} {
        error "the $model generator draws no $metal"
    }

    lassign [outline $rectangles] area perimeter
    set grid [grid]
    set xs {}
    set ys {}
    foreach rectangle $rectangles {
        lassign $rectangle left bottom right top
        lappend xs $left $right
        lappend ys $bottom $top
    }
    dict create type $metal \
        area [number [expr {$area * $grid * $grid}]] \
        perimeter [number [expr {$perimeter * $grid}]] \
        width [number [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * $grid}]] \
        length [number [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * $grid}]]
}

# bottom plate to substrate, F
proc lubnis::rules::bottom_plate {width length} {
    set plate [plate $width $length]
    set rates [substrate [dict get $plate type]]
    expr {([dict get $plate area] * [dict get $rates area]
        + [dict get $plate perimeter] * [dict get $rates perimeter]) * 1e-18}
}

# Magic writes a csubcircuit's node of its own types first and the node
# of its terminal types second.
proc lubnis::rules::bottom_terminal {} {
    set model [model capacitor]
    set metal [dict get [layers $model] bot_type]
    set found {}
    foreach {number line} [extraction_lines] {
        set words [words $line]
        if {[lindex $words 0] eq "device" && [lindex $words 2] eq $model} {
            lappend found $words
        }
    }

    set path [file tail [kit_file tech]]
    if {[llength $found] != 1} {
        error "$path: [llength $found] extraction devices for $model"
    }
    lassign [lindex $found 0] - class - own terminals
    if {$class ne "csubcircuit"} {
        error "$path: $model extracts as $class, not csubcircuit"
    }
    set first [covers $own $metal]
    set second [covers $terminals $metal]
    if {$first && !$second} {
        return 1
    }
    if {$second && !$first} {
        return 2
    }
    error "$path: $metal is in neither or both terminals of $model ($own, $terminals)"
}

# LIMITS
proc lubnis::rules::model {device} {
    variable devices
    dict get $devices $device
}

proc lubnis::rules::carriers {kind key} {
    variable carried
    if {![dict exists $carried $kind]} {
        error "no kind $kind (known: [join [dict keys $carried] {, }])"
    }
    if {![dict exists $carried $kind $key]} {
        error "$kind has no size $key"
    }
    dict get $carried $kind $key
}

# limits over carrying devices
proc lubnis::rules::limits {kind key} {
    set carriers [carriers $kind $key]
    if {[string match fingers* $key]} {
        return {minimum 1 maximum {} values {}}
    }
    remembered limits [list $kind $key] {
        set side [string index $key 0]
        set minimum {}
        set maximum {}
        set values {}
        foreach device $carriers {
            set model [model $device]
            if {$device eq "resistor"} {
                set widths [widths $model]
                set found {}
                dict for {width variant} $widths {
                    set defaults [defaults $variant]
                    lappend found [entry $defaults $variant ${side}min]
                    if {$side eq "l" && [dict exists $defaults lmax]} {
                        lappend maximum [entry $defaults $variant lmax]
                    }
                }
                if {$side eq "w"} {
                    set values [dict keys $widths]
                    lappend minimum [lindex $values 0]
                    lappend maximum [lindex $values end]
                } else {
                    lappend minimum [tcl::mathfunc::max {*}$found]
                }
                continue
            }
            set defaults [defaults $model]
            lappend minimum [entry $defaults $model ${side}min]
            if {[dict exists $defaults ${side}max]} {
                lappend maximum [entry $defaults $model ${side}max]
            }
        }
        if {$maximum ne {}} {
            set maximum [tcl::mathfunc::min {*}$maximum]
        }
        dict create minimum [tcl::mathfunc::max {*}$minimum] maximum $maximum values $values
    }
}

# QUANTISING
# clamped like the kit's checks
proc lubnis::rules::quantise {kind key value {fingers {}}} {
    variable fingered
    set limits [limits $kind $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$kind $key $value is not a positive number"
    }
    if {[string match fingers* $key]} {
        return [expr {max(1, round($value))}]
    }

    # fixed widths
    set values [dict get $limits values]
    if {$values ne {}} {
        set nearest [lindex $values 0]
        foreach candidate $values {
            if {abs($candidate - $value) < abs($nearest - $value)} {
                set nearest $candidate
            }
        }
        return $nearest
    }

    # width of each finger
    set count 1
    if {[dict exists $fingered $kind $key]} {
        if {$fingers eq {}} {
            error "$kind $key needs its [dict get $fingered $kind $key]"
        }
        set count [quantise $kind [dict get $fingered $kind $key] $fingers]
    }

    # steps within limits
    set step [step]
    set units [expr {round(double($value) / $count / $step)}]
    set lowest [expr {int(ceil([dict get $limits minimum] / $step - 1e-9))}]
    set units [expr {max($units, $lowest)}]
    if {[dict get $limits maximum] ne {}} {
        set highest [expr {int(floor([dict get $limits maximum] / $step + 1e-9))}]
        set units [expr {min($units, $highest)}]
    }
    number [expr {$units * $count * $step}]
}

# design options pass unchanged
proc lubnis::rules::quantise_part {kind sizes} {
    variable fingered
    if {[catch {dict size $sizes}]} {
        error "$kind sizes $sizes are not a dict"
    }
    set passing {}
    if {[info exists lubnis::design::options] && [dict exists $lubnis::design::options $kind]} {
        set passing [dict get $lubnis::design::options $kind]
    }
    set result $sizes
    foreach key [lsort -command fingers_first [dict keys $sizes]] {
        if {$key in $passing} {
            continue
        }
        set fingers {}
        if {[dict exists $fingered $kind $key]} {
            set counted [dict get $fingered $kind $key]
            if {![dict exists $result $counted]} {
                error "$kind sizes have $key but no $counted"
            }
            set fingers [dict get $result $counted]
        }
        dict set result $key [quantise $kind $key [dict get $sizes $key] $fingers]
    }
    return $result
}

proc lubnis::rules::fingers_first {left right} {
    expr {![string match fingers* $left] - ![string match fingers* $right]}
}

# CHECKS
proc lubnis::rules::violations {design} {
    variable transistors
    if {![info exists lubnis::design::forms]} {
        error "lubnis::design is not loaded"
    }
    if {![dict exists $design form]} {
        error "design has no form"
    }
    set form [dict get $design form]
    if {![dict exists $lubnis::design::forms $form]} {
        error "design form $form is not known"
    }

    # parts of the form, optional parts
    set parts {}
    dict for {part kind} [dict get $lubnis::design::forms $form] {
        lappend parts $part $kind [list $part]
    }
    dict for {part kind} $lubnis::design::optional {
        if {[dict exists $design $part]} {
            lappend parts $part $kind [list $part]
        }
    }

    set messages {}
    foreach {label kind path} $parts {
        if {![dict exists $design {*}$path]} {
            error "design has no $label"
        }
        if {$kind eq "mos" && [dict exists $transistors [lindex $path end]]} {
            set kind [dict get $transistors [lindex $path end]]
        }
        lappend messages {*}[part_violations $label $kind [dict get $design {*}$path]]
    }
    return $messages
}

proc lubnis::rules::part_violations {label kind sizes} {
    variable carried
    variable fingered
    set messages {}
    set legal [dict create]
    foreach key [lsort -command fingers_first [dict keys [dict get $carried $kind]]] {
        if {![dict exists $sizes $key]} {
            error "$label has no $key"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            lappend messages "$label $key $value is not a positive number"
            return $messages
        }
        set count 1
        if {[dict exists $fingered $kind $key]} {
            set count [dict get $legal [dict get $fingered $kind $key]]
        }
        set nearest [quantise $kind $key $value $count]
        dict set legal $key $nearest

        if {[string match fingers* $key]} {
            if {![string is integer -strict $value] || $value != $nearest} {
                lappend messages "$label $key $value is not a whole number of at least 1 (nearest $nearest)"
            }
        } elseif {abs($value - $nearest) > 1e-9} {
            lappend messages [size_message $label $kind $key $value $count $nearest]
        }
    }

    foreach message [kit_messages $kind $legal] {
        lappend messages "$label: $message"
    }
    return $messages
}

proc lubnis::rules::size_message {label kind key value count nearest} {
    set limits [limits $kind $key]
    set models [join [lmap device [carriers $kind $key] {model $device}] { and }]
    set minimum [dict get $limits minimum]
    set maximum [dict get $limits maximum]
    set each [expr {double($value) / $count}]
    set finger [expr {$count > 1 ? " ($count fingers of [number $each] um)" : {}}]

    if {[dict get $limits values] ne {}} {
        return "$label $key $value um is not a width of $models ([join [dict get $limits values] {, }] um; nearest $nearest)"
    }
    if {$maximum ne {} && $each > $maximum + 1e-9} {
        set message "$label $key $value um$finger is above the maximum $maximum um of $models (nearest $nearest)"
        if {$kind eq "capacitor"} {
            append message "; [arrays $key $value]"
        }
        return $message
    }
    if {$each < $minimum - 1e-9} {
        return "$label $key $value um$finger is below the minimum $minimum um of $models (nearest $nearest)"
    }

    set grid [grid]
    set units [expr {round($each / $grid)}]
    if {abs($each / $grid - $units) > 1e-6} {
        return "$label $key $value um$finger is off the $grid um grid (nearest $nearest)"
    }
    set drawn [number [expr {$count * ($units + $units % 2) * $grid}]]
    return "$label $key $value um$finger is an odd number of $grid um grid units, which the generator draws as $drawn um (nearest $nearest)"
}

proc lubnis::rules::arrays {key value} {
    set defaults [defaults [model capacitor]]
    if {![dict exists $defaults nx] || ![dict exists $defaults ny]} {
        return "the generator draws no arrays"
    }
    set maximum [dict get [limits capacitor $key] maximum]
    set copies [expr {int(ceil($value / $maximum - 1e-9))}]
    set side [quantise capacitor $key [expr {double($value) / $copies}]]
    set name [expr {$key eq "w" ? "nx" : "ny"}]
    return "the generator draws arrays, $name $copies of $side um"
}

# the kit's checks on legal sizes
proc lubnis::rules::kit_messages {kind legal} {
    switch -- $kind {
        pair {
            set checks {}
            foreach {device width fingers} {nmos wn fingers_n pmos wp fingers_p} {
                lappend checks [model $device] [dict get $legal $width] [dict get $legal $fingers]
            }
        }
        mos - nmos - pmos - varactor {
            set checks {}
            foreach device [carriers $kind w] {
                lappend checks [model $device] [dict get $legal w] [dict get $legal fingers]
            }
        }
        resistor {
            set variant [dict get [widths [model resistor]] [dict get $legal w]]
            set checks [list $variant [dict get $legal w] 0]
        }
        capacitor {
            set checks [list [model capacitor] [dict get $legal w] 0]
        }
    }

    set messages {}
    foreach {model width count} $checks {
        set parameters [dict create w $width l [dict get $legal l]]
        if {$count > 0} {
            dict set parameters w [number [expr {double($width) / $count}]]
            dict set parameters nf $count
        }
        foreach message [generator_check $model $parameters] {
            lappend messages "$model check: $message"
        }
    }
    return $messages
}
