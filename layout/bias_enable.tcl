# Magic generator of bias_enable, run from the repository root after sr_cell and bank_bias:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_enable.tcl
# Writes build/gds/bias_enable.gds, or the folder TUTAM_GDS, and reads sr_cell.gds and
# bank_bias.gds there. Lengths are in um.
#
# The bias pc_cell of the bank's left end, on bank_head and under bank_bias: pc_cell's
# devices and channels from draw::enable_plan, with A on right track b_bias and B on the
# bias track. The token tracks pass straight through. Left track j comes in from slice 0
# with token j - 1, falls on a metal4 riser to the TFIRST buffer in bank_head and comes
# back buffered on a second riser left of a cut, out to the left edge.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box

draw::start bias_enable
set plan [draw::enable_plan]
dict with plan {}
array set channel_y [dict get $plan track_y]

# ---------------------------------------------------------------- bank_bias above
set ben_x ""
foreach item [dict get [draw::gds_shapes [file join [draw::folder] bank_bias.gds] bank_bias] labels] {
    lassign $item layer datatype text x y
    if {$text eq "BEN" && $layer == 71} {
        set ben_x [on_grid $x]
    }
}
if {$ben_x eq ""} {
    draw::fail "bank_bias.gds has no BEN label on metal4"
}
set jog_y [expr {$channel_top + 0.6}]

# ---------------------------------------------------------------- buffer risers
# Two metal4 risers for each left track, from the bottom edge: TFIRST's left of the cut
# and the token's right of it, clear of every riser of the plan, which cross the token tracks
set j 0
foreach pair [draw::cut_risers $plan [dict values $risers] $f] {
    incr j
    lassign $pair first_x($j) token_in($j)
}

# ---------------------------------------------------------------- devices and tracks
draw::enable_row $plan

# A and B reach their tracks, and EN leaves for bank_bias on a column at its BEN riser
set enable_x [dict get $risers EN]
dict for {net x} $risers {
    set y_n [dict get $channel_y(n) $net]
    set y_p [dict get $channel_y(p) $net]
    set ys [list $y_n $y_p]
    set y1 [expr {$y_n + 0.2}]
    switch $net {
        A {lappend ys [dict get $right_y $b_bias]}
        B {lappend ys $bias_y}
        EN {
            if {$ben_x == $x} {
                set y1 $height
            } else {
                lappend ys $jog_y
                set y1 [expr {$jog_y + 0.2}]
            }
        }
    }
    draw::riser $x [expr {$y_p - 0.2}] $y1 $ys
}
if {$ben_x != $enable_x} {
    draw::track metal3 $jog_y [expr {min($enable_x, $ben_x) - 0.22}] [expr {max($enable_x, $ben_x) + 0.22}] $track_w
    draw::riser $ben_x [expr {$jog_y - 0.2}] $height [list $jog_y]
}

# Token tracks. The bias track ends at B, because nothing left of it needs the token,
# and a stub at the left edge would meet whatever the neighbour draws at that height.
for {set j 1} {$j <= $b_bias} {incr j} {
    draw::track metal3 [dict get $right_y $j] 0 $pitch $track_w
}
draw::track metal3 $bias_y [expr {[dict get $risers B] - 0.3}] $pitch $track_w
for {set j 1} {$j <= $f} {incr j} {
    set y [dict get $left_y $j]
    draw::track metal3 $y 0 [expr {$first_x($j) + 0.3}] $track_w
    draw::track metal3 $y [expr {$token_in($j) - 0.3}] $pitch $track_w
    foreach x [list $first_x($j) $token_in($j)] {
        draw::riser $x 0 [expr {$y + 0.2}] [list $y]
    }
}

# ---------------------------------------------------------------- labels and ports
# The riser labels are no ports: bank_head finds its buffer's input and output by them,
# and the layout tests A and B on their tracks.
foreach name {A B} y [list [dict get $right_y $b_bias] $bias_y] {
    set x [dict get $risers $name]
    box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$y - 0.2}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$y + 0.2}]]um
    label $name c metal3
}
for {set j 1} {$j <= $f} {incr j} {
    set token [expr {$j - 1}]
    foreach name [list T$token TFIRST$token] x [list $token_in($j) $first_x($j)] {
        box [on_grid [expr {$x - 0.2}]]um 0um [on_grid [expr {$x + 0.2}]]um 0.4um
        label $name c metal4
    }
}
set index 0
foreach name {VDD VSS RST ALLON EN} {
    incr index
    switch $name {
        VDD {draw::pin VDD metal1 0.2 0 0.6 $rail $index}
        VSS {draw::pin VSS metal1 0.2 [expr {$height - $rail}] 0.6 $height $index}
        EN {
            draw::pin EN metal4 [expr {$ben_x - 0.2}] [expr {$height - 0.4}] [expr {$ben_x + 0.2}] $height $index
        }
        default {
            set y [dict get $channel_y(n) $name]
            draw::pin $name metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
    }
}

draw::finish $pitch $height
