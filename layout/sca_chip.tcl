# Magic generator of the chip of one bank, run from the repository root after the bank
# and the lead rows:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_chip.tcl
# Writes build/gds/sca_chip<cells>.gds, or the folder TUTAM_GDS. Lengths are in um.
#
# The lead-in, the bank and the lead-out abut in one row, so that drc and lvs of this
# cell check the abutment itself. The ports are those of the bench's chain.

source [file join [pwd] layout draw.tcl]
namespace import draw::size draw::on_grid draw::paint_box

draw::start sca_chip
set pitch [size pitch]
set cells [draw::count cells]
set b_bias [draw::count b_bias]
set ahead [draw::count f]
set storage [draw::storage_plan]
draw::rename sca_chip$cells
set bank sca_bank$cells

# ---------------------------------------------------------------- placement
set bank_x [expr {$b_bias * $pitch}]
set tail_x [expr {$bank_x + ($cells + 2) * $pitch}]
draw::subcell sca_leadin 0 0 xleadin
draw::subcell $bank $bank_x 0 xbank
draw::subcell sca_leadout $tail_x 0 xleadout

# ---------------------------------------------------------------- ports
proc labels_of {name dx} {
    set found [dict create]
    foreach item [draw::gds_ports $name $dx 0] {
        lassign $item text layer x y
        dict lappend found $text [list $layer $x $y]
    }
    return $found
}
set index 0
proc port {name labels text} {
    global index
    if {![dict exists $labels $text]} {
        draw::fail "no label $text for the chip's port $name"
    }
    lassign [lindex [dict get $labels $text] 0] layer x y
    set type [dict get {68 metal1 69 metal2 70 metal3 71 metal4 72 metal5} $layer]
    incr index
    paint_box $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw::pin $name $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index
}

set in [labels_of sca_leadin 0]
set middle [labels_of $bank $bank_x]
foreach name {VDD VSS IN} {
    port $name $middle $name
}
for {set k [expr {$cells - 1}]} {$k >= 0} {incr k -1} {
    port WT$k $middle WT\[$k\]
}
foreach name {VR IREF CLK RST ALLON} {
    port $name $middle $name
}
port START $in TIN
port COL $middle COL

draw::finish [expr {$tail_x + $ahead * $pitch}] [expr {[draw::rail_top sr_cell] + [draw::rail_top pc_cell] + [dict get $storage height]}]
