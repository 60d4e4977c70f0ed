v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=IN dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=WT dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VR dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBIAS dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=RD dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=COL dir=out}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}
T {VDD} 5 -97.5 0 0 0.15 0.15 {}
T {VSS} 5 82.5 0 0 0.15 0.15 {}
T {IN} -75 -77.5 0 0 0.15 0.15 {}
T {WT} -75 -57.5 0 0 0.15 0.15 {}
T {VR} -75 -37.5 0 0 0.15 0.15 {}
T {VBIAS} -75 -17.5 0 0 0.15 0.15 {}
T {EN} -75 2.5 0 0 0.15 0.15 {}
T {RD} -75 22.5 0 0 0.15 0.15 {}
T {COL} 75 -7.5 0 1 0.15 0.15 {}
