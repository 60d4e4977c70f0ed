# Magic generator of bank_tail, run from the repository root after sr_cell:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank_tail.tcl
# Writes build/gds/bank_tail.gds, or the folder TUTAM_GDS, and reads sr_cell.gds there.
# Lengths are in um.
#
# The bank's right end, one pitch wide beside the last slice, with its three rows at the
# slice's heights. The register row holds the b_bias TLAST buffers (draw::buffer_row).
# In the enable row each right track is cut and taken down to its buffer and back on two
# metal4 risers, the left tracks pass straight, and the bias track joins left track 1.
# The storage row carries IN, VR and COL on to the right edge, COL on a wide strap.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box

draw::start bank_tail
set plan [draw::enable_plan]
dict with plan {}
array set channel_y $track_y
set enable_height $height
set stub_end 0.8      ;# end of the storage tracks that stop in the tail

# ---------------------------------------------------------------- buffers
# Right track j brings token cells - j, which buffer b_bias - j takes. Its input riser
# stands left of the cut and its output riser right of it. The pairs stand a buffer's
# width apart, so that each buffer sits between its own risers and the tracks of two
# buffers can share a height.
set buffer_step 3.0
set pairs [draw::cut_risers $plan {} $b_bias $buffer_step]
set buffers {}
set register_risers [dict create]
for {set j 1} {$j <= $b_bias} {incr j} {
    set i [expr {$b_bias - $j}]
    lassign [lindex $pairs [expr {$j - 1}]] input_x($j) output_x($j)
    lappend buffers [list LAST$i T$i TLAST$i]
    dict set register_risers T$i $input_x($j)
    dict set register_risers TLAST$i $output_x($j)
}
set row [draw::buffer_row $buffers $register_risers]
set base [dict get $row height]
array set through [dict get $row through]

# ---------------------------------------------------------------- enable row
draw::enable_rails $plan $base
for {set j 1} {$j <= $b_bias} {incr j} {
    set y [expr {$base + [dict get $right_y $j]}]
    draw::track metal3 $y 0 [expr {$input_x($j) + 0.3}] $track_w
    draw::track metal3 $y [expr {$output_x($j) - 0.3}] $pitch $track_w
    foreach x [list $input_x($j) $output_x($j)] {
        draw::riser $x $base [expr {$y + 0.2}] [list $y]
    }
}
for {set j 1} {$j <= $f} {incr j} {
    draw::track metal3 [expr {$base + [dict get $left_y $j]}] 0 $pitch $track_w
}

# The bias pc_cell turns off on token cells-1+f, the last one that a read can need, so the
# bias track takes TNEXT[f-1] off left track f near the left edge.
set jog_x [expr {$margin + 0.5}]
draw::track metal3 [expr {$base + $bias_y}] 0 [expr {$jog_x + 0.3}] $track_w
draw::token_jog $jog_x [expr {$base + [dict get $left_y $f]}] [expr {$base + $bias_y}]

# ---------------------------------------------------------------- storage row
set storage [expr {$base + $enable_height}]
set cell [draw::storage_plan]
set edge [dict get $cell edge]
lassign [dict get $cell vss] vss_y0 vss_y1
lassign [dict get $cell top_leg] ring_y1 ring_top
lassign [dict get $cell well] well_y0 well_y1
lassign [dict get $cell vdd] vdd_y0 vdd_y1
array set track [dict get $cell tracks]
foreach name {vss_y0 vss_y1 ring_top well_y0 well_y1 vdd_y0 vdd_y1} {
    set $name [expr {$storage + [set $name]}]
}
foreach name [array names track] {
    set track($name) [expr {$storage + $track($name)}]
}

# VSS rail on the enable row's, and VDD rail in the n-well
paint_box metal1 0 $storage $pitch $vss_y1
draw::rail 0 $vdd_y0 $pitch $vdd_y1 $vdd_y0 $vdd_y1 $leg mvnsubdiff mvnsubdiffcont
paint_box nwell 0 $well_y0 $pitch $well_y1

# The tap column merges with the right leg of the last sca_cell's guard ring, so that no
# implant gap is left between them (hvi.2a, psdm.1). The rail's own tap starts where the
# column ends, because the contacts of two strips that overlap break the contact spacing.
set column_x1 [expr {$leg + $edge}]
draw::tap_strip 0 $vss_y0 $column_x1 $ring_top mvpsubdiff mvpsubdiffcont
draw::tap_strip $column_x1 $vss_y0 [expr {$pitch - $leg}] $vss_y1 mvpsubdiff mvpsubdiffcont

# The tracks that reach sca_cell's right edge go on a little. IN and VR run to the right
# edge, and COL's two tracks widen into a strap over the whole channel above IN, where
# a metal4 riser joins them too.
array set nets [dict get $cell nets]
foreach row {n p} {
    foreach net $nets($row) {
        if {$net in [dict get $cell through] && "$row,$net" ni {n,VR n,IN n,COL p,COL}} {
            draw::track metal3 $track($row,$net) 0 $stub_end $track_w
        }
    }
}
foreach net {VR IN} {
    draw::track metal3 $track(n,$net) 0 $pitch $track_w
}
set wide_space 0.4    ;# a strap over 3 um wide from other metal3 (met3.3d)
set strap_x0 [expr {$stub_end + $wide_space}]
set strap_y0 [expr {$track(n,IN) + $track_w / 2 + $wide_space}]
set strap_y1 [expr {$track(p,VDD) + $track_w / 2}]
foreach name {n,COL p,COL} {
    draw::track metal3 $track($name) 0 $strap_x0 $track_w
}
paint_box metal3 $strap_x0 $strap_y0 $pitch $strap_y1
set column_x [expr {$strap_x0 + 0.5}]
draw::riser $column_x [expr {$track(n,COL) - 0.2}] [expr {$track(p,COL) + 0.2}] [list $track(n,COL) $track(p,COL)]

# ---------------------------------------------------------------- labels and ports
# The riser labels are no ports: the layout test finds each buffer's input by them.
for {set j 1} {$j <= $b_bias} {incr j} {
    set x $input_x($j)
    box [on_grid [expr {$x - 0.2}]]um [on_grid $base]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$base + 0.4}]]um
    label T[expr {$b_bias - $j}] c metal4
}

# the rest at the right edge, where the nets leave
set x0 [expr {$pitch - 0.5}]
set x1 [expr {$pitch - 0.1}]
set ports [list VDD metal1 [expr {$base - $rail / 2}] VSS metal1 [expr {$rail / 2}] \
    IN metal3 $track(n,IN) VR metal3 $track(n,VR) COL metal3 $track(n,COL) TOUT metal3 $through(D)]
for {set i 0} {$i < $b_bias} {incr i} {
    lappend ports TLAST$i metal3 [expr {$base + [dict get $right_y [expr {$b_bias - $i}]]}]
}
for {set k 0} {$k < $f} {incr k} {
    lappend ports TNEXT$k metal3 [expr {$base + [dict get $left_y [expr {$k + 1}]]}]
}
set index 0
foreach {name layer y} $ports {
    incr index
    draw::pin $name $layer $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}] $index
}

draw::finish $pitch [expr {$storage + [dict get $cell height]}]
