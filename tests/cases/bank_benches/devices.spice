* Stand-ins for the kit's thick-oxide devices, a high resistance from drain to source
* The IREF masters then sit far below ground, which does no harm with nothing else on them.
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=1 w=1
R1 d s 1g
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1
R1 d s 1g
.ends
