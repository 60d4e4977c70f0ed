# Magic generator of sr_cell, run from the repository root after sca_cell:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sr_cell.tcl
# Writes build/gds/sr_cell.gds, or the folder TUTAM_GDS, and reads sca_cell.gds there.
# Lengths are in um.
#
# From the bottom up: the p-tap VSS rail; the long pull-down MRANA alone at the right;
# the NMOS row; the NMOS channel of metal3 tracks; the PMOS channel; the PMOS row in
# an n-well under the n-tap VDD rail. Each row is a few chains of fingers that share
# their diffusion, so a series node never leaves it. Every other terminal rises (NMOS)
# or falls (PMOS) on a metal2 stub to its net's track in its own channel, and a metal4
# riser joins the two tracks of a net. CLK, RST and the token track (D from the left,
# Q to the right) run the full width, and the risers of Q and RD go on to the top edge.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box draw::via1_at

draw::start sr_cell
set pitch [size pitch]
set lmin [size l_min]
set wn [size logic_wn]
set wp [size logic_wp]
set delay_l [size read_delay_l]

# ---------------------------------------------------------------- rules of the floorplan
set margin 0.6        ;# cell edge to diffusion, and the taps' inset from the sides
set rail 1.2          ;# width of the metal1 rails
set leg 0.6           ;# width of a tap strip
set tap_edge 0.4      ;# cell edge to the tap strip under a rail
set inner 0.6         ;# tap to diffusion
set gap 0.6           ;# diffusion to diffusion between devices
set track_pitch 0.75
set track_w 0.4
set stub_w 0.2
set riser_pitch 0.7
set track_gap 0.6     ;# end to end of two nets on one track

# The read driver is folded to fingers no wider than the logic, so that its fingers
# stand in the rows beside the chains.
lassign [draw::folded [size buffer_wn] $wn] fold_n driver_wn
lassign [draw::folded [size buffer_wp] $wp] fold_p driver_wp

# device tables
set nmos [list \
    [list NLATCH $wn $lmin {RSTB RST VSS D MIN CLKB M1 CLKI MFN M2 VSS RST M2 M1 VSS M1 SIN CLKI S1 CLKB SFN S2 VSS RSTB S3 S1 S2}] \
    [list NCLOCK $wn $lmin {CLKI CLKB VSS CLK CLKB}] \
    [list NQ $wn $lmin {VSS S2 Q}] \
    [list NDRIVE $driver_wn $lmin [draw::folded_nets RD RDB VSS $fold_n]] \
]
set pmos [list \
    [list PLATCH $wp $lmin {RSTB RST VDD D MIP CLKI M1 CLKB MFP M2 VDD M1 SIP CLKB S1 CLKI SFP S2 VDD RSTB S2 S1 VDD RST M3 M1 M2}] \
    [list PCLOCK $wp $lmin {CLKI CLKB VDD CLK CLKB}] \
    [list PQ $wp $lmin {Q S2 VDD Q RDB}] \
    [list PDRIVE $driver_wp $lmin [draw::folded_nets RD RDB VDD $fold_p]] \
]

# MRANA, too long for the NMOS row
set delay_nets {VSS Q RDB}

# series nodes, which stay in their diffusion
set local {MIN MFN SIN SFN S3 MIP MFP SIP SFP M3}

# ---------------------------------------------------------------- horizontal plan
# Device x is the left edge of its diffusion. The rows start at the left margin, and
# MRANA ends at the right margin under the free end of the NMOS row.
lassign [draw::place $nmos $margin $gap] nmos_row n_end
lassign [draw::place $pmos $margin $gap] pmos_row p_end
if {max($n_end, $p_end) > $pitch - $margin} {
    draw::fail "the rows need [on_grid [expr {max($n_end, $p_end) + $margin}]] um of the pitch of $pitch um"
}
set delay_x [expr {$pitch - $margin - [draw::fet_span $delay_l 1]}]
set delay_row [list [list NDELAY $wn $delay_l 1 $delay_nets $delay_x]]
lassign [draw::fet_columns $delay_x $delay_l 1] delay_source delay_drain

# MRANA's drain and gate rise beside the NMOS row, the gate near the poly's right end
set delay_gate [expr {$delay_x + 0.29 + max($delay_l / 2, $delay_l - 0.35)}]
if {$delay_gate < $n_end + 0.5} {
    draw::fail "MRANA of L = $delay_l um leaves no room beside the NMOS row"
}

# stub positions of each net in each channel
set stubs(n) [draw::stubs $nmos_row [concat $local VDD VSS]]
set stubs(p) [draw::stubs $pmos_row [concat $local VDD VSS]]
dict lappend stubs(n) RDB $delay_drain
dict lappend stubs(n) Q $delay_gate

# ---------------------------------------------------------------- risers
foreach net [dict keys $stubs(n)] {
    if {![dict exists $stubs(p) $net]} {
        draw::fail "$net has no PMOS terminal"
    }
}
# RD goes on straight up through pc_cell to its track in sca_cell
set windows [dict create RD [draw::storage_window RD [expr {$pitch - $margin}]]]
set risers [draw::risers $stubs(n) $stubs(p) $margin [expr {$pitch - $margin}] $riser_pitch {} $windows]

# ---------------------------------------------------------------- channels
# spans of the nets in each channel, with D and Q end to end on the token track
foreach channel {n p} {
    set spans($channel) [draw::channel_spans $stubs($channel) $risers]
}
foreach net {CLK RST} {
    dict set spans(n) $net [list 0 $pitch]
}
set d_end [lindex [dict get $spans(n) D] 1]
set q_start [lindex [dict get $spans(n) Q] 0]
if {$d_end + $track_gap > $q_start} {
    draw::fail "D and Q overlap on the token track"
}
set token [dict create D [list 0 $d_end] Q [list $q_start $pitch]]
dict unset spans(n) D
dict unset spans(n) Q
dict set spans(n) TOKEN [list 0 $pitch]

set tracks(n) [draw::pack $spans(n) $track_gap]
set tracks(p) [draw::pack $spans(p) $track_gap]
dict set tracks(n) D [dict get $tracks(n) TOKEN]
dict set tracks(n) Q [dict get $tracks(n) TOKEN]
dict set spans(n) D [dict get $token D]
dict set spans(n) Q [dict get $token Q]
dict unset spans(n) TOKEN
dict unset tracks(n) TOKEN

# the NMOS channel counts up from its row and the PMOS channel down to its own
lassign [draw::rank_tracks $tracks(n) $stubs(n) first] tracks(n) count(n)
lassign [draw::rank_tracks $tracks(p) $stubs(p) last] tracks(p) count(p)

# ---------------------------------------------------------------- vertical plan
set vss_tap_y0 $tap_edge
set delay_bottom [expr {$vss_tap_y0 + $leg + $inner}]
set delay_top [expr {$delay_bottom + $wn}]

# Magic draws hvi and hvntm 0.185 beyond each diffusion, and those of the two NMOS
# rows must stay 0.7 apart (hvi.2a, hvntm.2). A metal1 strap in the gap joins the VSS
# columns of the row that stand over MRANA to those that reach the rail beside it.
set n_bottom [expr {$delay_top + 1.1}]
set strap_y0 [expr {$delay_top + 0.615}]
set strap_y1 [expr {$strap_y0 + 0.3}]
set n_tall [expr {max($wn, $driver_wn)}]
set n_top [expr {$n_bottom + $n_tall}]

set y [expr {$n_top + 1.0}]
foreach channel {n p} {
    set track_y($channel) [dict create]
    dict for {net index} $tracks($channel) {
        set track($channel,$net) [expr {$y + $index * $track_pitch}]
        dict set track_y($channel) $net $track($channel,$net)
    }
    set y [expr {$y + $count($channel) * $track_pitch}]
}
set channel_top [expr {$y - $track_pitch + $track_w / 2}]

set p_bottom [expr {$channel_top + 1.0}]
set well_y0 [expr {$p_bottom - 0.6}]
set p_top [expr {$p_bottom + max($wp, $driver_wp)}]
set vdd_tap_y0 [expr {$p_top + $inner}]
set height [expr {$vdd_tap_y0 + $leg + $tap_edge}]

# ---------------------------------------------------------------- devices
foreach device $nmos_row {
    lassign $device name w l nf nets x
    draw::fet n $name $w $l $nf $x [expr {$n_top - $w - 0.13}] 1 0
}
set vss_columns [draw::wire_row $nmos_row $track_y(n) [expr {$n_top - 0.2}] [expr {$n_top + 0.305}] VSS $local $stub_w]

foreach device $delay_row {
    lassign $device name w l nf nets x
    draw::fet n $name $w $l $nf $x [expr {$delay_top - $w - 0.13}] 1 0
}
via1_at $delay_drain [expr {$delay_top - 0.2}]
draw::stub $delay_drain [expr {$delay_top - 0.2}] $track(n,RDB) $stub_w
via1_at $delay_gate [expr {$delay_top + 0.305}]
draw::stub $delay_gate [expr {$delay_top + 0.305}] $track(n,Q) $stub_w

foreach device $pmos_row {
    lassign $device name w l nf nets x
    draw::fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_bottom - 0.5}] 0 1
}
set vdd_columns [draw::wire_row $pmos_row $track_y(p) [expr {$p_bottom + 0.2}] [expr {$p_bottom - 0.35}] VDD $local $stub_w]

# ---------------------------------------------------------------- supplies
lassign [draw::span [lmap column $vss_columns {lindex $column 0}]] vss_x0 vss_x1
paint_box metal1 [expr {$vss_x0 - 0.115}] $strap_y0 [expr {$vss_x1 + 0.115}] $strap_y1
set grounded 0
foreach column $vss_columns {
    lassign $column x w
    set y0 $strap_y0
    if {$x < $delay_x - 0.5} {
        set y0 [expr {$rail - 0.1}]
        incr grounded
    }
    paint_box metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [expr {$n_top - $w + 0.1}]
}
if {$grounded == 0} {
    draw::fail "no VSS column of the NMOS row reaches the rail"
}
paint_box metal1 [expr {$delay_source - 0.115}] [expr {$rail - 0.1}] [expr {$delay_source + 0.115}] [expr {$delay_bottom + 0.1}]

foreach column $vdd_columns {
    lassign $column x w
    paint_box metal1 [expr {$x - 0.115}] [expr {$p_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
}

draw::rail 0 0 $pitch $rail $vss_tap_y0 [expr {$vss_tap_y0 + $leg}] $margin mvpsubdiff mvpsubdiffcont
draw::rail 0 [expr {$height - $rail}] $pitch $height $vdd_tap_y0 [expr {$vdd_tap_y0 + $leg}] $margin mvnsubdiff mvnsubdiffcont
paint_box nwell 0 $well_y0 $pitch $height

# ---------------------------------------------------------------- tracks and risers
foreach channel {n p} {
    dict for {net index} $tracks($channel) {
        lassign [dict get $spans($channel) $net] x0 x1
        draw::track metal3 $track($channel,$net) $x0 $x1 $track_w
    }
}

# Q and RD go on up to the top edge, for the enable row and the storage cell
dict for {net x} $risers {
    set y1 [expr {$net in {Q RD} ? $height : $track(p,$net) + 0.2}]
    draw::riser $x [expr {$track(n,$net) - 0.2}] $y1 [list $track(n,$net) $track(p,$net)]
}

# ---------------------------------------------------------------- ports
set index 0
foreach name {VDD VSS CLK RST D Q RD} {
    incr index
    switch $name {
        VDD {draw::pin VDD metal1 0.2 [expr {$height - $rail}] 0.6 $height $index}
        VSS {draw::pin VSS metal1 0.2 0 0.6 $rail $index}
        Q {
            set y $track(n,Q)
            draw::pin Q metal3 [expr {$pitch - 0.5}] [expr {$y - $track_w / 2}] [expr {$pitch - 0.1}] [expr {$y + $track_w / 2}] $index
        }
        RD {
            set x [dict get $risers RD]
            draw::pin RD metal4 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height $index
        }
        default {
            set y $track(n,$name)
            draw::pin $name metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
    }
}

draw::finish $pitch $height
