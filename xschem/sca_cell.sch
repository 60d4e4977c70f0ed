v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage} -40 -120 0 0 0.4 0.4 {}
T {follower, tail and clamp} 360 -120 0 0 0.4 0.4 {}
T {read} 760 -120 0 0 0.4 0.4 {}
T {bottom plate} -40 140 0 0 0.4 0.4 {}
T {local inverters} -40 520 0 0 0.4 0.4 {}
T {read gate} 360 520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 20 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 60 0 0 {name=p4 lab=WT}
C {ipin.sym} -400 100 0 0 {name=p5 lab=VR}
C {ipin.sym} -400 140 0 0 {name=p6 lab=VBIAS}
C {ipin.sym} -400 180 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 220 0 0 {name=p8 lab=RD}
C {opin.sym} -300 260 0 0 {name=p9 lab=COL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MT
W="tcleval([size top_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C
W="tcleval([size cap_w])"
L="tcleval([size cap_l])"
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=TP}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=BP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MF
W="tcleval([size follower_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=TP}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=SRC}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MC
W="tcleval([size clamp_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=SRC}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=ME
W="tcleval([size enable_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=SRC}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=TW}
C {lab_pin.sym} 420 200 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=MEW
W="tcleval([size enable_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 1 {name=l67 lab=TW}
C {lab_pin.sym} 380 360 0 0 {name=l68 lab=WTB}
C {lab_pin.sym} 420 390 0 1 {name=l69 lab=TD}
C {lab_pin.sym} 420 360 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 160 0 0 {name=MCW
W="tcleval([size clamp_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 580 160 0 0 {name=l72 lab=WTB}
C {lab_pin.sym} 620 190 0 1 {name=l73 lab=SRC}
C {lab_pin.sym} 620 160 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 520 0 0 {name=MTL
W="tcleval([size tail_w])"
L="tcleval([size tail_l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 490 0 1 {name=l19 lab=TD}
C {lab_pin.sym} 380 520 0 0 {name=l20 lab=VBIAS}
C {lab_pin.sym} 420 550 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MRN
W="tcleval([size read_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=COL}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=RDN}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=SRC}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MRP
W="tcleval([size read_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=SRC}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=RDB}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=COL}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MBN
W="tcleval([size bot_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=BP}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=WTD}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=IN}
C {lab_pin.sym} 20 260 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=MBP
W="tcleval([size bot_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=IN}
C {lab_pin.sym} 180 260 0 0 {name=l36 lab=WTB}
C {lab_pin.sym} 220 290 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 220 260 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 420 0 0 {name=MPU
W="tcleval([size pullup_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 390 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 180 420 0 0 {name=l40 lab=WTD}
C {lab_pin.sym} 220 450 0 1 {name=l41 lab=BP}
C {lab_pin.sym} 220 420 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 620 0 0 {name=MI1P
W="tcleval([size inv_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l44 lab=WT}
C {lab_pin.sym} 20 650 0 1 {name=l45 lab=WTB}
C {lab_pin.sym} 20 620 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 740 0 0 {name=MI1N
W="tcleval([size inv_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 710 0 1 {name=l47 lab=WTB}
C {lab_pin.sym} -20 740 0 0 {name=l48 lab=WT}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 620 0 0 {name=MI2P
W="tcleval([size inv_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 590 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 180 620 0 0 {name=l52 lab=WTB}
C {lab_pin.sym} 220 650 0 1 {name=l53 lab=WTD}
C {lab_pin.sym} 220 620 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 740 0 0 {name=MI2N
W="tcleval([size inv_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 710 0 1 {name=l55 lab=WTD}
C {lab_pin.sym} 180 740 0 0 {name=l56 lab=WTB}
C {lab_pin.sym} 220 770 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 220 740 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 620 0 0 {name=MI3P
W="tcleval([size buffer_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 590 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 380 620 0 0 {name=l60 lab=RD}
C {lab_pin.sym} 420 650 0 1 {name=l61 lab=RDB}
C {lab_pin.sym} 420 620 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 740 0 0 {name=MI3N
W="tcleval([size buffer_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 710 0 1 {name=l63 lab=RDB}
C {lab_pin.sym} 380 740 0 0 {name=l64 lab=RD}
C {lab_pin.sym} 420 770 0 1 {name=l65 lab=RDM}
C {lab_pin.sym} 420 740 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 620 0 0 {name=MI4P
W="tcleval([size buffer_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 590 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 580 620 0 0 {name=l76 lab=WTB}
C {lab_pin.sym} 620 650 0 1 {name=l77 lab=RDB}
C {lab_pin.sym} 620 620 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 740 0 0 {name=MI4N
W="tcleval([size buffer_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 710 0 1 {name=l79 lab=RDM}
C {lab_pin.sym} 580 740 0 0 {name=l80 lab=WTB}
C {lab_pin.sym} 620 770 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 620 740 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 620 0 0 {name=MI5P
W="tcleval([size buffer_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 590 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 780 620 0 0 {name=l84 lab=RDB}
C {lab_pin.sym} 820 650 0 1 {name=l85 lab=RDN}
C {lab_pin.sym} 820 620 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 740 0 0 {name=MI5N
W="tcleval([size buffer_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 710 0 1 {name=l87 lab=RDN}
C {lab_pin.sym} 780 740 0 0 {name=l88 lab=RDB}
C {lab_pin.sym} 820 770 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 820 740 0 1 {name=l90 lab=VSS}
