# Bank schematics: sca_bank16, its lead-in and lead-out, and the bench chain of all three

namespace eval tutam {
    variable xschem_version {v {xschem version=3.4.5 file_version=1.2}}
}

# token k of the bank as a net: stages 0 to cells-1 inside, the neighbours' outside
proc tutam::token_net {k cells b_bias f} {
    if {$k < -$b_bias || $k >= $cells + $f} {
        error "token $k is outside the neighbours' tokens -$b_bias to [expr {$cells + $f - 1}]"
    }
    if {$k < 0} {
        return "TPREV\[[expr {$b_bias + $k}]\]"
    }
    if {$k >= $cells} {
        return "TNEXT\[[expr {$k - $cells}]\]"
    }
    if {$k == $cells - 1} {
        return TOUT
    }
    return T$k
}

proc tutam::bus {name width} {
    if {$width == 1} {
        return "$name\[0\]"
    }
    return "$name\[[expr {$width - 1}]:0\]"
}

# xschem text of a symbol: inputs on the left, outputs on the right, supplies on top and bottom
proc tutam::symbol_text {inputs outputs} {
    variable xschem_version
    set rows [expr {max([llength $inputs], [llength $outputs])}]
    set half [expr {10 * $rows + 20}]
    set lines [list $xschem_version {G {}} "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" {V {}} {S {}} {E {}}]
    lappend lines "L 4 -100 -$half 100 -$half {}" "L 4 100 -$half 100 $half {}" \
        "L 4 100 $half -100 $half {}" "L 4 -100 $half -100 -$half {}"
    lappend lines "L 4 0 -[expr {$half + 20}] 0 -$half {}" "L 4 0 $half 0 [expr {$half + 20}] {}"
    lappend lines [pin_box 0 -[expr {$half + 20}] VDD inout] [pin_box 0 [expr {$half + 20}] VSS inout]
    foreach {side names dir} [list -1 $inputs in 1 $outputs out] {
        set y [expr {-$half + 20}]
        foreach name $names {
            set edge [expr {100 * $side}]
            lappend lines "L 4 $edge $y [expr {$edge + 20 * $side}] $y {}"
            lappend lines [pin_box [expr {$edge + 20 * $side}] $y $name $dir]
            set x [expr {$side < 0 ? -95 : 95}]
            set flip [expr {$side > 0}]
            lappend lines "T {$name} $x [expr {$y - 5}] 0 $flip 0.15 0.15 {}"
            incr y 20
        }
    }
    lappend lines "T {@symname} 0 -[expr {$half + 50}] 0 0 0.3 0.3 {hcenter=true}" \
        "T {@name} 0 [expr {$half + 30}] 0 0 0.25 0.25 {hcenter=true}"
    join $lines \n
}

proc tutam::pin_box {x y name dir} {
    format "B 5 %g %g %g %g {name=%s dir=%s}" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $name $dir
}

# a schematic under construction: a list of element lines and counters for names
proc tutam::sheet_start {} {
    variable xschem_version
    dict create lines [list $xschem_version {G {}} {K {}} {V {}} {S {}} {E {}}] pins 0 labels 0
}

proc tutam::sheet_ports {sheet inputs outputs} {
    set y 0
    foreach {names symbol} [list {VDD VSS} iopin.sym $inputs ipin.sym $outputs opin.sym] {
        foreach name $names {
            dict incr sheet pins
            dict lappend sheet lines "C {$symbol} -600 $y 0 0 {name=p[dict get $sheet pins] lab=$name}"
            incr y 40
        }
    }
    return $sheet
}

# an instance with a net label on each pin: pins is a list of name dx dy net
proc tutam::sheet_instance {sheet symbol x y properties pins} {
    dict lappend sheet lines "C {$symbol} $x $y 0 0 {$properties}"
    foreach {pin dx dy net} $pins {
        dict incr sheet labels
        set flip [expr {$dx > 0}]
        dict lappend sheet lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[dict get $sheet labels] lab=$net}"
    }
    return $sheet
}

proc tutam::sheet_text {sheet x y text} {
    dict lappend sheet lines "T {$text} $x $y 0 0 0.4 0.4 {}"
    return $sheet
}

# pin offsets of the cell symbols
proc tutam::slice_pins {nets} {
    set offsets {VDD 0 -160 VSS 0 160 IN -120 -110 WT -120 -90 VR -120 -70 VBIAS -120 -50
        CLK -120 -10 RST -120 10 ALLON -120 30 D -120 70 A -120 90 B -120 110 Q 120 70 COL 120 -110}
    pin_list $offsets $nets
}

proc tutam::register_pins {nets} {
    pin_list {VDD 0 -80 VSS 0 80 CLK -100 -20 RST -100 0 D -100 20 Q 100 -10 RD 100 10} $nets
}

proc tutam::enable_pins {nets} {
    pin_list {VDD 0 -100 VSS 0 100 A -100 -30 B -100 -10 RST -100 10 ALLON -100 30 EN 100 0} $nets
}

proc tutam::bias_pins {nets} {
    pin_list {VDD 0 -80 VSS 0 80 IREF -100 -20 BEN -100 20 VBIAS 100 0} $nets
}

proc tutam::pin_list {offsets nets} {
    set pins {}
    foreach {name dx dy} $offsets {
        if {![dict exists $nets $name]} {
            error "no net for pin $name"
        }
        lappend pins $name $dx $dy [dict get $nets $name]
    }
    if {[llength $pins] != 4 * [dict size $nets]} {
        error "nets for pins that the symbol lacks: $nets"
    }
    return $pins
}

# two logic inverters from a token to an output port
proc tutam::sheet_buffer {sheet x y name from to} {
    set middle ${name}_B
    foreach {stage in out dx} [list 1 $from $middle 0 2 $middle $to 200] {
        foreach {type w bulk dy drain_supply} [list pfet logic_wp VDD 0 VDD nfet logic_wn VSS 120 VSS] {
            set device M${name}_$stage[string toupper [string index $type 0]]
            set properties "name=$device\nW=\"tcleval(\[size $w\])\"\nL=\"tcleval(\[size l_min\])\"\nnf=1\nmult=1\nmodel=${type}_g5v0d10v5\nspiceprefix=X"
            set sheet [sheet_instance $sheet sky130_fd_pr/${type}_g5v0d10v5.sym [expr {$x + $dx}] [expr {$y + $dy}] $properties \
                           [list D 20 [expr {$type eq "pfet" ? 30 : -30}] $out G -20 0 $in \
                                S 20 [expr {$type eq "pfet" ? -30 : 30}] $drain_supply B 20 0 $bulk]]
        }
    }
    return $sheet
}

proc tutam::bank_ports {cells b_bias f} {
    set inputs [list IN [bus WT $cells] VR IREF CLK RST ALLON [bus TPREV $b_bias] TIN [bus TNEXT $f]]
    set outputs [list TOUT [bus TLAST $b_bias] [bus TFIRST $f] COL]
    list $inputs $outputs
}

proc tutam::bank_schematic {sizes cells} {
    set b [expr {int([size $sizes b])}]
    set f [expr {int([size $sizes f])}]
    set b_bias [expr {int([size $sizes b_bias])}]
    if {$b < 1 || $f < 1 || $b_bias < $b} {
        error "b $b, f $f and b_bias $b_bias: the OR inputs of an enable would be adjacent tokens"
    }
    lassign [bank_ports $cells $b_bias $f] inputs outputs
    set sheet [sheet_ports [sheet_start] $inputs $outputs]

    # bias and its enable
    set sheet [sheet_text $sheet -300 -160 "bias"]
    set sheet [sheet_instance $sheet pc_cell.sym -200 0 name=xbias_enable [enable_pins [dict create \
        VDD VDD VSS VSS A [token_net -$b_bias $cells $b_bias $f] B [token_net [expr {$cells - 1 + $f}] $cells $b_bias $f] \
        RST RST ALLON ALLON EN BEN]]]
    set sheet [sheet_instance $sheet bank_bias.sym -200 300 name=xbias [bias_pins [dict create \
        VDD VDD VSS VSS IREF IREF BEN BEN VBIAS VBIAS]]]

    # slices
    set sheet [sheet_text $sheet 100 -240 "slices"]
    for {set n 0} {$n < $cells} {incr n} {
        set sheet [sheet_instance $sheet sca_slice.sym [expr {200 + 320 * $n}] 0 name=xslice$n [slice_pins [dict create \
            VDD VDD VSS VSS IN IN WT "WT\[$n\]" VR VR VBIAS VBIAS CLK CLK RST RST ALLON ALLON \
            D [expr {$n == 0 ? "TIN" : [token_net [expr {$n - 1}] $cells $b_bias $f]}] \
            A [token_net [expr {$n - $b}] $cells $b_bias $f] B [token_net [expr {$n + $f}] $cells $b_bias $f] \
            Q [token_net $n $cells $b_bias $f] COL COL]]]
    }

    # token outputs for the neighbours, buffered so that no port is another port's net
    set sheet [sheet_text $sheet 100 360 "token outputs"]
    set x 200
    for {set i 0} {$i < $b_bias} {incr i} {
        set sheet [sheet_buffer $sheet $x 500 LAST$i [token_net [expr {$cells - $b_bias + $i}] $cells $b_bias $f] "TLAST\[$i\]"]
        incr x 400
    }
    for {set i 0} {$i < $f} {incr i} {
        set sheet [sheet_buffer $sheet $x 500 FIRST$i [token_net $i $cells $b_bias $f] "TFIRST\[$i\]"]
        incr x 400
    }
    return $sheet
}

# b_bias or f register stages with their read outputs left open
proc tutam::chain_schematic {stages} {
    set sheet [sheet_ports [sheet_start] [list CLK RST TIN] [list [bus T $stages]]]
    for {set k 0} {$k < $stages} {incr k} {
        set sheet [sheet_instance $sheet sr_cell.sym [expr {300 * $k}] 0 name=xstage$k [register_pins [dict create \
            VDD VDD VSS VSS CLK CLK RST RST D [expr {$k == 0 ? "TIN" : "T\[[expr {$k - 1}]\]"}] \
            Q "T\[$k\]" RD RD$k]]]
    }
    return $sheet
}

# the bench's write strobes as plain nets, WT15 first
proc tutam::strobes {cells} {
    set strobes {}
    for {set n $cells} {[incr n -1] >= 0} {} {
        lappend strobes WT$n
    }
    return $strobes
}

# the bench's chain: lead-in, bank and lead-out, with VSS on the net ground
proc tutam::chain_netlist {design cells b_bias f ground} {
    set lead {}
    set prev {}
    for {set i [expr {$b_bias - 1}]} {$i >= 0} {incr i -1} {
        lappend lead LEAD$i
        lappend prev LEAD$i
    }
    set tail {}
    for {set i [expr {$f - 1}]} {$i >= 0} {incr i -1} {
        lappend tail NEXT$i
    }
    set last {}
    for {set i [expr {$b_bias - 1}]} {$i >= 0} {incr i -1} {
        lappend last LAST$i
    }
    set first {}
    for {set i [expr {$f - 1}]} {$i >= 0} {incr i -1} {
        lappend first FIRST$i
    }
    set lines [list "xleadin VDD $ground CLK RST START [join $lead] sca_leadin" \
                   "xbank VDD $ground IN [join [strobes $cells]] VR IREF CLK RST ALLON [join $prev] LEAD[expr {$b_bias - 1}] [join $tail] TOUT [join $last] [join $first] COL $design" \
                   "xleadout VDD $ground CLK RST TOUT [join $tail] sca_leadout"]
    join $lines \n
}

# the chain as a subcircuit, for decks that place it themselves
proc tutam::chain_subckt {design cells b_bias f} {
    set lines [list "* Written by tutam bank from the sizes of $design; do not edit" \
                   ".subckt ${design}_chain VDD VSS IN [join [strobes $cells]] VR IREF CLK RST ALLON START COL" \
                   [chain_netlist $design $cells $b_bias $f VSS] \
                   ".ends"]
    join $lines \n
}

# The same chain at the deck's top level, on the deck's nets and ground 0. The sign-off
# renames a probe of the extracted bank only below an instance at the top level.
proc tutam::chain_top {design cells b_bias f} {
    return "* Written by tutam bank from the sizes of $design; do not edit\n[chain_netlist $design $cells $b_bias $f 0]"
}

proc tutam::sheet_write {sheet path} {
    write_text $path "* Written by tutam bank from the sizes; do not edit\n[join [dict get $sheet lines] \n]"
}

proc tutam::symbol_write {text path} {
    write_text $path "* Written by tutam bank from the sizes; do not edit\n$text"
}

proc tutam::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc tutam::write_bank {sizes design cells folder} {
    set f [expr {int([size $sizes f])}]
    set b_bias [expr {int([size $sizes b_bias])}]
    file mkdir $folder
    sheet_write [bank_schematic $sizes $cells] [file join $folder $design.sch]
    lassign [bank_ports $cells $b_bias $f] inputs outputs
    symbol_write [symbol_text $inputs $outputs] [file join $folder $design.sym]
    foreach {name stages} [list sca_leadin $b_bias sca_leadout $f] {
        sheet_write [chain_schematic $stages] [file join $folder $name.sch]
        symbol_write [symbol_text {CLK RST TIN} [list [bus T $stages]]] [file join $folder $name.sym]
    }
    set chain [chain_subckt $design $cells $b_bias $f]
    write_text [file join $folder ${design}_chain.spice] $chain
    write_text [file join $folder ${design}_chain_top.spice] [chain_top $design $cells $b_bias $f]
    # the same chain as the one-bank chip that the layout checks draw
    set chip [string map {bank chip} $design]
    write_text [file join $folder $chip.spice] [string map [list ".subckt ${design}_chain " ".subckt $chip "] $chain]
}
