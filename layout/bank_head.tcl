# Magic generator of bank_head, run from the repository root after sr_cell and bias_enable:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank_head.tcl
# Writes build/gds/bank_head.gds, or the folder TUTAM_GDS, and reads sr_cell.gds and
# bias_enable.gds there. Lengths are in um.
#
# The register-row piece of the bank's left end, under bias_enable: sr_cell's rails and
# n-well, CLK, RST and the token chain from edge to edge at sr_cell's heights, and the f
# TFIRST buffers. Each buffer is one chain of two inverters, fed and read by the two
# metal4 risers that bias_enable brings down for it (T0 and TFIRST0, ...). The NMOS row
# sits on the VSS rail and the PMOS row under the VDD rail, as in sr_cell, with the
# channels between them.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box draw::via1_at

draw::start bank_head
set pitch [size pitch]
set lmin [size l_min]
set wn [size logic_wn]
set wp [size logic_wp]
set ahead [draw::count f]

# ---------------------------------------------------------------- rules of the floorplan
set margin 0.6        ;# cell edge to the taps' ends and to the risers
set rail 1.2          ;# width of the metal1 rails
set leg 0.6           ;# width of a tap strip
set tap_edge 0.4      ;# cell edge to the tap strip under a rail
set inner 0.6         ;# tap to diffusion
set gap 0.6           ;# diffusion to diffusion between chains
set track_pitch 0.75
set track_w 0.4
set stub_w 0.2
set riser_pitch 0.7
set track_gap 0.6     ;# end to end of two nets on one track
set via_clear 0.5     ;# a riser from its own stubs, so that via3 never lands on via2

# ---------------------------------------------------------------- sr_cell beside
set path [file join [draw::folder] sr_cell.gds]
set height [draw::rail_top sr_cell]
foreach item [dict get [draw::gds_shapes $path sr_cell] labels] {
    lassign $item layer datatype text x y
    if {$layer == 70 && $text in {CLK RST D}} {
        set through($text) [on_grid $y]
    }
}
if {[array size through] != 3} {
    draw::fail "$path has no CLK, RST and D labels on metal3"
}
set well_y0 $height
foreach item [draw::gds_flat [draw::gds_cells $path] sr_cell 64 20] {
    set well_y0 [expr {min($well_y0, [lindex $item 3])}]
}
if {$well_y0 >= $height} {
    draw::fail "$path has no n-well"
}

# ---------------------------------------------------------------- bias_enable above
set path [file join [draw::folder] bias_enable.gds]
foreach item [dict get [draw::gds_shapes $path bias_enable] labels] {
    lassign $item layer datatype text x y
    if {$layer == 71 && [regexp {^(T|TFIRST)([0-9]+)$} $text -> kind token]} {
        set riser($kind,$token) [on_grid $x]
    }
}
for {set k 0} {$k < $ahead} {incr k} {
    if {![info exists riser(T,$k)] || ![info exists riser(TFIRST,$k)]} {
        draw::fail "$path has no T$k and TFIRST$k risers for f = $ahead"
    }
}

# ---------------------------------------------------------------- vertical plan
set vss_tap_y0 $tap_edge
set n_bottom [expr {$vss_tap_y0 + $leg + $inner}]
set n_top [expr {$n_bottom + $wn}]
set p_bottom [expr {$well_y0 + 0.6}]
set p_top [expr {$p_bottom + $wp}]
set vdd_tap_y0 [expr {$height - $tap_edge - $leg}]
if {$p_top + $inner > $vdd_tap_y0 + 1e-6} {
    draw::fail "PMOS of $wp um do not fit under sr_cell's VDD rail"
}

# Channel heights: sr_cell's grid of tracks from the NMOS row to the PMOS row, less the
# three tracks that run the length of the bank
set heights {}
set y $through(D)
while {$y - $track_pitch >= $n_top + 1.0 - 1e-6} {
    set y [expr {$y - $track_pitch}]
}
for {} {$y <= $p_bottom - 1.0 + 1e-6} {set y [expr {$y + $track_pitch}]} {
    set y [on_grid $y]
    set free 1
    foreach net {CLK RST D} {
        if {abs($y - $through($net)) < 0.01} {set free 0}
    }
    if {$free} {
        lappend heights $y
    }
}

# ---------------------------------------------------------------- buffers
# Chain k: TFIRST, FIRST_B (gate), VSS, T (gate), FIRST_B, from the left. The chains
# stand gap apart from the left margin on, each moved right until its TFIRST and T
# terminals keep via_clear from the risers of their nets.
set nf 2
set step [expr {$lmin + 0.29}]
set rows(n) {}
set rows(p) {}
set x $margin
for {set k 0} {$k < $ahead} {incr k} {
    while 1 {
        set first [expr {$x + 0.145}]
        set input [expr {$x + 0.29 + $lmin / 2 + $step}]
        if {abs($first - $riser(TFIRST,$k)) >= $via_clear - 1e-6 && abs($input - $riser(T,$k)) >= $via_clear - 1e-6} break
        set x [on_grid [expr {$x + 0.05}]]
    }
    if {$x + [draw::fet_span $lmin $nf] > $pitch - $margin} {
        draw::fail "the buffers of f = $ahead tokens do not fit the pitch of $pitch um"
    }
    lappend rows(n) [list NFIRST$k $wn $lmin $nf [list TFIRST$k FIRST${k}_B VSS T$k FIRST${k}_B] $x]
    lappend rows(p) [list PFIRST$k $wp $lmin $nf [list TFIRST$k FIRST${k}_B VDD T$k FIRST${k}_B] $x]
    set x [on_grid [expr {$x + [draw::fet_span $lmin $nf] + $gap}]]
}

foreach channel {n p} {
    set stubs($channel) [draw::stubs $rows($channel) {VDD VSS}]
}

# T and TFIRST come down at bias_enable's x, and FIRST_B finds its own place clear of them
set fixed [dict create]
set inner_n [dict create]
set inner_p [dict create]
for {set k 0} {$k < $ahead} {incr k} {
    foreach kind {T TFIRST} {
        set x $riser($kind,$k)
        foreach xs [concat [dict get $stubs(n) $kind$k] [dict get $stubs(p) $kind$k]] {
            if {abs($xs - $x) < $via_clear - 1e-6} {
                draw::fail "the $kind$k riser at $x um lands on its own stub at $xs um"
            }
        }
        dict set fixed $kind$k $x
    }
    dict set inner_n FIRST${k}_B [dict get $stubs(n) FIRST${k}_B]
    dict set inner_p FIRST${k}_B [dict get $stubs(p) FIRST${k}_B]
}
set risers [dict merge $fixed [draw::risers $inner_n $inner_p $margin [expr {$pitch - $margin}] \
    $riser_pitch [dict values $fixed]]]

# ---------------------------------------------------------------- channels
# the NMOS channel takes the lowest free heights, the PMOS channel the highest
foreach channel {n p} {
    set spans($channel) [draw::channel_spans $stubs($channel) $risers]
    set tracks($channel) [draw::pack $spans($channel) $track_gap]
}
lassign [draw::rank_tracks $tracks(n) $stubs(n) first] tracks(n) count(n)
lassign [draw::rank_tracks $tracks(p) $stubs(p) last] tracks(p) count(p)
if {$count(n) + $count(p) > [llength $heights]} {
    draw::fail "the buffers need [expr {$count(n) + $count(p)}] tracks, and sr_cell's channels leave [llength $heights]"
}
set p_heights [lrange $heights end-[expr {$count(p) - 1}] end]
foreach channel {n p} {
    set track_y($channel) [dict create]
    dict for {net index} $tracks($channel) {
        set y [lindex [expr {$channel eq "n" ? $heights : $p_heights}] $index]
        dict set track_y($channel) $net $y
    }
}

# ---------------------------------------------------------------- devices
foreach device $rows(n) {
    lassign $device name w l nf nets x
    draw::fet n $name $w $l $nf $x [expr {$n_top - $w - 0.13}] 1 0
}
set vss_columns [draw::wire_row $rows(n) $track_y(n) [expr {$n_top - 0.2}] [expr {$n_top + 0.305}] VSS {} $stub_w]
foreach device $rows(p) {
    lassign $device name w l nf nets x
    draw::fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_bottom - 0.5}] 0 1
}
set vdd_columns [draw::wire_row $rows(p) $track_y(p) [expr {$p_bottom + 0.2}] [expr {$p_bottom - 0.35}] VDD {} $stub_w]

# ---------------------------------------------------------------- supplies
foreach column $vss_columns {
    lassign $column x w
    paint_box metal1 [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$n_top - $w + 0.1}]
}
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
        draw::track metal3 [dict get $track_y($channel) $net] $x0 $x1 $track_w
    }
}
foreach net {CLK RST D} {
    draw::track metal3 $through($net) 0 $pitch $track_w
}

# T and TFIRST go on up to the top edge, into bias_enable's risers
dict for {net x} $risers {
    set y_n [dict get $track_y(n) $net]
    set y_p [dict get $track_y(p) $net]
    set y1 [expr {[dict exists $fixed $net] ? $height : $y_p + 0.2}]
    draw::riser $x [expr {$y_n - 0.2}] $y1 [list $y_n $y_p]
}

# ---------------------------------------------------------------- ports
set index 0
foreach name {VDD VSS CLK RST TIN} {
    incr index
    switch $name {
        VDD {draw::pin VDD metal1 0.2 [expr {$height - $rail}] 0.6 $height $index}
        VSS {draw::pin VSS metal1 0.2 0 0.6 $rail $index}
        TIN {
            set y $through(D)
            draw::pin TIN metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
        default {
            set y $through($name)
            draw::pin $name metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
        }
    }
}

draw::finish $pitch $height
