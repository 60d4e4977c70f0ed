v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=B dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=RST dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=ALLON dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=EN dir=out}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.25 0.25 {hcenter=true}
T {VDD} 5 -77.5 0 0 0.15 0.15 {}
T {VSS} 5 62.5 0 0 0.15 0.15 {}
T {A} -75 -37.5 0 0 0.15 0.15 {}
T {B} -75 -17.5 0 0 0.15 0.15 {}
T {RST} -75 2.5 0 0 0.15 0.15 {}
T {ALLON} -75 22.5 0 0 0.15 0.15 {}
T {EN} 75 -7.5 0 1 0.15 0.15 {}
