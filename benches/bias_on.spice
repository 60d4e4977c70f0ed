* bank_bias turn-on and turn-off with the 16 tails of a bank
.include $ROOT/build/sizes/sca_bank16.spice
.param vin={(vin_lo+vin_hi)/2} mirror_w=16 mirror_l=1
.param ton=1u toff=2u tedge=2n tstop=2.3u
.csparam half={vdd/2} ton={ton} toff={toff} tstop={tstop}

* Integrate with Gear, because the trapezoidal rule leaves a ripple of about 1 % on the
* supply current of a cell while every node voltage stands still.
.option method=gear

VDD VDD 0 {vdd}
VDD0 VDD0 0 {vdd}
VIN IN 0 {vin}
VR VR 0 {vr}
VEN EN 0 {vdd}

* Power-up: BEN, RD and WT high for the first 20 ns, so that the operating point has
* the tails on, each column tied to its clamped source and each top plate at VR. Then
* a mid-scale sample is written while BEN is low, because with WT low from the start
* the top plate sits near 0.2 V and the follower never conducts.
VRD RD 0 PWL(0 {vdd} 20n {vdd} {20n+tedge} 0)
VBEN BEN 0 PWL(0 {vdd} 20n {vdd} {20n+tedge} 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
VWT WT 0 PWL(0 {vdd} {40n+tw} {vdd} {42n+tw} 0)

* IREF branch outside the bank
IB MG 0 {ibias}
XMD MG MG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMO IREF MG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}

XB VDD 0 IREF BEN VBIAS bank_bias

* cell 0 on its own supply, so that its supply current is its tail current
X0 VDD0 0 IN WT VR VBIAS EN RD COL0 sca_cell
X1 VDD 0 IN WT VR VBIAS EN RD COL1 sca_cell
X2 VDD 0 IN WT VR VBIAS EN RD COL2 sca_cell
X3 VDD 0 IN WT VR VBIAS EN RD COL3 sca_cell
X4 VDD 0 IN WT VR VBIAS EN RD COL4 sca_cell
X5 VDD 0 IN WT VR VBIAS EN RD COL5 sca_cell
X6 VDD 0 IN WT VR VBIAS EN RD COL6 sca_cell
X7 VDD 0 IN WT VR VBIAS EN RD COL7 sca_cell
X8 VDD 0 IN WT VR VBIAS EN RD COL8 sca_cell
X9 VDD 0 IN WT VR VBIAS EN RD COL9 sca_cell
X10 VDD 0 IN WT VR VBIAS EN RD COL10 sca_cell
X11 VDD 0 IN WT VR VBIAS EN RD COL11 sca_cell
X12 VDD 0 IN WT VR VBIAS EN RD COL12 sca_cell
X13 VDD 0 IN WT VR VBIAS EN RD COL13 sca_cell
X14 VDD 0 IN WT VR VBIAS EN RD COL14 sca_cell
X15 VDD 0 IN WT VR VBIAS EN RD COL15 sca_cell
C0 COL0 0 {c_load}
C1 COL1 0 {c_load}
C2 COL2 0 {c_load}
C3 COL3 0 {c_load}
C4 COL4 0 {c_load}
C5 COL5 0 {c_load}
C6 COL6 0 {c_load}
C7 COL7 0 {c_load}
C8 COL8 0 {c_load}
C9 COL9 0 {c_load}
C10 COL10 0 {c_load}
C11 COL11 0 {c_load}
C12 COL12 0 {c_load}
C13 COL13 0 {c_load}
C14 COL14 0 {c_load}
C15 COL15 0 {c_load}

.control
set num_threads=1
tran 0.1n $&tstop 0 0.2n
let tail = -i(vdd0)

* idle and final levels
let idle_from = ton - 200n
let idle_to = ton - 10n
let final_from = toff - 100n
let final_to = toff - 10n
meas tran idle avg tail from=$&idle_from to=$&idle_to
meas tran final avg tail from=$&final_from to=$&final_to
meas tran vbias_v avg v(vbias) from=$&final_from to=$&final_to

* turn-on, the last exit from the 1 % band around the final current
meas tran t_on when v(ben)=$&half rise=1
let outside = abs(tail - final) - 0.01*abs(final)
meas tran t_settle when outside=0 cross=last from=$&t_on to=$&toff

* turn-off, VBIAS below 0.1 V
meas tran t_off when v(ben)=$&half fall=1
meas tran t_low when v(vbias)=0.1 fall=1 from=$&t_off

let bias_on_ns = (t_settle - t_on)*1e9
let idle_tail_na = abs(idle)*1e9
let tail_ua = abs(final)*1e6
let bias_off_ns = (t_low - t_off)*1e9
print bias_on_ns idle_tail_na tail_ua vbias_v bias_off_ns
.endc
.end
