* Written by tutam bank from the sizes; do not edit
v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 120 0 0 {name=p4 lab=RST}
C {ipin.sym} -600 160 0 0 {name=p5 lab=TIN}
C {opin.sym} -600 200 0 0 {name=p6 lab=T[0]}
C {sr_cell.sym} 0 0 0 0 {name=xstage0}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} -100 20 0 0 {name=l5 lab=TIN}
C {lab_pin.sym} 100 -10 0 1 {name=l6 lab=T[0]}
C {lab_pin.sym} 100 10 0 1 {name=l7 lab=RD0}
