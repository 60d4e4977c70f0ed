# Magic generator of sca_cell, run from the repository root:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_cell.tcl
# Writes build/gds/sca_cell.gds. Lengths are in um.
#
# From the bottom up: the NMOS row inside the p+ guard ring, with the MIM capacitor
# over it; the NMOS channel of metal3 tracks, one for each net of the row; the PMOS
# channel; the PMOS row in one n-well under the n-tap VDD rail. Every device terminal
# rises (NMOS) or falls (PMOS) on a metal2 stub to the track of its net in its own
# channel, and a metal4 riser joins the two tracks of a net that both rows use. The
# storage node TP never enters a channel: the drain of MT, the gate of MF and the top
# plate meet on a metal3 island inside the ring.

source [file join [pwd] tutam sizes.tcl]

if {![info exists env(TUTAM_SIZES)]} {
    puts stderr "sca_cell.tcl: set TUTAM_SIZES to the sizes file"
    exit 1
}
if {[catch {tutam::read_sizes $env(TUTAM_SIZES)} sizes]} {
    puts stderr "sca_cell.tcl: $sizes"
    exit 1
}
proc size {key} {
    global sizes env
    if {[catch {tutam::size $sizes $key $env(TUTAM_SIZES)} value]} {
        puts stderr "sca_cell.tcl: $value"
        exit 1
    }
    return $value
}

set cell sca_cell
set pitch [size pitch]
set cap_w [size cap_w]
set cap_l [size cap_l]
set lmin [size l_min]

# grid of 5 nm
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# contact cut layers drawn as squares around a centre
proc paint_cut {layer x y {half 0.13}} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------- rules of the floorplan
set edge 0.3          ;# cell edge to the guard ring and to the track ends
set leg 0.6           ;# width of a guard-ring leg and of the rails
set inner 0.6         ;# guard ring or tap to diffusion
set gap 0.6           ;# diffusion to diffusion between devices
set track_pitch 0.75
set track_w 0.4
set stub_w 0.2

# tracks of the two channels, from the bottom; VSS lowest and VDD highest so that
# their stubs to the ring and to the n-tap rail cross no other track
set nets(n) {VSS VR TW TD VBIAS IN BP WT WTB WTD EN RD RDB COL SRC VDD}
set nets(p) {IN BP WT WTB WTD EN RD RDB COL SRC VDD}

# device table: name, width of a finger, length, fingers, the nets of the first two
# columns (columns alternate between them from the left), gate net
set nmos [list \
    [list MT   [size top_w]                                    $lmin         1                 {VR TP}   WT] \
    [list MF   [expr {[size follower_w] / [size follower_nf]}] $lmin         [size follower_nf] {SRC VDD} TP] \
    [list ME   [expr {[size enable_w] / [size enable_nf]}]     $lmin         [size enable_nf]  {SRC TW}  EN] \
    [list MEW  [expr {[size enable_w] / [size enable_nf]}]     $lmin         [size enable_nf]  {TD TW}   WTB] \
    [list MTL  [expr {[size tail_w] / [size tail_nf]}]         [size tail_l] [size tail_nf]    {TD VSS}  VBIAS] \
    [list MRN  [expr {[size read_wn] / [size read_nf]}]        $lmin         [size read_nf]    {SRC COL} RD] \
    [list MBN  [size bot_wn]                                   $lmin         1                 {IN BP}   WTD] \
    [list MI1N [size inv_wn]                                   $lmin         1                 {VSS WTB} WT] \
    [list MI2N [size inv_wn]                                   $lmin         1                 {VSS WTD} WTB] \
    [list MI3N [size inv_wn]                                   $lmin         1                 {VSS RDB} RD] \
]
set pmos [list \
    [list MC   [size clamp_w]                                  $lmin         1                 {VDD SRC} EN] \
    [list MCW  [size clamp_w]                                  $lmin         1                 {VDD SRC} WTB] \
    [list MRP  [expr {[size read_wp] / [size read_nf]}]        $lmin         [size read_nf]    {SRC COL} RDB] \
    [list MBP  [size bot_wp]                                   $lmin         1                 {IN BP}   WTB] \
    [list MPU  [size pullup_w]                                 $lmin         1                 {VDD BP}  WTD] \
    [list MI1P [size inv_wp]                                   $lmin         1                 {VDD WTB} WT] \
    [list MI2P [size inv_wp]                                   $lmin         1                 {VDD WTD} WTB] \
    [list MI3P [size inv_wp]                                   $lmin         1                 {VDD RDB} RD] \
]

# ---------------------------------------------------------------- vertical plan
set ring_x0 $edge
set ring_x1 [expr {$pitch - $edge}]
set ring_y0 $edge
set row_x0 [expr {$ring_x0 + $leg + $inner}]

# NMOS diffusions share their top edge; the tallest sits on the ring's inner gap
set n_tall 0
foreach device $nmos {
    set n_tall [expr {max($n_tall, [lindex $device 1])}]
}
set n_top [expr {$ring_y0 + $leg + $inner + $n_tall}]

# the capacitor: metal3 plate of (cap_w + 1.86) by (cap_l + 0.4) from the kit generator
set cap_y [expr {$ring_y0 + $leg + 0.1}]
set cap_top [expr {$cap_y + $cap_l + 0.4}]

# the storage-node island sits beside the capacitor, above the gate pads
set island_y0 [expr {$n_top + 0.5}]
set island_y1 [expr {$island_y0 + 0.6}]

set ring_y1 [expr {max($cap_top, $island_y1, $n_top + 0.6) + 0.5}]
set ring_top [expr {$ring_y1 + $leg}]

set y [expr {$ring_top + 0.5 + $track_w / 2}]
foreach row {n p} {
    foreach net $nets($row) {
        set track($row,$net) $y
        set y [expr {$y + $track_pitch}]
    }
}
set channel_top [expr {$y - $track_pitch + $track_w / 2}]

# PMOS diffusions share their bottom edge, 0.5 above the n-well edge
set well_y0 [expr {$channel_top + 0.6}]
set p_bottom [expr {$well_y0 + 0.5}]
set p_tall 0
foreach device $pmos {
    set p_tall [expr {max($p_tall, [lindex $device 1])}]
}
set tap_y0 [expr {$p_bottom + $p_tall + $inner}]
set tap_y1 [expr {$tap_y0 + $leg}]
set well_y1 [expr {$tap_y1 + 0.4}]
set height [expr {$well_y1 + $edge}]

# ---------------------------------------------------------------- drawing
tech unlock *
cellname delete $cell
load $cell -quiet
box 0 0 0 0

# metal2 stub from (x, y) to the track of net, with a via2 on the track
proc stub {x y row net} {
    global track stub_w
    set yt $track($row,$net)
    paint_box metal2 [expr {$x - $stub_w / 2}] [expr {min($y, $yt)}] [expr {$x + $stub_w / 2}] [expr {max($y, $yt)}]
    paint_box metal2 [expr {$x - 0.14}] [expr {$yt - 0.185}] [expr {$x + 0.14}] [expr {$yt + 0.185}]
    paint_cut via2 $x $yt 0.14
}

# via1 from a metal1 column or pad at (x, y), metal2 pad a little taller than wide
proc via1_at {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_cut via1 $x $y 0.13
}

# place a device with the lower left corner of its bounding box at (x, y).
# Magic names a generated cell by a 30-bit hash of its parameters, and two sets can
# share a name: here "w 6.0 nf 2" and "w 2.0 nf 1" did, and the second device was drawn
# into the first one's cell. A shared name for different parameters stops the run.
proc place_fet {kind name w l nf x y topc botc} {
    global generated
    set parameters [list w [format %g $w] l [format %g $l] nf $nf topc $topc botc $botc]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name {*}$parameters guard 0
    set def [instance list celldef $name]
    if {[dict exists $generated $def] && [dict get $generated $def] ne "$kind $parameters"} {
        puts stderr "sca_cell.tcl: Magic named two different devices $def ($name: $kind $parameters)"
        exit 1
    }
    dict set generated $def "$kind $parameters"
}
set generated [dict create]

set tp_points {}
set x $row_x0
foreach device $nmos {
    lassign $device name w l nf column_nets gate
    set step [expr {$l + 0.29}]
    set span [expr {$nf * $step + 0.29}]
    place_fet n $name $w $l $nf $x [expr {$n_top - $w - 0.13}] 1 0
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $column_nets [expr {$j % 2}]]
        set xc [expr {$x + 0.145 + $j * $step}]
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
    set xg0 [expr {$x + 0.29 + $l / 2}]
    set xg1 [expr {$xg0 + ($nf - 1) * $step}]
    paint_box metal1 [expr {$xg0 - 0.23}] [expr {$n_top + 0.16}] [expr {$xg1 + 0.23}] [expr {$n_top + 0.39}]
    via1_at $xg0 [expr {$yg + 0.03}]
    if {$gate eq "TP"} {
        lappend tp_points $xg0 [expr {$yg + 0.03}]
    } else {
        stub $xg0 $yg n $gate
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
    paint_box metal2 [expr {$xp - 0.14}] [expr {$island_yc - 0.185}] [expr {$xp + 0.14}] [expr {$island_yc + 0.185}]
    paint_cut via2 $xp $island_yc 0.14
}

# capacitor right of the island, over the NMOS row
set cap_x [expr {$island_x1 + 1.2}]
set cap_right [expr {$cap_x + $cap_w + 1.86}]
if {$cap_right > $ring_x1 - 0.2} {
    puts stderr "sca_cell.tcl: a $cap_w um capacitor does not fit the pitch of $pitch um"
    exit 1
}
box [on_grid $cap_x]um [on_grid $cap_y]um [on_grid $cap_x]um [on_grid $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C w $cap_w l $cap_l

# top plate on metal4 out to the island, down through via3
set plate_y1 [expr {$cap_y + $cap_l + 0.005}]
paint_box metal4 [expr {$island_x0 + 0.1}] [expr {$plate_y1 - 0.8}] [expr {$cap_x + 1.0}] $plate_y1
paint_box metal4 [expr {$island_x0 + 0.1}] [expr {$plate_y1 - 0.8}] [expr {$island_x0 + 0.7}] [expr {$island_y1 - 0.05}]
paint_cut via3 [expr {$island_x0 + 0.4}] $island_yc 0.16

# bottom plate: the generator's metal4 strip at the right edge rises to the BP track
set strip_x0 [expr {$cap_x + $cap_w + 1.36}]
set strip_x1 [expr {$cap_x + $cap_w + 1.84}]
paint_box metal4 $strip_x0 [expr {$cap_y + $cap_l}] $strip_x1 [expr {$track(p,BP) + 0.2}]
foreach row {n p} {
    paint_cut via3 [expr {($strip_x0 + $strip_x1) / 2}] $track($row,BP) 0.16
}

# PMOS row, gate pads and stubs below
set x $row_x0
foreach device $pmos {
    lassign $device name w l nf column_nets gate
    set step [expr {$l + 0.29}]
    set span [expr {$nf * $step + 0.29}]
    if {$x + $span > $ring_x1 - 1.0} {
        puts stderr "sca_cell.tcl: the PMOS row does not fit the pitch of $pitch um"
        exit 1
    }
    place_fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_bottom - 0.5}] 0 1
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $column_nets [expr {$j % 2}]]
        set xc [expr {$x + 0.145 + $j * $step}]
        set yv [expr {$p_bottom + 0.2}]
        via1_at $xc $yv
        stub $xc $yv p $net
    }
    set yg [expr {$p_bottom - 0.32}]
    set xg0 [expr {$x + 0.29 + $l / 2}]
    set xg1 [expr {$xg0 + ($nf - 1) * $step}]
    paint_box metal1 [expr {$xg0 - 0.23}] [expr {$p_bottom - 0.435}] [expr {$xg1 + 0.23}] [expr {$p_bottom - 0.205}]
    via1_at $xg0 [expr {$yg - 0.03}]
    stub $xg0 $yg p $gate
    set x [expr {$x + $span + $gap + 0.36}]
}
paint_box nwell [expr {$row_x0 - 0.4}] $well_y0 $ring_x1 $well_y1

# guard ring: p+ tap legs with contacts on li and metal1
proc tap_leg {x0 y0 x1 y1 diff contact} {
    paint_box $diff $x0 $y0 $x1 $y1
    paint_box locali $x0 $y0 $x1 $y1
    paint_box metal1 $x0 $y0 $x1 $y1
    set inset 0.2
    paint_box $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    paint_box mcon [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}
tap_leg $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $leg}] mvpsubdiff mvpsubdiffcont
tap_leg $ring_x0 $ring_y1 $ring_x1 $ring_top mvpsubdiff mvpsubdiffcont
tap_leg $ring_x0 $ring_y0 [expr {$ring_x0 + $leg}] $ring_top mvpsubdiff mvpsubdiffcont
tap_leg [expr {$ring_x1 - $leg}] $ring_y0 $ring_x1 $ring_top mvpsubdiff mvpsubdiffcont

# n-tap VDD rail over the PMOS row
tap_leg [expr {$row_x0 - 0.05}] $tap_y0 [expr {$ring_x1 - 0.4}] $tap_y1 mvnsubdiff mvnsubdiffcont

# channel tracks, and metal4 risers from the left for the nets of both rows
foreach row {n p} {
    foreach net $nets($row) {
        set y $track($row,$net)
        paint_box metal3 $edge [expr {$y - $track_w / 2}] [expr {$pitch - $edge}] [expr {$y + $track_w / 2}]
    }
}
set x [expr {$ring_x0 + 0.5}]
foreach net $nets(p) {
    if {$net eq "BP"} continue
    paint_box metal4 [expr {$x - 0.2}] [expr {$track(n,$net) - 0.2}] [expr {$x + 0.2}] [expr {$track(p,$net) + 0.2}]
    foreach row {n p} {
        paint_box metal3 [expr {$x - 0.22}] [expr {$track($row,$net) - 0.22}] [expr {$x + 0.22}] [expr {$track($row,$net) + 0.22}]
        paint_cut via3 $x $track($row,$net) 0.16
    }
    set x [expr {$x + 0.7}]
}

# the ring and the n-tap rail reach their tracks at the right edge
set x_rail [expr {$ring_x1 - $leg / 2}]
via1_at $x_rail [expr {$ring_top - $leg / 2}]
stub $x_rail [expr {$ring_top - $leg / 2}] n VSS
set x_tap [expr {$ring_x1 - 0.8}]
via1_at $x_tap [expr {($tap_y0 + $tap_y1) / 2}]
stub $x_tap [expr {($tap_y0 + $tap_y1) / 2}] p VDD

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
    box [on_grid $x0]um [on_grid $y0]um [on_grid [expr {$x0 + 0.4}]]um [on_grid $y1]um
    label $name c $layer
    port make $index
}

box 0 0 0 0
select top cell
puts "sca_cell: [on_grid $pitch] um by [on_grid $height] um"
drc check
drc catchup
set errors [drc listall count total]
puts "sca_cell: Magic DRC $errors"
foreach {why boxes} [drc listall why] {
    puts "DRC: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 5] {puts "DRC:   [lmap v $b {expr {$v / 200.0}}]"}
}
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
