# Magic generator of pc_cell, run from the repository root after sca_cell and sr_cell:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pc_cell.tcl
# Writes build/gds/pc_cell.gds, or the folder TUTAM_GDS, and reads sr_cell.gds and
# sca_cell.gds there. Lengths are in um.
#
# The enable row sits on sr_cell, so it is sr_cell's plan upside down. From the bottom
# up: the n-tap VDD rail that sr_cell's top rail meets; the PMOS row in the n-well; the
# PMOS channel; the token tracks; the NMOS channel with RST and ALLON; the NMOS row; the
# p-tap VSS rail. The token tracks rotate by one in every slice, b_bias of them to the
# right and f to the left, and the own token comes up on sr_cell's Q riser.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box draw::via1_at

draw::start pc_cell
set pitch [size pitch]
set lmin [size l_min]
set wn [size logic_wn]
set wp [size logic_wp]
set delay_l [size enable_delay_l]
set behind [draw::count b]
set ahead [draw::count f]
set behind_bias [draw::count b_bias]
if {$behind > $behind_bias} {
    draw::fail "$env(TUTAM_SIZES) gives b = $behind above b_bias = $behind_bias"
}

# ---------------------------------------------------------------- rules of the floorplan
set margin 0.6        ;# cell edge to diffusion, and the taps' inset from the sides
set rail 1.2          ;# width of the metal1 rails
set leg 0.6           ;# width of a tap strip
set tap_edge 0.4      ;# cell edge to the tap strip under a rail
set ring_edge 0.8     ;# the same at the top, under sca_cell's guard ring
set inner 0.6         ;# tap to diffusion
set gap_n 0.6         ;# diffusion to diffusion between devices
set gap_p 0.4         ;# narrower in the PMOS row, which holds the long MEPB
set track_pitch 0.75
set track_w 0.4
set stub_w 0.2
set riser_pitch 0.7
set track_gap 0.6     ;# end to end of two nets on one track
set jog_pitch 1.2     ;# between the jogs of the token tracks

# ---------------------------------------------------------------- sr_cell below
# The own token comes up sr_cell's Q riser, and its RD riser passes through this row
# on a metal4 column of its own. Both are sr_cell's metal4 boxes that reach its top
# edge; RD's carries its label.
set below [draw::gds_shapes [file join [draw::folder] sr_cell.gds] sr_cell]
set below_top 0
foreach item [dict get $below boxes] {
    set below_top [expr {max($below_top, [lindex $item 5])}]
}
set read_x ""
foreach item [dict get $below labels] {
    lassign $item layer datatype text x y
    if {$text eq "RD" && $layer == 71} {
        set read_x [on_grid $x]
    }
}
set token_x {}
foreach item [dict get $below boxes] {
    lassign $item layer datatype x0 y0 x1 y1
    if {$layer != 71 || $datatype != 20 || abs($y1 - $below_top) > 0.001} continue
    if {$read_x ne "" && $x0 < $read_x && $read_x < $x1} continue
    lappend token_x [on_grid [expr {($x0 + $x1) / 2}]]
}
if {$read_x eq "" || [llength $token_x] != 1} {
    draw::fail "sr_cell.gds has no RD label and Q riser on metal4 at its top edge"
}

# ---------------------------------------------------------------- sca_cell above
# EN and RD go straight up on metal4 to their tracks in sca_cell, right of its metal4
set storage_x1 [expr {$pitch - $margin}]
if {$read_x < [lindex [draw::storage_window RD $storage_x1] 0]} {
    draw::fail "sr_cell's RD riser at $read_x um meets the metal4 of sca_cell; draw sr_cell again"
}
lassign [draw::storage_window EN $storage_x1] enable_low enable_high

# ---------------------------------------------------------------- devices
lassign [draw::folded [size buffer_wn] $wn] fold_n buffer_wn
lassign [draw::folded [size buffer_wp] $wp] fold_p buffer_wp

# device tables, from the left
set nmos [list \
    [list NENABLE $wn $lmin {QB Q VSS SA Q RST VSS Q ENB ALLON VSS}] \
    [list NBUFFER $buffer_wn $lmin [draw::folded_nets EN ENB VSS $fold_n]] \
    [list NLOGIC $wn $lmin {CK CKB VSS A CKB B VSS MA MB CK SA CKB QB CKB MA CK MF MB VSS RST MF}] \
]
set pmos [list \
    [list PALLON $wp $lmin {VDD ALLON EP}] \
    [list PDELAY $wp $delay_l {EP Q ENB}] \
    [list PBUFFER $buffer_wp $lmin [draw::folded_nets EN ENB VDD $fold_p]] \
    [list PNOR $wp $lmin {CK CKB VDD A ORP B CKB}] \
    [list PLATCH $wp $lmin {Q SA QP RST VDD RST MFP MB MF CKB MA CK QB CK SA CKB MB MA VDD Q QB}] \
]

# series nodes, which stay in their diffusion
set local {ORP QP MFP}

# ---------------------------------------------------------------- horizontal plan
lassign [draw::place $nmos $margin $gap_n] nmos_row n_end
lassign [draw::place $pmos $margin $gap_p] pmos_row p_end
if {max($n_end, $p_end) > $pitch - $margin} {
    draw::fail "the rows need [on_grid [expr {max($n_end, $p_end) + $margin}]] um of the pitch of $pitch um"
}

set stubs(n) [draw::stubs $nmos_row [concat $local VDD VSS]]
set stubs(p) [draw::stubs $pmos_row [concat $local VDD VSS]]

# Token tracks. Right-running track j jogs at right_jog(j) from left position j to right
# position j + 1, and track b_bias ends there; the jogs step left from the own token's
# riser. The left-running ones mirror them to the right of it.
for {set j 1} {$j <= $behind_bias} {incr j} {
    set right_jog($j) [expr {$token_x - $j * $jog_pitch}]
}
for {set j 1} {$j <= $ahead} {incr j} {
    set left_jog($j) [expr {$token_x + $j * $jog_pitch}]
}
if {$right_jog($behind_bias) < $margin + 0.5 || $left_jog($ahead) > $pitch - $margin - 0.5} {
    draw::fail "the jogs of b_bias = $behind_bias and f = $ahead token tracks do not fit beside the Q riser at $token_x um"
}

# A meets its track left of that track's jog, B right of its own
set windows [dict create \
    A [list $margin [expr {$right_jog($behind) - 0.5}]] \
    B [list [expr {$left_jog($ahead) + 0.5}] [expr {$pitch - $margin}]]]
set risers [draw::risers $stubs(n) $stubs(p) $margin [expr {$pitch - $margin}] $riser_pitch \
    [list $token_x $read_x] $windows]

# ---------------------------------------------------------------- channels
foreach channel {n p} {
    set spans($channel) [draw::channel_spans $stubs($channel) $risers]
}
foreach net {RST ALLON} {
    dict set spans(n) $net [list 0 $pitch]
}
set tracks(n) [draw::pack $spans(n) $track_gap]
set tracks(p) [draw::pack $spans(p) $track_gap]

# the PMOS channel counts up from its row and the NMOS channel down to its own
lassign [draw::rank_tracks $tracks(p) $stubs(p) first] tracks(p) count(p)
lassign [draw::rank_tracks $tracks(n) $stubs(n) last] tracks(n) count(n)

# ---------------------------------------------------------------- vertical plan
set vdd_tap_y0 $tap_edge
set vdd_tap_y1 [expr {$vdd_tap_y0 + $leg}]
set p_top [expr {$vdd_tap_y1 + $inner + max($wp, $buffer_wp)}]
set well_y1 [expr {$p_top + 0.6}]

set y [expr {$p_top + 1.0}]
set track_y(p) [dict create]
dict for {net index} $tracks(p) {
    dict set track_y(p) $net [expr {$y + $index * $track_pitch}]
}
set y [expr {$y + $count(p) * $track_pitch}]

# token tracks from the bottom: right-running, left-running, the bias pc_cell's
for {set j 1} {$j <= $behind_bias} {incr j} {
    set right_y($j) $y
    set y [expr {$y + $track_pitch}]
}
for {set j 1} {$j <= $ahead} {incr j} {
    set left_y($j) $y
    set y [expr {$y + $track_pitch}]
}
set bias_y $y
set y [expr {$y + $track_pitch}]

set track_y(n) [dict create]
dict for {net index} $tracks(n) {
    dict set track_y(n) $net [expr {$y + $index * $track_pitch}]
}
set channel_top [expr {$y + ($count(n) - 1) * $track_pitch + $track_w / 2}]

set n_bottom [expr {$channel_top + 1.0}]
set n_top [expr {$n_bottom + max($wn, $buffer_wn)}]

# Magic draws hvi 0.185 around the p-tap, and sca_cell's guard ring above has its own
# 0.115 over their shared edge. The tap keeps ring_edge from the edge so that the two
# stay 0.7 apart (hvi.2a).
set vss_tap_y0 [expr {$n_top + $inner}]
set height [expr {$vss_tap_y0 + $leg + $ring_edge}]

# EN leaves for sca_cell on a column in its window, clear of RD's column. When the
# riser stands elsewhere, a metal3 jog between the NMOS channel and row leads there.
set enable_x [dict get $risers EN]
set column_x [expr {min(max($enable_x, $enable_low), $enable_high)}]
if {abs($column_x - $read_x) < $riser_pitch} {
    set column_x [expr {$read_x - $riser_pitch}]
    if {$column_x < $enable_low} {
        set column_x [expr {$read_x + $riser_pitch}]
    }
}
set column_x [on_grid $column_x]
if {$column_x > $enable_high} {
    draw::fail "no room for EN beside RD right of the metal4 of sca_cell"
}
set jog_y [expr {$channel_top + 0.6}]

# ---------------------------------------------------------------- devices
# gate contacts face the channels: on top of the PMOS and under the NMOS fingers
foreach device $pmos_row {
    lassign $device name w l nf nets x
    draw::fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_top - $w - 0.31}] 1 0
}
set vdd_columns [draw::wire_row $pmos_row $track_y(p) [expr {$p_top - 0.2}] [expr {$p_top + 0.35}] VDD $local $stub_w]

foreach device $nmos_row {
    lassign $device name w l nf nets x
    draw::fet n $name $w $l $nf $x [expr {$n_bottom - 0.44}] 0 1
}
set vss_columns [draw::wire_row $nmos_row $track_y(n) [expr {$n_bottom + 0.2}] [expr {$n_bottom - 0.305}] VSS $local $stub_w]

# ---------------------------------------------------------------- supplies
foreach column $vdd_columns {
    lassign $column x w
    paint_box metal1 [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$p_top - $w + 0.1}]
}
foreach column $vss_columns {
    lassign $column x w
    paint_box metal1 [expr {$x - 0.115}] [expr {$n_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
}

draw::rail 0 0 $pitch $rail $vdd_tap_y0 $vdd_tap_y1 $margin mvnsubdiff mvnsubdiffcont
draw::rail 0 [expr {$height - $rail}] $pitch $height $vss_tap_y0 [expr {$vss_tap_y0 + $leg}] $margin mvpsubdiff mvpsubdiffcont
paint_box nwell 0 0 $pitch $well_y1

# ---------------------------------------------------------------- channel tracks and risers
foreach channel {n p} {
    dict for {net index} $tracks($channel) {
        lassign [dict get $spans($channel) $net] x0 x1
        draw::track metal3 [dict get $track_y($channel) $net] $x0 $x1 $track_w
    }
}

# A and B reach their token tracks, and EN goes on to the top edge for sca_cell
dict for {net x} $risers {
    set y_n [dict get $track_y(n) $net]
    set y_p [dict get $track_y(p) $net]
    set ys [list $y_n $y_p]
    set y1 [expr {$y_n + 0.2}]
    switch $net {
        A {lappend ys $right_y($behind)}
        B {lappend ys $left_y($ahead)}
        EN {set y1 $height}
    }
    if {$net eq "EN" && $column_x != $x} {
        lappend ys $jog_y
        set y1 [expr {$jog_y + 0.2}]
    }
    draw::riser $x [expr {$y_p - 0.2}] $y1 $ys
}
if {$column_x != $enable_x} {
    draw::track metal3 $jog_y [expr {min($enable_x, $column_x) - 0.22}] [expr {max($enable_x, $column_x) + 0.22}] $track_w
    draw::riser $column_x [expr {$jog_y - 0.2}] $height [list $jog_y]
}

# ---------------------------------------------------------------- token tracks
# metal2 jog between two token tracks at x
proc token_jog {x y0 y1} {
    paint_box metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    draw::via2_at $x $y0
    draw::via2_at $x $y1
}

for {set j 1} {$j <= $behind_bias} {incr j} {
    set start [expr {$j == 1 ? $token_x : $right_jog([expr {$j - 1}])}]
    draw::track metal3 $right_y($j) 0 [expr {$right_jog($j) + 0.3}] $track_w
    draw::track metal3 $right_y($j) [expr {$start - 0.3}] $pitch $track_w
    if {$j < $behind_bias} {
        token_jog $right_jog($j) $right_y($j) $right_y([expr {$j + 1}])
    }
}
for {set j 1} {$j <= $ahead} {incr j} {
    set end [expr {$j == 1 ? $token_x : $left_jog([expr {$j - 1}])}]
    draw::track metal3 $left_y($j) 0 [expr {$end + 0.3}] $track_w
    draw::track metal3 $left_y($j) [expr {$left_jog($j) - 0.3}] $pitch $track_w
    if {$j < $ahead} {
        token_jog $left_jog($j) $left_y($j) $left_y([expr {$j + 1}])
    }
}
draw::track metal3 $bias_y 0 $pitch $track_w

# own token from sr_cell's Q riser onto the first track of each group
draw::riser $token_x 0 [expr {$left_y(1) + 0.2}] [list $right_y(1) $left_y(1)]

# ---------------------------------------------------------------- ports
# Only A and B are labelled among the token tracks. Magic keeps one of two port labels
# on one net ("Ports ... are electrically shorted"), and lvs would then miss a pin, so
# the own token, the tracks passing through and the bias track stay unlabelled.
set index 0
foreach name {VDD VSS A B RST ALLON EN} {
    incr index
    switch $name {
        VDD {draw::pin VDD metal1 0.2 0 0.6 $rail $index}
        VSS {draw::pin VSS metal1 0.2 [expr {$height - $rail}] 0.6 $height $index}
        A {
            set y $right_y($behind)
            draw::pin A metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
        B {
            set y $left_y($ahead)
            draw::pin B metal3 [expr {$pitch - 0.5}] [expr {$y - $track_w / 2}] [expr {$pitch - 0.1}] [expr {$y + $track_w / 2}] $index
        }
        EN {
            draw::pin EN metal4 [expr {$column_x - 0.2}] [expr {$height - 0.4}] [expr {$column_x + 0.2}] $height $index
        }
        default {
            set y [dict get $track_y(n) $name]
            draw::pin $name metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
    }
}

draw::finish $pitch $height
