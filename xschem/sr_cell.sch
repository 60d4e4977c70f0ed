v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock and reset} -40 -120 0 0 0.4 0.4 {}
T {master} -40 280 0 0 0.4 0.4 {}
T {slave} -40 1000 0 0 0.4 0.4 {}
T {read driver} -40 1720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 20 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 60 0 0 {name=p4 lab=RST}
C {ipin.sym} -400 100 0 0 {name=p5 lab=D}
C {opin.sym} -300 140 0 0 {name=p6 lab=Q}
C {opin.sym} -300 180 0 0 {name=p7 lab=RD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MCK1P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MCK1N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MCK2P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=CLKI}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MCK2N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l13 lab=CLKI}
C {lab_pin.sym} 180 160 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 220 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MRSP
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=RSTB}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MRSN
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 1 {name=l21 lab=RSTB}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 420 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MMIPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=D}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=MIP}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MMIPC
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=MIP}
C {lab_pin.sym} -20 560 0 0 {name=l30 lab=CLKI}
C {lab_pin.sym} 20 590 0 1 {name=l31 lab=M1}
C {lab_pin.sym} 20 560 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=MMINC
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l33 lab=M1}
C {lab_pin.sym} -20 720 0 0 {name=l34 lab=CLKB}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=MIN}
C {lab_pin.sym} 20 720 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MMINA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 1 {name=l37 lab=MIN}
C {lab_pin.sym} -20 880 0 0 {name=l38 lab=D}
C {lab_pin.sym} 20 910 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=MMGPB
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 220 430 0 1 {name=l43 lab=M3}
C {lab_pin.sym} 220 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 560 0 0 {name=MMGPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 530 0 1 {name=l45 lab=M3}
C {lab_pin.sym} 180 560 0 0 {name=l46 lab=M1}
C {lab_pin.sym} 220 590 0 1 {name=l47 lab=M2}
C {lab_pin.sym} 220 560 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 720 0 0 {name=MMGNA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 690 0 1 {name=l49 lab=M2}
C {lab_pin.sym} 180 720 0 0 {name=l50 lab=M1}
C {lab_pin.sym} 220 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 720 0 0 {name=MMGNB
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 690 0 1 {name=l53 lab=M2}
C {lab_pin.sym} 380 720 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 420 750 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 720 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MMFPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=M2}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=MFP}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 560 0 0 {name=MMFPC
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 530 0 1 {name=l61 lab=MFP}
C {lab_pin.sym} 580 560 0 0 {name=l62 lab=CLKB}
C {lab_pin.sym} 620 590 0 1 {name=l63 lab=M1}
C {lab_pin.sym} 620 560 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 720 0 0 {name=MMFNC
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 690 0 1 {name=l65 lab=M1}
C {lab_pin.sym} 580 720 0 0 {name=l66 lab=CLKI}
C {lab_pin.sym} 620 750 0 1 {name=l67 lab=MFN}
C {lab_pin.sym} 620 720 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 880 0 0 {name=MMFNA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 850 0 1 {name=l69 lab=MFN}
C {lab_pin.sym} 580 880 0 0 {name=l70 lab=M2}
C {lab_pin.sym} 620 910 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1120 0 0 {name=MSIPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 1090 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l74 lab=M1}
C {lab_pin.sym} 20 1150 0 1 {name=l75 lab=SIP}
C {lab_pin.sym} 20 1120 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1280 0 0 {name=MSIPC
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 1250 0 1 {name=l77 lab=SIP}
C {lab_pin.sym} -20 1280 0 0 {name=l78 lab=CLKB}
C {lab_pin.sym} 20 1310 0 1 {name=l79 lab=S1}
C {lab_pin.sym} 20 1280 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1440 0 0 {name=MSINC
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 1410 0 1 {name=l81 lab=S1}
C {lab_pin.sym} -20 1440 0 0 {name=l82 lab=CLKI}
C {lab_pin.sym} 20 1470 0 1 {name=l83 lab=SIN}
C {lab_pin.sym} 20 1440 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MSINA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l85 lab=SIN}
C {lab_pin.sym} -20 1600 0 0 {name=l86 lab=M1}
C {lab_pin.sym} 20 1630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1120 0 0 {name=MSGPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1090 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 180 1120 0 0 {name=l90 lab=S1}
C {lab_pin.sym} 220 1150 0 1 {name=l91 lab=S2}
C {lab_pin.sym} 220 1120 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1120 0 0 {name=MSGPB
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1090 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 380 1120 0 0 {name=l94 lab=RSTB}
C {lab_pin.sym} 420 1150 0 1 {name=l95 lab=S2}
C {lab_pin.sym} 420 1120 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1280 0 0 {name=MSGNA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1250 0 1 {name=l97 lab=S2}
C {lab_pin.sym} 180 1280 0 0 {name=l98 lab=S1}
C {lab_pin.sym} 220 1310 0 1 {name=l99 lab=S3}
C {lab_pin.sym} 220 1280 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1440 0 0 {name=MSGNB
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1410 0 1 {name=l101 lab=S3}
C {lab_pin.sym} 180 1440 0 0 {name=l102 lab=RSTB}
C {lab_pin.sym} 220 1470 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 1440 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1120 0 0 {name=MSFPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 1090 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 580 1120 0 0 {name=l106 lab=S2}
C {lab_pin.sym} 620 1150 0 1 {name=l107 lab=SFP}
C {lab_pin.sym} 620 1120 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1280 0 0 {name=MSFPC
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 1250 0 1 {name=l109 lab=SFP}
C {lab_pin.sym} 580 1280 0 0 {name=l110 lab=CLKI}
C {lab_pin.sym} 620 1310 0 1 {name=l111 lab=S1}
C {lab_pin.sym} 620 1280 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1440 0 0 {name=MSFNC
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 1410 0 1 {name=l113 lab=S1}
C {lab_pin.sym} 580 1440 0 0 {name=l114 lab=CLKB}
C {lab_pin.sym} 620 1470 0 1 {name=l115 lab=SFN}
C {lab_pin.sym} 620 1440 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1600 0 0 {name=MSFNA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 1570 0 1 {name=l117 lab=SFN}
C {lab_pin.sym} 580 1600 0 0 {name=l118 lab=S2}
C {lab_pin.sym} 620 1630 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1120 0 0 {name=MQP
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 1090 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 780 1120 0 0 {name=l122 lab=S2}
C {lab_pin.sym} 820 1150 0 1 {name=l123 lab=Q}
C {lab_pin.sym} 820 1120 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1280 0 0 {name=MQN
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 1250 0 1 {name=l125 lab=Q}
C {lab_pin.sym} 780 1280 0 0 {name=l126 lab=S2}
C {lab_pin.sym} 820 1310 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 820 1280 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1840 0 0 {name=MRAPB
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 1810 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 980 1840 0 0 {name=l166 lab=Q}
C {lab_pin.sym} 1020 1870 0 1 {name=l167 lab=RDB}
C {lab_pin.sym} 1020 1840 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2000 0 0 {name=MRANA
W="tcleval([size logic_wn])"
L="tcleval([size read_delay_l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 1970 0 1 {name=l169 lab=RDB}
C {lab_pin.sym} 780 2000 0 0 {name=l170 lab=Q}
C {lab_pin.sym} 820 2030 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1840 0 0 {name=MRDP
W="tcleval([size buffer_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 1810 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1180 1840 0 0 {name=l178 lab=RDB}
C {lab_pin.sym} 1220 1870 0 1 {name=l179 lab=RD}
C {lab_pin.sym} 1220 1840 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=MRDN
W="tcleval([size buffer_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 1970 0 1 {name=l181 lab=RD}
C {lab_pin.sym} 1180 2000 0 0 {name=l182 lab=RDB}
C {lab_pin.sym} 1220 2030 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l184 lab=VSS}
