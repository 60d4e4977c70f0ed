# tutam size: one parameter set of sca_cell from a design specification

namespace eval tutam {
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
}

proc tutam::say {text} {
    variable quiet
    if {![info exists quiet] || !$quiet} {
        puts $text
    }
}

# device probes of the schematic netlist, as ngspice names them
proc tutam::probe {device kind parameter} {
    variable nfet
    variable pfet
    set model [expr {$kind eq "n" ? $nfet : $pfet}]
    return "@m.x1.x$device.m$model\\\[$parameter\\\]"
}

# ---------------------------------------------------------------- sizes from the buffer current

# reference current: four times the bias branch, which is a quarter of one tail
proc tutam::cell_sizes {spec reference vr plate top_w} {
    set cell [dict get $spec cell]
    set grid [dict get $cell width_grid]
    set microamps [expr {$reference * 1e6}]
    set follower [round_up [expr {$microamps * [dict get $cell follower_per_ua]}] $grid]
    set tail [round_up [expr {$microamps * [dict get $cell tail_per_ua]}] $grid]
    set template_top [dict get $cell top_w]
    lassign $plate cap_w cap_l

    set sizes [dict create]
    foreach key {pitch l_min inv_wn inv_wp pullup_w clamp_w read_wn read_wp read_nf
                 follower_nf enable_nf tail_l tail_nf logic_wn logic_wp buffer_wn buffer_wp
                 bias_switch_w bias_pulldown_w read_delay_l enable_delay_l} {
        dict set sizes $key [dict get $cell $key]
    }
    dict set sizes cap_w $cap_w
    dict set sizes cap_l $cap_l
    dict set sizes top_w $top_w
    dict set sizes bot_wn [round_up [expr {[dict get $cell bot_wn] * $top_w / $template_top}] $grid]
    dict set sizes bot_wp [round_up [expr {[dict get $cell bot_wp] * $top_w / $template_top}] $grid]
    dict set sizes follower_w $follower
    dict set sizes enable_w $follower
    dict set sizes tail_w $tail
    dict set sizes bias_w [expr {$tail / 4.0}]
    dict set sizes i_tail $reference
    dict set sizes vr $vr
    return $sizes
}

# bias branch into a quarter-size diode, as the benches and bank_bias draw it
proc tutam::bias_lines {sizes} {
    variable nfet
    set ibias [bias_current $sizes]
    set w [expr {[dict get $sizes tail_w] / 4.0}]
    return "IB VDD VBIAS $ibias\nXD VBIAS VBIAS 0 0 $nfet L=[dict get $sizes tail_l] W=$w"
}

# wiring of the drawn cell on its two plates, which the schematic lacks
proc tutam::wire_lines {spec sizes index} {
    set cell [dict get $spec cell]
    set plate [expr {([dict get $sizes cap_w] + 2.0) * ([dict get $sizes cap_l] + 2.0)}]
    return "CWT$index X$index.TP 0 [dict get $cell storage_wire_cap]
CWB$index X$index.BP 0 [expr {$plate * [dict get $cell plate_wire_cap_per_um2]}]"
}

# inputs that put the column low, in the middle and high (the cell inverts)
proc tutam::read_levels {spec} {
    list low [dict get $spec vin_max] \
        middle [expr {([dict get $spec vin_min] + [dict get $spec vin_max]) / 2.0}] \
        high [dict get $spec vin_min]
}

# one cell reading, its top plate forced by the source VTP
proc tutam::buffer_harness {spec sizes corner netlist} {
    return "[corner_header [dict get $spec kit] $corner]
.include $netlist
VDD VDD 0 {vdd}
VWT WT 0 0
VIN IN 0 0
VR VR 0 [dict get $sizes vr]
VEN EN 0 {vdd}
VRD RD 0 {vdd}
VTP X1.TP 0 2
[bias_lines $sizes]
X1 VDD 0 IN WT VR VBIAS EN RD COL sca_cell"
}

# ---------------------------------------------------------------- VR from headroom

# the lowest top plate that keeps the tail saturated, and the highest that keeps
# the follower saturated, with the buffer on and the top plate forced
proc tutam::headroom {spec sizes corner name netlist work} {
    set margin [dict get $spec cell sat_margin]
    set tail_vdsat [probe mtl n vdsat]
    set follower_vdsat [probe mf n vdsat]
    set deck "* headroom of the buffer at $name
[buffer_harness $spec $sizes $corner $netlist]
.control
set num_threads=1
save all $tail_vdsat $follower_vdsat
dc VTP 0.5 5.5 0.005
let tail_margin = v(x1.td) - $tail_vdsat
let follower_margin = v(vdd) - v(x1.src) - $follower_vdsat
meas dc tp_tail when tail_margin=$margin rise=1
meas dc tp_follower when follower_margin=$margin fall=last
.endc
.end"
    set figures [run_deck $work headroom_$name $deck {tp_tail tp_follower}]
    set vdd [dict get $corner vdd]
    list [expr {[dict get $figures tp_tail] - $vdd + [dict get $spec vin_max]}] \
         [expr {[dict get $figures tp_follower] - $vdd + [dict get $spec vin_min]}]
}

proc tutam::choose_vr {spec sizes netlist work} {
    set lows [dict create]
    set highs [dict create]
    dict for {name corner} [dict get $spec corners] {
        lassign [headroom $spec $sizes $corner $name $netlist $work] low high
        dict set lows $name $low
        dict set highs $name [expr {-$high}]
    }
    lassign [worst $lows] low_corner low
    lassign [worst $highs] high_corner high
    set high [expr {-$high}]
    set vr [round_up $low [dict get $spec cell vr_step]]
    if {$vr > $high} {
        error "no VR keeps both devices saturated: the tail needs [format %.3f $low] V at $low_corner, the follower allows [format %.3f $high] V at $high_corner"
    }
    list $vr $low_corner $high $high_corner
}

# ---------------------------------------------------------------- buffer at the read levels

# follower gm with its body term (the source moves, the body does not), tail
# current, source level and read-switch resistance at the ends and the middle
# of the input range, the top plate at its ideal hold level
proc tutam::buffer_point {spec sizes corner name netlist work} {
    set vdd [dict get $corner vdd]
    set vr [dict get $sizes vr]
    set levels [read_levels $spec]
    set blocks {}
    set wanted {}
    set point [dict create]
    foreach {level vin} $levels {
        set tp [expr {$vr + $vdd - $vin}]
        dict set point $level tp $tp
        append blocks "alter VTP = $tp
op
let gm_$level = [probe mf n gm] + [probe mf n gmbs]
let id_$level = [probe mf n id]
let src_$level = v(x1.src)
let switch_$level = 1 / ([probe mrn n gds] + [probe mrp p gds])
let tail_gm_$level = [probe mtl n gm]
let tail_cgg_$level = [probe mtl n cgg]
let vbias_$level = v(vbias)
print gm_$level id_$level src_$level switch_$level tail_gm_$level tail_cgg_$level vbias_$level
"
        lappend wanted gm_$level id_$level src_$level switch_$level tail_gm_$level tail_cgg_$level vbias_$level
    }
    set deck "* buffer at the read levels at $name
[buffer_harness $spec $sizes $corner $netlist]
.control
set num_threads=1
$blocks.endc
.end"
    set figures [run_deck $work buffer_$name $deck $wanted]
    foreach {level vin} $levels {
        foreach key {gm id src switch tail_gm tail_cgg vbias} {
            dict set point $level $key [dict get $figures ${key}_$level]
        }
    }
    return $point
}

# the column steps of one corner, with gm per ampere of tail current
proc tutam::column_steps {point} {
    set steps {}
    set low [dict get $point low src]
    set middle [dict get $point middle src]
    set high [dict get $point high src]
    foreach {name from to} [list full_fall high low full_rise low high \
                                 high_to_middle high middle low_to_middle low middle] {
        set final [expr {$to eq "low" ? "low" : ($to eq "high" ? "high" : "middle")}]
        set size [expr {abs([dict get $point $from src] - [dict get $point $to src])}]
        set falling [expr {[dict get $point $to src] < [dict get $point $from src]}]
        set gm_per_amp [expr {[dict get $point $final gm] / [dict get $point $final id]}]
        lappend steps [list $name $size [dict get $point $final switch] $falling $gm_per_amp]
    }
    return $steps
}

# the load, the bank's own column, and the source node of the cell being read
proc tutam::column_cap {spec sizes} {
    set cell [dict get $spec cell]
    expr {[dict get $spec column_load] + [dict get $spec cells] * [dict get $cell column_cap_per_cell]
          + [dict get $sizes follower_w] * [dict get $cell source_cap_per_um]}
}

# tail current for every corner, as the reference current that gives it
proc tutam::choose_current {spec sizes points} {
    set column [column_cap $spec $sizes]
    set delay [dict get $spec read_delay]
    set error [expr {[dict get $spec settle_error] * [dict get $spec settle_share]}]
    # the model's own share of the time
    set time [expr {[dict get $spec settle_time] - [dict get $spec settle_margin]}]
    set needs [dict create]
    # the strap of COL from the farthest read switch to the port adds to the switch
    set wire [dict get $spec cell column_wire_res]
    dict for {name point} $points {
        set steps [lmap step [column_steps $point] {
            lset step 2 [expr {[lindex $step 2] + $wire}]
        }]
        set current [tail_current $steps $column $delay $error $time]
        # the mirror gives a little more than four times the branch, by corner
        set ratio [expr {[dict get $point low id] / [dict get $sizes i_tail]}]
        dict set needs $name [expr {$current / $ratio}]
    }
    return $needs
}

# ---------------------------------------------------------------- storage node

# leakage of the storage node in the hold: the top switch off with the junctions
# that the layout draws, and the gate of the idle follower
# The rule holds the top plate at the ends of its ideal range, which lie a little
# above the levels that a written cell reaches; levels can be given instead.
proc tutam::leakage {spec sizes corner name work {gmin 1e-17} {levels {}}} {
    variable nfet
    if {[catch {end_junction [dict get $sizes top_w]} geometry]} {
        error "the top switch: $geometry"
    }
    set vdd [dict get $corner vdd]
    set vr [dict get $sizes vr]
    set l [dict get $sizes l_min]
    set junction "ad=[dict get $geometry ad] pd=[dict get $geometry pd] as=[dict get $geometry ad] ps=[dict get $geometry pd]"
    if {$levels eq ""} {
        set levels [list [expr {$vr + $vdd - [dict get $spec vin_max]}] [expr {$vr + $vdd - [dict get $spec vin_min]}]]
    }
    set blocks {}
    foreach end {low high} level $levels {
        append blocks "alter VTP = $level
op
let leak_$end = abs(i(VTP))
print leak_$end
"
    }
    set header [corner_header [dict get $spec kit] $corner $gmin]
    set deck "* storage node leakage at $name
$header
VDD VDD 0 {vdd}
VR VR 0 $vr
VTP TP 0 2
XMT TP 0 VR 0 $nfet L=$l W=[dict get $sizes top_w] nf=1 $junction
XMF VDD TP VDD 0 $nfet L=$l W=[dict get $sizes follower_w] nf=[dict get $sizes follower_nf]
.control
set num_threads=1
${blocks}.endc
.end"
    set figures [run_deck $work leakage_$name $deck {leak_low leak_high}]
    expr {max([dict get $figures leak_low], [dict get $figures leak_high])}
}

# three cells written at the ends and the middle of the range, then read: the
# top plate after the write and after the buffer turns on
proc tutam::charge {spec sizes corner name netlist work} {
    set vdd [dict get $corner vdd]
    set levels [read_levels $spec]
    set cells {}
    set measures {}
    set index 0
    foreach {level vin} $levels {
        incr index
        append cells "VIN$index IN$index 0 $vin
X$index VDD 0 IN$index WT VR VBIAS EN RD COL$index sca_cell
C$index COL$index 0 [dict get $spec column_load]
[wire_lines $spec $sizes $index]
"
        append measures "meas tran hold_$level find v(x$index.tp) at=1.09u
meas tran read_$level find v(x$index.tp) at=1.3u
meas tran col_$level find v(col$index) at=1.3u
"
    }
    set deck "* charge sharing on the storage node at $name
[corner_header [dict get $spec kit] $corner]
.include $netlist
VDD VDD 0 {vdd}
VR VR 0 [dict get $sizes vr]
VWT WT 0 PWL(0 0 10n 0 12n {vdd} 1.0u {vdd} 1.002u 0)
VEN EN 0 PWL(0 0 1.1u 0 1.102u {vdd})
VRD RD 0 PWL(0 0 1.2u 0 1.202u {vdd})
[bias_lines $sizes]
$cells
.control
set num_threads=1
tran 0.2n 1.35u
$measures.endc
.end"
    set wanted {}
    foreach {level vin} $levels {
        lappend wanted hold_$level read_$level col_$level
    }
    set figures [run_deck $work charge_$name $deck $wanted]
    set span [expr {[dict get $spec vin_max] - [dict get $spec vin_min]}]
    set read_low [dict get $figures read_low]
    set read_high [dict get $figures read_high]
    set bow [expr {abs([dict get $figures read_middle] - ($read_low + $read_high) / 2.0)}]
    dict create \
        hold_low [dict get $figures hold_low] \
        hold_high [dict get $figures hold_high] \
        bow $bow \
        divider [expr {($read_high - $read_low) / $span}] \
        gain [expr {([dict get $figures col_high] - [dict get $figures col_low]) / $span}]
}

# ---------------------------------------------------------------- write switches

# a full-scale rewrite both ways with the shortest strobe, and the difference
# that each cell keeps from its history, on the top plate
proc tutam::write_error {spec sizes corner name netlist work} {
    set strobe [dict get $spec write_time]
    set low [dict get $spec vin_min]
    set high [dict get $spec vin_max]
    set cells {}
    set index 0
    foreach {before after} [list $low $high $high $high $high $low $low $low] {
        incr index
        append cells "VIN$index IN$index 0 PWL(0 $before 1.5u $before 1.52u $after)
X$index VDD 0 IN$index WT VR VBIAS 0 0 COL$index sca_cell
[wire_lines $spec $sizes $index]
"
    }
    set deck "* write settling at $name
[corner_header [dict get $spec kit] $corner]
.include $netlist
VDD VDD 0 {vdd}
VR VR 0 [dict get $sizes vr]
VWT WT 0 PWL(0 0 10n 0 12n {vdd} 1.0u {vdd} 1.002u 0 2u 0 2.002u {vdd} [expr {2e-6 + $strobe}] {vdd} [expr {2.002e-6 + $strobe}] 0)
[bias_lines $sizes]
$cells
.control
set num_threads=1
tran 0.1n [expr {2.1e-6 + $strobe}]
let rise = abs(v(x1.tp) - v(x2.tp))
let fall = abs(v(x3.tp) - v(x4.tp))
meas tran rise_error find rise at=[expr {2.09e-6 + $strobe}]
meas tran fall_error find fall at=[expr {2.09e-6 + $strobe}]
.endc
.end"
    set figures [run_deck $work write_$name $deck {rise_error fall_error}]
    expr {max([dict get $figures rise_error], [dict get $figures fall_error])}
}

# corners of the write rule: slow transistors at the lowest supply
proc tutam::write_corners {spec} {
    set names {}
    dict for {name corner} [dict get $spec corners] {
        if {[dict get $corner process] eq "ss" && [dict get $corner vdd] == [dict get $spec vdd_min]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "no corner has slow transistors at the lowest supply, so the write switches can't be sized"
    }
    return $names
}

# ---------------------------------------------------------------- kit figures

# MIM area capacitance and edge growth of one corner, from the kit's parameters
proc tutam::mim_of {kit rescap} {
    global env
    variable rescap_files
    set file [file join $env(PDK_ROOT) $kit libs.tech combined continuous \
                  parameters_cap_[lindex [dict get $rescap_files $rescap] 0].spice]
    set channel [open $file]
    set text [read $channel]
    close $channel
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "$name = \\{(\[-0-9.eE+\]+)\\+corner_factor\\*(\[-0-9.eE+\]+)\\}" $text -> base shift]} {
            error "can't read $name from $file"
        }
        lappend values [expr {$base + $shift}]
    }
    lassign $values ca dw
    # per um^2 and in um
    list [expr {$ca}] [expr {$dw * 1e6}]
}

# threshold matching constant of a device, in V um
proc tutam::matching {kit model} {
    global env
    set file [file join $env(PDK_ROOT) $kit libs.tech combined continuous models_global.spice]
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp "sw_mm_vth0_$model = (\[-0-9.eE+\]+)" $text -> value]} {
        error "can't read the threshold matching of $model from $file"
    }
    return $value
}

# ---------------------------------------------------------------- the whole set

proc tutam::size_cell {spec work} {
    set cell [dict get $spec cell]
    set kit [dict get $spec kit]
    set corners [dict get $spec corners]
    set mims [dict create]
    dict for {name corner} $corners {
        dict set mims $name [mim_of $kit [dict get $corner rescap]]
    }

    # start from the template at 120 uA, an 11 um plate and VR at 1.4 V
    set reference 120e-6
    set plate {11.0 11.0}
    set top_w [dict get $cell top_w]
    set vr 1.4
    set sizes [cell_sizes $spec $reference $vr $plate $top_w]

    # buffer: VR from headroom, then the tail current from settling, twice over
    for {set round 1} {$round <= 3} {incr round} {
        set netlist [netlist_cell sca_cell $sizes [file join $work round$round]]
        lassign [choose_vr $spec $sizes $netlist $work] vr vr_corner vr_high vr_high_corner
        dict set sizes vr $vr
        set netlist [netlist_cell sca_cell $sizes [file join $work round$round]]
        set points [dict create]
        dict for {name corner} $corners {
            dict set points $name [buffer_point $spec $sizes $corner $name $netlist $work]
        }
        set needs [choose_current $spec $sizes $points]
        lassign [worst $needs] tail_corner needed
        say [format "round %d: VR %.2f V (tail headroom at %s), tail reference %.1f uA (settling at %s)" \
                 $round $vr $vr_corner [expr {$needed * 1e6}] $tail_corner]
        set change [expr {abs($needed - $reference) / $reference}]
        set reference $needed
        set sizes [cell_sizes $spec $reference $vr $plate $top_w]
        if {$change < 0.02} break
    }
    dict set result vr [list $vr $vr_corner $vr_high $vr_high_corner]
    dict set result needs $needs
    dict set result tail_corner $tail_corner

    # storage capacitor and write switches, twice, because each moves the other
    for {set round 1} {$round <= 3} {incr round} {
        set netlist [netlist_cell sca_cell $sizes [file join $work plate$round]]
        set bounds [dict create]
        set leaks [dict create]
        set charges [dict create]
        dict for {name corner} $corners {
            set mim [dict get $mims $name]
            set drawn [mim_cap $mim {*}$plate]
            set leak [leakage $spec $sizes $corner $name $work]
            set charge [charge $spec $sizes $corner $name $netlist $work]
            dict set leaks $name $leak
            dict set charges $name $charge
            set budget [expr {[dict get $spec charge_share] * [dict get $spec inl_max] \
                                  * ([dict get $spec vin_max] - [dict get $spec vin_min])}]
            dict set bounds $name ktc [ktc_cap [dict get $corner temp] [dict get $spec noise_rms]]
            dict set bounds $name droop [droop_cap $leak [dict get $spec hold_time] \
                                             [expr {[dict get $spec droop_max] * [dict get $spec droop_share]}]]
            dict set bounds $name charge [expr {[dict get $charge bow] * $drawn / $budget}]
            dict set bounds $name floor [dict get $cell cap_min]
        }
        set needed 0.0
        set setting ""
        dict for {name bound} $bounds {
            dict for {kind value} $bound {
                if {$value > $needed} {
                    set needed $value
                    set setting "$kind at $name"
                }
            }
        }
        set new_plate [mim_plate [dict values $mims] $needed [dict get $cell mim_grid] [dict get $cell cap_w_max]]
        say [format "plate round %d: %.1f fF needed (%s), plate %s um" $round [expr {$needed * 1e15}] $setting $new_plate]

        set sizes [cell_sizes $spec $reference $vr $new_plate $top_w]
        set top_w [write_switch $spec $sizes $work]
        set sizes [cell_sizes $spec $reference $vr $new_plate $top_w]
        if {$new_plate eq $plate && $round > 1} break
        set plate $new_plate
    }
    dict set result bounds $bounds
    dict set result setting $setting
    dict set result needed $needed
    dict set result leaks $leaks
    dict set result charges $charges
    dict set result mims $mims
    dict set result points $points
    dict set result sizes $sizes
    return $result
}

# smallest top switch on the width grid, with the bottom-plate gate in proportion,
# that settles a full-scale rewrite in the shortest strobe at every write corner
proc tutam::write_switch {spec sizes work} {
    set grid [dict get $spec cell width_grid]
    set limit [dict get $spec write_error]
    set corners [dict get $spec corners]
    set top_w [dict get $sizes top_w]
    set tried [dict create]
    for {set step 0} {$step < 40} {incr step} {
        set trial [cell_sizes $spec [dict get $sizes i_tail] [dict get $sizes vr] \
                       [list [dict get $sizes cap_w] [dict get $sizes cap_l]] $top_w]
        set netlist [netlist_cell sca_cell $trial [file join $work write_$top_w]]
        set errors [dict create]
        foreach name [write_corners $spec] {
            dict set errors $name [write_error $spec $trial [dict get $corners $name] $name $netlist $work]
        }
        lassign [worst $errors] corner largest
        dict set tried $top_w [list [expr {$largest <= $limit}] $errors]
        say [format "top switch %.1f um: %.4f mV at %s" $top_w [expr {$largest * 1e3}] $corner]
        if {$largest <= $limit} {
            set smaller [expr {$top_w - $grid}]
            if {$smaller < $grid || ([dict exists $tried $smaller] && ![lindex [dict get $tried $smaller] 0])} {
                return $top_w
            }
            set top_w $smaller
        } else {
            set larger [expr {$top_w + $grid}]
            if {[dict exists $tried $larger] && [lindex [dict get $tried $larger] 0]} {
                return $larger
            }
            set top_w $larger
        }
    }
    error "no top switch up to $top_w um settles the rewrite to [expr {$limit * 1e3}] mV in [dict get $spec write_time] s"
}

# ---------------------------------------------------------------- power-cycling times

# Delay of one logic inverter driving two like it, the average of both edges.
# Most nodes of the logic cells drive two gates: the next stage and a latch's
# feedback or transmission gate.
proc tutam::gate_delay {spec sizes corner name work} {
    variable nfet
    variable pfet
    set l [dict get $sizes l_min]
    set wn [dict get $sizes logic_wn]
    set wp [dict get $sizes logic_wp]
    set lines {}
    for {set stage 1} {$stage <= 6} {incr stage} {
        set in N[expr {$stage - 1}]
        set out N$stage
        lappend lines "XN$stage $out $in 0 0 $nfet L=$l W=$wn" "XP$stage $out $in VDD VDD $pfet L=$l W=$wp"
        foreach load {a} {
            lappend lines "XN$stage$load L$stage$load $out 0 0 $nfet L=$l W=$wn" \
                "XP$stage$load L$stage$load $out VDD VDD $pfet L=$l W=$wp"
        }
    }
    set deck "* gate delay at $name
[corner_header [dict get $spec kit] $corner]
VDD VDD 0 {vdd}
VIN N0 0 PULSE(0 {vdd} 5n 0.5n 0.5n 20n 40n)
[join $lines \n]
.control
set num_threads=1
tran 0.01n 50n
let half = 0.5*v(vdd)\[0\]
meas tran fall_in when v(n3)=$&half rise=1
meas tran fall_out when v(n4)=$&half fall=1
meas tran rise_in when v(n3)=$&half fall=1
meas tran rise_out when v(n4)=$&half rise=1
let gate_delay = ((fall_out - fall_in) + (rise_out - rise_in)) / 2
print gate_delay
.endc
.end"
    dict get [run_deck $work gate_$name $deck {gate_delay}] gate_delay
}
