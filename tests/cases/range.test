# The two ends of the capacitor range follow the bank's specification and the tool
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
namespace eval tutam {}
set tutam::root $root
foreach file {sizes spec spice rules size predict} {
    source [file join $root tutam $file.tcl]
}

proc lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    split $text \n
}

# names of the lines where two specifications differ, the title line left out
proc differing {a b} {
    set names {}
    foreach line_a [lrange [lines $a] 1 end] line_b [lrange [lines $b] 1 end] {
        if {$line_a ne $line_b} {
            lappend names [lindex [split [string trim $line_a]] 0]
        }
    }
    return $names
}

# sizes whose value differs from what the tool's last step makes of the spec,
# given the four values that the sizing searched for
proc stale {spec sizes} {
    set plate [list [dict get $sizes cap_w] [dict get $sizes cap_l]]
    set made [tutam::cell_sizes $spec [dict get $sizes i_tail] [dict get $sizes vr] $plate [dict get $sizes top_w]]
    set names {}
    dict for {key value} $made {
        if {![dict exists $sizes $key] || $value != [dict get $sizes $key]} {
            lappend names $key
        }
    }
    return $names
}

set bank [file join $root spec sca_bank16.tcl]
foreach end {100f 400f} {
    set path [file join $root spec sca_bank16_$end.tcl]
    set sizes_path [file join $root spec sizes sca_bank16_$end.tcl]

    test spec-$end "the $end specification differs only in its noise target" -body {
        differing $bank $path
    } -result noise_rms

    test sizes-$end "the committed $end sizes are the tool's" -body {
        stale [tutam::read_spec $path] [tutam::read_sizes $sizes_path]
    } -result {}

    test title-$end "the committed $end sizes say what wrote them" -body {
        lindex [lines $sizes_path] 0
    } -result "# Written by tutam size from spec/sca_bank16_$end.tcl; do not edit"
}

test stale-one {a size the spec no longer gives is found} -body {
    set sizes [tutam::read_sizes [file join $root spec sizes sca_bank16_400f.tcl]]
    dict set sizes read_delay_l 7.5
    stale [tutam::read_spec [file join $root spec sca_bank16_400f.tcl]] $sizes
} -result read_delay_l

test stale-missing {a size missing from the file is found} -body {
    set sizes [tutam::read_sizes [file join $root spec sizes sca_bank16_100f.tcl]]
    dict unset sizes pitch
    stale [tutam::read_spec [file join $root spec sca_bank16_100f.tcl]] $sizes
} -result pitch

test differing-two {two changed lines are both named} -body {
    set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-range-[pid]]
    file mkdir $work
    set channel [open [file join $work changed.tcl] w]
    puts -nonewline $channel [string map {"cells            16" "cells            32" "    pitch          24.0" "    pitch          20.0"} [join [lines $bank] \n]]
    close $channel
    set names [differing $bank [file join $work changed.tcl]]
    file delete -force $work
    set names
} -result {cells pitch}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
