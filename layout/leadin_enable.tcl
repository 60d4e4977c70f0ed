# Magic generator of leadin_enable, the enable piece of sca_leadin, with the b_bias right-running token tracks, run from the repository root after sr_cell:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/leadin_enable.tcl
# Writes build/gds/leadin_enable.gds, or the folder TUTAM_GDS, and reads sr_cell.gds there.

source [file join [pwd] layout draw.tcl]
draw::lead_enable leadin_enable right
