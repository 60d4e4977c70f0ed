* sca_cell droop and leakage over the hold, both ends of the input range
.include $ROOT/build/sizes/sca_bank16.spice
.param tw_end={14n+tw} th0={tw_end+200n} th1={th0+thold}
.param iq=2n tq=1u tq0={th1+100n} tstop={tq0+tq+300n}
.csparam th0={th0} th1={th1} tq0={tq0} tq={tq} iq={iq} thold={thold} tstop={tstop}

* Integrate with Gear, because the trapezoidal rule rings by about a microvolt from
* step to step on the floating top plate, which is more than a whole droop at tt.
.option method=gear

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN1 IN1 0 {vin_lo}
VIN2 IN2 0 {vin_hi}
VWT WT 0 PWL(0 0 10n 0 12n {vdd} {12n+tw} {vdd} {tw_end} 0)
VEN EN 0 0
VRD RD 0 0

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

X1 VDD 0 IN1 WT VR VBIAS EN RD COL1 sca_cell
X2 VDD 0 IN2 WT VR VBIAS EN RD COL2 sca_cell
C1 COL1 0 {c_load}
C2 COL2 0 {c_load}

* known charge into each top plate after the hold
IQ1 0 X1.TP PWL(0 0 {tq0} 0 {tq0+1n} {iq} {tq0+tq} {iq} {tq0+tq+1n} 0)
IQ2 0 X2.TP PWL(0 0 {tq0} 0 {tq0+1n} {iq} {tq0+tq} {iq} {tq0+tq+1n} 0)

.control
set num_threads=1
tran 1n $&tstop 0 50n

* Read the samples at the hold ends and after the charge from the vectors, because meas rounds to seven digits.
let n0 = mean(time lt th0)*length(time)
let n1 = mean(time lt th1)*length(time)
let n2 = mean(time lt tq0+tq+200n)*length(time)
let tp1 = v(x1.tp)
let tp2 = v(x2.tp)
let droop1 = abs(tp1[n1] - tp1[n0])
let droop2 = abs(tp2[n1] - tp2[n0])

* Take the capacitance from the charge step in this deck, so that it follows the corner's MIM and each cell's own level.
let cap1 = iq*tq/(tp1[n2] - tp1[n1])
let cap2 = iq*tq/(tp2[n2] - tp2[n1])
let leak1 = cap1*droop1/thold
let leak2 = cap2*droop2/thold

let cell_droop_mv = max(droop1, droop2)*1e3
let cell_leak_fa = max(leak1, leak2)*1e15
print cell_droop_mv cell_leak_fa
.endc
.end
