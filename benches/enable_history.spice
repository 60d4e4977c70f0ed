* sca_cell sampled with its buffer on and with it off, then read the same way
.include $ROOT/build/sizes/sca_bank16.spice
.param vin=1.5

VDD VDD 0 {vdd}
VIN IN 0 {vin}
VR VR 0 {vr}
VWT WT 0 PWL(0 0 10n 0 12n {vdd} {12n+tw} {vdd} {14n+tw} 0)
VEN1 EN1 0 PWL(0 {vdd} 1.1u {vdd})
VEN2 EN2 0 PWL(0 0 1.1u 0 1.102u {vdd})
VRD RD 0 PULSE(0 {vdd} 1.2u 2n 2n 10u 20u)

IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

* cell 1 keeps its buffer on through the write, cell 2 has it off and clamped
X1 VDD 0 IN WT VR VBIAS EN1 RD COL1 sca_cell
X2 VDD 0 IN WT VR VBIAS EN2 RD COL2 sca_cell
C1 COL1 0 1p
C2 COL2 0 1p

.control
set num_threads=1
tran 0.5n 1.6u
meas tran col1 find v(col1) at=1.55u
meas tran col2 find v(col2) at=1.55u
let enable_history_mv = abs(col1 - col2)*1000
print enable_history_mv
.endc
.end
