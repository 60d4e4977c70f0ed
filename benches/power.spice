* bank supply current with ALLON high and with power cycling
.include $ROOT/build/sizes/sca_bank16.spice
.include $ROOT/build/xschem/bank/sca_bank16_chain.spice
.param tedge=1n slot=30n mirror_w=16 mirror_l=1 idle=3
.param write=200n allon_off={write + 16*slot + 100n} reset={allon_off - 60n}
.param read={allon_off + tclk} tstop={read + (b_bias + 16 + f + idle)*tclk}
.csparam tclk={tclk} b_bias={b_bias} b={b} f={f} read={read} idle={idle} tstop={tstop}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VALLON_HIGH ALLON_HIGH 0 {vdd}

* Bank B: ALLON high through the write, a reset inside it, ALLON low, then the readout
VRST_B RST_B 0 PWL(0 {vdd} 150n {vdd} {150n+tedge} 0 {reset} 0 {reset+tedge} {vdd} {reset+20n} {vdd} {reset+20n+tedge} 0)
VALLON_B ALLON_B 0 PWL(0 {vdd} {allon_off} {vdd} {allon_off+tedge} 0)
VRST_A RST_A 0 PWL(0 {vdd} 150n {vdd} {150n+tedge} 0)

* one clock and token for both banks; the clock runs idle periods after the token has left
VCLK CLK 0 PULSE(0 {vdd} {read-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {b_bias+16+f+idle})
VSTART START 0 PWL(0 0 {read-tclk/2} 0 {read-tclk/2+tedge} {vdd} {read+tclk/2} {vdd} {read+tclk/2+tedge} 0)

* write bus: alternate full-scale samples, cell k in slot k
VIN IN 0 PWL(0 {vin_lo}
+ {write+1*slot} {vin_lo} {write+1*slot+tedge} {vin_hi}
+ {write+2*slot} {vin_hi} {write+2*slot+tedge} {vin_lo}
+ {write+3*slot} {vin_lo} {write+3*slot+tedge} {vin_hi}
+ {write+4*slot} {vin_hi} {write+4*slot+tedge} {vin_lo}
+ {write+5*slot} {vin_lo} {write+5*slot+tedge} {vin_hi}
+ {write+6*slot} {vin_hi} {write+6*slot+tedge} {vin_lo}
+ {write+7*slot} {vin_lo} {write+7*slot+tedge} {vin_hi}
+ {write+8*slot} {vin_hi} {write+8*slot+tedge} {vin_lo}
+ {write+9*slot} {vin_lo} {write+9*slot+tedge} {vin_hi}
+ {write+10*slot} {vin_hi} {write+10*slot+tedge} {vin_lo}
+ {write+11*slot} {vin_lo} {write+11*slot+tedge} {vin_hi}
+ {write+12*slot} {vin_hi} {write+12*slot+tedge} {vin_lo}
+ {write+13*slot} {vin_lo} {write+13*slot+tedge} {vin_hi}
+ {write+14*slot} {vin_hi} {write+14*slot+tedge} {vin_lo}
+ {write+15*slot} {vin_lo} {write+15*slot+tedge} {vin_hi})
VWT0 WT0 0 PWL(0 0 {write+0*slot+2n} 0 {write+0*slot+2n+tedge} {vdd} {write+0*slot+2n+tedge+tw} {vdd} {write+0*slot+2n+2*tedge+tw} 0)
VWT1 WT1 0 PWL(0 0 {write+1*slot+2n} 0 {write+1*slot+2n+tedge} {vdd} {write+1*slot+2n+tedge+tw} {vdd} {write+1*slot+2n+2*tedge+tw} 0)
VWT2 WT2 0 PWL(0 0 {write+2*slot+2n} 0 {write+2*slot+2n+tedge} {vdd} {write+2*slot+2n+tedge+tw} {vdd} {write+2*slot+2n+2*tedge+tw} 0)
VWT3 WT3 0 PWL(0 0 {write+3*slot+2n} 0 {write+3*slot+2n+tedge} {vdd} {write+3*slot+2n+tedge+tw} {vdd} {write+3*slot+2n+2*tedge+tw} 0)
VWT4 WT4 0 PWL(0 0 {write+4*slot+2n} 0 {write+4*slot+2n+tedge} {vdd} {write+4*slot+2n+tedge+tw} {vdd} {write+4*slot+2n+2*tedge+tw} 0)
VWT5 WT5 0 PWL(0 0 {write+5*slot+2n} 0 {write+5*slot+2n+tedge} {vdd} {write+5*slot+2n+tedge+tw} {vdd} {write+5*slot+2n+2*tedge+tw} 0)
VWT6 WT6 0 PWL(0 0 {write+6*slot+2n} 0 {write+6*slot+2n+tedge} {vdd} {write+6*slot+2n+tedge+tw} {vdd} {write+6*slot+2n+2*tedge+tw} 0)
VWT7 WT7 0 PWL(0 0 {write+7*slot+2n} 0 {write+7*slot+2n+tedge} {vdd} {write+7*slot+2n+tedge+tw} {vdd} {write+7*slot+2n+2*tedge+tw} 0)
VWT8 WT8 0 PWL(0 0 {write+8*slot+2n} 0 {write+8*slot+2n+tedge} {vdd} {write+8*slot+2n+tedge+tw} {vdd} {write+8*slot+2n+2*tedge+tw} 0)
VWT9 WT9 0 PWL(0 0 {write+9*slot+2n} 0 {write+9*slot+2n+tedge} {vdd} {write+9*slot+2n+tedge+tw} {vdd} {write+9*slot+2n+2*tedge+tw} 0)
VWT10 WT10 0 PWL(0 0 {write+10*slot+2n} 0 {write+10*slot+2n+tedge} {vdd} {write+10*slot+2n+tedge+tw} {vdd} {write+10*slot+2n+2*tedge+tw} 0)
VWT11 WT11 0 PWL(0 0 {write+11*slot+2n} 0 {write+11*slot+2n+tedge} {vdd} {write+11*slot+2n+tedge+tw} {vdd} {write+11*slot+2n+2*tedge+tw} 0)
VWT12 WT12 0 PWL(0 0 {write+12*slot+2n} 0 {write+12*slot+2n+tedge} {vdd} {write+12*slot+2n+tedge+tw} {vdd} {write+12*slot+2n+2*tedge+tw} 0)
VWT13 WT13 0 PWL(0 0 {write+13*slot+2n} 0 {write+13*slot+2n+tedge} {vdd} {write+13*slot+2n+tedge+tw} {vdd} {write+13*slot+2n+2*tedge+tw} 0)
VWT14 WT14 0 PWL(0 0 {write+14*slot+2n} 0 {write+14*slot+2n+tedge} {vdd} {write+14*slot+2n+tedge+tw} {vdd} {write+14*slot+2n+2*tedge+tw} 0)
VWT15 WT15 0 PWL(0 0 {write+15*slot+2n} 0 {write+15*slot+2n+tedge} {vdd} {write+15*slot+2n+tedge+tw} {vdd} {write+15*slot+2n+2*tedge+tw} 0)

* Each bank, its clock buffer and its IREF branch draw from their own supply, which the
* averages measure. The masters of the two mirrors sit on the common VDD.
VDD_A VDD_A 0 {vdd}
VDD_B VDD_B 0 {vdd}
IREF_A PG_A 0 {ibias}
XMA0 PG_A PG_A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMA1 IREF_A PG_A VDD_A VDD_A sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
IREF_B PG_B 0 {ibias}
XMB0 PG_B PG_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMB1 BRANCH_B PG_B VDD_B VDD_B sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
VBRANCH_B BRANCH_B IREF_B 0

* clock buffers, two inverters sized for the 19 register stages
XCA1 CLKB_A CLK VDD_A VDD_A sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8
XCA2 CLKB_A CLK 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4
XCA3 CLK_A CLKB_A VDD_A VDD_A sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32
XCA4 CLK_A CLKB_A 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16
XCB1 CLKB_B CLK VDD_B VDD_B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8
XCB2 CLKB_B CLK 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4
XCB3 CLK_B CLKB_B VDD_B VDD_B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32
XCB4 CLK_B CLKB_B 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16

* bank A with its enables tied high, bank B power cycled
XA VDD_A 0 IN WT15 WT14 WT13 WT12 WT11 WT10 WT9 WT8 WT7 WT6 WT5 WT4 WT3 WT2 WT1 WT0 VR IREF_A CLK_A RST_A ALLON_HIGH START COL_A sca_bank16_chain
XB VDD_B 0 IN WT15 WT14 WT13 WT12 WT11 WT10 WT9 WT8 WT7 WT6 WT5 WT4 WT3 WT2 WT1 WT0 VR IREF_B CLK_B RST_B ALLON_B START COL_B sca_bank16_chain
CLA COL_A 0 {c_load}
CLB COL_B 0 {c_load}

* Currents are averaged over the 16 read periods. The fixed current is the IREF branch
* over those periods plus the clocked idle periods after the token has left, where no
* buffer and no bias is on; the buffer current follows from bank A, and with both the
* hand value (16 + x)/(b + f + x) is worked out for the bench's own share x.
.control
set num_threads=1
tran 0.1n $&tstop 0 2n
let t0 = read + b_bias*tclk
let t1 = t0 + 16*tclk
let idle0 = read + (b_bias + 16 + f + 1)*tclk
meas tran current_a avg i(vdd_a) from=$&t0 to=$&t1
meas tran current_b avg i(vdd_b) from=$&t0 to=$&t1
meas tran idle_b avg i(vdd_b) from=$&idle0 to=$&tstop
meas tran branch_b avg i(vbranch_b) from=$&t0 to=$&t1

let fixed = abs(branch_b) + abs(idle_b)
let buffer = (abs(current_a) - fixed)/16
let share = fixed/buffer
let current_ratio = current_a/current_b
let current_ratio_hand = (16 + share)/(b + f + share)
let buffers_on = (abs(current_b) - fixed)/buffer

* each read 30 ns after its edge against its level 1 ns before the next edge
let allon_settle = 0
let release_settle = 0
let k = 0
while k < 16
    let t30 = t0 + k*tclk + 30n
    let tend = t0 + (k + 1)*tclk - 1n
    meas tran a30 find v(col_a) at=$&t30
    meas tran aend find v(col_a) at=$&tend
    meas tran b30 find v(col_b) at=$&t30
    meas tran bend find v(col_b) at=$&tend
    let allon_settle = max(allon_settle, abs(a30 - aend))
    let release_settle = max(release_settle, abs(b30 - bend))
    let k = k + 1
end
let allon_settle_mv = allon_settle*1000
let release_settle_mv = release_settle*1000
let fixed_ua = fixed*1e6
let buffer_ua = buffer*1e6
print current_ratio current_ratio_hand buffers_on fixed_ua buffer_ua allon_settle_mv release_settle_mv
.endc
.end
