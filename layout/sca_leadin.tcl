# Magic generator of sca_leadin, the b_bias stages in front of the first bank, run from the repository root after sr_cell and leadin_enable:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_leadin.tcl
# Writes build/gds/sca_leadin.gds, or the folder TUTAM_GDS, from sr_cell.gds and leadin_enable.gds there.

source [file join [pwd] layout draw.tcl]
draw::lead_row sca_leadin leadin_enable b_bias
