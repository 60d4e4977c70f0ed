# Kit set-up, then the sizes that the schematics read
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
set tutam_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$tutam_xschem
# the generated bank ahead of its committed copy
if {[info exists tutam_bank]} {
    set XSCHEM_LIBRARY_PATH [file normalize $tutam_bank]:$XSCHEM_LIBRARY_PATH
}
set top_is_subckt 1
set lvs_netlist 1

# xschem netlists on after a Tcl error and writes '?', so a bad size ends the run here
source [file join $tutam_xschem .. tutam sizes.tcl]
# CACE netlists from inside xschem/, so the default is found from here
if {![info exists tutam_sizes]} {set tutam_sizes [file join $tutam_xschem .. build sizes sca_bank16.tcl]}
if {[catch {tutam::read_sizes $tutam_sizes} sizes]} {
    puts stderr $sizes
    exit 1
}
proc size {key} {
    global sizes tutam_sizes
    if {[catch {tutam::size $sizes $key $tutam_sizes} value]} {
        puts stderr $value
        exit 1
    }
    return $value
}
