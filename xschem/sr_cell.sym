v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=D dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=Q dir=out}
B 5 97.5 7.5 102.5 12.5 {name=RD dir=out}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 0 0 0 0.25 0.25 {hcenter=true}
T {VDD} 5 -57.5 0 0 0.15 0.15 {}
T {VSS} 5 42.5 0 0 0.15 0.15 {}
T {CLK} -75 -27.5 0 0 0.15 0.15 {}
T {RST} -75 -7.5 0 0 0.15 0.15 {}
T {D} -75 12.5 0 0 0.15 0.15 {}
T {Q} 75 -17.5 0 1 0.15 0.15 {}
T {RD} 75 2.5 0 1 0.15 0.15 {}
