# KIT SETUP
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# The kit opens a bespice listener on TCP port 2022. It is dropped so that
# netlisting runs in CI hold no ports.
unset -nocomplain bespice_listen_port

# PROJECT CELLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# DESIGN POINT
namespace eval lubnis::schematic {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable cache {}
  variable problems {}

  # bottom plate (c1) of each capacitor as drawn
  variable bottoms {
    filter1_capacitor gate1 filter2_capacitor gate2 tank_capacitor vss
    vcn_capacitor vss vcp_capacitor vdd replica2_capacitor vss
  }
  variable undrawn {replica1_capacitor degeneration1 degeneration2}
}
source [file join $lubnis::schematic::root lib lubnis design.tcl]

# The drawn cells hold the tank-hold form with a decoupled bias2 and no
# degeneration, so any other design point is refused rather than netlisted
# without its parts.
proc lubnis::schematic::drawable {design} {
  variable bottoms
  variable undrawn
  if {[dict get $design form] ne "tank_hold"} {
    error "the schematic draws the tank_hold form, the design point is [dict get $design form]"
  }
  foreach part $undrawn {
    if {[dict exists $design $part]} {
      error "the schematic does not draw $part, which the design point names"
    }
  }
  dict for {part bottom} $bottoms {
    if {![dict exists $design $part]} {
      error "the schematic draws $part, which the design point lacks"
    }
    if {[dict exists $design $part bottom] && [dict get $design $part bottom] ne $bottom} {
      error "the schematic puts the bottom plate of $part on $bottom, the design point on [dict get $design $part bottom]"
    }
  }
}

proc lubnis::schematic::design {} {
  variable cache
  variable root
  set path [lubnis::design::path $root]
  set stamp [list $path [file mtime $path]]
  if {![dict exists $cache $stamp]} {
    set design [lubnis::design::load $path]
    drawable $design
    set cache [dict create $stamp $design]
  }
  dict get $cache $stamp
}

# Called from tcleval() in the device attributes. A Tcl error there leaves a
# bare ? in the netlist and exit status 0, so a bad design point is returned
# as ERROR and kept in problems for the netlisting script. A capacitor's
# count defaults to one.
proc lubnis::schematic::size {part key} {
  variable problems
  try {
    set design [design]
    if {$key eq "count" && ![dict exists $design $part count]} {
      lubnis::design::size $design $part w
      return 1
    }
    lubnis::design::size $design $part $key
  } on error message {
    if {$message ni $problems} {
      lappend problems $message
    }
    return ERROR
  }
}

# xschem sends stdout and stderr to /dev/null when it is not in the
# foreground of a terminal, so the problems go to a file.
proc lubnis::schematic::report {path} {
  variable problems
  set channel [open $path w]
  foreach problem $problems {
    puts $channel $problem
  }
  close $channel
  llength $problems
}
