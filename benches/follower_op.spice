* sca_cell follower and tail at mid-scale, top plate held at its hold level
.include $ROOT/build/sizes/sca_bank16.spice
.param vin=1.5

VDD VDD 0 {vdd}
VIN IN 0 {vin}
VR VR 0 {vr}
VWT WT 0 0
VEN EN 0 {vdd}
VRD RD 0 {vdd}
VTP X1.TP 0 {vr+vdd-vin}

IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

X1 VDD 0 IN WT VR VBIAS EN RD COL sca_cell
CL COL 0 1p

.csparam ibias={ibias}

.control
set num_threads=1
op
let tail_ua = (-i(VDD) - ibias)*1e6
let follower_gm_ms = @m.x1.xmf.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e3
let follower_vth = @m.x1.xmf.msky130_fd_pr__nfet_g5v0d10v5[vth]
let tail_vdsat = @m.x1.xmtl.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let follower_vdsat = @m.x1.xmf.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let follower_vds = v(vdd) - v(x1.src)
let tail_vds = v(x1.td)
let col = v(col)
print tail_ua follower_gm_ms follower_vth follower_vdsat follower_vds tail_vdsat tail_vds col
.endc
.end
