# Magic generator of sca_leadout, the f stages behind the last bank, run from the repository root after sr_cell and leadout_enable:
#   TUTAM_SIZES=build/sizes/sca_bank16.tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sca_leadout.tcl
# Writes build/gds/sca_leadout.gds, or the folder TUTAM_GDS, from sr_cell.gds and leadout_enable.gds there.

source [file join [pwd] layout draw.tcl]
draw::lead_row sca_leadout leadout_enable f
