# Tests of the design specification reader
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
namespace eval tutam {}
set tutam::root $root
foreach file {sizes spec spice rules size predict} {
    source [file join $root tutam $file.tcl]
}
set cases [file join $here spec]
set real [file join $root spec sca_bank16.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-spec-[pid]]
file mkdir $work

# The real specification with one line changed. A pattern that no longer matches
# fails the test, so that a changed specification can't make a case pass unseen.
proc variant {name pattern replacement} {
    global real work
    set channel [open $real]
    set text [read $channel]
    close $channel
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "$pattern matches no line of $real"
    }
    set path [file join $work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test read-real {the bank's own specification reads} -body {
    set spec [tutam::read_spec $real]
    list [dict get $spec kit] [dict size [dict get $spec corners]] [dict get $spec cell l_min]
} -result {sky130A 5 0.5}

test read-missing {a missing file fails} -body {
    tutam::read_spec [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {can't read the design specification *nofile.tcl}

test read-unbalanced {an open brace fails} -body {
    tutam::read_spec [file join $cases unbalanced.tcl]
} -returnCodes error -match glob -result {*unbalanced.tcl is not a list of names and values}

test read-no-name {a file without hold_time fails} -body {
    tutam::read_spec [variant no_name {^hold_time\s.*$} {}]
} -returnCodes error -match glob -result {*no_name.tcl has no hold_time}

test read-twice {a name given twice fails} -body {
    tutam::read_spec [variant twice {^cells\s.*$} "&\ncells 8"]
} -returnCodes error -match glob -result {*twice.tcl gives cells twice}

test read-word {a value that is not a number fails} -body {
    tutam::read_spec [variant word {^write_time\s.*$} {write_time 20ns}]
} -returnCodes error -match glob -result {*word.tcl gives write_time a value that is not a number: 20ns}

test read-unknown {a name the reader does not know fails} -body {
    tutam::read_spec [variant unknown {^cells\s.*$} "&\nbanks 2"]
} -returnCodes error -match glob -result {*unknown.tcl gives an unknown name banks}

test read-process {a corner with an unknown process fails} -body {
    tutam::read_spec [variant process {process tt } {process noprocess }]
} -returnCodes error -match glob -result {*process.tcl: corner tt has an unknown process noprocess}

test read-kit {a kit that is not installed fails} -body {
    tutam::read_spec [variant kit {^kit\s.*$} {kit nokit}]
} -returnCodes error -match glob -result {*kit.tcl names the kit nokit, which has no models under *}

file delete -force $work
set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
