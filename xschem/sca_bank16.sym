* Written by tutam bank from the sizes; do not edit
v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 -100 -120 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IN dir=in}
T {IN} -95 -105 0 0 0.15 0.15 {}
L 4 -100 -80 -120 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=WT[15:0] dir=in}
T {WT[15:0]} -95 -85 0 0 0.15 0.15 {}
L 4 -100 -60 -120 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VR dir=in}
T {VR} -95 -65 0 0 0.15 0.15 {}
L 4 -100 -40 -120 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=in}
T {IREF} -95 -45 0 0 0.15 0.15 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK dir=in}
T {CLK} -95 -25 0 0 0.15 0.15 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RST dir=in}
T {RST} -95 -5 0 0 0.15 0.15 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ALLON dir=in}
T {ALLON} -95 15 0 0 0.15 0.15 {}
L 4 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TPREV[1:0] dir=in}
T {TPREV[1:0]} -95 35 0 0 0.15 0.15 {}
L 4 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TIN dir=in}
T {TIN} -95 55 0 0 0.15 0.15 {}
L 4 -100 80 -120 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TNEXT[0] dir=in}
T {TNEXT[0]} -95 75 0 0 0.15 0.15 {}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=TOUT dir=out}
T {TOUT} 95 -105 0 1 0.15 0.15 {}
L 4 100 -80 120 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=TLAST[1:0] dir=out}
T {TLAST[1:0]} 95 -85 0 1 0.15 0.15 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=TFIRST[0] dir=out}
T {TFIRST[0]} 95 -65 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=COL dir=out}
T {COL} 95 -45 0 1 0.15 0.15 {}
T {@symname} 0 -170 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 150 0 0 0.25 0.25 {hcenter=true}
