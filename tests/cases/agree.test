# Tests of the agreement of CACE's figures with the sign-off's
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
namespace eval tutam {}
foreach file {sizes spec compare datasheet agree} {
    source [file join $root tutam $file.tcl]
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-agree-[pid]]
file mkdir $work

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set corners [dict get [tutam::read_spec [file join $root spec sca_bank16.tcl]] corners]
set rows [list \
    [dict create name settle_error_mv figure read.settle_error_mv] \
    [dict create name misread_cells figure read.misread_cells] \
    [dict create name turn_on_ns figure read.turn_on_ns] \
    [dict create name pedestal_sigma_mv figure pedestal.pedestal_mv samples 30 statistic sigma]]

# sign-off figures: settle_error_mv 0.40 mV, turn_on_ns 20 ns, no misreads
proc values {{changes {}}} {
    set values [dict create]
    foreach corner {tt ss_hot_low ss_cold_low} {
        dict set values settle_error_mv $corner schematic 0.40
        dict set values turn_on_ns $corner schematic 20.0
        dict set values misread_cells $corner schematic 0
    }
    dict set values pedestal_sigma_mv tt schematic 2.0
    foreach {path value} $changes {
        dict set values {*}$path $value
    }
    return $values
}

set case 0

# a CACE run folder: runs are {parameter bench {corner temperature vdd mc seed} numbers}
proc cace_run {runs} {
    global work case
    set folder [file join $work case[incr case]]
    set run [file join $folder RUN_2026-12-23_00-00-00 parameters]
    set index [dict create]
    foreach item $runs {
        lassign $item parameter bench conditions numbers
        set figures [expr {$bench eq "read" ? {settle_error_mv misread_cells turn_on_ns spare_ua} : {pedestal_mv}}]
        write [file join $run $parameter $bench.sch] \
            "C {devices/code_shown.sym} 0 0 0 0 {name=bench value=\"\n.control\necho [join [lmap figure $figures {string cat {$&} $figure}]] > x.data\n.endc\n\"}\n"
        lassign $conditions corner temperature vdd mc seed
        set count [expr {[dict exists $index $parameter] ? [dict get $index $parameter] : 0}]
        dict set index $parameter [expr {$count + 1}]
        set leaf [file join $run $parameter [format run_%02d $count]]
        write $leaf/conditions.yaml "N: $count\ncorner: $corner\nmc: '$mc'\nseed: '$seed'\ntemperature: '$temperature'\nvdd: '$vdd'\n"
        write $leaf/${bench}_$count.data "$numbers\n"
    }
    return $folder
}

proc agree {folder {values {}}} {
    global rows corners
    if {$values eq ""} {
        set values [values]
    }
    tutam::agree [tutam::read_cace_run $folder] $rows $corners $values
}

set hot {ss 85 3.0 0 1}

# agreement
test agree-good {the same figures agree} -body {
    lassign [agree [cace_run [list [list read read $hot "0.40 0 20.0 7"]]]] lines failures
    list $failures [llength [lsearch -all $lines *agrees*]] [lindex $lines end]
} -result {{} 3 {figures of no sign-off row, not compared: read.spare_ua}}

test agree-inside {a settling error at its tolerance agrees} -body {
    lindex [agree [cace_run [list [list read read $hot "0.428 0 20.0 7"]]]] 1
} -result {}

test agree-past {a settling error just past its tolerance differs} -body {
    lindex [agree [cace_run [list [list read read $hot "0.4285 0 20.0 7"]]]] 1
} -match glob -result {{settle_error_mv at ss_hot_low: CACE 0.4285, sign-off 0.4, *}}

test agree-past-below {the same below the sign-off figure} -body {
    llength [lindex [agree [cace_run [list [list read read $hot "0.3715 0 20.0 7"]]]] 1]
} -result 1

test agree-time {a turn-on time 2 % off agrees, 2.1 % off differs} -body {
    list [lindex [agree [cace_run [list [list read read $hot "0.40 0 20.4 7"]]]] 1] \
        [llength [lindex [agree [cace_run [list [list read read $hot "0.40 0 20.42 7"]]]] 1]]
} -result {{} 1}

test agree-count {one misread more differs} -body {
    lindex [agree [cace_run [list [list read read $hot "0.40 1 20.0 7"]]]] 1
} -match glob -result {{misread_cells at ss_hot_low: CACE 1, sign-off 0, *a count*}}

test agree-corner {a corner with other figures in the sign-off differs} -body {
    set values [values {{turn_on_ns ss_cold_low schematic} 17.0}]
    lindex [agree [cace_run [list [list read read {ss 0 3.0 0 1} "0.40 0 20.0 7"]]] $values] 1
} -match glob -result {{turn_on_ns at ss_cold_low: CACE 20, sign-off 17, *}}

test agree-worst {the farthest apart is named, in both orders} -body {
    set first [cace_run [list [list read read $hot "0.402 0 20.2 7"]]]
    set second [cace_run [list [list read read $hot "0.408 0 20.1 7"]]]
    list [lindex [lindex [agree $first] 0] end-1] [lindex [lindex [agree $second] 0] end-1]
} -result {{3 figures compared, the farthest apart turn_on_ns at ss_hot_low (1.00 %)} {3 figures compared, the farthest apart settle_error_mv at ss_hot_low (2.00 %)}}

test agree-elsewhere {a run at conditions the sign-off does not run is not compared} -body {
    lassign [agree [cace_run [list [list read read $hot "0.40 0 20.0 7"] [list read read {ff 0 3.3 0 1} "9 9 9 9"]]]] lines failures
    list $failures [lindex $lines end-1]
} -result {{} {3 figures at conditions the sign-off does not run, not compared}}

test agree-nothing {a run with nothing at a corner of the specification fails} -body {
    lindex [agree [cace_run [list [list read read {ff 0 3.3 0 1} "0.40 0 20.0 7"]]]] 1
} -result {{no CACE figure stands at a corner of the specification beside a sign-off figure}}

test agree-missing {a sign-off figure missing at the corner fails} -body {
    set values [values]
    dict unset values turn_on_ns ss_hot_low
    lindex [agree [cace_run [list [list read read $hot "0.40 0 20.0 7"]]] $values] 1
} -result {{read: no sign-off figure of turn_on_ns at ss_hot_low on the schematic}}

test agree-layout {a sign-off figure of the layout only is not a comparison} -body {
    set values [values]
    dict unset values turn_on_ns ss_hot_low schematic
    dict set values turn_on_ns ss_hot_low layout 20.0
    llength [lindex [agree [cace_run [list [list read read $hot "0.40 0 20.0 7"]]] $values] 1]
} -result 1

# samples
proc pedestal_runs {numbers} {
    set runs {}
    set seed 0
    foreach number $numbers {
        lappend runs [list pedestal_mismatch pedestal [list tt 27 3.3 1 [incr seed]] $number]
    }
    return $runs
}

test sigma-good {the sample sigma of the CACE samples agrees} -body {
    # 10, 12, 14 and 16 mV: sample sigma 2.582 mV
    lassign [agree [cace_run [pedestal_runs {10 12 14 16}]] [values {{pedestal_sigma_mv tt schematic} 2.582}]] lines failures
    list $failures [string match {*agrees (4 samples)} [lindex $lines 1]]
} -result {{} 1}

test sigma-population {the population sigma, 13 % lower, differs} -body {
    llength [lindex [agree [cace_run [pedestal_runs {10 12 14 16}]] [values {{pedestal_sigma_mv tt schematic} 2.236}]] 1]
} -result 1

test sigma-one {one sample fails} -body {
    agree [cace_run [pedestal_runs {10}]]
} -returnCodes error -result {a sigma needs two samples, not 1}

# inputs
test input-no-run {a folder without a CACE run fails} -body {
    file mkdir $work/empty
    agree $work/empty
} -returnCodes error -match glob -result {0 CACE run folders match *}

test input-two-runs {a folder with two CACE runs fails} -body {
    set folder [cace_run [list [list read read $hot "0.40 0 20.0 7"]]]
    file mkdir $folder/RUN_2026-12-23_00-00-01
    agree $folder
} -returnCodes error -match glob -result {2 CACE run folders match *}

test input-nan {a nan in the data fails} -body {
    agree [cace_run [list [list read read $hot "nan 0 20.0 7"]]]
} -returnCodes error -match glob -result {*gives settle_error_mv no number: nan}

test input-short {a data line with a figure missing fails} -body {
    agree [cace_run [list [list read read $hot "0.40 0 20.0"]]]
} -returnCodes error -match glob -result {*holds 3 figures, the template writes 4}

test input-lines {two lines of data fail} -body {
    agree [cace_run [list [list read read $hot "0.40 0 20.0 7\n0.40 0 20.0 7"]]]
} -returnCodes error -match glob -result {*holds 2 lines of figures, not one}

test input-no-data {a run without its data file fails} -body {
    set folder [cace_run [list [list read read $hot "0.40 0 20.0 7"]]]
    file delete {*}[glob $folder/RUN_*/parameters/read/run_00/*.data]
    agree $folder
} -returnCodes error -match glob -result {0 data files match *}

test input-conditions {conditions without the seed fail} -body {
    set folder [cace_run [list [list read read $hot "0.40 0 20.0 7"]]]
    set path [glob $folder/RUN_*/parameters/read/run_00/conditions.yaml]
    write $path "corner: ss\nmc: '0'\ntemperature: '85'\nvdd: '3.0'\n"
    agree $folder
} -returnCodes error -match glob -result {*conditions.yaml has no seed}

test input-conditions-garbled {a conditions line that is no name and value fails} -body {
    set folder [cace_run [list [list read read $hot "0.40 0 20.0 7"]]]
    set path [glob $folder/RUN_*/parameters/read/run_00/conditions.yaml]
    write $path "corner ss\n"
    agree $folder
} -returnCodes error -match glob -result {*conditions.yaml:1 can't be read: corner ss}

test input-values {a values file of another header fails} -body {
    tutam::read_all_values [write $work/values.csv "row,corner,value\n"]
} -returnCodes error -match glob -result {*does not start with the header*}

test input-values-all {every netlist of a row is kept} -body {
    set path [write $work/both.csv "row,where,value,unit,netlist\nx,tt,1.0,mV,schematic\nx,tt,2.0,mV,layout\ny,\"tt, sigma of 30 samples\",3.0,mV,layout\n"]
    set values [tutam::read_all_values $path]
    list [dict get $values x tt schematic] [dict get $values x tt layout] [dict get $values y tt layout]
} -result {1.0 2.0 3.0}

# the summary for the design note
test summary-sweep {a sweep gives a line a run, with its conditions} -body {
    set folder [cace_run [list [list read read $hot "0.40 0 20.0 7"] [list read read {ff 0 3.6 0 1} "0.5 0 19 7"]]]
    set text [tutam::summary $folder plots]
    list [regexp {\nss\s+85\s+3.0\s+0.4\s+0\s+20\s+7\n} $text] [regexp {\nff\s+0\s+3.6\s+0.5\s+0\s+19\s+7\n} $text]
} -result {1 1}

test summary-samples {samples give their least, mean and largest} -body {
    set folder [cace_run [pedestal_runs {14 10 16 12}]]
    set text [tutam::summary $folder plots]
    list [regexp {4 mismatch samples at tt, 27 °C and 3.3 V} $text] [regexp {\npedestal_mv\s+10\s+13\s+16\n} $text]
} -result {1 1}

test summary-plots {each plot of a parameter is named} -body {
    set folder [cace_run [list [list read read $hot "0.40 0 20.0 7"]]]
    write [glob $folder/RUN_*/parameters/read]/settle_error_mv_vdd.png ""
    regexp {\.\. image:: plots/read_settle_error_mv_vdd.png} [tutam::summary $folder plots]
} -result 1

file delete -force $work
set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
