namespace eval lubnis::test::bench_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set kit $::env(PDK)
    }
}
foreach file {tables lookup passives spec ngspice netlist confirm} {
    source [file join $lubnis::test::bench_run::root lib lubnis $file.tcl]
}

# The sign-off configuration's own simulation options, from its [spice]
# table.
proc lubnis::test::bench_run::options {} {
    variable root
    set path [file join $root signoff neg_inductor.toml]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set section {}
    foreach line $lines {
        regexp {^\s*\[([^\]]+)\]\s*$} $line -> section
        if {$section eq "spice" && [regexp {^\s*options\s*=\s*"([^"]*)"} $line -> options]} {
            return $options
        }
    }
    error "$path has no \[spice\] options"
}

# Netlists cells of the schematic into a folder with the committed design
# point, or with the xschem folder of another tree.
proc lubnis::test::bench_run::netlist {folder cells {tree {}}} {
    variable root
    if {$tree eq {}} {
        set tree $root
    }
    file mkdir [file join $folder home]
    foreach cell $cells {
        exec env -u LUBNIS_DESIGN HOME=[file join $folder home] LUBNIS_NETLIST_DIR=$folder \
            bash [file join $tree xschem netlist.sh] $cell 2>@1
    }
    lmap cell $cells {file join $folder $cell.spice}
}

# A bench of benches/ in ngspice at one corner in a folder of its own: the
# bench's title, the kit's models at the corner, the options, the netlists
# and the rest of the bench. A failed run, an error line or a figure that is
# not a plain number fails; the figures come back as name -> value.
proc lubnis::test::bench_run::run {bench netlists corner folder} {
    variable root
    variable kit
    set condition [dict get [lubnis::spec::conditions $root] $corner]
    set channel [open [file join $root benches $bench.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] [lubnis::confirm::kit_lines $condition $kit] \
        ".option [options]" ".param vdd=[dict get $condition vdd]"]
    foreach netlist $netlists {
        lappend deck ".include $netlist"
    }
    lappend deck {*}[lrange $lines 1 end]

    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts $channel [join $deck \n]
    close $channel
    lubnis::ngspice::init $folder
    set result [dict get [lubnis::ngspice::simulate [list $bench $folder] 1] $bench]
    set log [dict get $result log]
    if {[dict get $result status] != 0 || [regexp -nocase {\merror\M} $log]} {
        error "$bench at $corner: ngspice failed in $folder"
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S*)$} $line -> name value]} {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "$bench at $corner: $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}
