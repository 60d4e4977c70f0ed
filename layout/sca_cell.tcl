# Magic generator of sca_cell, run from the repository root:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_cell.tcl
# Writes build/gds/sca_cell.gds, or the folder TUTAM_GDS. Lengths are in um.
#
# From the bottom up: the NMOS row inside the p+ guard ring, with the MIM capacitor
# over it; the NMOS channel of metal3 tracks, one for each net of the row; the PMOS
# channel; the PMOS row in one n-well under the n-tap VDD rail. Every device terminal
# rises (NMOS) or falls (PMOS) on a metal2 stub to the track of its net in its own
# channel, and a metal4 riser joins the two tracks of a net that both rows use. The
# storage node TP never enters a channel: the drain of MT, the gate of MF and the top
# plate meet on a metal3 island inside the ring.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box draw::paint_cut draw::via1_at

draw::start sca_cell
set pitch [size pitch]
set cap_w [size cap_w]
set cap_l [size cap_l]

# ---------------------------------------------------------------- rules of the floorplan
# The devices, the heights and the rules that set them come from draw::storage_plan,
# because bank_bias stands beside this row at the same heights.
set plan [draw::storage_plan]
foreach key {edge leg inner track_w through nmos pmos n_top cap_y p_bottom height} {
    set $key [dict get $plan $key]
}
set gap 0.6           ;# diffusion to diffusion between devices
set stub_w 0.2

# the series node of the read gate's NAND, which stays in its diffusion
set local {RDM}

# ---------------------------------------------------------------- vertical plan
set ring_x0 $edge
set ring_x1 [expr {$pitch - $edge}]
set row_x0 [expr {$ring_x0 + $leg + $inner}]
lassign [dict get $plan vss] ring_y0
lassign [dict get $plan top_leg] ring_y1 ring_top
lassign [dict get $plan island] island_y0 island_y1
lassign [dict get $plan well] well_y0 well_y1
lassign [dict get $plan vdd] tap_y0 tap_y1
array set nets [dict get $plan nets]
array set track [dict get $plan tracks]

# ---------------------------------------------------------------- drawing
# metal2 stub from (x, y) to the track of net in the channel of row
proc stub {x y row net} {
    global track stub_w reach
    draw::stub $x $y $track($row,$net) $stub_w
    lappend reach($row,$net) $x
}

# gate pads of a device with their nets: all pads on one strap, or one pad for
# each finger of a chain
proc gate_pads {gates nets} {
    if {[llength $nets] == 1} {
        return [list $gates $nets]
    }
    set pads {}
    foreach xg $gates net $nets {
        lappend pads [list $xg] $net
    }
    return $pads
}


set tp_points {}
set x $row_x0
foreach device $nmos {
    lassign $device name w l nf column_nets gate
    set span [draw::fet_span $l $nf]
    if {$x + $span > $ring_x1 - $leg - $inner} {
        draw::fail "the NMOS row does not fit inside the ring at the pitch of $pitch um"
    }
    draw::fet n $name $w $l $nf $x [expr {$n_top - $w - 0.13}] 1 0
    set j 0
    foreach xc [draw::fet_columns $x $l $nf] {
        set net [lindex $column_nets [expr {$j % [llength $column_nets]}]]
        incr j
        if {$net in $local} continue
        set yv [expr {$n_top - 0.2}]
        via1_at $xc $yv
        if {$net eq "TP"} {
            lappend tp_points $xc $yv
        } else {
            stub $xc $yv n $net
        }
    }
    # gate pads strapped on metal1, via1 on the first pad
    set yg [expr {$n_top + 0.275}]
    foreach {pads gate} [gate_pads [draw::fet_gates $x $l $nf] $gate] {
        set xg0 [lindex $pads 0]
        set xg1 [lindex $pads end]
        paint_box metal1 [expr {$xg0 - 0.23}] [expr {$n_top + 0.16}] [expr {$xg1 + 0.23}] [expr {$n_top + 0.39}]
        via1_at $xg0 [expr {$yg + 0.03}]
        if {$gate eq "TP"} {
            lappend tp_points $xg0 [expr {$yg + 0.03}]
        } else {
            stub $xg0 $yg n $gate
        }
    }
    set x [expr {$x + $span + $gap}]
}
set n_right $x

# storage node: metal3 island over MT and MF, metal2 from the drain and the gate
set tp_x0 1e9
set tp_x1 -1e9
foreach {xp yp} $tp_points {
    set tp_x0 [expr {min($tp_x0, $xp)}]
    set tp_x1 [expr {max($tp_x1, $xp)}]
}
set island_x0 [expr {$tp_x0 - 0.4}]
set island_x1 [expr {$tp_x1 + 0.3}]
paint_box metal3 $island_x0 $island_y0 $island_x1 $island_y1
set island_yc [expr {($island_y0 + $island_y1) / 2}]
foreach {xp yp} $tp_points {
    paint_box metal2 [expr {$xp - $stub_w / 2}] $yp [expr {$xp + $stub_w / 2}] $island_yc
    draw::via2_at $xp $island_yc
}

# capacitor right of the island, over the NMOS row
set cap_x [expr {$island_x1 + 1.2}]
set cap_right [expr {$cap_x + $cap_w + 1.86}]
if {$cap_right > $ring_x1 - 0.2} {
    draw::fail "a $cap_w um capacitor does not fit the pitch of $pitch um"
}
box [on_grid $cap_x]um [on_grid $cap_y]um [on_grid $cap_x]um [on_grid $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C w $cap_w l $cap_l

# Top plate on metal4 out to the island, through via3. The plate's top edge lies
# below the island for a short capacitor and above it for a tall one.
set plate_y1 [expr {$cap_y + $cap_l + 0.005}]
paint_box metal4 [expr {$island_x0 + 0.1}] [expr {$plate_y1 - 0.8}] [expr {$cap_x + 1.0}] $plate_y1
paint_box metal4 [expr {$island_x0 + 0.1}] [expr {min($plate_y1 - 0.8, $island_y0)}] \
    [expr {$island_x0 + 0.7}] [expr {max($plate_y1, $island_y1 - 0.05)}]
paint_cut via3 [expr {$island_x0 + 0.4}] $island_yc 0.16

# bottom plate: the generator's metal4 strip at the right edge rises to the BP track
set strip_x0 [expr {$cap_x + $cap_w + 1.36}]
set strip_x1 [expr {$cap_x + $cap_w + 1.84}]
paint_box metal4 $strip_x0 [expr {$cap_y + $cap_l}] $strip_x1 [expr {$track(p,BP) + 0.2}]
foreach row {n p} {
    paint_cut via3 [expr {($strip_x0 + $strip_x1) / 2}] $track($row,BP) 0.16
    lappend reach($row,BP) [expr {$strip_x0 - 0.1}] [expr {$strip_x1 + 0.1}]
}

# PMOS row, gate pads and stubs below
set x $row_x0
foreach device $pmos {
    lassign $device name w l nf column_nets gate
    set span [draw::fet_span $l $nf]
    if {$x + $span > $ring_x1 - 1.0} {
        draw::fail "the PMOS row does not fit the pitch of $pitch um"
    }
    draw::fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_bottom - 0.5}] 0 1
    set j 0
    foreach xc [draw::fet_columns $x $l $nf] {
        set net [lindex $column_nets [expr {$j % [llength $column_nets]}]]
        incr j
        set yv [expr {$p_bottom + 0.2}]
        via1_at $xc $yv
        stub $xc $yv p $net
    }
    set yg [expr {$p_bottom - 0.32}]
    foreach {pads gate} [gate_pads [draw::fet_gates $x $l $nf] $gate] {
        set xg0 [lindex $pads 0]
        set xg1 [lindex $pads end]
        paint_box metal1 [expr {$xg0 - 0.23}] [expr {$p_bottom - 0.435}] [expr {$xg1 + 0.23}] [expr {$p_bottom - 0.205}]
        via1_at $xg0 [expr {$yg - 0.03}]
        stub $xg0 $yg p $gate
    }
    set x [expr {$x + $span + $gap + 0.36}]
}
# the n-well runs edge to edge, so that it merges with the next slice's (nwell.8)
paint_box nwell 0 $well_y0 $pitch $well_y1

# Guard ring of p+ tap legs. The side legs reach the cell's side edges, so that the
# legs of two cells side by side merge into one strip and no implant gap is left
# between them (hvi.2a, psdm.1); each cell's ring stays closed. The metal1 of the
# bottom leg goes down to the bottom edge, onto the VSS rail of pc_cell below.
draw::tap_strip 0 $ring_y0 $pitch [expr {$ring_y0 + $leg}] mvpsubdiff mvpsubdiffcont
draw::tap_strip 0 $ring_y1 $pitch $ring_top mvpsubdiff mvpsubdiffcont
draw::tap_strip 0 $ring_y0 [expr {$ring_x0 + $leg}] $ring_top mvpsubdiff mvpsubdiffcont
draw::tap_strip [expr {$ring_x1 - $leg}] $ring_y0 $pitch $ring_top mvpsubdiff mvpsubdiffcont
paint_box metal1 0 0 $pitch [expr {$ring_y0 + $leg}]

# n-tap VDD rail over the PMOS row, its metal1 from edge to edge
draw::tap_strip [expr {$row_x0 - 0.05}] $tap_y0 [expr {$ring_x1 - 0.4}] $tap_y1 mvnsubdiff mvnsubdiffcont
paint_box metal1 0 $tap_y0 $pitch $tap_y1

# metal4 risers from the left for the nets of both rows
set x [expr {$ring_x0 + 0.5}]
foreach net $nets(p) {
    if {$net eq "BP"} continue
    paint_box metal4 [expr {$x - 0.2}] [expr {$track(n,$net) - 0.2}] [expr {$x + 0.2}] [expr {$track(p,$net) + 0.2}]
    foreach row {n p} {
        draw::via3_at $x $track($row,$net)
        lappend reach($row,$net) $x
    }
    set x [expr {$x + 0.7}]
}

# the shields of VBIAS join the VSS track on a metal4 riser at the left, under the
# risers of the two rows' nets
set x [expr {$ring_x0 + 0.5}]
paint_box metal4 [expr {$x - 0.2}] [expr {$track(n,VSS) - 0.2}] [expr {$x + 0.2}] [expr {$track(n,SHIELD1) + 0.2}]
foreach net {VSS SHIELD0 SHIELD1} {
    draw::via3_at $x $track(n,$net)
}

# the ring and the n-tap rail reach their tracks at the right edge
set x_rail [expr {$ring_x1 - $leg / 2}]
via1_at $x_rail [expr {$ring_top - $leg / 2}]
stub $x_rail [expr {$ring_top - $leg / 2}] n VSS
set x_tap [expr {$ring_x1 - 0.8}]
via1_at $x_tap [expr {($tap_y0 + $tap_y1) / 2}]
stub $x_tap [expr {($tap_y0 + $tap_y1) / 2}] p VDD

# Channel tracks. The nets that run the length of the bank reach both side edges. The
# others span their stubs and risers, which keeps the wiring on the follower source and
# the column low; EN and RD run on to the right, where their columns from the rows below
# land, and the ports reach the left end.
foreach row {n p} {
    foreach net $nets($row) {
        set y $track($row,$net)
        if {$net in $through} {
            draw::track metal3 $y 0 $pitch $track_w
            continue
        }
        set xs $reach($row,$net)
        if {$row eq "n" && $net in {IN WT VR VBIAS EN RD COL}} {
            lappend xs $edge
        }
        if {$net in {EN RD}} {
            lappend xs [expr {$pitch - $edge}]
        }
        lassign [draw::span $xs] x0 x1
        draw::track metal3 $y [expr {max($edge, $x0 - 0.3)}] [expr {min($pitch - $edge, $x1 + 0.3)}] $track_w
    }
}

# ports: signals on their tracks at the left end, supplies on their rails
set index 0
foreach name {VDD VSS IN WT VR VBIAS EN RD COL} {
    incr index
    switch $name {
        VDD {set y0 $tap_y0; set y1 $tap_y1; set layer metal1}
        VSS {set y0 $ring_y0; set y1 [expr {$ring_y0 + $leg}]; set layer metal1}
        default {
            set y0 [expr {$track(n,$name) - $track_w / 2}]
            set y1 [expr {$track(n,$name) + $track_w / 2}]
            set layer metal3
        }
    }
    set x0 [expr {$name eq "VDD" ? $row_x0 : $edge + 0.1}]
    draw::pin $name $layer $x0 $y0 [expr {$x0 + 0.4}] $y1 $index
}

draw::finish $pitch $height
