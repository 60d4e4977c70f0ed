* A fake sca_cell of ideal switches, its storage capacitor and the pull-up of BP
.subckt sca_cell VDD VSS IN WT VR VBIAS EN RD COL
BTOP VR TP I=V(VR,TP)*(V(WT,VSS) > 1.65 ? 1/fake_top_ohm : 1e-15)
CSTORE TP BP {fake_cap}
BBOTTOM IN BP I=V(IN,BP)*(V(WT,VSS) > 1.65 ? 1/fake_bottom_ohm : 1e-15)
BPULLUP VDD BP I=V(VDD,BP)*(V(WT,VSS) > 1.65 ? 1e-15 : 1m)
RCOL COL VSS 1meg
.ends
