namespace eval lubnis::passives {
    variable resistor sky130_fd_pr__res_xhigh_po
    variable capacitor sky130_fd_pr__cap_mim_m3_1
    variable processes {tt ss ff sf fs}
    variable corners {low low typical nom high high}
    variable functions {abs sqrt log exp tanh max min gauss agauss}
    variable lengths {0.5 1000.0}   ;# drawn length search range, um

    # Monte Carlo and mismatch off, as lubnis::tables::header sets them
    variable switches {
        corner_factor 1.0 process_mc_factor 1.0 mismatch_factor 1.0
        mc_mm_switch 0.0 mc_pr_switch 0.0
    }
}

namespace eval lubnis::passives::tcl::mathfunc {}

# Every random draw of the kit is scaled by a Monte Carlo switch, which is
# 0 here, so a draw gives its nominal value.
proc lubnis::passives::tcl::mathfunc::gauss {nominal args} {
    return $nominal
}

proc lubnis::passives::tcl::mathfunc::agauss {nominal args} {
    return $nominal
}

# KIT EXPRESSIONS
# A SPICE expression as a Tcl expression that reads parameters, and node
# voltages as v(p,q), from a dict named scope.
proc lubnis::passives::translate {text} {
    variable functions
    set text [string trim $text]
    set tcl {}
    set names {}
    set voltages {}
    set position 0
    while {$position < [string length $text]} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest token]} {
            incr position [string length $token]
            continue
        }
        if {[regexp {^v\s*\(\s*(\w+)\s*(?:,\s*(\w+)\s*)?\)} $rest token from to]} {
            if {$to eq {}} {
                set to 0
            }
            lappend voltages [list $from $to]
            append tcl " \[dict get \$scope v($from,$to)\]"
        } elseif {[regexp {^([a-z_][a-z0-9_]*)\s*\(} $rest token name]} {
            if {$name ni $functions} {
                error "unknown function $name in $text"
            }
            append tcl " $name\("
        } elseif {[regexp {^[a-z_][a-z0-9_]*} $rest token]} {
            if {$token ni $names} {
                lappend names $token
            }
            append tcl " \[dict get \$scope $token\]"
        } elseif {[regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?} $rest token]} {
            if {[regexp {^[a-z_]} [string range $rest [string length $token] end]]} {
                error "cannot read the number at [string range $rest 0 10] in $text"
            }
            append tcl " $token"
            if {![regexp {[.e]} $token]} {
                append tcl .0
            }
        } elseif {[regexp {^(?:\*\*|[-+*/(),])} $rest token]} {
            append tcl " $token"
        } elseif {[regexp {^[\{\}]} $rest token]} {
            append tcl [expr {$token eq "\{" ? " (" : " )"}]
        } else {
            error "cannot read [string range $rest 0 10] in $text"
        }
        incr position [string length $token]
    }
    if {$tcl eq {}} {
        error "empty expression"
    }
    dict create text $text tcl $tcl names $names voltages $voltages
}

proc lubnis::passives::evaluate {expression scope} {
    foreach name [dict get $expression names] {
        if {![dict exists $scope $name]} {
            error "no value for $name in [dict get $expression text]"
        }
    }
    if {[catch {expr [dict get $expression tcl]} value]} {
        error "cannot evaluate [dict get $expression text]: [lindex [split $value \n] 0]"
    }
    if {[string match -nocase *inf* $value]} {
        error "[dict get $expression text] is not finite"
    }
    return $value
}

# KIT FILES
# Statements of a SPICE file, each as its first line number and its text
# in lower case, with comments dropped and continuation lines joined.
proc lubnis::passives::statements {path} {
    if {![file readable $path]} {
        error "no kit file at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set line [string tolower $line]
        if {[string index $line 0] eq "+"} {
            if {$statements eq {}} {
                error "$path:$number: a continuation line opens the file"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Splits a statement into its leading words and its assignments. A value
# runs to the next name with an equals sign, so it may hold spaces.
proc lubnis::passives::split_statement {text} {
    set matches [regexp -all -indices -inline {([a-z_][a-z0-9_]*)\s*=(?!=)} $text]
    if {$matches eq {}} {
        return [list $text {}]
    }
    set words [string range $text 0 [expr {[lindex $matches 0 0] - 1}]]
    set assignments {}
    foreach {match name} $matches {following _} [lrange $matches 2 end] {
        set last [expr {$following eq {} ? [string length $text] - 1 : [lindex $following 0] - 1}]
        set value [string trim [string range $text [expr {[lindex $match 1] + 1}] $last]]
        if {$value eq {}} {
            error "no value for [string range $text {*}$name]"
        }
        lappend assignments [string range $text {*}$name] $value
    }
    list [string trim $words] $assignments
}

proc lubnis::passives::translated {path number assignments} {
    set result {}
    foreach {name value} $assignments {
        if {[catch {translate $value} expression]} {
            error "$path:$number: $name: $expression"
        }
        lappend result $name $expression
    }
    return $result
}

# A corner file holds .param lines only, and every one must evaluate.
proc lubnis::passives::corner {path values} {
    foreach statement [statements $path] {
        lassign $statement number text
        if {[catch {split_statement $text} parts]} {
            error "$path:$number: $parts"
        }
        lassign $parts words assignments
        if {$words ne ".param" || $assignments eq {}} {
            error "$path:$number: not a parameter line: $text"
        }
        foreach {name expression} [translated $path $number $assignments] {
            if {[catch {evaluate $expression $values} value]} {
                error "$path:$number: $name: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Top-level .param statements of a model file, which may refer to names
# given further down, so they are evaluated in rounds.
proc lubnis::passives::globals {path values} {
    set pending {}
    foreach statement [statements $path] {
        lassign $statement number text
        if {![string match ".param*" $text]} {
            continue
        }
        if {[catch {split_statement $text} parts]} {
            error "$path:$number: $parts"
        }
        foreach {name expression} [translated $path $number [lindex $parts 1]] {
            lappend pending [list $number $name $expression]
        }
    }
    while {$pending ne {}} {
        set waiting {}
        foreach item $pending {
            lassign $item number name expression
            if {[catch {evaluate $expression $values} value]} {
                lappend waiting $item
            } else {
                dict set values $name $value
            }
        }
        if {[llength $waiting] == [llength $pending]} {
            lassign [lindex $waiting 0] number name expression
            catch {evaluate $expression $values} message
            error "$path:$number: $name: $message"
        }
        set pending $waiting
    }
    return $values
}

# One subckt of a model file: ports, defaults, local parameters in order,
# elements and models.
proc lubnis::passives::subckt {path name} {
    set inside 0
    set block {}
    foreach statement [statements $path] {
        lassign $statement number text
        if {!$inside && !([regexp {^\.subckt\s+(\S+)} $text -> found] && $found eq $name)} {
            continue
        }
        if {[catch {split_statement $text} parts]} {
            error "$path:$number: $parts"
        }
        lassign $parts words assignments
        set words [regexp -all -inline {\S+} $words]
        if {!$inside} {
            set inside 1
            set block [dict create ports [lrange $words 2 end] \
                defaults [translated $path $number $assignments] params {} elements {} models {}]
            continue
        }
        switch -glob -- [lindex $words 0] {
            .ends {
                dict set block path $path
                return $block
            }
            .param {
                dict lappend block params {*}[translated $path $number $assignments]
            }
            .model {
                if {[llength $words] != 3} {
                    error "$path:$number: cannot read the model line: $text"
                }
                dict set block models [lindex $words 1] [dict create type [lindex $words 2] \
                    values [translated $path $number $assignments]]
            }
            .* {
                error "$path:$number: unexpected $text in subckt $name"
            }
            default {
                dict lappend block elements [dict create line $number words $words \
                    values [translated $path $number $assignments]]
            }
        }
    }
    error "$path has no subckt $name"
}

# BLOCKS
# The resistor's series chain from the r1 end to the r0 end, and its
# parasitic capacitors, each as an instance of a subckt.
proc lubnis::passives::structure {block models} {
    set path [dict get $block path]
    lassign [dict get $block ports] start end substrate
    if {[llength [dict get $block ports]] != 3} {
        error "$path: expected ports r0 r1 sub, found [dict get $block ports]"
    }
    set resistors {}
    set parasitics {}
    foreach element [dict get $block elements] {
        set words [dict get $element words]
        set where "$path:[dict get $element line]"
        switch -glob -- [lindex $words 0] {
            r* {
                if {[llength $words] ni {3 4} || ![dict exists $element values r]} {
                    error "$where: expected a resistor with nodes and r = value"
                }
                lappend resistors $element
            }
            x* {
                lassign [lrange $words 1 end] node other
                if {[llength $words] != 4 || $node ni [list $start $end] || $other ne $substrate} {
                    error "$where: expected a parasitic subckt from an end to $substrate"
                }
                set parasitic [subckt $models [lindex $words 3]]
                capacitors $parasitic
                lappend parasitics [dict create node $node values [dict get $element values] block $parasitic]
            }
            default {
                error "$where: unexpected element [lindex $words 0]"
            }
        }
    }

    set chain {}
    set node $end
    while {$node ne $start} {
        set next {}
        set others {}
        foreach element $resistors {
            lassign [lrange [dict get $element words] 1 2] first second
            if {$first eq $node || $second eq $node} {
                lappend next [list $element [expr {$first eq $node ? $second : $first}]]
            } else {
                lappend others $element
            }
        }
        if {[llength $next] != 1} {
            error "$path: the resistors do not form one chain from $end to $start"
        }
        lassign [lindex $next 0] element far
        set resistors $others
        set value [dict get $element values r]
        set link [dict create name [lindex [dict get $element words] 0] near $node far $far value $value]

        # ngspice turns a resistor whose value reads node voltages into a
        # B source and drops its model, so that element gets no temperature
        # law (skywater-pdk issue 169). We follow ngspice, which signoff runs.
        if {[dict get $value voltages] eq {}} {
            set model [lindex [dict get $element words] 3]
            if {![dict exists $block models $model]} {
                error "$path: no model $model for [dict get $link name]"
            }
            foreach key {tc1 tc2 tnom} {
                if {![dict exists $block models $model values $key]} {
                    error "$path: model $model gives no $key"
                }
                dict set link $key [dict get $block models $model values $key]
            }
        }
        lappend chain $link
        set node $far
    }
    if {$resistors ne {}} {
        error "$path: a resistor is off the chain from $end to $start"
    }
    dict create chain $chain parasitics $parasitics
}

# A subckt of capacitors between its two ports, without models.
proc lubnis::passives::capacitors {block} {
    set path [dict get $block path]
    set ports [dict get $block ports]
    if {[llength $ports] != 2} {
        error "$path: expected two ports, found $ports"
    }
    foreach element [dict get $block elements] {
        set words [dict get $element words]
        if {![string match c* [lindex $words 0]] || [llength $words] != 3
                || [lsort [lrange $words 1 2]] ne [lsort $ports]
                || ![dict exists $element values c]} {
            error "$path:[dict get $element line]: expected a capacitor across $ports with c = value"
        }
    }
    if {[dict get $block elements] eq {}} {
        error "$path: no capacitor across $ports"
    }
}

proc lubnis::passives::scope {block values settings} {
    set scope $values
    foreach {name expression} [dict get $block defaults] {
        dict set scope $name [evaluate $expression $scope]
    }
    set scope [dict merge $scope $settings]
    foreach {name expression} [dict get $block params] {
        dict set scope $name [evaluate $expression $scope]
    }
    return $scope
}

proc lubnis::passives::capacitance {block scope} {
    set total 0.0
    foreach element [dict get $block elements] {
        set total [expr {$total + [evaluate [dict get $element values c] $scope]}]
    }
    return $total
}

# CONDITIONS
proc lubnis::passives::parameters {condition {kit {}}} {
    variable processes
    variable corners
    variable switches
    variable resistor
    variable capacitor
    foreach key {process temp res cap} {
        if {![dict exists $condition $key]} {
            error "condition has no $key: $condition"
        }
    }
    set process [dict get $condition process]
    set temp [dict get $condition temp]
    if {$process ni $processes} {
        error "process $process is not one of $processes"
    }
    if {![string is double -strict $temp]} {
        error "temp $temp is not a number"
    }
    foreach key {res cap} {
        if {![dict exists $corners [dict get $condition $key]]} {
            error "$key corner [dict get $condition $key] is not low, typical or high"
        }
    }
    if {$kit eq {}} {
        set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne {} ? $::env(PDK) : "sky130A"}]
    }
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne {} ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $root $kit libs.tech combined continuous]

    set values $switches
    foreach file [list parameters_fet_$process parameters_res_[dict get $corners [dict get $condition res]] \
            parameters_cap_[dict get $corners [dict get $condition cap]]] {
        set values [corner [file join $folder $file.spice] $values]
    }
    set values [globals [file join $folder models_global.spice] $values]

    set models [file join $folder models_capacitors.spice]
    set resistor_block [subckt [file join $folder models_resistors.spice] $resistor]
    set capacitor_block [subckt $models $capacitor]
    capacitors $capacitor_block
    dict create kit $kit condition $condition temp [expr {double($temp)}] values $values \
        resistor [dict merge $resistor_block [structure $resistor_block $models]] \
        capacitor $capacitor_block
}

# RESISTOR
proc lubnis::passives::numbers {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$name $value is not a number"
        }
    }
}

proc lubnis::passives::geometry {w l} {
    numbers w $w l $l
    if {$w <= 0 || $l <= 0} {
        error "w $w and l $l must be positive"
    }
    dict create w [expr {double($w)}] l [expr {double($l)}]
}

# Resistance of one chain element with the node potentials given, its far
# node included.
proc lubnis::passives::resistance {link potentials} {
    set voltages {}
    foreach {from to} [dict get $link reads] {
        lappend voltages [expr {[dict get $potentials $from] - [dict get $potentials $to]}]
    }
    set value [apply [dict get $link compiled] {*}$voltages]
    if {abs($value) == Inf} {
        error "[dict get $link value text] is not finite"
    }
    expr {$value * [dict get $link factor]}
}

# A chain element's value as a lambda of the voltages it reads, with every
# parameter of the scope written in as a number. %.17g reads back as the
# same double, so the lambda gives what evaluate gives.
proc lubnis::passives::compile {expression scope} {
    foreach name [dict get $expression names] {
        if {![dict exists $scope $name]} {
            error "no value for $name in [dict get $expression text]"
        }
    }
    set arguments {}
    set body [dict get $expression tcl]
    foreach pair [dict get $expression voltages] {
        lassign $pair from to
        set argument v[llength $arguments]
        lappend arguments $argument
        set body [string map [list "\[dict get \$scope v($from,$to)\]" "\$$argument"] $body]
    }
    foreach name [dict get $expression names] {
        set value [dict get $scope $name]
        if {[catch {expr {double($value)}} number]} {
            error "$name is $value in [dict get $expression text]"
        }
        set literal [format %.17g $number]
        if {![regexp {[.eEn]} $literal]} {
            append literal .0
        }
        set body [string map [list "\[dict get \$scope $name\]" "($literal)"] $body]
    }
    list $arguments [list expr $body]
}

# Scope, chain and parasitics of one drawn size at a condition do not
# depend on bias, so they are found once and kept.
proc lubnis::passives::geometry_figures {parameters w l} {
    variable memo
    set key [list [dict get $parameters kit] [dict get $parameters condition] $w $l]
    if {[info exists memo($key)]} {
        return $memo($key)
    }
    set block [dict get $parameters resistor]
    set scope [scope $block [dict get $parameters values] [geometry $w $l]]
    set temp [dict get $parameters temp]

    set links {}
    foreach link [dict get $block chain] {
        set factor 1.0
        if {[dict exists $link tnom]} {
            set difference [expr {$temp - [evaluate [dict get $link tnom] $scope]}]
            set factor [expr {1.0 + [evaluate [dict get $link tc1] $scope] * $difference
                + [evaluate [dict get $link tc2] $scope] * $difference * $difference}]
        }
        dict set link factor $factor
        if {[catch {compile [dict get $link value] $scope} compiled]} {
            error "cannot evaluate [dict get $link value text]: $compiled"
        }
        dict set link compiled $compiled
        lappend links $link
    }

    # Every voltage an element reads must be settled before it, because the
    # chain is settled in one pass from the r1 end.
    lassign [dict get $block ports] start end substrate
    set settled [list $end $substrate 0]
    set checked {}
    foreach link $links {
        lappend settled [dict get $link far]
        set reads {}
        foreach pair [dict get $link value voltages] {
            lassign $pair from to
            if {$from ni $settled || $to ni $settled} {
                error "[dict get $link name] reads v($from,$to), which is not settled from the r1 end"
            }
            lappend reads $from $to
        }
        dict set link reads $reads
        if {$reads eq {}} {
            dict set link constant [resistance $link {}]
        }
        lappend checked $link
    }
    set links $checked

    set parasitics [dict create]
    foreach parasitic [dict get $block parasitics] {
        set settings {}
        set multiplier 1.0
        foreach {name expression} [dict get $parasitic values] {
            set value [evaluate $expression $scope]
            if {$name eq "m"} {
                set multiplier $value
            } else {
                dict set settings $name $value
            }
        }
        set inner [dict get $parasitic block]
        set c [expr {$multiplier * [capacitance $inner [scope $inner [dict get $parameters values] $settings]]}]
        dict set parasitics [expr {[dict get $parasitic node] eq $start ? "c0" : "c1"}] $c
    }
    foreach end {c0 c1} {
        if {![dict exists $parasitics $end]} {
            error "[dict get $block path]: no parasitic capacitor at the [string index $end 1] end"
        }
    }
    set memo($key) [dict create links $links parasitics $parasitics]
}

# Node potentials with a current from r0 to r1, each element settled in
# turn from the r1 end. A body voltage is found by fixed-point iteration,
# since its voltage coefficient is weak.
proc lubnis::passives::settle {links potentials current} {
    foreach link $links {
        set near [dict get $potentials [dict get $link near]]
        set far [dict get $link far]
        if {[dict exists $link constant]} {
            dict set potentials $far [expr {$near + $current * [dict get $link constant]}]
            continue
        }
        set reads [dict get $link reads]
        set compiled [dict get $link compiled]
        set factor [dict get $link factor]
        dict set potentials $far $near
        for {set iteration 0} {$iteration < 200} {incr iteration} {
            set previous [dict get $potentials $far]
            set voltages {}
            foreach {from to} $reads {
                lappend voltages [expr {[dict get $potentials $from] - [dict get $potentials $to]}]
            }
            set value [apply $compiled {*}$voltages]
            if {abs($value) == Inf} {
                error "[dict get $link value text] is not finite"
            }
            set potential [expr {$near + $current * ($value * $factor)}]
            dict set potentials $far $potential
            if {abs($potential - $previous) <= 1e-14 * abs($potential - $near)} {
                break
            }
        }
        if {$iteration == 200} {
            error "the voltage across [dict get $link name] does not settle at $current A"
        }
    }
    return $potentials
}

proc lubnis::passives::resistor {parameters w l {v_across 0} {v_sub 0}} {
    numbers v_across $v_across v_sub $v_sub
    set block [dict get $parameters resistor]
    set figures [geometry_figures $parameters $w $l]
    set links [dict get $figures links]
    lassign [dict get $block ports] start end substrate

    # ZERO BIAS
    set origin [dict create $end 0.0 $substrate [expr {double($v_sub)}] 0 0.0]
    set potentials $origin
    foreach link $links {
        dict set potentials [dict get $link far] 0.0
    }
    set r_zero 0.0
    foreach link $links {
        set r_zero [expr {$r_zero + [resistance $link $potentials]}]
    }

    # BIAS
    set current 0.0
    set r $r_zero
    set r_dc $r_zero
    if {$v_across != 0} {
        set current [expr {$v_across / $r_zero}]
        for {set iteration 0} {$iteration < 50} {incr iteration} {
            set step [expr {1e-6 * abs($current)}]
            set low [dict get [settle $links $origin [expr {$current - $step}]] $start]
            set high [dict get [settle $links $origin [expr {$current + $step}]] $start]
            set r [expr {($high - $low) / (2.0 * $step)}]
            set error [expr {[dict get [settle $links $origin $current] $start] - $v_across}]
            if {abs($error) <= 1e-12 * abs($v_across)} {
                break
            }
            set current [expr {$current - $error / $r}]
        }
        if {$iteration == 50} {
            error "no current found for $v_across V across w $w l $l"
        }
        set r_dc [expr {$v_across / $current}]
    }

    dict merge [dict create r_dc $r_dc r $r current $current] [dict get $figures parasitics]
}

# Drawn length for a zero-bias resistance, by bisection over the search
# range of lengths.
proc lubnis::passives::resistor_length {parameters w r} {
    variable lengths
    numbers w $w r $r
    lassign $lengths short long
    set r_short [dict get [resistor $parameters $w $short] r_dc]
    set r_long [dict get [resistor $parameters $w $long] r_dc]
    if {$r < $r_short || $r > $r_long} {
        error "no length gives $r ohm at w $w: from $r_short ohm at l $short to $r_long ohm at l $long"
    }
    while {$long - $short > 1e-9 * $long} {
        set middle [expr {($short + $long) / 2.0}]
        if {[dict get [resistor $parameters $w $middle] r_dc] < $r} {
            set short $middle
        } else {
            set long $middle
        }
    }
    expr {($short + $long) / 2.0}
}

# CAPACITOR
# The kit's MIM model has no bottom-plate parasitic.
proc lubnis::passives::capacitor {parameters w l} {
    set block [dict get $parameters capacitor]
    capacitance $block [scope $block [dict get $parameters values] [geometry $w $l]]
}

# BODY TEMPERATURE LAW
proc lubnis::passives::temperature_factor {tc1 tc2 tnom temp} {
    numbers tc1 $tc1 tc2 $tc2 tnom $tnom temp $temp
    set difference [expr {double($temp) - $tnom}]
    expr {1.0 + $tc1 * $difference + $tc2 * $difference * $difference}
}

# The body is the one chain element whose value reads node voltages, so
# ngspice runs it without its model card. Its factor comes from that card.
proc lubnis::passives::law {parameters} {
    set block [dict get $parameters resistor]
    set path [dict get $block path]
    set condition [dict get $parameters condition]
    if {[dict exists $condition law] && [dict get $condition law] ni {flat kit}} {
        error "law [dict get $condition law] is not flat or kit"
    }
    set bodies [lmap link [dict get $block chain] {
        if {[dict get $link value voltages] eq {}} continue
        dict get $link name
    }]
    if {[llength $bodies] != 1} {
        error "$path: expected one body that reads node voltages, found [llength $bodies]"
    }
    set body [lindex $bodies 0]
    set words {}
    foreach element [dict get $block elements] {
        if {[lindex [dict get $element words] 0] eq $body} {
            set words [dict get $element words]
        }
    }
    if {[llength $words] != 4} {
        error "$path: body $body names no model"
    }
    set model [lindex $words 3]
    if {![dict exists $block models $model] || [dict get $block models $model type] ne "r"} {
        error "$path: no resistor model $model for body $body"
    }
    set scope [scope $block [dict get $parameters values] {}]
    set coefficients {}
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $block models $model values $key]} {
            error "$path: model $model gives no $key"
        }
        lappend coefficients [evaluate [dict get $block models $model values $key] $scope]
    }
    temperature_factor {*}$coefficients [dict get $parameters temp]
}

# Drawn length whose body is factor times that of (w, l). The body goes
# with the subckt's leff, which is solved for by the secant method so that
# any form of leff in l is met.
proc lubnis::passives::lengthened {parameters w l factor} {
    numbers factor $factor
    if {$factor <= 0} {
        error "factor $factor must be positive"
    }
    set block [dict get $parameters resistor]
    set values [dict get $parameters values]
    set leff [effective_length $block $values $w $l]
    set target [expr {$factor * $leff}]
    set previous $l
    set previous_error [expr {$leff - $target}]
    set length [expr {$l + $target - $leff}]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        if {$length <= 0} {
            error "no positive length gives $factor times the body of w $w l $l"
        }
        set error [expr {[effective_length $block $values $w $length] - $target}]
        if {abs($error) <= 1e-13 * $target} {
            return $length
        }
        if {$error == $previous_error} {
            break
        }
        set next [expr {$length - $error * ($length - $previous) / ($error - $previous_error)}]
        set previous $length
        set previous_error $error
        set length $next
    }
    error "no length found for $factor times the body of w $w l $l"
}

proc lubnis::passives::effective_length {block values w l} {
    set scope [scope $block $values [geometry $w $l]]
    if {![dict exists $scope leff]} {
        error "[dict get $block path]: the subckt gives no leff"
    }
    set leff [dict get $scope leff]
    if {$leff <= 0} {
        error "leff $leff at w $w l $l is not positive"
    }
    return $leff
}
