* sca_cell write settling: the same short strobe after two different histories
.include $ROOT/build/sizes/sca_bank16.spice
.param vlow={vin_lo} vhigh={vin_hi}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN1 IN1 0 PWL(0 {vlow} 1.5u {vlow} 1.52u {vhigh})
VIN2 IN2 0 {vhigh}
VWT WT 0 PWL(0 0 10n 0 12n {vdd} 1.01u {vdd} 1.012u 0 2u 0 2.002u {vdd} {2u+tw} {vdd} {2.002u+tw} 0)
VEN EN 0 PWL(0 0 3.2u 0 3.202u {vdd})
VRD RD 0 PWL(0 0 3.3u 0 3.302u {vdd})

IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

* cell 1 held 0.5 V before the short write, cell 2 held 2.5 V
X1 VDD 0 IN1 WT VR VBIAS EN RD COL1 sca_cell
X2 VDD 0 IN2 WT VR VBIAS EN RD COL2 sca_cell
C1 COL1 0 1p
C2 COL2 0 1p

.control
set num_threads=1
tran 0.5n 4u
meas tran col1 find v(col1) at=3.95u
meas tran col2 find v(col2) at=3.95u
let write_history_mv = abs(col1 - col2)*1000
print write_history_mv
.endc
.end
