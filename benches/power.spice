* bank supply current with ALLON high and with power cycling
.include $ROOT/build/sizes/sca_bank16.spice
.include $ROOT/build/xschem/bank/sca_bank16_chain.spice
.param tedge=1n tinit=20n slot={tw + 7n} mirror_w=16 mirror_l=1 idle=2
.param write=60n read_all={write + 16*slot + tclk}
.param reset={read_all + (b_bias + 16 + f)*tclk + 20n} allon_off={reset + 40n}
.param read={allon_off + tclk} tstop={read + (b_bias + 16 + f + idle)*tclk}
.csparam tclk={tclk} b_bias={b_bias} b={b} f={f} read_all={read_all} read={read} idle={idle} tstop={tstop}

* Integrate with Gear, as in the read bench, and with twice the default truncation
* tolerance, which moved no settling figure of the read bench by more than 2 uV, and
* reltol 2e-3 for run time. Keep the default solver and no device bypass: with KLU the
* transient stopped at the first strobe edge with ALLON high at every corner, and
* bypass moved allon_settle_mv by up to 0.42 mV (design note "The 16-cell bank").
.option method=gear trtol=14 reltol=2e-3

VDD VDD 0 {vdd}
VR VR 0 {vr}

* ALLON high through the write and the first readout, a reset inside it, ALLON low,
* then the power-cycled readout of the same samples
VRST RST 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0 {reset} 0 {reset+tedge} {vdd} {reset+20n} {vdd} {reset+20n+tedge} 0)
VALLON ALLON 0 PWL(0 {vdd} {allon_off} {vdd} {allon_off+tedge} 0)

* clock and token of both readouts; the second runs idle periods after the token has left
VCLK1 CLK1 0 PULSE(0 {vdd} {read_all-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {b_bias+16+f})
VCLK2 CLK CLK1 PULSE(0 {vdd} {read-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {b_bias+16+f+idle})
VSTART START 0 PWL(0 0 {read_all-tclk/2} 0 {read_all-tclk/2+tedge} {vdd} {read_all+tclk/2} {vdd} {read_all+tclk/2+tedge} 0
+ {read-tclk/2} 0 {read-tclk/2+tedge} {vdd} {read+tclk/2} {vdd} {read+tclk/2+tedge} 0)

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
* Every strobe is high until tinit, with ALLON and inside the reset, so that the
* operating point has every node of the cells driven (see the read bench).
VWT0 WT0 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+0*slot+2n} 0 {write+0*slot+2n+tedge} {vdd} {write+0*slot+2n+tedge+tw} {vdd} {write+0*slot+2n+2*tedge+tw} 0)
VWT1 WT1 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+1*slot+2n} 0 {write+1*slot+2n+tedge} {vdd} {write+1*slot+2n+tedge+tw} {vdd} {write+1*slot+2n+2*tedge+tw} 0)
VWT2 WT2 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+2*slot+2n} 0 {write+2*slot+2n+tedge} {vdd} {write+2*slot+2n+tedge+tw} {vdd} {write+2*slot+2n+2*tedge+tw} 0)
VWT3 WT3 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+3*slot+2n} 0 {write+3*slot+2n+tedge} {vdd} {write+3*slot+2n+tedge+tw} {vdd} {write+3*slot+2n+2*tedge+tw} 0)
VWT4 WT4 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+4*slot+2n} 0 {write+4*slot+2n+tedge} {vdd} {write+4*slot+2n+tedge+tw} {vdd} {write+4*slot+2n+2*tedge+tw} 0)
VWT5 WT5 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+5*slot+2n} 0 {write+5*slot+2n+tedge} {vdd} {write+5*slot+2n+tedge+tw} {vdd} {write+5*slot+2n+2*tedge+tw} 0)
VWT6 WT6 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+6*slot+2n} 0 {write+6*slot+2n+tedge} {vdd} {write+6*slot+2n+tedge+tw} {vdd} {write+6*slot+2n+2*tedge+tw} 0)
VWT7 WT7 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+7*slot+2n} 0 {write+7*slot+2n+tedge} {vdd} {write+7*slot+2n+tedge+tw} {vdd} {write+7*slot+2n+2*tedge+tw} 0)
VWT8 WT8 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+8*slot+2n} 0 {write+8*slot+2n+tedge} {vdd} {write+8*slot+2n+tedge+tw} {vdd} {write+8*slot+2n+2*tedge+tw} 0)
VWT9 WT9 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+9*slot+2n} 0 {write+9*slot+2n+tedge} {vdd} {write+9*slot+2n+tedge+tw} {vdd} {write+9*slot+2n+2*tedge+tw} 0)
VWT10 WT10 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+10*slot+2n} 0 {write+10*slot+2n+tedge} {vdd} {write+10*slot+2n+tedge+tw} {vdd} {write+10*slot+2n+2*tedge+tw} 0)
VWT11 WT11 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+11*slot+2n} 0 {write+11*slot+2n+tedge} {vdd} {write+11*slot+2n+tedge+tw} {vdd} {write+11*slot+2n+2*tedge+tw} 0)
VWT12 WT12 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+12*slot+2n} 0 {write+12*slot+2n+tedge} {vdd} {write+12*slot+2n+tedge+tw} {vdd} {write+12*slot+2n+2*tedge+tw} 0)
VWT13 WT13 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+13*slot+2n} 0 {write+13*slot+2n+tedge} {vdd} {write+13*slot+2n+tedge+tw} {vdd} {write+13*slot+2n+2*tedge+tw} 0)
VWT14 WT14 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+14*slot+2n} 0 {write+14*slot+2n+tedge} {vdd} {write+14*slot+2n+tedge+tw} {vdd} {write+14*slot+2n+2*tedge+tw} 0)
VWT15 WT15 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write+15*slot+2n} 0 {write+15*slot+2n+tedge} {vdd} {write+15*slot+2n+tedge+tw} {vdd} {write+15*slot+2n+2*tedge+tw} 0)

* The bank, its clock buffer and its IREF branch draw from their own supply, which
* the averages measure. The master of the mirror sits on the common VDD.
VDD_BANK VDD_BANK 0 {vdd}
IREF0 PG 0 {ibias}
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMP1 BRANCH PG VDD_BANK VDD_BANK sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
VBRANCH BRANCH IREF 0

* clock buffer, two inverters sized for the 19 register stages
XCK1 CLKB CLK VDD_BANK VDD_BANK sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8
XCK2 CLKB CLK 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4
XCK3 CLK_BANK CLKB VDD_BANK VDD_BANK sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=32
XCK4 CLK_BANK CLKB 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=16

XCHIP VDD_BANK 0 IN WT15 WT14 WT13 WT12 WT11 WT10 WT9 WT8 WT7 WT6 WT5 WT4 WT3 WT2 WT1 WT0 VR IREF CLK_BANK RST ALLON START COL sca_bank16_chain
CL COL 0 {c_load}

* Currents are averaged over the 16 read periods of each readout. The fixed current is
* the IREF branch over the power-cycled periods plus the clocked idle periods after the
* token has left, where no buffer and no bias is on; the buffer current follows from
* the readout with ALLON high, and with both the hand value (16 + x)/(b + f + x) is
* worked out for the bench's own share x.
.control
set num_threads=1
tran 0.1n $&tstop 0 2n
let all0 = read_all + b_bias*tclk
let all1 = all0 + 16*tclk
let cycled0 = read + b_bias*tclk
let cycled1 = cycled0 + 16*tclk
let idle0 = read + (b_bias + 16 + f + 1)*tclk
meas tran current_all avg i(vdd_bank) from=$&all0 to=$&all1
meas tran current_cycled avg i(vdd_bank) from=$&cycled0 to=$&cycled1
meas tran current_idle avg i(vdd_bank) from=$&idle0 to=$&tstop
meas tran branch avg i(vbranch) from=$&cycled0 to=$&cycled1

let fixed = abs(branch) + abs(current_idle)
let buffer = (abs(current_all) - fixed)/16
let share = fixed/buffer
let current_ratio = current_all/current_cycled
let current_ratio_hand = (16 + share)/(b + f + share)
let buffers_on = (abs(current_cycled) - fixed)/buffer

* each read 30 ns after its edge against its level 1 ns before the next edge
let allon_settle = 0
let release_settle = 0
let k = 0
while k < 16
    let t30 = all0 + k*tclk + 30n
    let tend = all0 + (k + 1)*tclk - 1n
    meas tran a30 find v(col) at=$&t30
    meas tran aend find v(col) at=$&tend
    let allon_settle = max(allon_settle, abs(a30 - aend))
    let t30 = cycled0 + k*tclk + 30n
    let tend = cycled0 + (k + 1)*tclk - 1n
    meas tran b30 find v(col) at=$&t30
    meas tran bend find v(col) at=$&tend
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
