C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MT
W="tcleval([size top_w])"
L="tcleval([size l_min])"
}
