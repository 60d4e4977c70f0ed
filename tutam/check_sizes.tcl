# Usage: tclsh tutam/check_sizes.tcl SCHEMATIC SIZES
source [file join [file dirname [info script]] sizes.tcl]

lassign $argv schematic path
if {[catch {tutam::check_schematic $schematic $path} message]} {
    puts stderr "$schematic: $message"
    exit 1
}
