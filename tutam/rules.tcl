# Sizing rules of the SCA bank, as plain functions of numbers

namespace eval tutam {
    variable boltzmann 1.380649e-23
    variable contacted_diffusion 0.29
}

proc tutam::kelvin {celsius} {
    expr {$celsius + 273.15}
}

# drain of a single-finger device as the layout draws it, in um and um^2
proc tutam::end_junction {w} {
    variable contacted_diffusion
    if {$w <= 0} {
        error "a junction of width $w um has no area, so it leaks nothing"
    }
    dict create ad [expr {$w * $contacted_diffusion}] pd [expr {2.0 * ($w + $contacted_diffusion)}]
}

proc tutam::ktc_cap {temp noise} {
    variable boltzmann
    expr {$boltzmann * [kelvin $temp] / ($noise * $noise)}
}

proc tutam::ktc_noise {temp cap} {
    variable boltzmann
    expr {sqrt($boltzmann * [kelvin $temp] / $cap)}
}

proc tutam::droop_cap {leakage hold droop} {
    expr {$leakage * $hold / $droop}
}

# MIM area and edge terms of one corner: {ca dw}, in F/um^2 and um
proc tutam::mim_cap {mim w l} {
    lassign $mim ca dw
    expr {$ca * ($w + $dw) * ($l + $dw)}
}

# smallest drawn plate on the grid that gives at least cap at every corner;
# square while the width allows, longer after that
proc tutam::mim_plate {mims cap grid w_max} {
    set side 0.0
    foreach mim $mims {
        lassign $mim ca dw
        set side [expr {max($side, sqrt($cap / $ca) - $dw)}]
    }
    set w [round_up $side $grid]
    if {$w <= $w_max} {
        return [list $w $w]
    }
    set w [round_down $w_max $grid]
    set l 0.0
    foreach mim $mims {
        lassign $mim ca dw
        set l [expr {max($l, $cap / ($ca * ($w + $dw)) - $dw)}]
    }
    list $w [round_up $l $grid]
}

# a value on the grid, rounded up or down with ceil or floor; a value within
# rounding noise of a grid step stays on that step
proc tutam::snap {value grid direction} {
    set steps [expr {$value / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-9} {
        set whole [expr {$direction eq "ceil" ? int(ceil($steps)) : int(floor($steps))}]
    }
    expr {double($whole) * $grid}
}

proc tutam::round_up {value grid} {
    snap $value $grid ceil
}

proc tutam::round_down {value grid} {
    snap $value $grid floor
}

# One column step from the clock edge: the delay until the new cell alone drives
# the column, a slew of the tail current while the step is larger than the
# follower can take in its linear range, then linear settling through the
# follower and the read switch. A rising step needs no slew, because the
# follower drives it. Returns {tau slew start}: the time constant, the slew
# time and the error at which linear settling starts.
proc tutam::step_phases {step current gm switch column falling} {
    set tau [expr {$column * (1.0 / $gm + $switch)}]
    set linear [expr {$current * $tau / $column}]
    if {$falling && $step > $linear} {
        return [list $tau [expr {($step - $linear) * $column / $current}] $linear]
    }
    list $tau 0.0 $step
}

# Time for the step to come within error of its final level
proc tutam::step_time {step current gm switch column delay error falling} {
    lassign [step_phases $step $current $gm $switch $column $falling] tau slew start
    if {$start <= $error} {
        return [expr {$delay + $slew}]
    }
    expr {$delay + $slew + $tau * log($start / $error)}
}

# Error left at a given time after the clock edge
proc tutam::step_error {step current gm switch column delay time falling} {
    lassign [step_phases $step $current $gm $switch $column $falling] tau slew start
    set left [expr {$time - $delay - $slew}]
    if {$left <= 0} {
        return [expr {$start + $current * $left / $column}]
    }
    expr {$start * exp(-$left / $tau)}
}

# Smallest tail current that settles every step of one corner in time.
# steps: list of {name step switch falling gm_per_amp}, with gm over the tail
# current at constant density at the final level of the step; column: its
# capacitance, which does not scale with the buffer.
proc tutam::tail_current {steps column delay error time {low 1e-6} {high 5e-3}} {
    if {[lindex [slowest_step $steps $high $column $delay $error] 1] > $time} {
        error "no tail current up to [format %.3g $high] A settles the column within [format %.3g $time] s"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [slowest_step $steps $middle $column $delay $error] 1] > $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# The step that takes longest at a given current, and its time
proc tutam::slowest_step {steps current column delay error} {
    if {[llength $steps] == 0} {
        error "no column steps to settle"
    }
    set slowest ""
    set longest -1.0
    foreach step $steps {
        lassign $step name size switch falling gm_per_amp
        set t [step_time $size $current [expr {$gm_per_amp * $current}] $switch $column $delay $error $falling]
        if {$t > $longest} {
            set longest $t
            set slowest $name
        }
    }
    list $slowest $longest
}

# Largest error of any step at a given time
proc tutam::largest_error {steps current column delay time} {
    set largest 0.0
    foreach step $steps {
        lassign $step name size switch falling gm_per_amp
        set e [step_error $size $current [expr {$gm_per_amp * $current}] $switch $column $delay $time $falling]
        set largest [expr {max($largest, $e)}]
    }
    return $largest
}

# Largest value of a dict of corner -> value, with the corner that gave it
proc tutam::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to take the largest of"
    }
    set best ""
    set largest ""
    dict for {corner value} $values {
        if {$largest eq "" || $value > $largest} {
            set largest $value
            set best $corner
        }
    }
    list $best $largest
}

# power cycling: look-behind, look-ahead and bias look-behind in periods
proc tutam::look_behind {turn_on period} {
    expr {max(1, int(ceil($turn_on / $period - 1e-9)))}
}

proc tutam::look_ahead {holdoff enable_off period} {
    expr {1 + int(ceil(max(0.0, $holdoff - $enable_off) / $period - 1e-9))}
}

proc tutam::bias_look_behind {turn_on_bias turn_on period} {
    expr {int(ceil($turn_on_bias / $period - 1e-9)) + [look_behind $turn_on $period]}
}

proc tutam::current_ratio {cells buffer fixed behind ahead} {
    expr {($cells * $buffer + $fixed) / (($behind + $ahead) * $buffer + $fixed)}
}
