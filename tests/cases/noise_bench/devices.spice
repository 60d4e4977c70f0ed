* Stand-in for the kit's thick-oxide nfet of the bias branch
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1
R1 d s 10k
.ends
