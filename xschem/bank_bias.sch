v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference switch and diode} -40 -120 0 0 0.4 0.4 {}
T {pull-down} 360 -120 0 0 0.4 0.4 {}
T {local inverter} 560 -120 0 0 0.4 0.4 {}
T {NMOS series switch, because IREF sits near 1.2 V, where a PMOS with its gate at VSS has almost no overdrive} -40 160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 20 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 60 0 0 {name=p4 lab=BEN}
C {opin.sym} -300 100 0 0 {name=p5 lab=VBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSW
W="tcleval([size bias_switch_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BEN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MD
W="tcleval([size bias_w])"
L="tcleval([size tail_l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MPD
W="tcleval([size bias_pulldown_w])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=BENB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MIP
W="tcleval([size logic_wp])"
L="tcleval([size l_min])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=BEN}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=BENB}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 120 0 0 {name=MIN
W="tcleval([size logic_wn])"
L="tcleval([size l_min])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 90 0 1 {name=l17 lab=BENB}
C {lab_pin.sym} 580 120 0 0 {name=l18 lab=BEN}
C {lab_pin.sym} 620 150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l20 lab=VSS}
