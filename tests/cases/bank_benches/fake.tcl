# A fake bank chain of ideal sources for the bank benches, written to stdout

set usage "usage: fake.tcl read|hold|power ?-option value ...?"
if {[llength $argv] % 2 != 1} {
    puts stderr $usage
    exit 2
}
set bench [lindex $argv 0]
if {$bench ni {read hold power}} {
    puts stderr $usage
    exit 2
}
array set option {
    -settle {} -turn_on {} -ring {} -stuck {} -slewing {} -inl {} -column settled
    -droop {} -omit {} -rename {} -ports full -ground 0
    -buffer_ua 0 -branch_ua 0 -logic_ua 0 -enables cycled
}
foreach {name value} [lrange $argv 1 end] {
    if {![info exists option($name)]} {
        puts stderr "fake.tcl: no option $name; $usage"
        exit 2
    }
    set option($name) $value
}
foreach name {-settle -turn_on -inl -droop} {
    array set [string range $name 1 end] $option($name)
}

# every read and turn-on unless a case says otherwise
set base_settle_mv 0.5
set base_turn_on_ns 40
set readouts [dict get {read {read1 read2} hold read power {read_all read}} $bench]
set reads [expr {16*[llength $readouts]}]

# Read k is cell k % 16 of readout k / 16. Its times and levels are left as
# expressions of the deck's own parameters, so that the fake follows the deck.
proc vin {k} {
    global bench
    set n [expr {$k % 16}]
    switch $bench {
        read {
            return [expr {$k < 16 ? "p$n" : "(vin_lo + vin_hi - p$n)"}]
        }
        hold {
            return "p$n"
        }
        power {
            return [expr {$n % 2 ? "vin_hi" : "vin_lo"}]
        }
    }
}

# column level on a line of gain -0.8
proc level {k} {
    global inl
    set text "3 - 0.8*[vin $k]"
    if {[info exists inl($k)]} {
        append text " + [format %.6g [expr {$inl($k)/100.0}]]*0.8*(vin_hi - vin_lo)"
    }
    return $text
}

proc volts {millivolts} {
    return [format %.6g [expr {$millivolts/1000.0}]]
}

proc ns {value} {
    return [format %.6gn $value]
}

proc edge {k} {
    global readouts
    return "[lindex $readouts [expr {$k / 16}]] + (b_bias + [expr {$k % 16}])*tclk"
}

proc pwl {points} {
    set lines {}
    foreach {time value} $points {
        lappend lines "+ \{$time\} \{$value\}"
    }
    return "PWL(\n[join $lines \n])"
}

# The column steps to its level plus the error, stays there past 30 ns and comes down
# to the level in 10 ns. A ramped column starts 20 mV off and reaches its level at the
# next edge.
proc column {} {
    global option reads base_settle_mv settle
    switch $option(-column) {
        flat {
            return "VCOL COL VSS 1.5"
        }
        settled - ramp {}
        default {
            error "no column $option(-column)"
        }
    }
    set points {0 vdd}
    set previous vdd
    for {set k 0} {$k < $reads} {incr k} {
        set edge [edge $k]
        set level [level $k]
        if {$option(-column) eq "ramp"} {
            lappend points $edge $previous "$edge + 2n" "$level + 0.02" \
                "$edge + tclk - 0.5n" $level
        } else {
            set error [volts [expr {[info exists settle($k)] ? $settle($k) : $base_settle_mv}]]
            lappend points $edge $previous "$edge + 2n" "$level + $error" \
                "$edge + 31n" "$level + $error" "$edge + 41n" $level
        }
        set previous $level
    }
    return "VCOL COL VSS [pwl $points]"
}

# The follower source leaves the vdd clamp at the edge that loads token n-b, comes
# within 1 mV at the turn-on time and goes back to the clamp f periods after its read.
proc source {n} {
    global option reads base_turn_on_ns turn_on
    set points {0 vdd}
    for {set k $n} {$k < $reads} {incr k 16} {
        if {$k in $option(-stuck)} {
            continue
        }
        set start "[edge $k] - b*tclk"
        set level [level $k]
        set off "[edge $k] + f*tclk"
        set time [expr {[info exists turn_on($k)] ? $turn_on($k) : $base_turn_on_ns}]
        if {$k in $option(-slewing)} {
            lappend points $start vdd "$start + 10n" "$level + 0.5" "[edge $k] + tclk - 0.5n" $level $off $level
        } elseif {$k in $option(-ring)} {
            set half [expr {$time/2.0}]
            lappend points $start vdd "$start + [ns [expr {$half - 1}]]" "$level + 0.002" \
                "$start + [ns [expr {$half + 1}]]" $level "$start + [ns [expr {$time - 1}]]" "$level - 0.002" \
                "$start + [ns [expr {$time + 1}]]" $level $off $level
        } else {
            lappend points $start vdd "$start + [ns [expr {$time - 1}]]" "$level + 0.002" \
                "$start + [ns [expr {$time + 1}]]" $level $off $level
        }
        lappend points "$off + 2n" vdd
    }
    if {[llength $points] == 2} {
        return "VSRC SRC VSS {vdd}"
    }
    return "VSRC SRC VSS [pwl $points]"
}

# The top plate holds vr + vdd - IN from the falling edge of its strobe, and in the
# hold bench droops at a steady rate from the start to the end of the hold.
proc plate {n} {
    global bench droop
    if {$bench ne "hold"} {
        return "VTP TP VSS {vr}"
    }
    set strobe "write + $n*slot + 2n + 2*tedge + tw"
    set level "vr + vdd - p$n"
    set points [list 0 vr $strobe vr "$strobe + 1n" $level]
    if {[info exists droop($n)]} {
        lappend points hold0 $level hold1 "$level + [volts $droop($n)]"
    }
    return "VTP TP VSS [pwl $points]"
}

# Each buffer draws its current while enabled or while ALLON is high, and the bias
# branch draws from IREF in the same way. The enables cycle in every readout. Stuck
# ones, buffers and bias alike, stay on until the reset that follows, as with the
# look-ahead input of the pc_cell master shorted.
proc enable {windows} {
    set points {0 0}
    foreach {on off} $windows {
        lappend points "\{$on - 0.5n\}" 0 "\{$on + 0.5n\}" 1 "\{$off - 0.5n\}" 1 "\{$off + 0.5n\}" 0
    }
    return "PWL([join $points])"
}

proc stuck {readout off} {
    global option readouts
    if {$option(-enables) ne "stuck"} {
        return $off
    }
    return [expr {$readout eq [lindex $readouts end] ? "tstop + tclk" : "reset"}]
}

proc buffer {n} {
    global option readouts
    set windows {}
    foreach readout $readouts {
        lappend windows "$readout + (b_bias + $n - b)*tclk" [stuck $readout "$readout + (b_bias + $n + f)*tclk"]
    }
    return [list "VEN EN VSS [enable $windows]" \
        "BBUFFER VDD VSS I=[expr {$option(-buffer_ua)*1e-6}]*max(v(ALLON)/\{vdd\}, v(EN))"]
}

proc bias {} {
    global option readouts
    set windows {}
    foreach readout $readouts {
        lappend windows $readout [stuck $readout "$readout + (b_bias + 15 + f)*tclk"]
    }
    return [list "VBEN BEN VSS [enable $windows]" \
        "BBRANCH IREF VSS I=[expr {$option(-branch_ua)*1e-6}]*max(v(ALLON)/\{vdd\}, v(BEN))" \
        "ILOGIC VDD VSS [expr {$option(-logic_ua)*1e-6}]"]
}

# renamed nets
proc net {name} {
    global option
    return [dict get [dict merge [list $name $name] $option(-rename)] $name]
}

# The read and hold benches include the chain's instance lines at their top level and
# the power bench the chain as a subcircuit. The fake bank stands for the whole chain, so
# it takes START, and a short bank is one whose ports lack it.
set bank_ports {VDD VSS IREF ALLON START COL}
set ports "VDD VSS IN [lmap n {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} {list WT$n}] VR IREF CLK RST ALLON START COL"
if {$option(-ports) eq "short"} {
    set bank_ports [lsearch -inline -all -not -exact $bank_ports START]
    set ports [lsearch -inline -all -not -exact $ports START]
}
set lines [list "* Written by tests/cases/bank_benches/fake.tcl for the $bench bench; do not edit"]
if {$bench eq "power"} {
    lappend lines ".subckt sca_bank16_chain [join $ports]" "xbank VDD VSS IREF ALLON START COL fake_bank" ".ends"
} else {
    lappend lines "xbank VDD $option(-ground) IREF ALLON START COL fake_bank"
}
lappend lines "" ".subckt fake_bank [join $bank_ports]" [column]
if {$bench eq "power"} {
    lappend lines {*}[bias]
}
for {set n 0} {$n < 16} {incr n} {
    if {"xslice$n" ni $option(-omit)} {
        lappend lines "xslice$n VDD VSS ALLON fake_slice$n"
    }
}
lappend lines ".ends"
set src [net SRC]
set tp [net TP]
for {set n 0} {$n < 16} {incr n} {
    set cell [list "" ".subckt fake_slice$n VDD VSS ALLON" "xcell VDD VSS ALLON fake_cell$n" ".ends" \
        "" ".subckt fake_cell$n VDD VSS ALLON" [source $n] [plate $n]]
    if {$bench eq "power"} {
        lappend cell {*}[buffer $n]
    }
    lappend cell ".ends"
    foreach line $cell {
        lappend lines [string map [list " SRC " " $src " " TP " " $tp "] $line]
    }
}
puts [join $lines \n]
