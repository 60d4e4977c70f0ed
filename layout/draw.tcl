# Drawing helpers of the Magic generators in layout/. Lengths are in um.

source [file join [pwd] tutam sizes.tcl]

namespace eval draw {
    namespace export size on_grid paint_box paint_cut via1_at
    variable cell
    variable sizes
    variable generated [dict create]
}

proc draw::fail {message} {
    variable generator
    puts stderr "$generator.tcl: $message"
    exit 1
}

# the sizes of TUTAM_SIZES, and an empty cell to draw in
proc draw::start {name} {
    variable cell $name
    variable generator $name
    variable sizes
    global env
    if {![info exists env(TUTAM_SIZES)]} {
        fail "set TUTAM_SIZES to the sizes file"
    }
    if {[catch {tutam::read_sizes $env(TUTAM_SIZES)} sizes]} {
        fail $sizes
    }
    tech unlock *
    cellname delete $cell
    load $cell -quiet
    box 0 0 0 0
}

# a new name for the cell being drawn, once the sizes that set it are read; messages
# still name the generator
proc draw::rename {name} {
    variable cell
    cellname delete $name
    cellname rename $cell $name
    set cell $name
}

# a size of the parameter set, which must be a positive number
proc draw::size {key} {
    variable sizes
    global env
    if {[catch {tutam::size $sizes $key $env(TUTAM_SIZES)} value]} {
        fail $value
    }
    if {$value <= 0} {
        fail "$env(TUTAM_SIZES) gives $key a value that is not positive: $value"
    }
    return $value
}

# a count of the parameter set, a whole number of at least one
proc draw::count {key} {
    global env
    set value [size $key]
    if {$value != round($value)} {
        fail "$env(TUTAM_SIZES) gives $key a value that is not a whole number: $value"
    }
    return [expr {int(round($value))}]
}

# ---------------------------------------------------------------- painting

# grid of 5 nm
proc draw::on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc draw::paint_box {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# contact cut layers drawn as squares around a centre
proc draw::paint_cut {layer x y {half 0.13}} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 from a metal1 column or pad at (x, y), metal2 pad a little taller than wide
proc draw::via1_at {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_cut via1 $x $y 0.13
}

# via2 from a metal2 column onto a metal3 track at (x, y)
proc draw::via2_at {x y} {
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_cut via2 $x $y 0.14
}

# via3 from a metal3 track onto a metal4 column at (x, y)
proc draw::via3_at {x y} {
    paint_box metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    paint_cut via3 $x $y 0.16
}

# metal2 stub from (x, y) up or down to a metal3 track at y_track
proc draw::stub {x y y_track {width 0.2}} {
    paint_box metal2 [expr {$x - $width / 2}] [expr {min($y, $y_track)}] [expr {$x + $width / 2}] [expr {max($y, $y_track)}]
    via2_at $x $y_track
}

# a track of a routing channel, from x0 to x1 at height y
proc draw::track {layer y x0 x1 {width 0.4}} {
    paint_box $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

# a tap strip with contacts on li and metal1: a guard-ring leg or a rail
proc draw::tap_strip {x0 y0 x1 y1 diff contact} {
    paint_box $diff $x0 $y0 $x1 $y1
    paint_box locali $x0 $y0 $x1 $y1
    paint_box metal1 $x0 $y0 $x1 $y1
    set inset 0.2
    paint_box $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    paint_box mcon [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# a supply rail of metal1 from x0 to x1 over a tap strip, which stops inset short of its ends
proc draw::rail {x0 y0 x1 y1 tap_y0 tap_y1 inset diff contact} {
    paint_box metal1 $x0 $y0 $x1 $y1
    tap_strip [expr {$x0 + $inset}] $tap_y0 [expr {$x1 - $inset}] $tap_y1 $diff $contact
}

# Tracks of a channel by the left-edge rule. The spans are a dict of net to {x0 x1};
# the answer is a dict of net to track index from 0, with at least gap between two
# spans that share a track.
proc draw::pack {spans gap} {
    set order {}
    dict for {net span} $spans {
        lappend order [list $net {*}$span]
    }
    set ends {}
    set tracks [dict create]
    foreach item [lsort -real -index 1 $order] {
        lassign $item net x0 x1
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $gap > $x0} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x1
        } else {
            lset ends $index $x1
        }
        dict set tracks $net $index
    }
    return $tracks
}

# ---------------------------------------------------------------- devices

# A thick-oxide device from the kit's generator, with the lower left corner of its
# bounding box at (x, y). Magic names a generated cell by a 30-bit hash of its
# parameters, and two sets can share a name: "w 6.0 nf 2" and "w 2.0 nf 1" did, and the
# second device was drawn into the first one's cell. A shared name for different
# parameters stops the run.
proc draw::fet {kind name w l nf x y topc botc} {
    variable generated
    set parameters [list w [format %g $w] l [format %g $l] nf $nf topc $topc botc $botc]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__${kind}fet_g5v0d10v5 $name {*}$parameters guard 0
    set def [instance list celldef $name]
    if {[dict exists $generated $def] && [dict get $generated $def] ne "$kind $parameters"} {
        fail "Magic named two different devices $def ($name: $kind $parameters)"
    }
    dict set generated $def "$kind $parameters"
}

# Source and drain columns of a device whose diffusion starts at x, from the left:
# the column pitch of a finger is its length and one contacted diffusion.
proc draw::fet_columns {x l nf} {
    set step [expr {$l + 0.29}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + 0.145 + $j * $step}]
    }
    return $columns
}

# gate pad centres of the fingers of that device
proc draw::fet_gates {x l nf} {
    set step [expr {$l + 0.29}]
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend gates [expr {$x + 0.29 + $l / 2 + $j * $step}]
    }
    return $gates
}

# width of that device's diffusion
proc draw::fet_span {l nf} {
    expr {$nf * ($l + 0.29) + 0.29}
}

# ---------------------------------------------------------------- rows and channels
# A row is a few chains of fingers that share their diffusion. Its device table gives
# name, width of a finger, length, and the nets from the left with diffusion and gate
# alternating. Terminals rise or fall on metal2 stubs to their net's metal3 track in the
# row's own channel, and a metal4 riser joins the two tracks of a net.

# fingers of a device no wider than w_max, and their width
proc draw::folded {w w_max} {
    set fold [expr {int(ceil($w / $w_max - 1e-6))}]
    list $fold [expr {$w / $fold}]
}

# diffusion and gate nets of a folded inverter's fingers, alternating from the left
proc draw::folded_nets {output input supply fold} {
    set nets [list $output]
    for {set j 0} {$j < $fold} {incr j} {
        lappend nets $input [expr {$j % 2 ? $output : $supply}]
    }
    return $nets
}

# Device x is the left edge of its diffusion, the first at x0 and the others gap apart.
proc draw::place {devices x0 gap} {
    set placed {}
    set x $x0
    foreach device $devices {
        lassign $device name w l nets
        set nf [expr {([llength $nets] - 1) / 2}]
        lappend placed [list $name $w $l $nf $nets $x]
        set x [expr {$x + [fet_span $l $nf] + $gap}]
    }
    list $placed [expr {$x - $gap}]
}

proc draw::span {xs} {
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# terminals of a row: x, net, whether a gate, and the width of the device
proc draw::terminals {row} {
    set found {}
    foreach device $row {
        lassign $device name w l nf nets x
        set columns [fet_columns $x $l $nf]
        set gates [fet_gates $x $l $nf]
        for {set j 0} {$j <= $nf} {incr j} {
            lappend found [list [lindex $columns $j] [lindex $nets [expr {2 * $j}]] 0 $w]
            if {$j < $nf} {
                lappend found [list [lindex $gates $j] [lindex $nets [expr {2 * $j + 1}]] 1 $w]
            }
        }
    }
    return $found
}

# stub positions of each net of a row, but for the nets in skip
proc draw::stubs {row skip} {
    set stubs [dict create]
    foreach terminal [terminals $row] {
        lassign $terminal x net
        if {$net in $skip} continue
        dict lappend stubs $net $x
    }
    return $stubs
}

# One metal4 riser for each net with stubs in both channels, between x0 and x1 and at
# least riser_pitch from the others and from the columns in taken. It keeps 0.5 from
# the net's own stubs so that via3 never lands on via2, and the search for it starts in
# the middle of the stretch that the net's two rows share. A net in windows stays
# within its own {low high}.
proc draw::risers {stubs_n stubs_p x0 x1 riser_pitch {taken {}} {windows {}}} {
    set wanted {}
    dict for {net xs} $stubs_n {
        if {![dict exists $stubs_p $net]} continue
        lassign [span $xs] n0 n1
        lassign [span [dict get $stubs_p $net]] p0 p1
        lappend wanted [list $net [expr {(max($n0, $p0) + min($n1, $p1)) / 2}]]
    }
    set risers [dict create]
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net ideal
        set low $x0
        set high $x1
        if {[dict exists $windows $net]} {
            lassign [dict get $windows $net] low high
            set low [expr {max($low, $x0)}]
            set high [expr {min($high, $x1)}]
        }
        set own [concat [dict get $stubs_n $net] [dict get $stubs_p $net]]
        set found 0
        for {set k 0} {$k < 2 * ($x1 - $x0) / 0.05 + 2 && !$found} {incr k} {
            set x [on_grid [expr {$ideal + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.05}]]
            if {$x < $low || $x > $high} continue
            set clear 1
            foreach xr [concat [dict values $risers] $taken] {
                if {abs($xr - $x) < $riser_pitch} {set clear 0}
            }
            foreach xs $own {
                if {abs($xs - $x) < 0.5} {set clear 0}
            }
            if {$clear} {
                dict set risers $net $x
                set found 1
            }
        }
        if {!$found} {
            fail "no place for the riser of $net"
        }
    }
    return $risers
}

# stretch of each net's track in a channel: its stubs and riser, 0.3 beyond
proc draw::channel_spans {stubs risers} {
    set spans [dict create]
    dict for {net xs} $stubs {
        if {[dict exists $risers $net]} {
            lappend xs [dict get $risers $net]
        }
        lassign [span $xs] x0 x1
        dict set spans $net [list [expr {$x0 - 0.3}] [expr {$x1 + 0.3}]]
    }
    return $spans
}

# The tracks with the most stubs go nearest their row, to keep the stubs short: index 0
# is nearest when nearest is "first", the last index when it is "last". The answer is
# the tracks renumbered and their count.
proc draw::rank_tracks {tracks stubs nearest} {
    set load [dict create]
    dict for {net index} $tracks {
        dict incr load $index [llength [dict get $stubs $net]]
    }
    set count [dict size $load]
    set rank 0
    foreach {index stub_count} [lsort -stride 2 -index 1 -integer -decreasing $load] {
        set place($index) [expr {$nearest eq "first" ? $rank : $count - 1 - $rank}]
        incr rank
    }
    dict for {net index} $tracks {
        dict set tracks $net $place($index)
    }
    list $tracks $count
}

# via1 and a stub to the net's track (tracks: net to y) for every terminal of a row; the
# answer is the supply columns, x and device width, which go to the rail
proc draw::wire_row {row tracks y_column y_gate supply skip stub_w} {
    set supplies {}
    foreach terminal [terminals $row] {
        lassign $terminal x net gate w
        if {$net in $skip} continue
        if {$net eq $supply} {
            lappend supplies [list $x $w]
            continue
        }
        set y [expr {$gate ? $y_gate : $y_column}]
        via1_at $x $y
        stub $x $y [dict get $tracks $net] $stub_w
    }
    return $supplies
}

# metal4 riser from y0 to y1, with via3 onto the tracks at ys
proc draw::riser {x y0 y1 ys} {
    paint_box metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    foreach y $ys {
        via3_at $x $y
    }
}

# ---------------------------------------------------------------- storage row
# The devices and the vertical plan of sca_cell, which bank_bias beside it follows too.
# From the bottom up: the NMOS row inside the p+ guard ring, with the MIM capacitor over
# it and the storage-node island beside the capacitor; the NMOS channel; the PMOS
# channel; the PMOS row in one n-well under the n-tap VDD rail. The answer holds the
# rules that set the heights, the nets of the channels, the device tables with the PMOS
# folded, and the heights: pairs are {y0 y1}, and tracks gives the y of each track by
# row,net (n,VSS).
proc draw::storage_plan {} {
    set edge 0.3          ;# cell edge to the guard ring and to the track ends
    set leg 0.6           ;# width of a guard-ring leg and of the rails
    set inner 0.6         ;# guard ring or tap to diffusion
    set track_pitch 0.75
    set track_w 0.4
    set lmin [size l_min]

    # tracks of the two channels, from the bottom; VSS lowest and VDD highest so that
    # their stubs to the ring and to the n-tap rail cross no other track
    # VBIAS runs between two VSS shields, away from the tail drain TD, which jumps on EN
    set nets(n) {VSS VR TW TD SHIELD0 VBIAS SHIELD1 IN BP WT WTB WTD RDN EN RD RDB COL SRC VDD}
    set nets(p) {IN BP WT WTB WTD RDN EN RD RDB COL SRC VDD}

    # the nets that run the length of the bank, from edge to edge
    set through {VSS VR SHIELD0 VBIAS SHIELD1 IN COL VDD}

    # device table: name, width of a finger, length, fingers, the nets of the first two
    # columns (columns alternate between them from the left), gate net. A chain of
    # fingers with a gate each lists the net of every column and of every gate.
    set nmos [list \
        [list MT   [size top_w]                                    $lmin         1                 {VR TP}   WT] \
        [list MF   [expr {[size follower_w] / [size follower_nf]}] $lmin         [size follower_nf] {SRC VDD} TP] \
        [list ME   [expr {[size enable_w] / [size enable_nf]}]     $lmin         [size enable_nf]  {SRC TW}  EN] \
        [list MEW  [expr {[size enable_w] / [size enable_nf]}]     $lmin         [size enable_nf]  {TD TW}   WTB] \
        [list MTL  [expr {[size tail_w] / [size tail_nf]}]         [size tail_l] [size tail_nf]    {TD VSS}  VBIAS] \
        [list MRN  [expr {[size read_wn] / [size read_nf]}]        $lmin         [size read_nf]    {SRC COL} RDN] \
        [list MBN  [size bot_wn]                                   $lmin         1                 {IN BP}   WTD] \
        [list MI1N [size inv_wn]                                   $lmin         1                 {VSS WTB} WT] \
        [list MI2N [size inv_wn]                                   $lmin         1                 {VSS WTD} WTB] \
        [list MRGN [size buffer_wn]                                 $lmin         3                 {RDB RDM VSS RDN} {RD WTB RDB}] \
    ]
    set pmos [list \
        [list MC   [size clamp_w]                                  $lmin         1                 {VDD SRC} EN] \
        [list MCW  [size clamp_w]                                  $lmin         1                 {VDD SRC} WTB] \
        [list MRP  [expr {[size read_wp] / [size read_nf]}]        $lmin         [size read_nf]    {SRC COL} RDB] \
        [list MBP  [size bot_wp]                                   $lmin         1                 {IN BP}   WTB] \
        [list MPU  [size pullup_w]                                 $lmin         1                 {VDD BP}  WTD] \
        [list MI1P [size inv_wp]                                   $lmin         1                 {VDD WTB} WT] \
        [list MI2P [size inv_wp]                                   $lmin         1                 {VDD WTD} WTB] \
        [list MRGP [size buffer_wp]                                 $lmin         3                 {VDD RDB VDD RDN} {RD WTB RDB}] \
    ]

    # A PMOS finger may reach at most 15 um from the n-tap rail (LU.3), so a wide device
    # is folded into more fingers.
    set finger_max [expr {15.0 - $inner - 1.0}]
    set folded {}
    foreach device $pmos {
        lassign $device name w l nf column_nets gate
        set fold [expr {int(ceil($w / $finger_max))}]
        if {$fold > 1 && [llength $gate] > 1} {
            fail "the chain $name is too wide to fold"
        }
        lappend folded [list $name [expr {$w / $fold}] $l [expr {$nf * $fold}] $column_nets $gate]
    }
    set pmos $folded

    # NMOS diffusions share their top edge; the tallest sits on the ring's inner gap
    set ring_y0 $edge
    set n_tall 0
    foreach device $nmos {
        set n_tall [expr {max($n_tall, [lindex $device 1])}]
    }
    set n_top [expr {$ring_y0 + $leg + $inner + $n_tall}]

    # the capacitor: metal3 plate of (cap_w + 1.86) by (cap_l + 0.4) from the kit generator
    set cap_y [expr {$ring_y0 + $leg + 0.1}]
    set cap_top [expr {$cap_y + [size cap_l] + 0.4}]

    # the storage-node island sits beside the capacitor, above the gate pads
    set island_y0 [expr {$n_top + 0.5}]
    set island_y1 [expr {$island_y0 + 0.6}]

    set ring_y1 [expr {max($cap_top, $island_y1, $n_top + 0.6) + 0.5}]
    set ring_top [expr {$ring_y1 + $leg}]

    # channel tracks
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

    dict create edge $edge leg $leg inner $inner track_pitch $track_pitch track_w $track_w \
        nets [array get nets] through $through nmos $nmos pmos $pmos \
        vss [list $ring_y0 [expr {$ring_y0 + $leg}]] top_leg [list $ring_y1 $ring_top] \
        n_top $n_top cap_y $cap_y island [list $island_y0 $island_y1] tracks [array get track] \
        well [list $well_y0 $well_y1] p_bottom $p_bottom vdd [list $tap_y0 $tap_y1] \
        height [expr {$well_y1 + $edge}]
}

# ---------------------------------------------------------------- enable row
# The devices, channels and heights of pc_cell, which bias_enable and the lead-in and
# lead-out pieces beside it follow too. The row sits on sr_cell, so it is sr_cell's plan
# upside down. From the bottom up: the n-tap VDD rail that sr_cell's top rail meets; the
# PMOS row in the n-well; the PMOS channel; the token tracks; the NMOS channel with RST
# and ALLON; the NMOS row; the p-tap VSS rail. The own token comes up sr_cell's Q riser,
# whose x is read from sr_cell's GDS in the folder, and the jogs of the rotating token
# tracks step away from it. Pairs in the answer are {y0 y1}; rows, stubs, spans, tracks
# and track heights are dicts by channel (n, p); right_y, left_y and the jogs are dicts
# by track number from 1.
proc draw::enable_plan {} {
    global env
    set pitch [size pitch]
    set lmin [size l_min]
    set wn [size logic_wn]
    set wp [size logic_wp]
    set delay_l [size enable_delay_l]
    set behind [count b]
    set ahead [count f]
    set behind_bias [count b_bias]
    if {$behind > $behind_bias} {
        fail "$env(TUTAM_SIZES) gives b = $behind above b_bias = $behind_bias"
    }

    # rules of the floorplan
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

    # Q and RD risers of sr_cell below: its metal4 boxes that reach its top edge, RD's
    # with its label
    set below [gds_shapes [file join [folder] sr_cell.gds] sr_cell]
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
        fail "sr_cell.gds has no RD label and Q riser on metal4 at its top edge"
    }

    # devices
    lassign [folded [size buffer_wn] $wn] fold_n buffer_wn
    lassign [folded [size buffer_wp] $wp] fold_p buffer_wp
    set nmos [list \
        [list NENABLE $wn $lmin {QB Q VSS SA Q RST VSS Q ENB ALLON VSS}] \
        [list NBUFFER $buffer_wn $lmin [folded_nets EN ENB VSS $fold_n]] \
        [list NLOGIC $wn $lmin {CK CKB VSS A CKB B VSS MA MB CK SA CKB QB CKB MA CK MF MB VSS RST MF}] \
    ]
    set pmos [list \
        [list PALLON $wp $lmin {VDD ALLON EP}] \
        [list PDELAY $wp $delay_l {EP Q ENB}] \
        [list PBUFFER $buffer_wp $lmin [folded_nets EN ENB VDD $fold_p]] \
        [list PNOR $wp $lmin {CK CKB VDD A ORP B CKB}] \
        [list PLATCH $wp $lmin {Q SA QP RST VDD RST MFP MB MF CKB MA CK QB CK SA CKB MB MA VDD Q QB}] \
    ]

    # series nodes, which stay in their diffusion
    set local {ORP QP MFP}

    # horizontal plan
    lassign [place $nmos $margin $gap_n] row(n) n_end
    lassign [place $pmos $margin $gap_p] row(p) p_end
    if {max($n_end, $p_end) > $pitch - $margin} {
        fail "the rows need [on_grid [expr {max($n_end, $p_end) + $margin}]] um of the pitch of $pitch um"
    }
    foreach channel {n p} {
        set stubs($channel) [stubs $row($channel) [concat $local VDD VSS]]
    }

    # Token tracks. Right-running track j jogs at right_jog(j) from left position j to
    # right position j + 1, and track b_bias ends there; the jogs step left from the own
    # token's riser. The left-running ones mirror them to the right of it.
    for {set j 1} {$j <= $behind_bias} {incr j} {
        dict set right_jog $j [expr {$token_x - $j * $jog_pitch}]
    }
    for {set j 1} {$j <= $ahead} {incr j} {
        dict set left_jog $j [expr {$token_x + $j * $jog_pitch}]
    }
    if {[dict get $right_jog $behind_bias] < $margin + 0.5 || [dict get $left_jog $ahead] > $pitch - $margin - 0.5} {
        fail "the jogs of b_bias = $behind_bias and f = $ahead token tracks do not fit beside the Q riser at $token_x um"
    }

    # A meets its track left of that track's jog, B right of its own
    set windows [dict create \
        A [list $margin [expr {[dict get $right_jog $behind] - 0.5}]] \
        B [list [expr {[dict get $left_jog $ahead] + 0.5}] [expr {$pitch - $margin}]]]
    set risers [risers $stubs(n) $stubs(p) $margin [expr {$pitch - $margin}] $riser_pitch \
        [list $token_x $read_x] $windows]

    # channels; the PMOS channel counts up from its row and the NMOS channel down to its own
    foreach channel {n p} {
        set spans($channel) [channel_spans $stubs($channel) $risers]
    }
    foreach net {RST ALLON} {
        dict set spans(n) $net [list 0 $pitch]
    }
    foreach channel {n p} {
        set tracks($channel) [pack $spans($channel) $track_gap]
    }
    lassign [rank_tracks $tracks(p) $stubs(p) first] tracks(p) count(p)
    lassign [rank_tracks $tracks(n) $stubs(n) last] tracks(n) count(n)

    # vertical plan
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
        dict set right_y $j $y
        set y [expr {$y + $track_pitch}]
    }
    for {set j 1} {$j <= $ahead} {incr j} {
        dict set left_y $j $y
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

    dict create pitch $pitch margin $margin rail $rail leg $leg track_w $track_w stub_w $stub_w \
        riser_pitch $riser_pitch track_gap $track_gap jog_pitch $jog_pitch \
        b $behind f $ahead b_bias $behind_bias token_x $token_x read_x $read_x \
        local $local rows [array get row] stubs [array get stubs] risers $risers \
        spans [array get spans] tracks [array get tracks] track_y [array get track_y] \
        right_jog $right_jog left_jog $left_jog right_y $right_y left_y $left_y bias_y $bias_y \
        vdd_tap [list $vdd_tap_y0 $vdd_tap_y1] p_top $p_top well_y1 $well_y1 \
        channel_top $channel_top n_bottom $n_bottom n_top $n_top \
        vss_tap [list $vss_tap_y0 [expr {$vss_tap_y0 + $leg}]] height $height
}

# the rails of an enable row, its n-well, and RST and ALLON from edge to edge, raised by base
proc draw::enable_rails {plan {base 0}} {
    dict with plan {}
    array set channel_y $track_y
    lassign $vdd_tap vdd_y0 vdd_y1
    lassign $vss_tap vss_y0 vss_y1
    draw::rail 0 $base $pitch [expr {$base + $rail}] [expr {$base + $vdd_y0}] [expr {$base + $vdd_y1}] \
        $margin mvnsubdiff mvnsubdiffcont
    draw::rail 0 [expr {$base + $height - $rail}] $pitch [expr {$base + $height}] [expr {$base + $vss_y0}] \
        [expr {$base + $vss_y1}] $margin mvpsubdiff mvpsubdiffcont
    paint_box nwell 0 $base $pitch [expr {$base + $well_y1}]
    foreach net {RST ALLON} {
        track metal3 [expr {$base + [dict get $channel_y(n) $net]}] 0 $pitch $track_w
    }
}

# The devices of an enable row wired to their channel tracks, with the rails. The
# gate contacts face the channels: on top of the PMOS and under the NMOS fingers.
proc draw::enable_row {plan} {
    dict with plan {}
    array set row $rows
    array set channel_y $track_y
    array set span $spans
    array set track_of $tracks

    foreach device $row(p) {
        lassign $device name w l nf nets x
        fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_top - $w - 0.31}] 1 0
    }
    set vdd_columns [wire_row $row(p) $channel_y(p) [expr {$p_top - 0.2}] [expr {$p_top + 0.35}] VDD $local $stub_w]
    foreach device $row(n) {
        lassign $device name w l nf nets x
        fet n $name $w $l $nf $x [expr {$n_bottom - 0.44}] 0 1
    }
    set vss_columns [wire_row $row(n) $channel_y(n) [expr {$n_bottom + 0.2}] [expr {$n_bottom - 0.305}] VSS $local $stub_w]

    foreach column $vdd_columns {
        lassign $column x w
        paint_box metal1 [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$p_top - $w + 0.1}]
    }
    foreach column $vss_columns {
        lassign $column x w
        paint_box metal1 [expr {$x - 0.115}] [expr {$n_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
    }
    enable_rails $plan

    foreach channel {n p} {
        dict for {net index} $track_of($channel) {
            lassign [dict get $span($channel) $net] x0 x1
            track metal3 [dict get $channel_y($channel) $net] $x0 $x1 $track_w
        }
    }
}

# The rotating token tracks of the groups named (right, left) and the own token from
# sr_cell's Q riser onto the first track of each. A metal2 jog moves a track over.
proc draw::token_tracks {plan groups} {
    dict with plan {}
    if {"right" in $groups} {
        for {set j 1} {$j <= $b_bias} {incr j} {
            set jog [dict get $right_jog $j]
            set y [dict get $right_y $j]
            set start [expr {$j == 1 ? $token_x : [dict get $right_jog [expr {$j - 1}]]}]
            track metal3 $y 0 [expr {$jog + 0.3}] $track_w
            track metal3 $y [expr {$start - 0.3}] $pitch $track_w
            if {$j < $b_bias} {
                token_jog $jog $y [dict get $right_y [expr {$j + 1}]]
            }
        }
        lappend vias [dict get $right_y 1]
    }
    if {"left" in $groups} {
        for {set j 1} {$j <= $f} {incr j} {
            set jog [dict get $left_jog $j]
            set y [dict get $left_y $j]
            set end [expr {$j == 1 ? $token_x : [dict get $left_jog [expr {$j - 1}]]}]
            track metal3 $y 0 [expr {$end + 0.3}] $track_w
            track metal3 $y [expr {$jog - 0.3}] $pitch $track_w
            if {$j < $f} {
                token_jog $jog $y [dict get $left_y [expr {$j + 1}]]
            }
        }
        lappend vias [dict get $left_y 1]
    }
    riser $token_x 0 [expr {[tcl::mathfunc::max {*}$vias] + 0.2}] $vias
}

# metal2 jog between two token tracks at x
proc draw::token_jog {x y0 y1} {
    paint_box metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    via2_at $x $y0
    via2_at $x $y1
}

# a stack of vias from metal1 at (x, y) up to metal5, each pad at its metal's least size
proc draw::via_stack {x y} {
    via1_at $x $y
    via2_at $x $y
    via3_at $x $y
    paint_box metal3 [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
    paint_box metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    paint_cut via4 $x $y 0.59
    paint_box metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# ---------------------------------------------------------------- cells of cells
# The stretches of x in lo..hi where a column of half-width half between heights y0
# and y1 keeps space from every box {x0 y0 x1 y1} of the list: a list of {x0 x1}.
proc draw::free_columns {boxes y0 y1 half space lo hi} {
    set blocked {}
    foreach b $boxes {
        lassign $b bx0 by0 bx1 by1
        if {$by1 + $space <= $y0 || $by0 - $space >= $y1} continue
        lappend blocked [list [expr {$bx0 - $space - $half}] [expr {$bx1 + $space + $half}]]
    }
    set free {}
    set x $lo
    foreach b [lsort -real -index 0 $blocked] {
        lassign $b b0 b1
        if {$b0 > $x} {
            lappend free [list $x [expr {min($b0, $hi)}]]
        }
        set x [expr {max($x, $b1)}]
        if {$x >= $hi} break
    }
    if {$x < $hi} {
        lappend free [list $x $hi]
    }
    lmap stretch $free {
        lassign $stretch a b
        if {$a > $b} continue
        set stretch
    }
}

# the stretches that two lists of stretches share
proc draw::common {stretches others} {
    set both {}
    foreach s $stretches {
        lassign $s a0 a1
        foreach o $others {
            lassign $o b0 b1
            set x0 [expr {max($a0, $b0)}]
            set x1 [expr {min($a1, $b1)}]
            if {$x0 <= $x1} {
                lappend both [list $x0 $x1]
            }
        }
    }
    return $both
}


# The metal2 to metal4 boxes {x0 y0 x1 y1} of a stack of row cells, each read from its
# GDS in the folder and raised by its base (bases: cell to y), and of the same stack a
# pitch to either side: a dict of GDS layer (69 to 71) to boxes.
proc draw::stack_metal {bases pitch} {
    set boxes [dict create]
    foreach layer {69 70 71} {
        dict set boxes $layer {}
        dict for {row base} $bases {
            foreach item [gds_flat [gds_cells [file join [folder] $row.gds]] $row $layer 20] {
                lassign $item l d x0 y0 x1 y1
                foreach shift [list [expr {-$pitch}] 0 $pitch] {
                    dict lappend boxes $layer [list [expr {$x0 + $shift}] [expr {$y0 + $base}] \
                        [expr {$x1 + $shift}] [expr {$y1 + $base}]]
                }
            }
        }
    }
    return $boxes
}

# the stretches of x from lo to hi where a via_stack at height y clears those boxes
proc draw::stack_columns {boxes y lo hi} {
    set free {{0 1e9}}
    foreach {layer half} {69 0.2 70 0.3 71 0.59} {
        set free [common $free [free_columns [dict get $boxes $layer] [expr {$y - $half}] [expr {$y + $half}] \
            $half 0.3 $lo $hi]]
    }
    return $free
}

# An instance of cell, read from its GDS in the folder, with its origin at (x, y) of the
# cell being drawn, named id if given. Magic keeps the GDS of a cell read this way and
# writes it unchanged.
proc draw::subcell {name x y {id ""}} {
    variable cell
    variable read
    if {![info exists read($name)]} {
        set path [file join [folder] $name.gds]
        if {![file readable $path]} {
            fail "can't read $path"
        }
        gds readonly true
        gds rescale false
        gds read $path
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            fail "$path holds no cell $name"
        }
        set read($name) $path
        load $cell -quiet
    }
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $name child 0 0
    if {$id ne ""} {
        identify $id
    }
}

# the height of a row cell: the top edge of its metal1, which is its top rail
proc draw::rail_top {name} {
    set path [file join [folder] $name.gds]
    set top 0
    foreach item [gds_flat [gds_cells $path] $name 68 20] {
        set top [expr {max($top, [lindex $item 5])}]
    }
    if {$top <= 0} {
        fail "$path has no metal1 in $name"
    }
    on_grid $top
}

# The labels of cell name in its GDS, which are its ports, moved by (dx, dy): a list of name, layer,
# x and y. A label of the cell being drawn joins the metal under it in the child only
# when that metal is painted here too, so the caller paints a pad under each.
proc draw::gds_ports {name dx dy} {
    set path [file join [folder] $name.gds]
    set found {}
    foreach item [dict get [gds_shapes $path $name] labels] {
        lassign $item layer datatype text x y
        lappend found [list $text $layer [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $found
}

# ---------------------------------------------------------------- bank ends
# The pieces at the bank's ends take tokens off their tracks through buffers in the
# register row. An enable piece cuts a token track and brings both halves down on metal4
# risers, and the register piece under it holds the buffers between them.

# Risers for count cut tracks of an enable row, a list of {left right} for track 1 on.
# They take the free columns from the left, riser_pitch from each other and from the
# columns in taken: the left riser of track j the first one at least (j - 1) * step
# from the first, and each right riser the first one that leaves the gap of the cut and
# the track ends beyond the risers to its pair.
proc draw::cut_risers {plan taken count {step 0}} {
    dict with plan {}
    set apart [expr {$track_gap + 0.6}]
    set free {}
    for {set x [expr {$margin + 0.5}]} {$x <= $pitch - $margin - 0.5 + 1e-6} {set x [on_grid [expr {$x + 0.05}]]} {
        set clear 1
        foreach other [concat $taken $free] {
            if {abs($other - $x) < $riser_pitch - 1e-6} {set clear 0}
        }
        if {$clear} {
            lappend free $x
        }
    }
    set lefts {}
    for {set j 0} {$j < $count} {incr j} {
        set index 0
        while {$index < [llength $free] && [lindex $free $index] < $margin + 0.5 + $j * $step - 1e-6} {
            incr index
        }
        if {$index == [llength $free]} {
            fail "no room for the risers of $count cut token tracks"
        }
        lappend lefts [lindex $free $index]
        set free [lreplace $free $index $index]
    }
    set pairs {}
    foreach left $lefts {
        set index 0
        while {$index < [llength $free] && [lindex $free $index] < $left + $apart - 1e-6} {
            incr index
        }
        if {$index == [llength $free]} break
        lappend pairs [list $left [lindex $free $index]]
        set free [lreplace $free $index $index]
    }
    if {[llength $pairs] < $count} {
        fail "no room for the risers of $count cut token tracks"
    }
    return $pairs
}

# The register-row piece of a bank end: sr_cell's rails and n-well, CLK, RST and the
# token chain from edge to edge at sr_cell's heights, and a buffer of two inverters for
# each {name input output} of buffers. Input and output come down from the top edge on
# metal4 risers at their x in risers (net to x). The NMOS row sits on the VSS rail and
# the PMOS row under the VDD rail, as in sr_cell, with the channels between them. The
# answer holds the height, the rail width and the heights of CLK, RST and D.
proc draw::buffer_row {buffers risers} {
    set pitch [size pitch]
    set lmin [size l_min]
    set wn [size logic_wn]
    set wp [size logic_wp]

    # rules of the floorplan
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

    # sr_cell beside
    set path [file join [folder] sr_cell.gds]
    set height [rail_top sr_cell]
    foreach item [dict get [gds_shapes $path sr_cell] labels] {
        lassign $item layer datatype text x y
        if {$layer == 70 && $text in {CLK RST D}} {
            set through($text) [on_grid $y]
        }
    }
    if {[array size through] != 3} {
        fail "$path has no CLK, RST and D labels on metal3"
    }
    set well_y0 $height
    foreach item [gds_flat [gds_cells $path] sr_cell 64 20] {
        set well_y0 [expr {min($well_y0, [lindex $item 3])}]
    }
    if {$well_y0 >= $height} {
        fail "$path has no n-well"
    }

    # vertical plan
    set vss_tap_y0 $tap_edge
    set n_bottom [expr {$vss_tap_y0 + $leg + $inner}]
    set n_top [expr {$n_bottom + $wn}]
    set p_bottom [expr {$well_y0 + 0.6}]
    set p_top [expr {$p_bottom + $wp}]
    set vdd_tap_y0 [expr {$height - $tap_edge - $leg}]
    if {$p_top + $inner > $vdd_tap_y0 + 1e-6} {
        fail "PMOS of $wp um do not fit under sr_cell's VDD rail"
    }

    # Channel heights: sr_cell's grid of tracks from the NMOS row to the PMOS row, less
    # the three tracks that run the length of the bank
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

    # Buffers. Chain k: output, middle (gate), VSS, input (gate), middle, from the left.
    # The chains stand gap apart from the left margin on, each moved right until its
    # output and input terminals keep via_clear from the risers of their nets.
    set nf 2
    set step [expr {$lmin + 0.29}]
    set rows(n) {}
    set rows(p) {}
    set x $margin
    foreach buffer $buffers {
        lassign $buffer name input output
        while 1 {
            set first [expr {$x + 0.145}]
            set gate [expr {$x + 0.29 + $lmin / 2 + $step}]
            if {abs($first - [dict get $risers $output]) >= $via_clear - 1e-6
                && abs($gate - [dict get $risers $input]) >= $via_clear - 1e-6} break
            set x [on_grid [expr {$x + 0.05}]]
        }
        if {$x + [fet_span $lmin $nf] > $pitch - $margin} {
            fail "the [llength $buffers] token buffers do not fit the pitch of $pitch um"
        }
        lappend rows(n) [list N$name $wn $lmin $nf [list $output ${name}_B VSS $input ${name}_B] $x]
        lappend rows(p) [list P$name $wp $lmin $nf [list $output ${name}_B VDD $input ${name}_B] $x]
        set x [on_grid [expr {$x + [fet_span $lmin $nf] + $gap}]]
    }

    foreach channel {n p} {
        set stubs($channel) [stubs $rows($channel) {VDD VSS}]
    }

    # input and output come down at the x given, and the middle net finds its own
    # place clear of them
    set fixed [dict create]
    set inner_n [dict create]
    set inner_p [dict create]
    foreach buffer $buffers {
        lassign $buffer name input output
        foreach net [list $input $output] {
            set x [dict get $risers $net]
            foreach xs [concat [dict get $stubs(n) $net] [dict get $stubs(p) $net]] {
                if {abs($xs - $x) < $via_clear - 1e-6} {
                    fail "the $net riser at $x um lands on its own stub at $xs um"
                }
            }
            dict set fixed $net $x
        }
        dict set inner_n ${name}_B [dict get $stubs(n) ${name}_B]
        dict set inner_p ${name}_B [dict get $stubs(p) ${name}_B]
    }
    set all [dict merge $fixed [risers $inner_n $inner_p $margin [expr {$pitch - $margin}] \
        $riser_pitch [dict values $fixed]]]

    # channels; the NMOS channel takes the lowest free heights, the PMOS channel the highest
    foreach channel {n p} {
        set spans($channel) [channel_spans $stubs($channel) $all]
        set tracks($channel) [pack $spans($channel) $track_gap]
    }
    lassign [rank_tracks $tracks(n) $stubs(n) first] tracks(n) count(n)
    lassign [rank_tracks $tracks(p) $stubs(p) last] tracks(p) count(p)
    if {$count(n) + $count(p) > [llength $heights]} {
        fail "the buffers need [expr {$count(n) + $count(p)}] tracks, and sr_cell's channels leave [llength $heights]"
    }
    set p_heights [lrange $heights end-[expr {$count(p) - 1}] end]
    foreach channel {n p} {
        set track_y($channel) [dict create]
        dict for {net index} $tracks($channel) {
            set y [lindex [expr {$channel eq "n" ? $heights : $p_heights}] $index]
            dict set track_y($channel) $net $y
        }
    }

    # devices
    foreach device $rows(n) {
        lassign $device name w l nf nets x
        fet n $name $w $l $nf $x [expr {$n_top - $w - 0.13}] 1 0
    }
    set vss_columns [wire_row $rows(n) $track_y(n) [expr {$n_top - 0.2}] [expr {$n_top + 0.305}] VSS {} $stub_w]
    foreach device $rows(p) {
        lassign $device name w l nf nets x
        fet p $name $w $l $nf [expr {$x - 0.18}] [expr {$p_bottom - 0.5}] 0 1
    }
    set vdd_columns [wire_row $rows(p) $track_y(p) [expr {$p_bottom + 0.2}] [expr {$p_bottom - 0.35}] VDD {} $stub_w]

    # supplies
    foreach column $vss_columns {
        lassign $column x w
        paint_box metal1 [expr {$x - 0.115}] [expr {$rail - 0.1}] [expr {$x + 0.115}] [expr {$n_top - $w + 0.1}]
    }
    foreach column $vdd_columns {
        lassign $column x w
        paint_box metal1 [expr {$x - 0.115}] [expr {$p_bottom + $w - 0.1}] [expr {$x + 0.115}] [expr {$height - $rail + 0.1}]
    }
    rail 0 0 $pitch $rail $vss_tap_y0 [expr {$vss_tap_y0 + $leg}] $margin mvpsubdiff mvpsubdiffcont
    rail 0 [expr {$height - $rail}] $pitch $height $vdd_tap_y0 [expr {$vdd_tap_y0 + $leg}] $margin mvnsubdiff mvnsubdiffcont
    paint_box nwell 0 $well_y0 $pitch $height

    # tracks and risers
    foreach channel {n p} {
        dict for {net index} $tracks($channel) {
            lassign [dict get $spans($channel) $net] x0 x1
            track metal3 [dict get $track_y($channel) $net] $x0 $x1 $track_w
        }
    }
    foreach net {CLK RST D} {
        track metal3 $through($net) 0 $pitch $track_w
    }

    # input and output go on up to the top edge
    dict for {net x} $all {
        set y_n [dict get $track_y(n) $net]
        set y_p [dict get $track_y(p) $net]
        set y1 [expr {[dict exists $fixed $net] ? $height : $y_p + 0.2}]
        riser $x [expr {$y_n - 0.2}] $y1 [list $y_n $y_p]
    }

    dict create height $height rail $rail track_w $track_w through [array get through]
}

# ---------------------------------------------------------------- lead rows
# The lead-in and lead-out are rows of sr_cell stages at the pitch, each with an enable
# piece on it that carries one group of token tracks rotating as in pc_cell (right for
# the lead-in, left for the lead-out), the rails, RST and ALLON, and no device. The
# track ends then meet bias_enable's TPREV tracks and the bank's TNEXT tracks.

# the enable piece of a lead row, cell name with the token tracks of one group
proc draw::lead_enable {name group} {
    start $name
    set plan [enable_plan]
    dict with plan {}
    array set channel_y $track_y
    enable_rails $plan
    token_tracks $plan [list $group]

    set index 0
    foreach net {VDD VSS RST ALLON} {
        incr index
        switch $net {
            VDD {pin VDD metal1 0.2 0 0.6 $rail $index}
            VSS {pin VSS metal1 0.2 [expr {$height - $rail}] 0.6 $height $index}
            default {
                set y [dict get $channel_y(n) $net]
                pin $net metal3 0.1 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}] $index
            }
        }
    }
    finish $pitch $height
}

# A lead row, cell name: count (a count of the sizes) stages of sr_cell under piece. Stage
# k's Q is port T[k], and a metal5 strap in every stage joins the piece's VSS rail to
# sr_cell's, which nothing else joins.
proc draw::lead_row {name piece key} {
    start $name
    set pitch [size pitch]
    set stages [count $key]
    set strap 0.8        ;# half-width of a metal5 strap and of its via4 pad
    set strap_space 1.6  ;# metal5 to metal5, kept from the row's ends for any neighbour

    set base [rail_top sr_cell]
    set height [expr {$base + [rail_top $piece]}]
    for {set k 0} {$k < $stages} {incr k} {
        subcell sr_cell [expr {$k * $pitch}] 0 xstage$k
        subcell $piece [expr {$k * $pitch}] $base xenable$k
    }

    # the strap's column, the same in every stage
    set rails [list $strap [expr {$height - $strap}]]
    set boxes [stack_metal [list sr_cell 0 $piece $base] $pitch]
    set free {{0 1e9}}
    foreach y $rails {
        set free [common $free [stack_columns $boxes $y [expr {$strap + $strap_space}] [expr {$pitch - $strap - $strap_space}]]]
    }
    if {$free eq ""} {
        fail "no column is free for the VSS via stacks"
    }
    set strap_x [expr {ceil([lindex $free 0 0] * 200.0) / 200.0}]
    for {set k 0} {$k < $stages} {incr k} {
        set x [expr {$strap_x + $k * $pitch}]
        foreach y $rails {
            via_stack $x $y
        }
        paint_box metal5 [expr {$x - $strap}] [expr {[lindex $rails 0] - $strap}] [expr {$x + $strap}] [expr {[lindex $rails 1] + $strap}]
    }

    # ports on pads of sr_cell's metal, in the schematic's order
    foreach item [gds_ports sr_cell 0 0] {
        lassign $item net layer x y
        set port($net) [list $layer $x $y]
    }
    set names {VDD VSS CLK RST D}
    for {set k [expr {$stages - 1}]} {$k >= 0} {incr k -1} {
        lappend names T\[$k\]
    }
    set index 0
    foreach net $names {
        incr index
        if {[regexp {^T\[([0-9]+)\]$} $net -> k]} {
            set source Q
            set dx [expr {$k * $pitch}]
        } else {
            set source $net
            set dx 0
        }
        if {![info exists port($source)]} {
            fail "sr_cell has no port $source"
        }
        lassign $port($source) layer x y
        set x [expr {$x + $dx}]
        set type [dict get {68 metal1 69 metal2 70 metal3 71 metal4} $layer]
        paint_box $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        pin [expr {$net eq "D" ? "TIN" : $net}] $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
    }
    finish [expr {$stages * $pitch}] $height
}

# ---------------------------------------------------------------- ports and output

# A port label on a box of metal. Magic's own port command is named in full, because the
# bank and chip generators define a port procedure of their own.
proc draw::pin {name layer x0 y0 x1 y1 index} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    ::magic::port make $index
}

# the folder of the GDS files, TUTAM_GDS or build/gds
proc draw::folder {} {
    global env
    if {[info exists env(TUTAM_GDS)]} {
        return $env(TUTAM_GDS)
    }
    return build/gds
}

# an 8-byte GDS real: sign, exponent of 16 with excess 64, and a 56-bit fraction
proc draw::gds_real {bytes} {
    binary scan $bytes cucu7 head fraction
    set mantissa 0
    foreach byte $fraction {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 2.0 ** 56 * 16.0 ** (($head & 0x7f) - 64)}]
    expr {$head & 0x80 ? -$value : $value}
}

# The cells of a GDS file, in um: a dict of cell name to a dict with boxes
# {layer datatype x0 y0 x1 y1} (the bounding box of each boundary), labels
# {layer datatype text x y} and placements {cell reflected angle x y} of other cells.
proc draw::gds_cells {path} {
    if {[catch {open $path rb} channel]} {
        fail "can't read $path"
    }
    set data [read $channel]
    close $channel
    set names {}
    set unit 0.001
    set cell ""
    set element ""
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} break
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch $type {
            3 {set unit [expr {[gds_real [string range $body 8 15]] * 1e6}]}
            6 {
                set cell [string trimright $body \0]
                lappend names $cell
                set boxes($cell) {}
                set labels($cell) {}
                set placements($cell) {}
            }
            7 {set cell ""}
            8 {set element box}
            10 {
                set element placement
                set reflected 0
                set angle 0
            }
            11 {set element array}
            12 {set element label}
            13 {binary scan $body S layer}
            14 - 22 {binary scan $body S datatype}
            16 {binary scan $body I* points}
            18 {set child [string trimright $body \0]}
            25 {set text [string trimright $body \0]}
            26 {
                binary scan $body Su flags
                set reflected [expr {$flags >> 15}]
            }
            28 {set angle [gds_real $body]}
            17 {
                if {$cell ne "" && $element eq "box"} {
                    set xs [lmap {x y} $points {expr {$x * $unit}}]
                    set ys [lmap {x y} $points {expr {$y * $unit}}]
                    lassign [span $xs] x0 x1
                    lassign [span $ys] y0 y1
                    lappend boxes($cell) [list $layer $datatype $x0 $y0 $x1 $y1]
                } elseif {$cell ne "" && $element eq "label"} {
                    lassign $points x y
                    lappend labels($cell) [list $layer $datatype $text [expr {$x * $unit}] [expr {$y * $unit}]]
                } elseif {$cell ne "" && $element eq "placement"} {
                    lassign $points x y
                    lappend placements($cell) [list $child $reflected $angle [expr {$x * $unit}] [expr {$y * $unit}]]
                } elseif {$cell ne "" && $element eq "array"} {
                    fail "$path places an array of cells in $cell, which is not read"
                }
                set element ""
            }
        }
    }
    set cells [dict create]
    foreach name $names {
        dict set cells $name [dict create boxes $boxes($name) labels $labels($name) placements $placements($name)]
    }
    return $cells
}

# the boxes and labels that cell name of a GDS file draws itself, as in gds_cells
proc draw::gds_shapes {path name} {
    set cells [gds_cells $path]
    if {![dict exists $cells $name]} {
        return [dict create boxes {} labels {} placements {}]
    }
    dict get $cells $name
}

# the boxes of one layer in cell name and in every cell placed in it, in name's coordinates
proc draw::gds_flat {cells name layer datatype} {
    if {![dict exists $cells $name]} {
        fail "the GDS places $name, which it does not hold"
    }
    set found {}
    foreach item [dict get $cells $name boxes] {
        if {[lindex $item 0] == $layer && [lindex $item 1] == $datatype} {
            lappend found $item
        }
    }
    foreach placement [dict get $cells $name placements] {
        lassign $placement child reflected angle dx dy
        set turns [expr {round($angle / 90.0)}]
        if {abs($angle - 90 * $turns) > 1e-6} {
            fail "$name places $child at $angle degrees, which is not read"
        }
        foreach item [gds_flat $cells $child $layer $datatype] {
            set xs {}
            set ys {}
            foreach {x y} [lrange $item 2 5] {
                if {$reflected} {
                    set y [expr {-$y}]
                }
                for {set k 0} {$k < $turns % 4} {incr k} {
                    lassign [list [expr {-$y}] $x] x y
                }
                lappend xs [expr {$x + $dx}]
                lappend ys [expr {$y + $dy}]
            }
            lassign [span $xs] x0 x1
            lassign [span $ys] y0 y1
            lappend found [list $layer $datatype $x0 $y0 $x1 $y1]
        }
    }
    return $found
}

# The stretch of x, up to high, where a metal4 riser 0.4 wide can run straight up from
# the bottom edge of sca_cell to the track of net, from sca_cell's GDS in the folder.
# It starts 0.3 right of all metal4 of sca_cell below that track, so that the bottom-plate
# strip stands between the riser and the top plate. Beside the plate, every edge of EN
# or RD would kick the storage node through the sidewall capacitance.
proc draw::storage_window {net high} {
    set path [file join [folder] sca_cell.gds]
    set cells [gds_cells $path]
    if {![dict exists $cells sca_cell]} {
        fail "$path has no cell sca_cell"
    }
    set track ""
    foreach item [dict get $cells sca_cell labels] {
        lassign $item layer datatype text x y
        if {$text eq $net && $layer == 70} {
            set track $y
        }
    }
    if {$track eq ""} {
        fail "$path has no $net label on metal3"
    }
    set low 0
    foreach item [gds_flat $cells sca_cell 71 20] {
        lassign $item layer datatype x0 y0 x1 y1
        if {$y0 < $track + 0.2 + 0.3} {
            set low [expr {max($low, $x1 + 0.3 + 0.2)}]
        }
    }
    set low [expr {ceil($low * 200.0 - 1e-6) / 200.0}]
    if {$low > $high} {
        fail "sca_cell's metal4 leaves no room for a riser to its $net track left of $high um"
    }
    list $low $high
}

# Magic's DRC of the whole cell into the log, then CELL.gds in TUTAM_GDS (build/gds)
proc draw::finish {width height} {
    variable cell
    set folder [folder]
    box 0 0 0 0
    select top cell
    puts "$cell: [on_grid $width] um by [on_grid $height] um"
    drc check
    drc catchup
    puts "$cell: Magic DRC [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes])"
        foreach b [lrange $boxes 0 5] {
            puts "DRC:   [lmap v $b {expr {$v / 200.0}}]"
        }
    }
    file mkdir $folder
    gds write [file join $folder $cell.gds]
    quit -noprompt
}
