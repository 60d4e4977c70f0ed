# Magic generator of pc_cell, run from the repository root after sca_cell and sr_cell:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pc_cell.tcl
# Writes build/gds/pc_cell.gds, or the folder TUTAM_GDS, and reads sr_cell.gds and
# sca_cell.gds there. Lengths are in um.
#
# The devices, channels and heights come from draw::enable_plan, which bias_enable and
# the lead pieces share. The token tracks rotate by one in every slice, b_bias of them
# to the right and f to the left, and the own token comes up on sr_cell's Q riser.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box

draw::start pc_cell
set plan [draw::enable_plan]
dict with plan {}
array set channel_y [dict get $plan track_y]

# ---------------------------------------------------------------- sca_cell above
# EN and RD go straight up on metal4 to their tracks in sca_cell, right of its metal4
set storage_x1 [expr {$pitch - $margin}]
if {$read_x < [lindex [draw::storage_window RD $storage_x1] 0]} {
    draw::fail "sr_cell's RD riser at $read_x um meets the metal4 of sca_cell; draw sr_cell again"
}
lassign [draw::storage_window EN $storage_x1] enable_low enable_high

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

# ---------------------------------------------------------------- devices and tracks
draw::enable_row $plan

# A and B reach their token tracks, and EN goes on to the top edge for sca_cell
dict for {net x} $risers {
    set y_n [dict get $channel_y(n) $net]
    set y_p [dict get $channel_y(p) $net]
    set ys [list $y_n $y_p]
    set y1 [expr {$y_n + 0.2}]
    switch $net {
        A {lappend ys [dict get $right_y $b]}
        B {lappend ys [dict get $left_y $f]}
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

draw::token_tracks $plan {right left}
draw::track metal3 $bias_y 0 $pitch $track_w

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
            set y [dict get $right_y $b]
            draw::pin A metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
        B {
            set y [dict get $left_y $f]
            draw::pin B metal3 [expr {$pitch - 0.5}] [expr {$y - $track_w / 2}] [expr {$pitch - 0.1}] [expr {$y + $track_w / 2}] $index
        }
        EN {
            draw::pin EN metal4 [expr {$column_x - 0.2}] [expr {$height - 0.4}] [expr {$column_x + 0.2}] $height $index
        }
        default {
            set y [dict get $channel_y(n) $name]
            draw::pin $name metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
    }
}

draw::finish $pitch $height
