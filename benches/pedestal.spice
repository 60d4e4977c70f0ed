* sca_cell pedestal: write mid-scale, read it back into the column load
.include $ROOT/build/sizes/sca_bank16.spice
.param vin=1.5 tstop=1.6u
.csparam tstop={tstop}

VDD VDD 0 {vdd}
VIN IN 0 {vin}
VR VR 0 {vr}
VWT WT 0 PWL(0 0 10n 0 12n {vdd} {12n+tw} {vdd} {14n+tw} 0)
VEN EN 0 PULSE(0 {vdd} 1.1u 2n 2n 10u 20u)
VRD RD 0 PULSE(0 {vdd} 1.2u 2n 2n 10u 20u)

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

X1 VDD 0 IN WT VR VBIAS EN RD COL sca_cell
CL COL 0 1p

.control
set num_threads=1
tran 0.5n $&tstop
meas tran col_v find v(col) at=1.55u
let pedestal_mv = col_v*1000
print pedestal_mv
.endc
.end
