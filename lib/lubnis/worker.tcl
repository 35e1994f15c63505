set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
try {
    foreach file {spec ngspice tables lookup polynomial gyrator design matrix passives netlist confirm nodal workers} {
        source [file join $root lib lubnis $file.tcl]
    }
    if {$argc != 1} {
        error "usage: tclsh lib/lubnis/worker.tcl FOLDER"
    }
    lubnis::workers::work [lindex $argv 0]
} on error message {
    puts stderr $message
    exit 1
}
