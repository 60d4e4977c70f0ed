# Drawing helpers of the Magic generators in layout/. Lengths are in um.

source [file join [pwd] tutam sizes.tcl]

namespace eval draw {
    namespace export size on_grid paint_box paint_cut via1_at
    variable cell
    variable sizes
    variable generated [dict create]
}

proc draw::fail {message} {
    variable cell
    puts stderr "$cell.tcl: $message"
    exit 1
}

# the sizes of TUTAM_SIZES, and an empty cell to draw in
proc draw::start {name} {
    variable cell $name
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

# ---------------------------------------------------------------- ports and output

# a port label on a box of metal
proc draw::pin {name layer x0 y0 x1 y1 index} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
}

# Magic's DRC of the whole cell into the log, then CELL.gds in TUTAM_GDS (build/gds)
proc draw::finish {width height} {
    variable cell
    global env
    set folder build/gds
    if {[info exists env(TUTAM_GDS)]} {
        set folder $env(TUTAM_GDS)
    }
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
