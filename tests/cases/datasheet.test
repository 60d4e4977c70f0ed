# Tests of the CACE datasheet: rows of the configuration, templates and conditions
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
namespace eval tutam {}
foreach file {sizes spec compare bank datasheet} {
    source [file join $root tutam $file.tcl]
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-datasheet-[pid]]
file mkdir $work $work/templates

proc write {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set spec [tutam::read_spec [file join $root spec sca_bank16.tcl]]
set sizes [dict create cells 16 b 1 f 1 b_bias 2 i_tail 1.8e-4]
set sheet_head "v {xschem version=3.4.5 file_version=1.2}\nC {devices/code_shown.sym} 0 0 0 0 {name=bench value=\"\n"
foreach process {tt ss ff} {
    write templates/corner_$process.spice "* $process\n"
}
write templates/read.sch "$sheet_head.control\necho \$&settle_error_mv \$&inl_pct \$&misread_cells > CACE\\{simpath\\}/x.data\n.endc\n\"}\n"
write templates/pedestal.sch "$sheet_head.control\necho \$&pedestal_mv > CACE\\{simpath\\}/x.data\n.endc\n\"}\n"
write limits.toml {# locked
kind = "analog"

[[corner]]
name = "tt"

[[spec]]
name = "settle_error_mv"
about = "readout error 30 ns after the read edge"
figure = "read.settle_error_mv"
max = 2
unit = "mV"

[[spec]]
name = "inl_pct"
figure = "read.inl_pct"
max = 1
unit = "%"

[[spec]]
name = "pedestal_sigma_mv"
figure = "pedestal.pedestal_mv"
samples = 30
statistic = "sigma"
max = 8

[[spec]]
name = "cell_pitch_um"
figure = "sca_slice.width_um"
stretch = true
}
write config.toml {include = "limits.toml"

[library]
cells = ["sca_cell", "sca_bank16"]

[[spec]]
name = "misread_cells"
figure = "read.misread_cells"
corners = ["tt", "ss_hot_low"]
max = 0 # a count

[[spec]]
name = "read_spread"
about = "a stretch row with a \"quoted\" word"
figure = "read.inl_pct"
min = 0.1
stretch = true
}
set rows [tutam::read_rows $work/config.toml $work]

proc datasheet {{only {}}} {
    global spec sizes rows work
    tutam::datasheet $spec $sizes $rows $work/templates sca_bank16 test $only
}

# the sign-off configuration
test rows-order {the included file's rows come first, marked as locked} -body {
    set names {}
    foreach row $rows {
        lappend names [dict get $row name] [dict exists $row locked]
    }
    set names
} -result {settle_error_mv 1 inl_pct 1 pedestal_sigma_mv 1 cell_pitch_um 1 misread_cells 0 read_spread 0}

test rows-values {strings, numbers, arrays, booleans and comments are read} -body {
    set misread [lindex $rows 4]
    set spread [lindex $rows 5]
    list [dict get $misread corners] [dict get $misread max] [dict get $spread about] [dict get $spread stretch]
} -result {{tt ss_hot_low} 0 {a stretch row with a "quoted" word} 1}

test rows-missing {a missing configuration fails} -body {
    tutam::read_rows $work/none.toml $work
} -returnCodes error -match glob -result {can't read the sign-off configuration*}

test rows-include-missing {a missing included file fails} -body {
    tutam::read_rows [write lost.toml "include = \"gone.toml\"\n"] $work
} -returnCodes error -match glob -result {can't read the sign-off configuration*gone.toml}

test rows-garbled {a line of a row that is no key and value fails} -body {
    tutam::read_rows [write garbled.toml "\[\[spec\]\]\nname = \"x\"\nfigure read.x\n"] $work
} -returnCodes error -match glob -result {*:3 can't be read*}

test rows-table {an inline table fails} -body {
    tutam::read_rows [write table.toml "\[\[spec\]\]\nname = \"x\"\nfigure = \"read.x\"\nat = {vdd = 1.0}\n"] $work
} -returnCodes error -match glob -result {*:4 has a value that can't be read*}

test rows-twice {a key given twice fails} -body {
    tutam::read_rows [write twice.toml "\[\[spec\]\]\nname = \"x\"\nname = \"y\"\nfigure = \"read.x\"\n"] $work
} -returnCodes error -match glob -result {*:3 gives name twice}

test rows-figure {a row without a BENCH.NAME figure fails} -body {
    tutam::read_rows [write figure.toml "\[\[spec\]\]\nname = \"x\"\nfigure = \"x\"\n"] $work
} -returnCodes error -match glob -result {*row x has no BENCH.NAME figure}

# templates
test template-figures {the echo line gives the figures in order} -body {
    tutam::template_figures $work/templates/read.sch
} -result {settle_error_mv inl_pct misread_cells}

test template-two {a template with two echo lines fails} -body {
    tutam::template_figures [write two.sch "echo \$&a > x.data\necho \$&b > y.data\n"]
} -returnCodes error -match glob -result {*exactly one echo line, not 2}

test template-word {a word that is not a vector fails} -body {
    tutam::template_figures [write word.sch "echo \$&a b > x.data\n"]
} -returnCodes error -match glob -result {*writes b, which is not a vector}

test template-missing {a missing template fails} -body {
    tutam::template_figures $work/none.sch
} -returnCodes error -match glob -result {can't read the CACE template*}

# the datasheet
test datasheet-limits {each row's limit stands under its figure} -body {
    set text [datasheet]
    list [regexp {settle_error_mv:\n\s+display: "readout error 30 ns after the read edge \(mV\)"\n[^\n]*\n\s+maximum:\n\s+value: 2\n} $text] \
        [regexp {misread_cells:\n[^\n]*\n[^\n]*\n\s+maximum:\n\s+value: 0\n} $text]
} -result {1 1}

test datasheet-stretch {a stretch row's limit does not fail} -body {
    regexp {inl_pct:\n[^\n]*\n\s+description: "sign-off row read_spread, stretch"\n\s+minimum:\n\s+value: 0.1\n\s+fail: false\n} [datasheet]
} -result 1

test datasheet-conditions {the ranges of the specification are the default conditions} -body {
    set text [datasheet]
    list [regexp {temperature:\n[^\n]*\n\s+minimum: 0\n\s+typical: 27\n\s+maximum: 85\n} $text] \
        [regexp {vdd:\n[^\n]*\n\s+minimum: 3.0\n\s+typical: 3.3\n\s+maximum: 3.6\n} $text] \
        [regexp {corner:\n[^\n]*\n[^\n]*\n\s+enumerate: \[tt, ss, ff\]\n} $text]
} -result {1 1 1}

test datasheet-mismatch {the read bench and the sampled row run 30 seeds at the typical corner} -body {
    set text [datasheet]
    list [regexp {read_mismatch:} $text] [regexp {pedestal_mismatch:.*pedestal_mv_sigma:.*collate: seed\n\s+script: sigma.py} $text] \
        [regexp {seed:\n\s+enumerate: \[1, 2, [0-9, ]+, 30\]} $text]
} -result {1 1 1}

test datasheet-unbuilt {a locked row without a template is named in a comment} -body {
    regexp {# cell_pitch_um \(sca_slice.width_um\)} [datasheet]
} -result 1

test datasheet-ports {the pins follow b_bias and f} -body {
    set text [datasheet]
    list [regexp {\n  TPREV\[1:0\]:} $text] [regexp {\n  TFIRST\[0\]:} $text] [regexp {\n  WT\[15:0\]:} $text]
} -result {1 1 1}

test datasheet-iref {the statement of the IREF source comes from the specification} -body {
    set odd $spec
    dict set odd iref_wire_cap 1.5e-12
    regexp {within 0.1 % of its settled value at every time from 25 ns after another branch.*until the next clock edge, and at most 1.5 pF of wire} \
        [tutam::datasheet $odd $sizes $rows $work/templates sca_bank16 test]
} -result 1

test datasheet-iref-current {the IREF pin gives a quarter of the tail current} -body {
    regexp {IREF source, which carries 45 uA into the bank \(ibias} [datasheet]
} -result 1

test datasheet-iref-no-current {sizes without the tail current fail} -body {
    tutam::datasheet $spec [dict remove $sizes i_tail] $rows $work/templates sca_bank16 test
} -returnCodes error -result {test has no size i_tail}

test datasheet-iref-garbled {a tail current that is not a number fails} -body {
    tutam::datasheet $spec [dict replace $sizes i_tail 1.8e-4x] $rows $work/templates sca_bank16 test
} -returnCodes error -match glob -result {can't use non-numeric string*}

test datasheet-one {one bench at one corner of the specification} -body {
    set text [datasheet {read ss_hot_low}]
    list [regexp -all {\n  [a-z_]+:\n    display: "} $text] [regexp {runs: build/cace/agreement} $text] \
        [regexp {corner:\n\s+enumerate: \[ss\]\n\s+temperature:\n\s+enumerate: \[85\]\n\s+vdd:\n\s+enumerate: \[3.0\]} $text]
} -result {1 1 1}

test datasheet-one-corner {an unknown corner fails} -body {
    datasheet {read nocorner}
} -returnCodes error -result {the specification has no corner nocorner}

test datasheet-one-bench {a bench without a template fails} -body {
    datasheet {hold tt}
} -returnCodes error -result {no CACE template or no row for the bench hold}

test datasheet-figure {a row whose figure the template does not write fails} -body {
    set more $rows
    lappend more [dict create name lost figure read.lost_mv]
    tutam::datasheet $spec $sizes $more $work/templates sca_bank16 test
} -returnCodes error -match glob -result {*read.sch does not write the figure lost_mv of row lost}

test datasheet-passives {two corners of one process with other passives fail} -body {
    set odd $spec
    dict set odd corners ss_cold_low rescap low
    tutam::datasheet $odd $sizes $rows $work/templates sca_bank16 test
} -returnCodes error -match glob -result {corner * puts ss with * passives, another corner with *}

test datasheet-corner-file {a process without its corner file fails} -body {
    file delete $work/templates/corner_ff.spice
    catch {datasheet} message
    write templates/corner_ff.spice "* ff\n"
    set message
} -match glob -result {no CACE corner file corner_ff.spice in *}

file delete -force $work
set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
