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
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CLK dir=in}
T {CLK} -95 -35 0 0 0.15 0.15 {}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=RST dir=in}
T {RST} -95 -15 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=TIN dir=in}
T {TIN} -95 5 0 0 0.15 0.15 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=T[0] dir=out}
T {T[0]} 95 -35 0 1 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 80 0 0 0.25 0.25 {hcenter=true}
