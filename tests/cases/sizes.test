# Tests of the sizes reader
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tutam sizes.tcl]
set cases [file join $here sizes]

test read-good {a dict with comments reads} -body {
    tutam::read_sizes $cases/good.tcl
} -result {top_w 2.0 follower_w 10}

test read-missing {a missing file fails} -body {
    tutam::read_sizes $cases/nofile.tcl
} -returnCodes error -match glob -result {can't read the sizes file*}

test read-unbalanced {an open brace fails} -body {
    tutam::read_sizes $cases/unbalanced.tcl
} -returnCodes error -match glob -result {*not a list of names and values}

test read-odd {a name without a value fails} -body {
    tutam::read_sizes $cases/odd.tcl
} -returnCodes error -match glob -result {*not a list of names and values}

test read-word {a value that is not a number fails} -body {
    tutam::read_sizes $cases/word.tcl
} -returnCodes error -match glob -result {*follower_w a value that is not a number: ten}

test read-twice {a name given twice fails} -body {
    tutam::read_sizes $cases/twice.tcl
} -returnCodes error -match glob -result {*gives top_w twice}

test read-empty {a file of comments fails} -body {
    tutam::read_sizes $cases/empty.tcl
} -returnCodes error -match glob -result {*holds no sizes}

test size-missing {a size the dict lacks fails} -body {
    tutam::size {top_w 2.0} l_min good.tcl
} -returnCodes error -result {good.tcl has no size l_min}

test schematic-keys {the names a schematic asks for} -body {
    tutam::schematic_keys $cases/needs.sch
} -result {l_min top_w}

test schematic-missing {a schematic asking for a missing size fails} -body {
    tutam::check_schematic $cases/needs.sch $cases/good.tcl
} -returnCodes error -match glob -result {*has no size l_min}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
