# Magic generator of sca_slice, run from the repository root after its three rows:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_slice.tcl
# Writes build/gds/sca_slice.gds, or the folder TUTAM_GDS, from sr_cell.gds, pc_cell.gds
# and sca_cell.gds there. Lengths are in um.
#
# The three rows abut from the bottom up: sr_cell, pc_cell, sca_cell. Two metal5 straps
# join the rails of each supply, VSS on the left and VDD on the right, and a metal4
# riser at the right joins the RST tracks of the register and enable rows. EN and RD
# rise to sca_cell on metal4 columns.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box

draw::start sca_slice
set pitch [size pitch]
set storage [draw::storage_plan]
set strap 0.8         ;# half-width of a metal5 strap and of its via4 pad
set strap_space 1.6   ;# metal5 to metal5
set riser_half 0.2

# ---------------------------------------------------------------- rows
set rows {sr_cell pc_cell sca_cell}
set y 0
foreach row $rows id {xreg xpc xcell} {
    set base($row) $y
    draw::subcell $row 0 $y $id
    if {$row ne "sca_cell"} {
        set y [expr {$y + [draw::rail_top $row]}]
    }
}
set height [expr {$base(sca_cell) + [dict get $storage height]}]

# ports of the rows, in the slice's coordinates
foreach row $rows {
    foreach item [draw::gds_ports $row 0 $base($row)] {
        lassign $item name layer x y
        lappend ports($row,$name) [list $layer $x $y]
    }
}
proc row_port {row name} {
    global ports
    if {![info exists ports($row,$name)]} {
        draw::fail "$row has no port $name"
    }
    lindex $ports($row,$name) 0
}

# The metal of the rows, and of the slices on either side, which the straps, their via
# stacks and the riser must clear.
array set boxes [draw::stack_metal [list sr_cell $base(sr_cell) pc_cell $base(pc_cell) sca_cell $base(sca_cell)] $pitch]

# ---------------------------------------------------------------- EN and RD columns
# straight up on metal4 from the top edge of the row that drives them to their tracks
# in sca_cell, where pc_cell and sr_cell left them room
foreach {net row start} [list EN pc_cell $base(sca_cell) RD sr_cell $base(pc_cell)] {
    lassign [row_port $row $net] layer x
    lassign [row_port sca_cell $net] layer track_x track_y
    if {$layer != 70} {
        draw::fail "sca_cell has no $net port on its metal3 track"
    }
    paint_box metal4 [expr {$x - $riser_half}] [expr {$start - 0.4}] [expr {$x + $riser_half}] [expr {$track_y + 0.2}]
    draw::via3_at $x $track_y
    foreach shift [list [expr {-$pitch}] 0 $pitch] {
        lappend boxes(71) [list [expr {$x - $riser_half + $shift}] [expr {$start - 0.4}] \
            [expr {$x + $riser_half + $shift}] [expr {$track_y + 0.2}]]
    }
}

# ---------------------------------------------------------------- RST riser
# the rightmost column of metal4 free from the register row's RST track to the enable row's
lassign [row_port sr_cell RST] layer x reset_low
lassign [row_port pc_cell RST] layer x reset_high
set free [draw::free_columns $boxes(71) [expr {$reset_low - 0.22}] [expr {$reset_high + 0.22}] \
    $riser_half 0.3 0.5 [expr {$pitch - 0.5}]]
if {$free eq ""} {
    draw::fail "no free metal4 column joins the RST tracks of sr_cell and pc_cell"
}
set reset_x [expr {floor([lindex $free end 1] * 200.0) / 200.0}]
paint_box metal4 [expr {$reset_x - $riser_half}] [expr {$reset_low - 0.22}] \
    [expr {$reset_x + $riser_half}] [expr {$reset_high + 0.22}]
draw::via3_at $reset_x $reset_low
draw::via3_at $reset_x $reset_high
foreach shift [list [expr {-$pitch}] 0 $pitch] {
    lappend boxes(71) [list [expr {$reset_x - $riser_half + $shift}] [expr {$reset_low - 0.22}] \
        [expr {$reset_x + $riser_half + $shift}] [expr {$reset_high + 0.22}]]
}

# ---------------------------------------------------------------- supply straps
# The via stacks sit on the rails at the row boundaries, or as close to the slice's
# edge as the metal5 pad allows. A stack takes a column where metal2 to metal4 are free.
set rails(VSS) [list [expr {$strap}] [expr {$base(sca_cell) - 0.15}]]
lassign [dict get $storage vdd] vdd_y0 vdd_y1
set rails(VDD) [list $base(pc_cell) [expr {min($base(sca_cell) + ($vdd_y0 + $vdd_y1) / 2, $height - $strap)}]]
if {[lindex $rails(VDD) 1] - 0.16 < $base(sca_cell) + $vdd_y0} {
    draw::fail "the VDD rail of sca_cell lies too close to its top edge for a via stack"
}
proc stack_columns {y} {
    global boxes pitch
    draw::stack_columns [array get boxes] $y 0.8 [expr {$pitch - 0.8}]
}

# VDD takes the rightmost column free at both its rails, VSS the leftmost one that keeps
# metal5 spacing from VDD's strap here and in the next slices
set free [draw::common [stack_columns [lindex $rails(VDD) 0]] [stack_columns [lindex $rails(VDD) 1]]]
if {$free eq ""} {
    draw::fail "no column is free for the VDD via stacks"
}
set strap_x(VDD) [expr {floor([lindex $free end 1] * 200.0) / 200.0}]
set away [expr {2 * $strap + $strap_space}]
set free [draw::common [stack_columns [lindex $rails(VSS) 0]] [stack_columns [lindex $rails(VSS) 1]]]
set free [draw::common $free [list \
    [list [expr {$strap_x(VDD) + $away - $pitch}] [expr {$strap_x(VDD) - $away}]]]]
if {$free eq ""} {
    draw::fail "no column is free for the VSS via stacks"
}
set strap_x(VSS) [expr {ceil([lindex $free 0 0] * 200.0) / 200.0}]

foreach net {VSS VDD} {
    set x $strap_x($net)
    lassign $rails($net) y0 y1
    foreach y $rails($net) {
        draw::via_stack $x $y
    }
    paint_box metal5 [expr {$x - $strap}] [expr {$y0 - $strap}] [expr {$x + $strap}] [expr {$y1 + $strap}]
}

# ---------------------------------------------------------------- EN shield
# EN and RD of this slice fall while the next cell is read. In the RC netlist the EN
# column coupled 0.12 fF into that cell's top plate 6 um away, a 1 mV step on the
# stored level, and at 100 fF the RD column 0.15 fF, so a VSS column on metal4 stands
# right of both, dropped to the VSS rail under sca_cell by a via stack without its
# metal4 pad.
lassign [row_port pc_cell EN] layer en_x
lassign [row_port sr_cell RD] layer rd_x
set columns_x [expr {max($en_x, $rd_x)}]
lassign [row_port sca_cell EN] layer track_x en_y
set shield_y [lindex $rails(VSS) 1]
set shield_top [expr {$en_y + 0.2}]
set free [draw::free_columns $boxes(71) [expr {$shield_y - 0.2}] $shield_top $riser_half 0.3 $columns_x [expr {$pitch - 0.5}]]
foreach {layer half} {69 0.2 70 0.3} {
    set free [draw::common $free [draw::free_columns $boxes($layer) [expr {$shield_y - $half}] \
        [expr {$shield_y + $half}] $half 0.3 $columns_x [expr {$pitch - 0.5}]]]
}
if {$free eq ""} {
    draw::fail "no free metal4 column right of EN and RD for their shield"
}
set shield_x [expr {ceil([lindex $free 0 0] * 200.0) / 200.0}]
draw::via1_at $shield_x $shield_y
draw::via2_at $shield_x $shield_y
paint_box metal3 [expr {$shield_x - 0.3}] [expr {$shield_y - 0.22}] [expr {$shield_x + 0.3}] [expr {$shield_y + 0.22}]
draw::via3_at $shield_x $shield_y
paint_box metal4 [expr {$shield_x - $riser_half}] [expr {$shield_y - 0.2}] [expr {$shield_x + $riser_half}] $shield_top

# ---------------------------------------------------------------- ports
# each on a pad of the row's metal under it, so that it joins the row's net
set index 0
foreach {name row} {VDD - VSS - IN sca_cell WT sca_cell VR sca_cell VBIAS sca_cell CLK sr_cell
    RST sr_cell ALLON pc_cell D sr_cell A pc_cell B pc_cell Q sr_cell COL sca_cell} {
    incr index
    if {$row eq "-"} {
        set x $strap_x($name)
        set y [expr {[lindex $rails($name) 0] + 2.0}]
        paint_box metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        draw::pin $name metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] $index
        continue
    }
    lassign [row_port $row $name] layer x y
    set type [dict get {68 metal1 69 metal2 70 metal3 71 metal4} $layer]
    paint_box $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw::pin $name $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}

draw::finish $pitch $height
