* sca_cell storage node capacitance in the hold, both ends of the input range
.include $ROOT/build/sizes/sca_bank16.spice
.param freq=1meg vac=1m
.csparam freq={freq} vac={vac}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN1 IN1 0 {vin_lo}
VIN2 IN2 0 {vin_hi}
VWT WT 0 0
VEN EN 0 0
VRD RD 0 0

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

X1 VDD 0 IN1 WT VR VBIAS EN RD COL1 sca_cell
X2 VDD 0 IN2 WT VR VBIAS EN RD COL2 sca_cell
C1 COL1 0 {c_load}
C2 COL2 0 {c_load}

* top plates at their ideal hold levels
VTP1 X1.TP 0 DC {vr+vdd-vin_lo} AC {vac}
VTP2 X2.TP 0 DC {vr+vdd-vin_hi} AC {vac}

.control
set num_threads=1
ac lin 1 $&freq $&freq
let cap1 = abs(imag(i(vtp1)))/(2*pi*freq*vac)
let cap2 = abs(imag(i(vtp2)))/(2*pi*freq*vac)

* Keep the smaller one, which sets the droop and the kT/C noise.
let node_cap_ff = min(cap1, cap2)*1e15
print node_cap_ff
.endc
.end
