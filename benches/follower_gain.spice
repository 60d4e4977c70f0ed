* sca_cell transfer from IN to COL, two cells written and read
.include $ROOT/build/sizes/sca_bank16.spice
.param vin1=1.0 vin2=2.0
.param tw_end={14n+tw} ten={tw_end+100n} trd={ten+100n} tmeas={trd+500n}
.csparam vin1={vin1} vin2={vin2} tmeas={tmeas}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN1 IN1 0 {vin1}
VIN2 IN2 0 {vin2}
VWT WT 0 PWL(0 0 10n 0 12n {vdd} {12n+tw} {vdd} {tw_end} 0)
VEN EN 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
VRD RD 0 PWL(0 0 {trd} 0 {trd+2n} {vdd})

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

X1 VDD 0 IN1 WT VR VBIAS EN RD COL1 sca_cell
X2 VDD 0 IN2 WT VR VBIAS EN RD COL2 sca_cell
C1 COL1 0 {c_load}
C2 COL2 0 {c_load}

.control
set num_threads=1
tran 0.5n $&tmeas
meas tran col1 find v(col1) at=$&tmeas
meas tran col2 find v(col2) at=$&tmeas
let follower_gain = abs((col1 - col2)/(vin1 - vin2))
print follower_gain
.endc
.end
