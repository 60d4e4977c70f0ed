# Tests of the bank generator
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
foreach file {sizes bank} {
    source [file join $here .. .. tutam $file.tcl]
}
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tutam-bank-[pid]]
file mkdir $work

proc sizes {b f b_bias} {
    dict create b $b f $f b_bias $b_bias cells 16
}

# nets of one instance in a generated schematic, by pin order of its label lines
proc instance_labels {sheet name} {
    set lines [dict get $sheet lines]
    set start [lsearch -regexp $lines "^C .*\x7bname=$name\\M"]
    if {$start < 0} {
        error "no instance $name"
    }
    set nets {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {lab_pin.sym.*lab=([^\}]+)\}} $line -> net]} break
        lappend nets $net
    }
    return $nets
}

test token-inside {tokens 0 to 14 are the bank's own stages} -body {
    list [tutam::token_net 0 16 2 1] [tutam::token_net 14 16 2 1]
} -result {T0 T14}

test token-last {token 15 is the bank's TOUT} -body {
    tutam::token_net 15 16 2 1
} -result TOUT

test token-before {tokens below 0 come from TPREV, the earliest at index 0} -body {
    list [tutam::token_net -3 16 3 1] [tutam::token_net -1 16 3 1]
} -result {{TPREV[0]} {TPREV[2]}}

test token-after {tokens above 15 come from TNEXT} -body {
    list [tutam::token_net 16 16 2 2] [tutam::token_net 17 16 2 2]
} -result {{TNEXT[0]} {TNEXT[1]}}

test token-too-early {a token before the previous bank's last b_bias fails} -body {
    tutam::token_net -3 16 2 1
} -returnCodes error -match glob -result {token -3 is outside*}

test token-too-late {a token past the next bank's first f fails} -body {
    tutam::token_net 17 16 2 1
} -returnCodes error -match glob -result {token 17 is outside*}

test slice-taps {b = 1 and f = 1: cell 5 toggles on tokens 4 and 6} -body {
    # VDD VSS IN WT VR VBIAS CLK RST ALLON D A B Q COL
    lrange [instance_labels [tutam::bank_schematic [sizes 1 1 2] 16] xslice5] 9 12
} -result {T4 T4 T6 T5}

test slice-taps-wide {b = 2 and f = 2: the ends reach into both neighbours} -body {
    set sheet [tutam::bank_schematic [sizes 2 2 3] 16]
    list [lrange [instance_labels $sheet xslice0] 9 11] [lrange [instance_labels $sheet xslice15] 9 11]
} -result {{TIN {TPREV[1]} T2} {T14 T13 {TNEXT[1]}}}

test bias-taps {the bias toggles on token -b_bias and off on token 15 + f} -body {
    # VDD VSS A B RST ALLON EN
    lrange [instance_labels [tutam::bank_schematic [sizes 1 2 3] 16] xbias_enable] 2 3
} -result {{TPREV[0]} {TNEXT[1]}}

test outputs {TLAST and TFIRST are buffered copies of the right tokens} -body {
    set sheet [tutam::bank_schematic [sizes 1 1 2] 16]
    list [lindex [instance_labels $sheet MLAST0_1P] 1] [lindex [instance_labels $sheet MLAST1_1P] 1] \
        [lindex [instance_labels $sheet MFIRST0_1P] 1] [lindex [instance_labels $sheet MFIRST0_2P] 0]
} -result {T14 TOUT T0 {TFIRST[0]}}

test adjacent-behind {b = 0 would make the OR inputs adjacent tokens} -body {
    tutam::bank_schematic [sizes 0 1 2] 16
} -returnCodes error -match glob -result {*adjacent tokens}

test adjacent-ahead {f = 0 would make the OR inputs adjacent tokens} -body {
    tutam::bank_schematic [sizes 1 0 2] 16
} -returnCodes error -match glob -result {*adjacent tokens}

test missing-size {sizes without b_bias fail} -body {
    tutam::bank_schematic {b 1 f 1 cells 16} 16
} -returnCodes error -match glob -result {*has no size b_bias}

test ports {the port list follows b_bias and f} -body {
    tutam::bank_ports 16 3 2
} -result {{IN {WT[15:0]} VR IREF CLK RST ALLON {TPREV[2:0]} TIN {TNEXT[1:0]}} {TOUT {TLAST[2:0]} {TFIRST[1:0]} COL}}

test chain {the lead-in's last stage feeds TIN and TPREV[b_bias-1]} -body {
    set lines [split [tutam::chain_netlist sca_bank16 16 2 1 VSS] \n]
    set bank [lsearch -inline -glob $lines "xbank *"]
    list [lrange $bank 25 29] [lsearch -inline -glob $lines "xleadin *"] [lsearch -inline -glob $lines "xleadout *"]
} -result {{LEAD1 LEAD0 LEAD1 NEXT0 TOUT} {xleadin VDD VSS CLK RST START LEAD1 LEAD0 sca_leadin} {xleadout VDD VSS CLK RST TOUT NEXT0 sca_leadout}}

test chain-top {the top-level chain is the subcircuit's body on ground 0} -body {
    set body [join [lrange [split [tutam::chain_subckt sca_bank16 16 2 1] \n] 2 end-1] \n]
    set top [split [tutam::chain_top sca_bank16 16 2 1] \n]
    list [expr {[string map {" VSS " " 0 "} $body] eq [join [lrange $top 1 end] \n]}] [llength $top] [lindex $top 1]
} -result {1 4 {xleadin VDD 0 CLK RST START LEAD1 LEAD0 sca_leadin}}

test write {every file is written and says that it was generated} -body {
    tutam::write_bank [sizes 1 1 2] sca_bank16 16 $work
    set first {}
    foreach name {sca_bank16.sch sca_bank16.sym sca_leadin.sch sca_leadin.sym sca_leadout.sch sca_leadout.sym sca_bank16_chain.spice sca_bank16_chain_top.spice sca_chip16.spice} {
        set channel [open [file join $work $name]]
        lappend first [string match "* Written by tutam bank *" [gets $channel]]
        close $channel
    }
    set first
} -result {1 1 1 1 1 1 1 1 1}

test chip {the chip is the chain under the chip's name} -body {
    tutam::write_bank [sizes 1 1 2] sca_bank16 16 $work
    set channel [open [file join $work sca_chip16.spice]]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex [lindex $lines 1] 1] [lindex [lsearch -inline -glob $lines "xbank *"] end]
} -result {sca_chip16 sca_bank16}

file delete -force $work
set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
