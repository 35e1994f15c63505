set cell $env(LUBNIS_CELL)
if {[catch {source [file join [file dirname [info script]] $cell.tcl]} message]} {
    puts stderr "layout $cell: $message"
    exit 1
}
quit -noprompt
