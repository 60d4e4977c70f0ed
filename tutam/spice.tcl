# ngspice runs of the sizing tool: corner headers, netlists of trial sizes, printed figures

namespace eval tutam {
    variable rescap_files {
        typical {nom res_typical__cap_typical}
        high    {high res_high__cap_high}
        low     {low res_low__cap_low}
    }
}

# models of one corner, in the layout of the kit's combined library. gmin sits two
# decades under the usual 1e-15, because at 1e-15 it still carries most of the
# storage node's leakage at 27 °C.
proc tutam::corner_header {kit corner {gmin 1e-17}} {
    global env
    variable rescap_files
    check_kit "the corner" $kit
    set process [dict get $corner process]
    if {![dict exists $rescap_files [dict get $corner rescap]]} {
        error "a corner has the rescap [dict get $corner rescap], not one of [dict keys $rescap_files]"
    }
    lassign [dict get $rescap_files [dict get $corner rescap]] parameters rescap
    set root [file join $env(PDK_ROOT) $kit libs.tech combined]

    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list parameters_fet_$process.spice parameters_res_$parameters.spice \
                      parameters_cap_$parameters.spice models_global.spice models_fet.spice \
                      models_bjt.spice models_diodes.spice models_resistors.spice \
                      models_capacitors.spice] {
        lappend lines ".include $root/continuous/$file"
    }
    lappend lines ".include $root/corners/$process.spice"
    lappend lines ".include $root/corners/$process/specialized_cells.spice"
    lappend lines ".include $root/rescap/$rescap.spice"
    lappend lines ".include $root/rescap/${rescap}__lin.spice"
    lappend lines ".option gmin=$gmin"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    join $lines \n
}

# sizes file in the format that xschem and the layout read
proc tutam::write_sizes {path sizes {title "Written by tutam size; do not edit"}} {
    set channel [open $path w]
    puts $channel "# $title"
    dict for {key value} $sizes {
        puts $channel [format "%-20s %s" $key $value]
    }
    close $channel
}

# the schematic of a cell, netlisted with trial sizes
proc tutam::netlist_cell {cell sizes dir} {
    global env
    file mkdir $dir
    set path [file join $dir $cell.sizes.tcl]
    write_sizes $path $sizes "Trial sizes of tutam size"
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::tutam::root]} {
        set root $::tutam::root
    }
    if {[info exists env(HOME)]} {
        file mkdir [file join $env(HOME) .xschem]
    }
    set command [list xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
                     --preinit "set tutam_sizes $path" -o $dir [file join $root xschem $cell.sch]]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "xschem could not netlist $cell: [string trim $output]"
    }
    set netlist [file join $dir $cell.spice]
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        error "xschem wrote no netlist of $cell"
    }
    return $netlist
}

# run a deck and return the figures it prints as "name = value"
proc tutam::run_deck {dir name deck wanted} {
    file mkdir $dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel

    set status [catch {exec ngspice -b $path 2>@1} output]
    set log [file join $dir $name.log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice failed on $path (see $log)"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|.*simulation\(s\) aborted)} $line]} {
            error "ngspice reported '[string trim $line]' on $path (see $log)"
        }
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $wanted {
        if {![dict exists $figures $key]} {
            error "ngspice printed no $key on $path (see $log)"
        }
        set value [dict get $figures $key]
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "ngspice printed $key = $value on $path"
        }
    }
    return $figures
}
