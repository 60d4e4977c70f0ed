# Magic generator of bank_head, run from the repository root after sr_cell and bias_enable:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank_head.tcl
# Writes build/gds/bank_head.gds, or the folder TUTAM_GDS, and reads sr_cell.gds and
# bias_enable.gds there. Lengths are in um.
#
# The register-row piece of the bank's left end, under bias_enable, from draw::buffer_row:
# CLK, RST and the token chain from edge to edge, and the f TFIRST buffers, each fed and
# read by the two metal4 risers that bias_enable brings down for it (T0 and TFIRST0, ...).

source [file join [pwd] layout draw.tcl]
namespace import draw::size

draw::start bank_head
set pitch [size pitch]
set ahead [draw::count f]

# the buffers' sizes, checked before the GDS beside is read
foreach key {l_min logic_wn logic_wp} {
    size $key
}

# ---------------------------------------------------------------- bias_enable above
set path [file join [draw::folder] bias_enable.gds]
foreach item [dict get [draw::gds_shapes $path bias_enable] labels] {
    lassign $item layer datatype text x y
    if {$layer == 71 && [regexp {^(T|TFIRST)([0-9]+)$} $text -> kind token]} {
        set riser($kind,$token) [draw::on_grid $x]
    }
}
for {set k 0} {$k < $ahead} {incr k} {
    if {![info exists riser(T,$k)] || ![info exists riser(TFIRST,$k)]} {
        draw::fail "$path has no T$k and TFIRST$k risers for f = $ahead"
    }
}

# ---------------------------------------------------------------- buffers
set buffers {}
set risers [dict create]
for {set k 0} {$k < $ahead} {incr k} {
    lappend buffers [list FIRST$k T$k TFIRST$k]
    dict set risers T$k $riser(T,$k)
    dict set risers TFIRST$k $riser(TFIRST,$k)
}
set row [draw::buffer_row $buffers $risers]
foreach key {height rail track_w} {
    set $key [dict get $row $key]
}
array set through [dict get $row through]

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
