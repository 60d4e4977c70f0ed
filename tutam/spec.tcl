# Design specifications: a Tcl dict of numbers, a kit name, the corners and the cell's fixed devices

namespace eval tutam {
    variable spec_numbers {
        cells vdd_min vdd_max temp_min temp_max clock_period hold_time write_time
        vin_min vin_max column_load noise_rms droop_max droop_share settle_time settle_margin
        settle_error settle_share inl_max charge_share write_error pedestal_max
        read_delay logic_current iref_step_error iref_wire_cap
    }
    variable cell_numbers {
        pitch l_min inv_wn inv_wp pullup_w clamp_w read_wn read_wp read_nf
        follower_nf enable_nf tail_l tail_nf top_w bot_wn bot_wp width_grid
        logic_wn logic_wp buffer_wn buffer_wp bias_switch_w bias_pulldown_w
        read_delay_l enable_delay_l clock_stages enable_stages enable_off_stages open_stages
        follower_per_ua tail_per_ua cap_w_max mim_grid cap_min column_cap_per_cell
        column_wire_res source_cap_per_um storage_wire_cap plate_wire_cap_per_um2
        sat_margin vr_step
    }
    variable corner_keys {process vdd temp rescap}
    variable processes {tt ss ff sf fs}
    variable rescaps {typical high low}
}

proc tutam::read_spec {path} {
    variable spec_numbers
    variable cell_numbers

    set spec [read_pairs $path "design specification"]
    check_names $path "" $spec [concat $spec_numbers {kit corners cell}]
    foreach key $spec_numbers {
        check_number $path $key [dict get $spec $key]
    }
    check_kit $path [dict get $spec kit]
    check_corners $path [dict get $spec corners]

    set cell [dict get $spec cell]
    if {![string is list $cell] || [llength $cell] % 2 != 0} {
        error "$path: cell is not a list of names and values"
    }
    check_names $path "cell " $cell $cell_numbers
    foreach key $cell_numbers {
        check_number $path "cell $key" [dict get $cell $key]
    }

    foreach {low high} {vdd_min vdd_max temp_min temp_max vin_min vin_max} {
        if {[dict get $spec $low] > [dict get $spec $high]} {
            error "$path: $low is above $high"
        }
    }
    foreach key {clock_period hold_time write_time column_load noise_rms droop_max
                 settle_time settle_error inl_max write_error iref_step_error iref_wire_cap} {
        if {[dict get $spec $key] <= 0} {
            error "$path: $key must be positive"
        }
    }
    return $spec
}

# every name known and every known name given
proc tutam::check_names {path part pairs known} {
    set where [expr {$part eq "" ? $path : "$path: [string trim $part]"}]
    foreach key [dict keys $pairs] {
        if {$key ni $known} {
            error "$where gives an unknown name $key"
        }
    }
    foreach key $known {
        if {![dict exists $pairs $key]} {
            error "$where has no $key"
        }
    }
}

proc tutam::check_number {path key value} {
    if {![string is double -strict $value]} {
        error "$path gives $key a value that is not a number: $value"
    }
}

# the models must be on this machine, in the layout that the decks include
proc tutam::check_kit {path kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit $kit can't be found"
    }
    set models [file join $env(PDK_ROOT) $kit libs.tech combined continuous]
    if {![file isdirectory $models]} {
        error "$path names the kit $kit, which has no models under $env(PDK_ROOT)"
    }
}

proc tutam::check_corners {path corners} {
    variable corner_keys
    variable processes
    variable rescaps
    if {![string is list $corners] || [llength $corners] == 0 || [llength $corners] % 2 != 0} {
        error "$path: corners is not a list of names and settings"
    }
    foreach {name corner} $corners {
        if {![string is list $corner] || [llength $corner] % 2 != 0} {
            error "$path: corner $name is not a list of names and values"
        }
        foreach key $corner_keys {
            if {![dict exists $corner $key]} {
                error "$path: corner $name has no $key"
            }
        }
        foreach key [dict keys $corner] {
            if {$key ni $corner_keys} {
                error "$path: corner $name gives an unknown name $key"
            }
        }
        if {[dict get $corner process] ni $processes} {
            error "$path: corner $name has an unknown process [dict get $corner process]"
        }
        if {[dict get $corner rescap] ni $rescaps} {
            error "$path: corner $name has an unknown rescap [dict get $corner rescap]"
        }
        check_number $path "corner $name vdd" [dict get $corner vdd]
        check_number $path "corner $name temp" [dict get $corner temp]
    }
}
