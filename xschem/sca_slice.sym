v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 100 -110 120 -110 {}
L 4 100 70 120 70 {}
L 4 100 90 120 90 {}
L 4 100 110 120 110 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -122.5 -112.5 -117.5 -107.5 {name=IN dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=WT dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VR dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VBIAS dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CLK dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=RST dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=ALLON dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=D dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=A dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=B dir=in}
B 5 117.5 67.5 122.5 72.5 {name=Q dir=out}
B 5 117.5 -112.5 122.5 -107.5 {name=COL dir=out}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 5 0 0 0.25 0.25 {hcenter=true}
T {VDD} 5 -137.5 0 0 0.15 0.15 {}
T {VSS} 5 122.5 0 0 0.15 0.15 {}
T {IN} -95 -117.5 0 0 0.15 0.15 {}
T {WT} -95 -97.5 0 0 0.15 0.15 {}
T {VR} -95 -77.5 0 0 0.15 0.15 {}
T {VBIAS} -95 -57.5 0 0 0.15 0.15 {}
T {CLK} -95 -17.5 0 0 0.15 0.15 {}
T {RST} -95 2.5 0 0 0.15 0.15 {}
T {ALLON} -95 22.5 0 0 0.15 0.15 {}
T {D} -95 62.5 0 0 0.15 0.15 {}
T {A} -95 82.5 0 0 0.15 0.15 {}
T {B} -95 102.5 0 0 0.15 0.15 {}
T {Q} 95 62.5 0 1 0.15 0.15 {}
T {COL} 95 -117.5 0 1 0.15 0.15 {}
