# Predictions of the sized cell, each to be set beside its ngspice figure

proc tutam::gate_oxide {kit} {
    global env
    set file [file join $env(PDK_ROOT) $kit libs.tech combined continuous models_global.spice]
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {sw_tox_hv_nom = ([-0-9.eE+]+)} $text -> tox]} {
        error "can't read the thick gate oxide from $file"
    }
    # F per um^2
    expr {3.9 * 8.854e-12 / $tox * 1e-12}
}

# Pedestal spread of a one-cell bench: follower threshold, tail and bias diode
# thresholds through the follower, and the top switch's channel charge. The bank
# shares its diode, so its cell-to-cell spread lacks the diode's term.
proc tutam::pedestal_sigma {kit sizes point node_cap} {
    variable nfet
    set matching [matching $kit $nfet]
    set l [dict get $sizes l_min]
    set tail_l [dict get $sizes tail_l]
    set follower [expr {$matching / sqrt([dict get $sizes follower_w] * $l)}]
    set tail [expr {$matching / sqrt([dict get $sizes tail_w] * $tail_l)}]
    set diode [expr {$matching / sqrt([dict get $sizes tail_w] / 4.0 * $tail_l)}]
    set top [expr {$matching / sqrt([dict get $sizes top_w] * $l)}]
    set slope [expr {([dict get $point high src] - [dict get $point low src]) \
                         / ([dict get $point high tp] - [dict get $point low tp])}]
    set ratio [expr {[dict get $point middle tail_gm] / [dict get $point middle gm]}]
    set charge [expr {[dict get $sizes top_w] * $l * [gate_oxide $kit] * $top / 2.0}]
    set parts [list $follower [expr {$ratio * $tail}] [expr {$ratio * $diode}] [expr {$charge / $node_cap}]]
    set sum 0.0
    foreach part $parts {
        set sum [expr {$sum + $part * $part}]
    }
    expr {$slope * sqrt($sum)}
}

# every prediction at every corner that its rule evaluates, as {name corner value unit}
proc tutam::predictions {spec sizes work} {
    set kit [dict get $spec kit]
    set corners [dict get $spec corners]
    set plate [list [dict get $sizes cap_w] [dict get $sizes cap_l]]
    set netlist [netlist_cell sca_cell $sizes [file join $work final]]
    set column [column_cap $spec $sizes]
    set delay [dict get $spec read_delay]
    # column16 times the column to within 1 mV
    set error 1e-3
    set time [dict get $spec settle_time]
    set rows {}
    set times [dict create]
    dict for {name corner} $corners {
        set drawn [mim_cap [mim_of $kit [dict get $corner rescap]] {*}$plate]
        set charge [charge $spec $sizes $corner $name $netlist $work]
        set node [expr {$drawn / [dict get $charge divider]}]
        set leak [leakage $spec $sizes $corner $name $work 1e-17 \
                      [list [dict get $charge hold_low] [dict get $charge hold_high]]]
        set point [buffer_point $spec $sizes $corner $name $netlist $work]
        set steps [column_steps $point]
        set current [dict get $point low id]
        lassign [slowest_step $steps $current $column $delay $error] step settle

        lappend rows [list mim_ff $name [expr {$drawn * 1e15}] fF]
        lappend rows [list node_cap_ff $name [expr {$node * 1e15}] fF]
        lappend rows [list cell_leak_fa $name [expr {$leak * 1e15}] fA]
        lappend rows [list cell_droop_mv $name [expr {$leak * [dict get $spec hold_time] / $node * 1e3}] mV]
        lappend rows [list ktc_noise_uv $name [expr {[ktc_noise [dict get $corner temp] $node] * 1e6}] uV]
        lappend rows [list follower_gain $name [expr {abs([dict get $charge gain])}] {}]
        lappend rows [list tail_ua $name [expr {$current * 1e6}] uA]
        lappend rows [list column_settle_ns $name [expr {$settle * 1e9}] ns]
        lappend rows [list column_settle_mv $name [expr {[largest_error $steps $current $column $delay $time] * 1e3}] mV]
        if {[dict get $corner process] eq "tt"} {
            lappend rows [list pedestal_sigma_mv $name [expr {[pedestal_sigma $kit $sizes $point $node] * 1e3}] mV]
        }
        set cycling [cycling_times $spec $sizes $corner $name $point $work]
        dict set times $name $cycling
        foreach key {enable_off holdoff buffer_on bias_on} {
            lappend rows [list ${key}_ns $name [expr {[dict get $cycling $key] * 1e9}] ns]
        }
        if {$name in [write_corners $spec]} {
            set residual [write_error $spec $sizes $corner $name $netlist $work]
            lappend rows [list write_history_mv $name [expr {$residual * abs([dict get $charge gain]) / [dict get $charge divider] * 1e3}] mV]
        }
    }
    return [list $rows $times]
}

# Times of the power cycling at one corner, from gate delays and the buffer's
# operating point:
#   enable off:  clock to token, token through the OR, flip-flop, the delay
#                that holds the enable past the read switch, and the driver
#   hold-off:    clock to token, token to the read switch open
#   buffer on:   the same enable path, then the tail pulls the clamped source
#                from VDD to its level and it settles to 1 mV through gm
#   bias on:     IREF charges the bias line to the diode's threshold, then the
#                diode settles the line to 1 % of the tail current
proc tutam::cycling_times {spec sizes corner name point work} {
    set cell [dict get $spec cell]
    set gate [gate_delay $spec $sizes $corner $name $work]
    set clock [dict get $cell clock_stages]
    set enable_on [expr {($clock + [dict get $cell enable_stages]) * $gate}]
    set enable [expr {($clock + [dict get $cell enable_off_stages]) * $gate}]
    set holdoff [expr {($clock + [dict get $cell open_stages]) * $gate}]

    set low [dict get $point low]
    set current [dict get $low id]
    set gm [dict get $low gm]
    set source [expr {[dict get $sizes follower_w] * [dict get $cell source_cap_per_um]}]
    set overdrive [expr {2.0 * $current / [dict get $low tail_gm]}]
    set swing [expr {[dict get $corner vdd] - [dict get $low src]}]
    set buffer [expr {$enable_on + $source * $swing / $current + $source / $gm * log($overdrive / 1e-3)}]

    set reference [bias_current $sizes]
    set line [expr {([dict get $spec cells] + 0.25) * [dict get $low tail_cgg]}]
    set vbias [dict get $low vbias]
    set tau [expr {$line * $overdrive / (2.0 * $reference)}]
    set bias [expr {$line * ($vbias - $overdrive) / $reference + $tau * log(2.0 / 0.005)}]
    dict create gate $gate enable_off $enable holdoff $holdoff buffer_on $buffer bias_on $bias
}

# look-behind, look-ahead and bias look-behind from the worst corners
proc tutam::cycling {spec sizes times} {
    set period [dict get $spec clock_period]
    set buffer 0.0
    set bias 0.0
    set ahead 1
    dict for {name time} $times {
        set buffer [expr {max($buffer, [dict get $time buffer_on])}]
        set bias [expr {max($bias, [dict get $time bias_on])}]
        set ahead [expr {max($ahead, [look_ahead [dict get $time holdoff] [dict get $time enable_off] $period])}]
    }
    set behind [look_behind $buffer $period]
    set bias_behind [bias_look_behind $bias $buffer $period]
    set current [dict get $sizes i_tail]
    set fixed [expr {$current / 4.0 + [dict get $spec logic_current]}]
    set ratio [current_ratio [dict get $spec cells] $current $fixed $behind $ahead]
    dict create b $behind f $ahead b_bias $bias_behind ratio $ratio turn_on $buffer turn_on_bias $bias
}

proc tutam::write_outputs {spec spec_path folder design result rows times} {
    file mkdir $folder
    set sizes [dict get $result sizes]
    set cycling [cycling $spec $sizes $times]
    foreach key {b f b_bias} {
        dict set sizes $key [dict get $cycling $key]
    }
    dict set sizes write_time [dict get $spec write_time]
    dict set sizes cells [dict get $spec cells]
    write_sizes [file join $folder $design.tcl] $sizes "Written by tutam size from $spec_path; do not edit"

    set channel [open [file join $folder $design.spice] w]
    puts $channel "* Written by tutam size from $spec_path; do not edit"
    puts $channel [format ".param vr=%s ibias=%.4g tail_w=%s tail_l=%s tw=%.4g" \
                       [dict get $sizes vr] [bias_current $sizes] \
                       [dict get $sizes tail_w] [dict get $sizes tail_l] [dict get $spec write_time]]
    puts $channel [format "+ c_load=%.4g tclk=%.4g thold=%.4g vin_lo=%s vin_hi=%s" \
                       [dict get $spec column_load] [dict get $spec clock_period] \
                       [dict get $spec hold_time] [dict get $spec vin_min] [dict get $spec vin_max]]
    puts $channel [format "+ cells=%d b=%d f=%d b_bias=%d" [dict get $spec cells] \
                       [dict get $cycling b] [dict get $cycling f] [dict get $cycling b_bias]]
    close $channel

    set channel [open [file join $folder $design.predictions] w]
    puts $channel "# Written by tutam size from $spec_path; name corner value unit"
    foreach row $rows {
        lassign $row name corner value unit
        puts $channel [format "%-18s %-12s %.5g %s" $name $corner $value $unit]
    }
    puts $channel [format "%-18s %-12s %.5g" current_ratio tt [dict get $cycling ratio]]
    foreach key {b f b_bias} {
        puts $channel [format "%-18s %-12s %d" $key all [dict get $cycling $key]]
    }
    puts $channel [format "%-18s %-12s %.5g s" clock_period all [dict get $spec clock_period]]
    close $channel

    set lines {}
    lappend lines "Sizing of $design from $spec_path"
    lappend lines ""
    lappend lines "Storage capacitor bounds (fF)"
    lappend lines [format "%-12s %8s %8s %8s %8s %8s" corner ktc droop charge floor drawn]
    dict for {name bound} [dict get $result bounds] {
        set mim [dict get $result mims $name]
        lappend lines [format "%-12s %8.1f %8.2f %8.1f %8.1f %8.1f" $name \
                           [expr {[dict get $bound ktc] * 1e15}] [expr {[dict get $bound droop] * 1e15}] \
                           [expr {[dict get $bound charge] * 1e15}] [expr {[dict get $bound floor] * 1e15}] \
                           [expr {[mim_cap $mim [dict get $sizes cap_w] [dict get $sizes cap_l]] * 1e15}]]
    }
    lappend lines [format "needed %.1f fF (%s), plate %s by %s um" [expr {[dict get $result needed] * 1e15}] \
                       [dict get $result setting] [dict get $sizes cap_w] [dict get $sizes cap_l]]
    lappend lines ""
    lassign [dict get $result vr] vr vr_corner high high_corner
    lappend lines [format "VR %.2f V, set by the tail at %s; the follower allows up to %.2f V at %s" \
                       $vr $vr_corner $high $high_corner]
    lappend lines ""
    lappend lines "Tail reference current needed for settling (uA)"
    dict for {name need} [dict get $result needs] {
        lappend lines [format "%-12s %8.1f" $name [expr {$need * 1e6}]]
    }
    lappend lines [format "set by %s: reference %.1f uA, follower %s um, tail %s um" \
                       [dict get $result tail_corner] [expr {[dict get $sizes i_tail] * 1e6}] \
                       [dict get $sizes follower_w] [dict get $sizes tail_w]]
    lappend lines ""
    lappend lines [format "top switch %s um, bottom-plate gate %s / %s um" \
                       [dict get $sizes top_w] [dict get $sizes bot_wn] [dict get $sizes bot_wp]]
    lappend lines ""
    lappend lines "Power-cycling times (ns)"
    lappend lines [format "%-12s %8s %8s %8s %8s %8s" corner gate enable holdoff buffer bias]
    dict for {name time} $times {
        lappend lines [format "%-12s %8.3f %8.2f %8.2f %8.2f %8.1f" $name [expr {[dict get $time gate] * 1e9}] \
                           [expr {[dict get $time enable_off] * 1e9}] [expr {[dict get $time holdoff] * 1e9}] \
                           [expr {[dict get $time buffer_on] * 1e9}] [expr {[dict get $time bias_on] * 1e9}]]
    }
    lappend lines [format "b %d, f %d, b_bias %d, current ratio %.2f" [dict get $cycling b] \
                       [dict get $cycling f] [dict get $cycling b_bias] [dict get $cycling ratio]]
    set channel [open [file join $folder $design.report] w]
    puts $channel [join $lines \n]
    close $channel
    say [join $lines \n]
}
