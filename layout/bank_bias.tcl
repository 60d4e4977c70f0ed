# Magic generator of bank_bias, run from the repository root:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank_bias.tcl
# Writes build/gds/bank_bias.gds, or the folder TUTAM_GDS. Lengths are in um.
#
# The cell stands left of the storage row of slice 0 at that row's height and one pitch
# wide, with the VSS rail, the n-well and the n-tap VDD rail where sca_cell has them.
# VBIAS leaves at the right edge on the height of sca_cell's VBIAS track, between two
# VSS shields that meet sca_cell's. The diode's source leaves beside it on the height of sca_cell's VSS
# track, and joins the rail only at that edge. IREF is at the left end of its track and
# BEN at the bottom edge, on a metal4 riser from the bias pc_cell below. From the bottom
# up: the VSS rail; the switches, the diode between two p-tap columns, and the shield
# tie right of it; the tracks; the PMOS of the inverter under the VDD rail.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box draw::via1_at

draw::start bank_bias
set width [size pitch]
set lmin [size l_min]
set diode_l [size tail_l]
set diode_nf [draw::count tail_nf]

# ---------------------------------------------------------------- rules of the floorplan
set edge 0.3          ;# cell edge to the tracks, taps and devices
set leg 0.6           ;# width of a tap column
set inner 0.6         ;# tap to diffusion
set gap 0.6           ;# diffusion to diffusion between switches
set apart 1.0         ;# diode to the tap columns on either side of it
set track_pitch 0.75
set track_w 0.4
set stub_w 0.2
set riser_pitch 0.7

# ---------------------------------------------------------------- vertical plan
# the heights of sca_cell at the same sizes
set row [draw::storage_plan]
lassign [dict get $row vss] vss_y0 vss_y1
lassign [dict get $row vdd] vdd_y0 vdd_y1
lassign [dict get $row well] well_y0 well_y1
set p_bottom [dict get $row p_bottom]
set height [dict get $row height]
set strap_y [dict get $row tracks n,VSS]
set bias_y [dict get $row tracks n,VBIAS]

# tracks of the NMOS row: IREF, BEN and BENB below the strap, VBIAS between its shields
set track(VSS) $strap_y
set track(IREF) [expr {$strap_y - $track_pitch}]
set track(BEN) [expr {$strap_y - 2 * $track_pitch}]
set track(BENB) [expr {$strap_y - 3 * $track_pitch}]
set track(VBIAS) $bias_y
set shields [list [expr {$bias_y - $track_pitch}] [expr {$bias_y + $track_pitch}]]
set n_top [expr {$track(BENB) - 1.0}]

# tracks of the PMOS, under the n-well
set p_track(BEN) [expr {$well_y0 - 0.8}]
set p_track(BENB) [expr {$p_track(BEN) - $track_pitch}]

# ---------------------------------------------------------------- devices
# Device table: name, width of a finger, length, fingers, the nets of the first two
# columns (columns alternate between them from the left), gate net. A device taller
# than its row is folded into more fingers.
proc fold {device room} {
    lassign $device name w l nf nets gate
    lassign [draw::folded $w $room] count w
    list $name [on_grid $w] $l [expr {$nf * $count}] $nets $gate
}
set n_room [expr {$n_top - $vss_y1 - $inner}]
set p_room [expr {$vdd_y0 - $inner - $p_bottom}]

set switches {}
foreach device [list \
        [list MIN [size logic_wn]        $lmin 1 {VSS BENB}   BEN] \
        [list MSW [size bias_switch_w]   $lmin 1 {IREF VBIAS} BEN] \
        [list MPD [size bias_pulldown_w] $lmin 1 {VBIAS VSS}  BENB]] {
    lappend switches [fold $device $n_room]
}
set inverter [fold [list MIP [size logic_wp] $lmin 1 {VDD BENB} BEN] $p_room]

# The diode is drawn like the tails: tail_nf fingers of the tail length with the source
# in the shared columns. The kit's generator rounds a finger to 10 nm, half up, so the
# finger is rounded here to the nearest 10 nm instead (3.31 um, not 3.32, for 6.625 um).
set diode_w [expr {round([size bias_w] / $diode_nf * 100.0) / 100.0}]
if {$diode_w > $n_room} {
    draw::fail "the diode's fingers of $diode_w um do not fit under the tracks ($n_room um)"
}
set diode [list MD $diode_w $diode_l $diode_nf {VBIAS VSS} VBIAS]

# x of every terminal on a track, for the spans of the tracks
set reach [dict create]
set p_reach [dict create]

# An NMOS device with the top of its diffusion at n_top. Its columns and its gate rise
# to their tracks on metal2, but the columns of the nets in grounded fall to the VSS
# rail on metal1.
proc nmos {device x grounded} {
    global n_top track stub_w vss_y1 reach
    lassign $device name w l nf nets gate
    draw::fet n $name $w $l $nf $x [expr {$n_top - $w - 0.13}] 1 0
    set j 0
    foreach xc [draw::fet_columns $x $l $nf] {
        set net [lindex $nets [expr {$j % [llength $nets]}]]
        incr j
        if {$net in $grounded} {
            paint_box metal1 [expr {$xc - 0.115}] [expr {$vss_y1 - 0.1}] [expr {$xc + 0.115}] [expr {$n_top - $w + 0.1}]
            continue
        }
        via1_at $xc [expr {$n_top - 0.2}]
        draw::stub $xc [expr {$n_top - 0.2}] $track($net) $stub_w
        dict lappend reach $net $xc
    }
    set gates [draw::fet_gates $x $l $nf]
    set xg [lindex $gates 0]
    paint_box metal1 [expr {$xg - 0.23}] [expr {$n_top + 0.16}] [expr {[lindex $gates end] + 0.23}] [expr {$n_top + 0.39}]
    via1_at $xg [expr {$n_top + 0.305}]
    draw::stub $xg [expr {$n_top + 0.275}] $track($gate) $stub_w
    dict lappend reach $gate $xg
    expr {$x + [draw::fet_span $l $nf]}
}

# the PMOS with the bottom of its diffusion at p_bottom, its source up to the VDD rail
proc pmos {device x} {
    global p_bottom p_track stub_w vdd_y0 p_reach
    lassign $device name w l nf nets gate
    draw::fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_bottom - 0.5}] 0 1
    set j 0
    foreach xc [draw::fet_columns $x $l $nf] {
        set net [lindex $nets [expr {$j % [llength $nets]}]]
        incr j
        if {$net eq "VDD"} {
            paint_box metal1 [expr {$xc - 0.115}] [expr {$p_bottom + $w - 0.1}] [expr {$xc + 0.115}] [expr {$vdd_y0 + 0.1}]
            continue
        }
        via1_at $xc [expr {$p_bottom + 0.2}]
        draw::stub $xc [expr {$p_bottom + 0.2}] $p_track($net) $stub_w
        dict lappend p_reach $net $xc
    }
    set gates [draw::fet_gates $x $l $nf]
    set xg [lindex $gates 0]
    paint_box metal1 [expr {$xg - 0.23}] [expr {$p_bottom - 0.435}] [expr {[lindex $gates end] + 0.23}] [expr {$p_bottom - 0.205}]
    via1_at $xg [expr {$p_bottom - 0.35}]
    draw::stub $xg [expr {$p_bottom - 0.32}] $p_track($gate) $stub_w
    dict lappend p_reach $gate $xg
}

# ---------------------------------------------------------------- horizontal plan
# BEN and BENB rise left of the switches, where no VBIAS wire runs
set riser(BEN) [expr {$edge + 0.5}]
set riser(BENB) [expr {$riser(BEN) + $riser_pitch}]
set x [expr {$riser(BENB) + 0.7}]
pmos $inverter $x
foreach device $switches {
    set x [expr {[nmos $device $x {VSS}] + $gap}]
}
set switches_right [expr {$x - $gap}]

# The diode sits between two p-tap columns at the same distance, well apart from the
# switches. Only its source reaches the strap.
set tap_left [expr {$switches_right + $apart}]
set diode_x [expr {$tap_left + $leg + $apart}]
set diode_right [nmos $diode $diode_x {}]
set tap_right [expr {$diode_right + $apart}]
set edge_column [expr {$width - $leg - $edge}]
if {$tap_right + $leg > $edge_column - $apart} {
    draw::fail "the devices need [on_grid [expr {$tap_right + 2 * $leg + $apart + $edge}]] um of the pitch of $width um"
}
draw::tap_strip $tap_left $vss_y1 [expr {$tap_left + $leg}] $n_top mvpsubdiff mvpsubdiffcont
draw::tap_strip $tap_right $vss_y1 [expr {$tap_right + $leg}] $n_top mvpsubdiff mvpsubdiffcont

# A third column reaches the right edge, where it merges with the left leg of
# sca_cell's guard ring, so that no implant gap is left between them (hvi.2a).
draw::tap_strip $edge_column $vss_y1 $width $n_top mvpsubdiff mvpsubdiffcont

# ---------------------------------------------------------------- supplies
draw::rail 0 $vss_y0 $width $vss_y1 $vss_y0 $vss_y1 $leg mvpsubdiff mvpsubdiffcont
draw::tap_strip [expr {$width - $leg}] $vss_y0 $width $vss_y1 mvpsubdiff mvpsubdiffcont
draw::rail 0 $vdd_y0 $width $vdd_y1 $vdd_y0 $vdd_y1 $leg mvnsubdiff mvnsubdiffcont
paint_box nwell 0 $well_y0 $width $well_y1

# The strap meets the rail only at the right edge, where sca_cell's VSS track starts.
# sca_cell ties that track to its ring in every cell, so in a bank the strap still runs
# beside the rail. The shields are tied to the strap beside it.
set junction [expr {$edge_column + $leg / 2}]
via1_at $junction [expr {$n_top - 0.3}]
draw::stub $junction [expr {$n_top - 0.3}] $strap_y $stub_w
set tie [expr {$diode_right + $apart / 2}]
paint_box metal4 [expr {$tie - 0.2}] [expr {$strap_y - 0.2}] [expr {$tie + 0.2}] [expr {[lindex $shields 1] + 0.2}]
foreach y [list $strap_y {*}$shields] {
    draw::via3_at $tie $y
}

# ---------------------------------------------------------------- tracks and risers
lassign [draw::span [dict get $reach VSS]] x0
draw::track metal3 $strap_y [expr {$x0 - 0.3}] $width $track_w
lassign [draw::span [dict get $reach VBIAS]] x0
draw::track metal3 $bias_y [expr {$x0 - 0.3}] $width $track_w
foreach y $shields {
    draw::track metal3 $y [expr {$x0 - 0.6}] $width $track_w
}
lassign [draw::span [dict get $reach IREF]] x0 x1
draw::track metal3 $track(IREF) $edge [expr {$x1 + 0.3}] $track_w
foreach net {BEN BENB} {
    lassign [draw::span [dict get $reach $net]] x0 x1
    draw::track metal3 $track($net) [expr {$riser($net) - 0.3}] [expr {$x1 + 0.3}] $track_w
}

# BEN from the bottom edge, BENB from its track, both up to the PMOS
foreach net {BEN BENB} {
    set x $riser($net)
    set y0 [expr {$net eq "BEN" ? 0 : $track($net) - 0.2}]
    paint_box metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$p_track($net) + 0.2}]
    draw::via3_at $x $track($net)
    draw::via3_at $x $p_track($net)
    lassign [draw::span [dict get $p_reach $net]] x0 x1
    draw::track metal3 $p_track($net) [expr {$x - 0.3}] [expr {$x1 + 0.3}] $track_w
}

# ---------------------------------------------------------------- ports
set index 0
foreach name {VDD VSS IREF BEN VBIAS} {
    incr index
    switch $name {
        VDD {draw::pin VDD metal1 0.2 $vdd_y0 0.6 $vdd_y1 $index}
        VSS {draw::pin VSS metal1 0.2 $vss_y0 0.6 $vss_y1 $index}
        IREF {
            set y $track(IREF)
            draw::pin IREF metal3 [expr {$edge + 0.1}] [expr {$y - $track_w / 2}] [expr {$edge + 0.5}] [expr {$y + $track_w / 2}] $index
        }
        BEN {
            set x $riser(BEN)
            draw::pin BEN metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 $index
        }
        VBIAS {
            draw::pin VBIAS metal3 [expr {$width - 0.5}] [expr {$bias_y - $track_w / 2}] [expr {$width - 0.1}] [expr {$bias_y + $track_w / 2}] $index
        }
    }
}

draw::finish $width $height
