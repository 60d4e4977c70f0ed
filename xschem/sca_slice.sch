v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=IN}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=WT}
C {ipin.sym} -500 -40 0 0 {name=p5 lab=VR}
C {ipin.sym} -500 0 0 0 {name=p6 lab=VBIAS}
C {ipin.sym} -500 40 0 0 {name=p7 lab=CLK}
C {ipin.sym} -500 80 0 0 {name=p8 lab=RST}
C {ipin.sym} -500 120 0 0 {name=p9 lab=ALLON}
C {ipin.sym} -500 160 0 0 {name=p10 lab=D}
C {ipin.sym} -500 200 0 0 {name=p11 lab=A}
C {ipin.sym} -500 240 0 0 {name=p12 lab=B}
C {opin.sym} -400 280 0 0 {name=p13 lab=Q}
C {opin.sym} -400 320 0 0 {name=p14 lab=COL}
T {register stage} -100 -140 0 0 0.4 0.4 {}
C {sr_cell.sym} 0 0 0 0 {name=xreg}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=D}
C {lab_pin.sym} 100 -10 0 1 {name=l6 lab=Q}
C {lab_pin.sym} 100 10 0 1 {name=l7 lab=RD}
T {enable} -100 160 0 0 0.4 0.4 {}
C {pc_cell.sym} 0 300 0 0 {name=xpc}
C {lab_pin.sym} 0 200 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 0 400 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -100 270 0 0 {name=l10 lab=A}
C {lab_pin.sym} -100 290 0 0 {name=l11 lab=B}
C {lab_pin.sym} -100 310 0 0 {name=l12 lab=RST}
C {lab_pin.sym} -100 330 0 0 {name=l13 lab=ALLON}
C {lab_pin.sym} 100 300 0 1 {name=l14 lab=EN}
T {storage cell} 400 -20 0 0 0.4 0.4 {}
C {sca_cell.sym} 500 150 0 0 {name=xcell}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 500 270 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 400 80 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 400 100 0 0 {name=l18 lab=WT}
C {lab_pin.sym} 400 120 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 400 140 0 0 {name=l20 lab=VBIAS}
C {lab_pin.sym} 400 160 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 400 180 0 0 {name=l22 lab=RD}
C {lab_pin.sym} 600 150 0 1 {name=l23 lab=COL}
