# Tests of the ngspice runs of the sizing tool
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
set built [file join $root build sizes sca_bank16.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-measure-[pid]]
file mkdir $work

# RC decks
set rc_circuit {V1 IN 0 PWL(0 0 1p 1)
R1 IN OUT 1k
C1 OUT 0 1p}

proc rc_deck {title circuit lines} {
    return "* $title
$circuit
.control
set num_threads=1
tran 1p 5n
$lines
.endc
.end"
}

test run-rc {the figures of a 1 ns RC step} -body {
    set figures [tutam::run_deck $work rc [rc_deck "RC step" $rc_circuit {
meas tran t_half when v(out)=0.5 rise=1
let final = v(out)[length(v(out)) - 1]
print final}] {t_half final}]
    list [expr {abs([dict get $figures t_half] / (1e-9 * log(2.0)) - 1.0) < 0.01}] \
         [expr {abs([dict get $figures final] / (1.0 - exp(-5.0)) - 1.0) < 0.01}] \
         [file exists [file join $work rc.log]]
} -result {1 1 1}

test run-garbled {a deck that ngspice can't read fails} -body {
    tutam::run_deck $work garbled "* garbled\nR1 IN\nQ9 A B\n.end" {}
} -returnCodes error -match glob -result {ngspice failed on *garbled.sp (see *garbled.log)}

test run-reported {an error that ngspice survives fails} -body {
    tutam::run_deck $work divide [rc_deck "divide by zero" $rc_circuit {
let zero = 0
let ratio = zero / zero
print ratio}] {ratio}
} -returnCodes error -match glob -result {ngspice reported 'Error: *' on *divide.sp*}

test run-unprinted {a wanted figure that is not printed fails} -body {
    tutam::run_deck $work unprinted [rc_deck "RC step" $rc_circuit {
meas tran t_half when v(out)=0.5 rise=1}] {t_half t_full}
} -returnCodes error -match glob -result {ngspice printed no t_full on *unprinted.sp*}

test run-nan {a figure that is nan fails} -body {
    tutam::run_deck $work nan [rc_deck "nan figure" $rc_circuit {
let zero = 0
let edge = log(zero)
let figure = edge - edge
print figure}] {figure}
} -returnCodes error -match glob -result {ngspice printed figure = *nan on *nan.sp}

# Corner headers
proc includes {header} {
    set files {}
    foreach line [split $header \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            lappend files $path
        }
    }
    return $files
}

test header-slow-high {an ss corner with high passives names its kit files} -body {
    set header [tutam::corner_header sky130A {process ss vdd 3.0 temp 85 rescap high}]
    set files [includes $header]
    set names [lmap path $files {file tail $path}]
    list [llength [lmap path $files {if {[file isfile $path]} continue; set path}]] \
         [expr {"parameters_fet_ss.spice" in $names}] \
         [expr {"parameters_res_high.spice" in $names}] \
         [expr {"parameters_cap_high.spice" in $names}] \
         [expr {"res_high__cap_high.spice" in $names}] \
         [expr {[file join $::env(PDK_ROOT) sky130A libs.tech combined corners ss.spice] in $files}] \
         [regexp -line {^\.option gmin=1e-17$} $header] \
         [regexp -line {^\.temp 85$} $header]
} -result {0 1 1 1 1 1 1 1}

test header-typical {a tt corner with typical passives names the nominal files} -body {
    set names [lmap path [includes [tutam::corner_header sky130A {process tt vdd 3.3 temp 27 rescap typical}]] {
        file tail $path
    }]
    list [expr {"parameters_fet_tt.spice" in $names}] \
         [expr {"parameters_cap_nom.spice" in $names}] \
         [expr {"res_typical__cap_typical__lin.spice" in $names}]
} -result {1 1 1}

# kit and rescap of a corner
test header-kit {a kit that is not installed fails} -body {
    tutam::corner_header nokit {process tt vdd 3.3 temp 27 rescap typical}
} -returnCodes error -match glob -result {*nokit*}

test header-rescap {an unknown rescap fails} -body {
    tutam::corner_header sky130A {process tt vdd 3.3 temp 27 rescap norescap}
} -returnCodes error -match glob -result {*rescap norescap*}

# Storage node leakage against gmin
set leaks [dict create]
proc leak {name gmin} {
    global spec built work leaks
    if {![dict exists $leaks $name $gmin]} {
        set sizes [tutam::read_sizes $built]
        set corner [dict get $spec corners $name]
        dict set leaks $name $gmin [tutam::leakage $spec $sizes $corner $name $work $gmin]
    }
    dict get $leaks $name $gmin
}

proc moved {name high low} {
    set change [expr {abs([leak $name $high] - [leak $name $low]) / [leak $name $low]}]
    if {$change < 0.1} {
        return "under 10 %"
    }
    return "over 10 %"
}

test built-sizes {the tool's sizes keep the follower at minimum length} -body {
    dict get [tutam::read_sizes $built] l_min
} -result [dict get $spec cell l_min]

test gmin-tt {tt leakage holds when gmin drops from 1e-17 to 1e-18} -body {
    moved tt 1e-17 1e-18
} -result {under 10 %}

test gmin-hot {ss_hot_low leakage holds when gmin drops from 1e-17 to 1e-18} -body {
    moved ss_hot_low 1e-17 1e-18
} -result {under 10 %}

# At 1e-15 gmin carries about half of the few fA that leak at tt, so the
# leakage must move here. This is why the tool runs at 1e-17.
test gmin-coarse {tt leakage moves when gmin drops from 1e-15 to 1e-16} -body {
    moved tt 1e-15 1e-16
} -result {over 10 %}

file delete -force $work
set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
