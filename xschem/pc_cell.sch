v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {token OR} -40 -120 0 0 0.4 0.4 {}
T {master latch} 460 -120 0 0 0.4 0.4 {}
T {slave latch} 1160 -120 0 0 0.4 0.4 {}
T {enable} 1860 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 20 0 0 {name=p3 lab=A}
C {ipin.sym} -400 60 0 0 {name=p4 lab=B}
C {ipin.sym} -400 100 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 140 0 0 {name=p6 lab=ALLON}
C {opin.sym} -300 180 0 0 {name=p7 lab=EN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MOPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ORP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=MOPB
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ORP}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=CKB}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MONA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=CKB}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MONB
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=CKB}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MCKP
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=CK}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MCKN
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=l21 lab=CK}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 220 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MT1N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=MA}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 160 0 0 {name=MT1P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 480 160 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 520 190 0 1 {name=l31 lab=MA}
C {lab_pin.sym} 520 160 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MI1P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=MA}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=MB}
C {lab_pin.sym} 720 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 160 0 0 {name=MI1N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 130 0 1 {name=l37 lab=MB}
C {lab_pin.sym} 680 160 0 0 {name=l38 lab=MA}
C {lab_pin.sym} 720 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 320 0 0 {name=MR1PA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 290 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 480 320 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 520 350 0 1 {name=l43 lab=MFP}
C {lab_pin.sym} 520 320 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 480 0 0 {name=MR1PB
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 450 0 1 {name=l45 lab=MFP}
C {lab_pin.sym} 480 480 0 0 {name=l46 lab=MB}
C {lab_pin.sym} 520 510 0 1 {name=l47 lab=MF}
C {lab_pin.sym} 520 480 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 320 0 0 {name=MR1NA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 290 0 1 {name=l49 lab=MF}
C {lab_pin.sym} 680 320 0 0 {name=l50 lab=MB}
C {lab_pin.sym} 720 350 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 480 0 0 {name=MR1NB
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 450 0 1 {name=l53 lab=MF}
C {lab_pin.sym} 680 480 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 720 510 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 480 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MT2N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=MA}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=MF}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 160 0 0 {name=MT2P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l61 lab=MF}
C {lab_pin.sym} 880 160 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 920 190 0 1 {name=l63 lab=MA}
C {lab_pin.sym} 920 160 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MT3N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 lab=SA}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 1220 30 0 1 {name=l67 lab=MB}
C {lab_pin.sym} 1220 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 160 0 0 {name=MT3P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 130 0 1 {name=l69 lab=MB}
C {lab_pin.sym} 1180 160 0 0 {name=l70 lab=CKB}
C {lab_pin.sym} 1220 190 0 1 {name=l71 lab=SA}
C {lab_pin.sym} 1220 160 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MR2PA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 1420 30 0 1 {name=l75 lab=QP}
C {lab_pin.sym} 1420 0 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 160 0 0 {name=MR2PB
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 130 0 1 {name=l77 lab=QP}
C {lab_pin.sym} 1380 160 0 0 {name=l78 lab=SA}
C {lab_pin.sym} 1420 190 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 1420 160 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 320 0 0 {name=MR2NA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 290 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1380 320 0 0 {name=l82 lab=SA}
C {lab_pin.sym} 1420 350 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 320 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 480 0 0 {name=MR2NB
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 450 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1380 480 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 1420 510 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MI2P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1620 30 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 1620 0 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 160 0 0 {name=MI2N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 130 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 1580 160 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1620 190 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MT4N
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 290 0 1 {name=l97 lab=SA}
C {lab_pin.sym} 1180 320 0 0 {name=l98 lab=CKB}
C {lab_pin.sym} 1220 350 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 1220 320 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 480 0 0 {name=MT4P
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 450 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 1180 480 0 0 {name=l102 lab=CK}
C {lab_pin.sym} 1220 510 0 1 {name=l103 lab=SA}
C {lab_pin.sym} 1220 480 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=MEPA
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 -30 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l106 lab=ALLON}
C {lab_pin.sym} 1920 30 0 1 {name=l107 lab=EP}
C {lab_pin.sym} 1920 0 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 160 0 0 {name=MEPB
W="tcleval([size logic_wp])"
L="tcleval([size enable_delay_l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 130 0 1 {name=l109 lab=EP}
C {lab_pin.sym} 1880 160 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 1920 190 0 1 {name=l111 lab=ENB}
C {lab_pin.sym} 1920 160 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 320 0 0 {name=MENA
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 290 0 1 {name=l113 lab=ENB}
C {lab_pin.sym} 1880 320 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1920 350 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1920 320 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 480 0 0 {name=MENB
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 450 0 1 {name=l117 lab=ENB}
C {lab_pin.sym} 1880 480 0 0 {name=l118 lab=ALLON}
C {lab_pin.sym} 1920 510 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 480 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MBP
W="tcleval([size buffer_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l122 lab=ENB}
C {lab_pin.sym} 2120 30 0 1 {name=l123 lab=EN}
C {lab_pin.sym} 2120 0 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 160 0 0 {name=MBN
W="tcleval([size buffer_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2120 130 0 1 {name=l125 lab=EN}
C {lab_pin.sym} 2080 160 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 2120 190 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 160 0 1 {name=l128 lab=VSS}
