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
}
source [file join $lubnis::schematic::root lib lubnis design.tcl]

# Called from tcleval() in the device attributes. A Tcl error there leaves a
# bare ? in the netlist and exit status 0, so a bad design point is returned
# as ERROR and kept in problems for the netlisting script.
proc lubnis::schematic::size {inverter key} {
  variable cache
  variable problems
  variable root
  set path [lubnis::design::path $root]
  try {
    set stamp [list $path [file mtime $path]]
    if {![dict exists $cache $stamp]} {
      set cache [dict create $stamp [lubnis::design::load $path]]
    }
    lubnis::design::size [dict get $cache $stamp] inverter_pair $inverter $key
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
