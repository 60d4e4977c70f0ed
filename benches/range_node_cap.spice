* sca_cell storage node capacitance in the hold, at either end of the capacitor range
.param freq=1meg vac=1m vr=1.4 vin=1.5
.csparam freq={freq} vac={vac}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN IN 0 {vin}
VWT WT 0 0
VEN EN 0 0
VRD RD 0 0
VBIAS VBIAS 0 0

X1 VDD 0 IN WT VR VBIAS EN RD COL sca_cell
C1 COL 0 1p

* top plate at mid-range, with the cell's tail off
VTP X1.TP 0 DC {vr+vdd-vin} AC {vac}

.control
set num_threads=1
ac lin 1 $&freq $&freq
let node_cap_ff = abs(imag(i(vtp)))/(2*pi*freq*vac)*1e15
print node_cap_ff
.endc
.end
