# Tests of the comparison of predictions with the sign-off's figures
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
namespace eval tutam {}
source [file join $here .. .. tutam rules.tcl]
source [file join $here .. .. tutam compare.tcl]
set cases [file join $here compare]
set work [makeDirectory compare_work]

proc write {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc good {} {
    global cases
    list [tutam::read_predictions $cases/good.predictions] [tutam::read_values $cases/good.csv]
}

# reading
test predictions-good {the predictions read} -body {
    dict get [tutam::read_predictions $cases/good.predictions] node_cap_ff tt
} -result 274.72

test predictions-missing {a missing file fails} -body {
    tutam::read_predictions $cases/none.predictions
} -returnCodes error -match glob -result {can't read the predictions*}

test predictions-garbled {a line of two words fails} -body {
    tutam::read_predictions [write garbled.predictions "node_cap_ff tt\n"]
} -returnCodes error -match glob -result {*:1 is not 'name corner value unit'*}

test predictions-nan {a nan fails} -body {
    tutam::read_predictions [write nan.predictions "node_cap_ff tt nan fF\n"]
} -returnCodes error -match glob -result {*:1 has no number*}

test predictions-twice {a figure given twice fails} -body {
    tutam::read_predictions [write twice.predictions "node_cap_ff tt 1 fF\nnode_cap_ff tt 2 fF\n"]
} -returnCodes error -match glob -result {*gives node_cap_ff at tt twice}

test predictions-empty {a file of comments fails} -body {
    tutam::read_predictions [write empty.predictions "# nothing\n"]
} -returnCodes error -match glob -result {*holds no predictions}

test values-good {the layout figure is kept and the schematic one dropped} -body {
    dict get [tutam::read_values $cases/good.csv] pedestal_sigma_mv tt
} -result 4.42

test values-schematic {a figure of a cell that has no layout comes from the schematic} -body {
    dict get [tutam::read_values $cases/good.csv] holdoff_ns tt
} -result 0.9675

test values-netlist {a row of another netlist fails} -body {
    tutam::read_values [write netlist.csv "row,where,value,unit,netlist\nnode_cap_ff,tt,1,fF,model\n"]
} -returnCodes error -match glob -result {*:2 names neither the layout nor the schematic*}

test values-missing {a missing file fails} -body {
    tutam::read_values $cases/none.csv
} -returnCodes error -match glob -result {can't read the sign-off figures*}

test values-header {a file without the header fails} -body {
    tutam::read_values [write header.csv "row,where,value\nnode_cap_ff,tt,1,fF,layout\n"]
} -returnCodes error -match glob -result {*does not start with the header*}

test values-garbled {a line with a missing field fails} -body {
    tutam::read_values [write garbled.csv "row,where,value,unit,netlist\nnode_cap_ff,tt,279.2\n"]
} -returnCodes error -match glob -result {*:2 can't be read*}

test values-word {a value that is no number fails} -body {
    tutam::read_values [write word.csv "row,where,value,unit,netlist\nnode_cap_ff,tt,high,fF,layout\n"]
} -returnCodes error -match glob -result {*:2 has no number for node_cap_ff at tt*}

test misses-read {pending rows of the comparison are read, others passed over} -body {
    tutam::read_misses [write pending "tutam:spec:droop_mv  bank not built\nsizing:cell_leak_fa:tt  predicted 3.8 fA, measured 2.0 fA\n"]
} -result {cell_leak_fa {tt 1}}

# verdicts
test agree {every figure within 25 % passes} -body {
    lassign [good] predictions values
    llength [lindex [tutam::compare $predictions $values {}] 1]
} -result 0

# 0.3 pA measured: 0.374 pA is 24.7 % off, 0.376 pA is 25.3 % off
test just-inside {24.7 % off agrees} -body {
    lassign [good] predictions values
    dict set values cell_leak_fa tt 0.3
    dict set predictions cell_leak_fa tt 0.374
    lindex [tutam::compare $predictions $values {}] 1
} -result {}

test just-outside {25.3 % off, not listed, fails} -body {
    lassign [good] predictions values
    dict set values cell_leak_fa tt 0.3
    dict set predictions cell_leak_fa tt 0.376
    lindex [tutam::compare $predictions $values {}] 1
} -match glob -result {{cell_leak_fa at tt: predicted 0.376, measured 0.3, 25 % off and not listed as sizing:cell_leak_fa:tt}}

test just-outside-low {25.3 % low, not listed, fails} -body {
    lassign [good] predictions values
    dict set values cell_leak_fa tt 0.3
    dict set predictions cell_leak_fa tt 0.224
    llength [lindex [tutam::compare $predictions $values {}] 1]
} -result 1

test listed-miss {a miss listed in pending passes and is printed} -body {
    lassign [good] predictions values
    dict set predictions cell_leak_fa tt 7.6
    lassign [tutam::compare $predictions $values {cell_leak_fa {tt 1}}] lines failures
    list $failures [llength [lsearch -all -glob $lines "*miss, listed"]]
} -result {{} 1}

test listed-agrees {a listed miss that agrees now fails} -body {
    lassign [good] predictions values
    lindex [tutam::compare $predictions $values {cell_leak_fa {tt 1}}] 1
} -result {{cell_leak_fa at tt agrees now, so sizing:cell_leak_fa:tt must leave the pending list}}

test listed-unknown {a listed miss that nothing predicts fails} -body {
    lassign [good] predictions values
    lindex [tutam::compare $predictions $values {cell_leak_fa {ff 1}}] 1
} -result {{pending lists sizing:cell_leak_fa:ff, which nothing predicts}}

test unmeasured {a prediction without its measured figure fails} -body {
    lassign [good] predictions values
    dict unset values node_cap_ff
    lindex [tutam::compare $predictions $values {}] 1
} -result {{no measured node_cap_ff at tt}}

test unpredicted {a compared figure with no prediction fails} -body {
    lassign [good] predictions values
    dict unset predictions follower_gain
    lindex [tutam::compare $predictions $values {}] 1
} -result {{the predictions have no follower_gain}}

test zero {a measured zero fails} -body {
    lassign [good] predictions values
    dict set values cell_droop_mv tt 0
    lindex [tutam::compare $predictions $values {}] 1
} -result {{the measured cell_droop_mv at tt is zero}}

# b, f and b_bias from the measured times, the slowest corner deciding
test cycling-agrees {measured times that give the predicted b, f and b_bias pass} -body {
    lassign [good] predictions values
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {}

test cycling-slow-first {a turn-on past one period at the first corner gives b = 2} -body {
    lassign [good] predictions values
    dict set values buffer_on_ns tt 70.0
    dict set values buffer_on_ns ss_hot_low 10.0
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {{b: predicted 1, the measured times give 2, not listed as sizing:b:all} {b_bias: predicted 2, the measured times give 3, not listed as sizing:b_bias:all}}

test cycling-slow-last {the same with the corners the other way round} -body {
    lassign [good] predictions values
    dict set values buffer_on_ns tt 10.0
    dict set values buffer_on_ns ss_hot_low 70.0
    llength [lindex [tutam::compare_cycling $predictions $values {}] 1]
} -result 2

# 1 ns of hold-off past the enable delay adds a period of look-ahead
test cycling-holdoff {a hold-off past the enable delay gives f = 2} -body {
    lassign [good] predictions values
    dict set values holdoff_ns tt 2.2533
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {{f: predicted 1, the measured times give 2, not listed as sizing:f:all}}

test cycling-listed {a listed difference passes} -body {
    lassign [good] predictions values
    dict set values holdoff_ns tt 2.2533
    lindex [tutam::compare_cycling $predictions $values {f {all 1}}] 1
} -result {}

# b_bias against the bias turn-on: one period of 66.7 ns is the edge
test cycling-bias-edge {a bias turn-on of exactly one period keeps b_bias = 2} -body {
    lassign [good] predictions values
    dict set values bias_on_ns ss_hot_low 66.7
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {}

test cycling-bias-past-first {a bias turn-on just past one period at the first corner gives b_bias = 3} -body {
    lassign [good] predictions values
    dict set values bias_on_ns tt 66.8
    dict set values bias_on_ns ss_hot_low 60.0
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {{b_bias: predicted 2, the measured times give 3, not listed as sizing:b_bias:all}}

test cycling-bias-past-last {the same with the corners the other way round} -body {
    lassign [good] predictions values
    dict set values bias_on_ns tt 60.0
    dict set values bias_on_ns ss_hot_low 66.8
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {{b_bias: predicted 2, the measured times give 3, not listed as sizing:b_bias:all}}

test cycling-unmeasured {a missing time fails} -body {
    lassign [good] predictions values
    dict unset values bias_on_ns
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {{no measured bias_on_ns for b, f and b_bias}}

test cycling-unpredicted {predictions without b fail} -body {
    lassign [good] predictions values
    dict unset predictions b
    lindex [tutam::compare_cycling $predictions $values {}] 1
} -result {{the predictions have no b}}

# pairs of figures: 27.0 ns against 35.5 ns is 23.9 % apart, against 36.5 ns 26.0 %
test pairs-agree {pairs within their tolerance pass} -body {
    lassign [good] predictions values
    lindex [tutam::compare_pairs $values] 1
} -result {}

test pairs-just-inside {23.9 % apart, inside 25 %, passes} -body {
    lassign [good] predictions values
    dict set values column_settle_ns ss_hot_low 35.5
    lindex [tutam::compare_pairs $values] 1
} -result {}

test pairs-just-outside {26.0 % apart fails} -body {
    lassign [good] predictions values
    dict set values column_settle_ns ss_hot_low 36.5
    lindex [tutam::compare_pairs $values] 1
} -result {{read_settle_ns 27 and column_settle_ns 36.5 at ss_hot_low are 26 % apart, more than 25 %}}

test pairs-other-way {the bench figure high instead of low fails too} -body {
    lassign [good] predictions values
    dict set values read_settle_ns ss_hot_low 36.5
    dict set values column_settle_ns ss_hot_low 27.0
    llength [lindex [tutam::compare_pairs $values] 1]
} -result 1

test pairs-ratio {a ratio 11 % under its hand value fails} -body {
    lassign [good] predictions values
    dict set values current_ratio tt 6.3
    lindex [tutam::compare_pairs $values] 1
} -result {{current_ratio 6.3 and current_ratio_hand 7.1 at tt are 11 % apart, more than 10 %}}

test pairs-swapped {a ratio of the two runs taken the wrong way round fails} -body {
    lassign [good] predictions values
    dict set values current_ratio tt [expr {1.0 / 6.9}]
    llength [lindex [tutam::compare_pairs $values] 1]
} -result 1

test pairs-missing {a pair with a figure missing fails} -body {
    lassign [good] predictions values
    dict unset values current_ratio_hand
    lindex [tutam::compare_pairs $values] 1
} -result {{no measured current_ratio_hand at tt}}

test pairs-zero {a zero to compare against fails} -body {
    lassign [good] predictions values
    dict set values column_settle_ns ss_hot_low 0
    lindex [tutam::compare_pairs $values] 1
} -result {{column_settle_ns at ss_hot_low is zero}}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
