# Magic generator of the bank, run from the repository root after its pieces:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_bank.tcl
# Writes build/gds/sca_bank<cells>.gds, or the folder TUTAM_GDS, from sca_slice.gds,
# bank_head.gds, bias_enable.gds, bank_bias.gds and bank_tail.gds there. Lengths are in um.
#
# The slices stand at the pitch, with the left column (bank_head, bias_enable and
# bank_bias from the bottom up) before slice 0 and bank_tail after the last one. Every
# line of the bank meets its neighbour's by abutment, so the generator draws only the
# port labels, on pads of the metal under them.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box

draw::start sca_bank
set pitch [size pitch]
set cells [draw::count cells]
set b_bias [draw::count b_bias]
set ahead [draw::count f]
set storage [draw::storage_plan]
draw::rename sca_bank$cells

# ---------------------------------------------------------------- placement
set register_height [draw::rail_top sr_cell]
set enable_height [draw::rail_top pc_cell]
set storage_y [expr {$register_height + $enable_height}]

set pieces [list [list bank_head 0 0 xhead] [list bias_enable 0 $register_height xbias_enable] \
    [list bank_bias 0 $storage_y xbias]]
for {set k 0} {$k < $cells} {incr k} {
    lappend pieces [list sca_slice [expr {($k + 1) * $pitch}] 0 xslice$k]
}
set tail_x [expr {($cells + 1) * $pitch}]
lappend pieces [list bank_tail $tail_x 0 xtail]
foreach piece $pieces {
    draw::subcell {*}$piece
}

# ---------------------------------------------------------------- supply bars
# A metal5 bar joins the straps of each supply along the bank, VSS at the bottom edge
# and VDD at the top. With the straps joined only through the rails, the clock edge
# lifted VBIAS by 15 mV and moved the follower sources by up to 9 mV in the RC netlist.
set bar 3.2
set straps [draw::gds_flat [draw::gds_cells [file join [draw::folder] sca_slice.gds]] sca_slice 72 20]
set vss_strap [lindex [lsort -real -index 3 $straps] 0]
set vdd_strap [lindex [lsort -real -index 5 $straps] end]
lassign [lrange $vss_strap 2 5] vss_x0 vss_y0 vss_x1 vss_y1
lassign [lrange $vdd_strap 2 5] vdd_x0 vdd_y0 vdd_x1 vdd_y1
if {$vss_y0 + $bar + 1.6 > $vdd_y0 || $vdd_y1 - $bar - 1.6 < $vss_y1} {
    draw::fail "the supply straps of sca_slice leave no room for the metal5 bars"
}
paint_box metal5 [expr {$pitch + $vss_x0}] $vss_y0 [expr {$cells * $pitch + $vss_x1}] [expr {$vss_y0 + $bar}]
paint_box metal5 [expr {$pitch + $vdd_x0}] [expr {$vdd_y1 - $bar}] [expr {$cells * $pitch + $vdd_x1}] $vdd_y1

# ---------------------------------------------------------------- ports
# the labels of a piece, by name, in the bank's coordinates
proc labels_of {name dx dy} {
    set found [dict create]
    foreach item [draw::gds_ports $name $dx $dy] {
        lassign $item text layer x y
        dict lappend found $text [list $layer $x $y]
    }
    return $found
}

# A port label on a pad of the metal under it. A port labelled in more than one place
# keeps its first index.
set index 0
proc port {name where} {
    global index indices
    lassign $where layer x y
    set type [dict get {68 metal1 69 metal2 70 metal3 71 metal4 72 metal5} $layer]
    if {![info exists indices($name)]} {
        set indices($name) [incr index]
    }
    paint_box $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw::pin $name $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $indices($name)
}
proc one {labels name piece} {
    if {![dict exists $labels $name]} {
        draw::fail "$piece has no label $name"
    }
    lindex [dict get $labels $name] 0
}

set first [labels_of sca_slice $pitch 0]
set last [labels_of sca_slice [expr {$cells * $pitch}] 0]
set head [labels_of bank_head 0 0]
set enable [labels_of bias_enable 0 $register_height]
set bias [labels_of bank_bias 0 $storage_y]
set tail [labels_of bank_tail $tail_x 0]

# right track j enters bias_enable at the left edge with TPREV[b_bias - j]
set right_y [dict get [draw::enable_plan] right_y]

# The order of the schematic's ports. The supplies are labelled on the straps of the
# first and the last slice, so that a bench feeds them from both ends.
port VDD [one $first VDD sca_slice]
port VSS [one $first VSS sca_slice]
port IN [one $tail IN bank_tail]
for {set k [expr {$cells - 1}]} {$k >= 0} {incr k -1} {
    port WT\[$k\] [one [labels_of sca_slice [expr {($k + 1) * $pitch}] 0] WT sca_slice]
}
port VR [one $tail VR bank_tail]
port IREF [one $bias IREF bank_bias]
port CLK [one $head CLK bank_head]
port RST [one $head RST bank_head]
port ALLON [one $enable ALLON bias_enable]
for {set i [expr {$b_bias - 1}]} {$i >= 0} {incr i -1} {
    port TPREV\[$i\] [list 70 0.3 [expr {$register_height + [dict get $right_y [expr {$b_bias - $i}]]}]]
}
port TIN [one $head TIN bank_head]
for {set i [expr {$ahead - 1}]} {$i >= 0} {incr i -1} {
    port TNEXT\[$i\] [one $tail TNEXT$i bank_tail]
}
port TOUT [one $tail TOUT bank_tail]
for {set i [expr {$b_bias - 1}]} {$i >= 0} {incr i -1} {
    port TLAST\[$i\] [one $tail TLAST$i bank_tail]
}
for {set i [expr {$ahead - 1}]} {$i >= 0} {incr i -1} {
    port TFIRST\[$i\] [one $enable TFIRST$i bias_enable]
}
port COL [one $tail COL bank_tail]
port VDD [one $last VDD sca_slice]
port VSS [one $last VSS sca_slice]

draw::finish [expr {$tail_x + $pitch}] [expr {$storage_y + [dict get $storage height]}]
