set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
try {
    foreach file {spec ngspice tables lookup polynomial gyrator design matrix passives netlist confirm nodal workers rules size} {
        source [file join $root lib lubnis $file.tcl]
    }
    if {$argc != 1} {
        error "usage: tclsh lib/lubnis/worker.tcl FOLDER"
    }
    set folder [lindex $argv 0]
    set job [lubnis::workers::read_dict [file join $folder job.dict] job]
    if {[dict exists $job kind] && [dict get $job kind] eq "size"} {
        lubnis::size::work $folder
    } else {
        lubnis::workers::work $folder
    }
} on error message {
    puts stderr $message
    exit 1
}
