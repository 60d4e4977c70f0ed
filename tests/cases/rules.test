# Tests of the sizing rules
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
namespace eval tutam {}
set tutam::root $root
foreach file {sizes spec spice rules size predict} {
    source [file join $root tutam $file.tcl]
}
set spec [tutam::read_spec [file join $root spec sca_bank16.tcl]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-rules-[pid]]

proc near {value expected {tolerance 0.01}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

# Worst pick
test worst-rising {the larger of two values and its corner} -body {
    tutam::worst {tt 9e-14 ss_hot_low 1.2e-13}
} -result {ss_hot_low 1.2e-13}

test worst-falling {the same values in the other order} -body {
    tutam::worst {ss_hot_low 1.2e-13 tt 9e-14}
} -result {ss_hot_low 1.2e-13}

test worst-empty {an empty dict fails} -body {
    tutam::worst {}
} -returnCodes error -result {no values to take the largest of}

# Read switch
test tail-switch {1 kOhm of read switch needs more tail current than none} -body {
    set currents {}
    foreach switch {0 1000} {
        set steps [list [list full_fall 2.0 $switch 1 8.0] [list full_rise 2.0 $switch 0 8.0]]
        lappend currents [tutam::tail_current $steps 1.5e-12 2.5e-9 1e-3 30e-9]
    }
    lassign $currents without with
    expr {$with > 1.1 * $without}
} -result 1

# Power cycling
test look-ahead-short {a hold-off inside the enable delay gives f = 1} -body {
    tutam::look_ahead 2e-9 3e-9 66.7e-9
} -result 1

test look-ahead-long {a hold-off past the enable delay gives f = 2} -body {
    tutam::look_ahead 4e-9 3e-9 66.7e-9
} -result 2

test look-behind {b counts whole periods of turn-on} -body {
    list [tutam::look_behind 40e-9 66.7e-9] [tutam::look_behind 66.7e-9 66.7e-9] \
         [tutam::look_behind 70e-9 66.7e-9]
} -result {1 1 2}

test bias-look-behind {b_bias adds the bias turn-on to b} -body {
    tutam::bias_look_behind 100e-9 40e-9 66.7e-9
} -result 3

# With b = f = 1 and a fixed current of 0.3 buffers, (16 + 0.3) / (2 + 0.3) = 7.087.
test current-ratio {the ratio against (16 + x) / (2 + x)} -body {
    near [tutam::current_ratio 16 120e-6 36e-6 1 1] 7.087
} -result near

# Follower length
test follower-length {the follower takes the spec's l_min at any current} -body {
    set lengths {}
    foreach reference {60e-6 300e-6} {
        set sizes [tutam::cell_sizes $spec $reference 1.4 {11.0 11.0} 2.0]
        lappend lengths [expr {[dict get $sizes l_min] == [dict get $spec cell l_min]}] \
            [dict exists $sizes follower_l]
    }
    return $lengths
} -result {1 0 1 0}

test follower-schematic {the schematic draws MF at l_min} -body {
    set channel [open [file join $root xschem sca_cell.sch]]
    set text [read $channel]
    close $channel
    regexp {\{name=MF\n([^\}]*)\}} $text -> block
    regexp -line {^L=(.*)$} $block -> length
    return $length
} -result {"tcleval([size l_min])"}

# Tail corner
proc buffer_point {gm switch} {
    set point [dict create]
    foreach {level src tp} {low 0.6 2.2 middle 1.6 3.2 high 2.6 4.2} {
        dict set point $level [dict create gm $gm id 126e-6 src $src switch $switch tail_gm 1.2e-3 tp $tp]
    }
    return $point
}

# The corner with the most gm has the slowest read switch, so that gm alone
# would pick the wrong one.
set points [dict create \
    tt [buffer_point 1.0e-3 1000] \
    ss_hot_low [buffer_point 0.8e-3 1100] \
    ff_hot_high [buffer_point 1.2e-3 1800]]
set sizes [tutam::cell_sizes $spec 120e-6 1.4 {11.0 11.0} 2.0]

test tail-corner {the corner that needs the most current} -body {
    lindex [tutam::worst [tutam::choose_current $spec $sizes $points]] 0
} -result ff_hot_high

test tail-corner-removed {without that corner another one sets the tail} -body {
    lindex [tutam::worst [tutam::choose_current $spec $sizes [dict remove $points ff_hot_high]]] 0
} -result ss_hot_low

# The strap of COL adds to the read switch: 200 ohm of wire needs the current of switches
# 200 ohm larger at every level and corner.
test tail-wire {the column's wire resistance counts as switch resistance} -body {
    set bare $spec
    dict set bare cell column_wire_res 0
    set wired $spec
    dict set wired cell column_wire_res 200
    set larger $points
    dict for {corner point} $points {
        foreach level {low middle high} {
            dict set larger $corner $level switch [expr {[dict get $point $level switch] + 200}]
        }
    }
    set with [dict get [tutam::choose_current $wired $sizes $points] ss_hot_low]
    set without [dict get [tutam::choose_current $bare $sizes $points] ss_hot_low]
    set switches [dict get [tutam::choose_current $bare $sizes $larger] ss_hot_low]
    list [expr {$with > 1.01 * $without}] [expr {abs($with - $switches) < 1e-9 * $switches}]
} -result {1 1}

# Zero-area leakage
test junction-zero {a junction of no width fails} -body {
    tutam::end_junction 0
} -returnCodes error -result {a junction of width 0 um has no area, so it leaks nothing}

test leakage-zero {a top switch of no width fails before any run} -body {
    set flat [tutam::cell_sizes $spec 120e-6 1.4 {11.0 11.0} 0.0]
    tutam::leakage $spec $flat [dict get $spec corners tt] tt $work
} -returnCodes error -match glob -result {the top switch: *width 0.0 um has no area*}

# Hand checks
# 1.380649e-23 * 358.15 K / (150 uV)^2 = 219.77 fF
test ktc-cap {kT/C bound for 150 uV at 85 C} -body {
    near [tutam::ktc_cap 85 150e-6] 219.77e-15
} -result near

test ktc-noise {noise of 219.77 fF at 85 C} -body {
    near [tutam::ktc_noise 85 219.77e-15] 150e-6
} -result near

# parameters_cap_nom.spice gives sw_cap_mim_ca = 2e-15 F/um^2 and
# sw_cap_mim_dw = 1.5e-7 m, so 2 fF * 11.15 um * 11.15 um = 248.65 fF. The edge
# term is only 3 %, so the check is held to 0.5 % to catch it doubled.
test mim-kit {the kit's nominal MIM figures} -body {
    lassign [tutam::mim_of sky130A typical] area edge
    list [near $area 2e-15 0.005] [near $edge 0.15 0.005]
} -result {near near}

test mim-cap {an 11 um square plate} -body {
    near [tutam::mim_cap [tutam::mim_of sky130A typical] 11.0 11.0] 248.65e-15 0.005
} -result near

# The low corner sets the plate (1.78 fF/um^2, 0.055 um). For 250 fF the side is
# sqrt(250 / 1.78) - 0.055 = 11.796 um, so 11.80 um on a 0.01 um grid. For 400 fF
# the side would pass 14 um, so the plate is 14 um wide and
# 400 / (1.78 * 14.055) - 0.055 = 15.933 um long, so 15.94 um.
set mims [lmap rescap {typical high low} {tutam::mim_of sky130A $rescap}]

proc reaches {plate cap} {
    global mims
    set reached {}
    foreach mim $mims {
        lappend reached [expr {[tutam::mim_cap $mim {*}$plate] >= $cap}]
    }
    return $reached
}

test mim-plate-square {the smallest square plate that reaches 250 fF} -body {
    set plate [tutam::mim_plate $mims 250e-15 0.01 14.0]
    list [lmap side $plate {format %.2f $side}] [reaches $plate 250e-15] \
        [reaches [lmap side $plate {expr {$side - 0.01}}] 250e-15]
} -result {{11.80 11.80} {1 1 1} {1 1 0}}

test mim-plate-long {a plate wider than cap_w_max grows in length} -body {
    set plate [tutam::mim_plate $mims 400e-15 0.01 14.0]
    lassign $plate w l
    list [lmap side $plate {format %.2f $side}] [reaches $plate 400e-15] \
        [reaches [list $w [expr {$l - 0.01}]] 400e-15]
} -result {{14.00 15.94} {1 1 1} {1 1 0}}

# 0.3 pA * 34.1 us / 1 mV = 10.23 fF
test droop-cap {droop bound as I t / V} -body {
    near [tutam::droop_cap 0.3e-12 34.1e-6 1e-3] 10.23e-15
} -result near

# 1.2 pF through 1 kOhm of switch and 1 mS of gm gives tau = 2.4 ns. A 2 V rising
# step to 1 mV takes 2.5 ns + 2.4 ns * ln(2000) = 2.5 + 18.242 = 20.742 ns.
test step-rise {a rising step settles linearly after the delay} -body {
    near [tutam::step_time 2.0 100e-6 1e-3 1000 1.2e-12 2.5e-9 1e-3 0] 20.742e-9
} -result near

# Falling, 100 uA carries the follower's linear range of 100 uA * 2.4 ns / 1.2 pF
# = 0.2 V. The rest slews for (2 - 0.2) V * 1.2 pF / 100 uA = 21.6 ns, and then
# 2.4 ns * ln(200) = 12.716 ns, so 2.5 + 21.6 + 12.716 = 36.816 ns.
test step-fall {a falling step slews, then settles} -body {
    near [tutam::step_time 2.0 100e-6 1e-3 1000 1.2e-12 2.5e-9 1e-3 1] 36.816e-9
} -result near

# Grid rounding
test round-up {values between grid steps round up} -body {
    lmap value {1.231 1.239} {format %.3f [tutam::round_up $value 0.01]}
} -result {1.240 1.240}

test round-down {values between grid steps round down} -body {
    lmap value {1.231 1.239} {format %.3f [tutam::round_down $value 0.01]}
} -result {1.230 1.230}

# Values on the grid such as 0.1 * 3 and 1.15 sit just off a whole number of steps
# in floating point.
test round-exact {values on the grid stay} -body {
    set tripled [expr {0.1 * 3}]
    list [format %.3f [tutam::round_up $tripled 0.1]] [format %.3f [tutam::round_down $tripled 0.1]] \
         [format %.3f [tutam::round_up 1.15 0.01]] [format %.3f [tutam::round_down 1.15 0.01]] \
         [format %.3f [tutam::round_up 12.5 0.5]]
} -result {0.300 0.300 1.150 1.150 12.500}

file delete -force $work
set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
