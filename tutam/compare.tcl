# tutam compare: predictions of the sizing beside the figures of the sign-off

namespace eval tutam {
    # predictions that a bench of the sign-off measures, under the same row name
    variable compared {
        node_cap_ff cell_leak_fa cell_droop_mv follower_gain column_settle_ns
        column_settle_mv write_history_mv pedestal_sigma_mv enable_off_ns
        holdoff_ns buffer_on_ns bias_on_ns current_ratio
    }
    variable agreement 0.25

    # Figures that must agree with a second bench or a hand value: name, other, corner,
    # tolerance. The bank's settling runs on schematics with two tails on, the column
    # bench on the extracted cell with all sixteen, so they differ by about 15 %; a
    # factor of 2 or a read edge taken a period off still stands far outside 25 %.
    variable pairs {
        {read_settle_ns column_settle_ns ss_hot_low 0.25}
        {current_ratio current_ratio_hand tt 0.10}
    }
}

proc tutam::read_lines {path what} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "can't read the $what $path"
    }
    set text [read $channel]
    close $channel
    split $text \n
}

# name corner value [unit] a line, # comments
proc tutam::read_predictions {path} {
    set predictions [dict create]
    set number 0
    foreach line [read_lines $path predictions] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![string is list $line] || [llength $line] < 3 || [llength $line] > 4} {
            error "$path:$number is not 'name corner value unit': $line"
        }
        lassign $line name corner value
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path:$number has no number: $line"
        }
        if {[dict exists $predictions $name $corner]} {
            error "$path:$number gives $name at $corner twice"
        }
        dict set predictions $name $corner $value
    }
    if {[dict size $predictions] == 0} {
        error "$path holds no predictions"
    }
    return $predictions
}

# values.csv of a sign-off run: row,where,value,unit,netlist; where starts with the corner
proc tutam::read_values {path} {
    set lines [read_lines $path "sign-off figures"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of the sign-off's values.csv"
    }
    set values [dict create]
    set drawn [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z_0-9]+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "$path:$number can't be read: $line"
        }
        set corner [string trim [lindex [split [string trim $where \"] ,] 0]]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path:$number has no number for $row at $corner: $line"
        }
        # the extracted figure where the cell is drawn, the schematic's until then
        if {$netlist ni {layout schematic}} {
            error "$path:$number names neither the layout nor the schematic: $line"
        }
        if {$netlist eq "schematic" && [dict exists $drawn $row $corner]} continue
        dict set values $row $corner $value
        if {$netlist eq "layout"} {
            dict set drawn $row $corner 1
        }
    }
    return $values
}

# pending rows of the comparison: sizing:NAME:CORNER and a reason
proc tutam::read_misses {path} {
    set misses [dict create]
    foreach line [read_lines $path "pending list"] {
        if {[regexp {^sizing:([A-Za-z_0-9]+):([A-Za-z_0-9]+)\s} $line -> name corner]} {
            dict set misses $name $corner 1
        }
    }
    return $misses
}

# one line a prediction; returns {lines failures}
proc tutam::compare {predictions values misses} {
    variable compared
    variable agreement
    set lines {}
    set failures {}
    lappend lines [format "%-18s %-12s %12s %12s %8s  %s" figure corner predicted measured off verdict]
    foreach name $compared {
        if {![dict exists $predictions $name]} {
            lappend failures "the predictions have no $name"
            continue
        }
        dict for {corner predicted} [dict get $predictions $name] {
            if {![dict exists $values $name $corner]} {
                lappend failures "no measured $name at $corner"
                continue
            }
            set measured [dict get $values $name $corner]
            if {$measured == 0} {
                lappend failures "the measured $name at $corner is zero"
                continue
            }
            set off [expr {abs($predicted - $measured) / abs($measured)}]
            set listed [dict exists $misses $name $corner]
            if {$off > $agreement} {
                set verdict [expr {$listed ? "miss, listed" : "MISS"}]
                if {!$listed} {
                    lappend failures [format "%s at %s: predicted %.4g, measured %.4g, %.0f %% off and not listed as sizing:%s:%s" \
                                          $name $corner $predicted $measured [expr {$off * 100}] $name $corner]
                }
            } else {
                set verdict [expr {$listed ? "AGREES, still listed" : "agrees"}]
                if {$listed} {
                    lappend failures "$name at $corner agrees now, so sizing:$name:$corner must leave the pending list"
                }
            }
            lappend lines [format "%-18s %-12s %12.4g %12.4g %7.1f%%  %s" $name $corner $predicted $measured [expr {$off * 100}] $verdict]
        }
    }
    lassign [compare_cycling $predictions $values $misses] more failed
    lappend lines {*}$more
    lappend failures {*}$failed
    lassign [compare_pairs $values] more failed
    lappend lines {*}$more
    lappend failures {*}$failed
    dict for {name corners} $misses {
        dict for {corner flag} $corners {
            if {![dict exists $predictions $name $corner]} {
                lappend failures "pending lists sizing:$name:$corner, which nothing predicts"
            }
        }
    }
    list $lines $failures
}

# b, f and b_bias from the measured times, against the tool's
proc tutam::compare_cycling {predictions values misses} {
    set lines {}
    set failures {}
    foreach key {b f b_bias clock_period} {
        if {![dict exists $predictions $key all]} {
            return [list {} [list "the predictions have no $key"]]
        }
    }
    set period [dict get $predictions clock_period all]
    set buffer 0.0
    set bias 0.0
    set ahead 1
    foreach name {buffer_on_ns bias_on_ns holdoff_ns enable_off_ns} {
        if {![dict exists $values $name]} {
            return [list {} [list "no measured $name for b, f and b_bias"]]
        }
    }
    dict for {corner value} [dict get $values buffer_on_ns] {
        set buffer [expr {max($buffer, $value * 1e-9)}]
    }
    dict for {corner value} [dict get $values bias_on_ns] {
        set bias [expr {max($bias, $value * 1e-9)}]
    }
    dict for {corner holdoff} [dict get $values holdoff_ns] {
        if {![dict exists $values enable_off_ns $corner]} {
            return [list {} [list "no measured enable_off_ns at $corner"]]
        }
        set enable [dict get $values enable_off_ns $corner]
        set ahead [expr {max($ahead, [look_ahead [expr {$holdoff * 1e-9}] [expr {$enable * 1e-9}] $period])}]
    }
    set measured [dict create b [look_behind $buffer $period] f $ahead \
                      b_bias [bias_look_behind $bias $buffer $period]]
    foreach key {b f b_bias} {
        set predicted [expr {int([dict get $predictions $key all])}]
        set found [dict get $measured $key]
        set listed [dict exists $misses $key all]
        if {$predicted != $found} {
            set verdict [expr {$listed ? "miss, listed" : "MISS"}]
            if {!$listed} {
                lappend failures "$key: predicted $predicted, the measured times give $found, not listed as sizing:$key:all"
            }
        } else {
            set verdict [expr {$listed ? "AGREES, still listed" : "agrees"}]
            if {$listed} {
                lappend failures "$key agrees now, so sizing:$key:all must leave the pending list"
            }
        }
        lappend lines [format "%-18s %-12s %12d %12d %8s  %s" $key all $predicted $found "" $verdict]
    }
    list $lines $failures
}

# a bench's figure beside the same figure from a second bench or a hand value
proc tutam::compare_pairs {values} {
    variable pairs
    set lines {}
    set failures {}
    foreach pair $pairs {
        lassign $pair name other corner tolerance
        set missing {}
        foreach figure [list $name $other] {
            if {![dict exists $values $figure $corner]} {
                lappend missing $figure
            }
        }
        if {[llength $missing] > 0} {
            lappend failures "no measured [join $missing { or }] at $corner"
            continue
        }
        set first [dict get $values $name $corner]
        set second [dict get $values $other $corner]
        if {$second == 0} {
            lappend failures "$other at $corner is zero"
            continue
        }
        set off [expr {abs($first - $second) / abs($second)}]
        set verdict agrees
        if {$off > $tolerance} {
            set verdict DIFFERS
            lappend failures [format "%s %.4g and %s %.4g at %s are %.0f %% apart, more than %.0f %%" \
                                  $name $first $other $second $corner [expr {$off * 100}] [expr {$tolerance * 100}]]
        }
        lappend lines [format "%-18s %-12s %12.4g %12.4g %7.1f%%  %s (against %s)" $name $corner $first $second \
                           [expr {$off * 100}] $verdict $other]
    }
    list $lines $failures
}
