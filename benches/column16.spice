* 16 sca_cell on one column: error 30 ns after each read edge
.include $ROOT/build/sizes/sca_bank16.spice
.param tstart=1.2u td_off=1n td_on=2n tedge=0.5n
.csparam tclk={tclk} tstart={tstart}

VDD VDD 0 {vdd}
VR VR 0 {vr}
* Power-up: WT high from the start and RD0 high for the first 20 ns, so that the
* operating point has each top plate at VR and the column on the clamped source of cell 0.
VWT WT 0 PWL(0 {vdd} {12n+tw} {vdd} {14n+tw} 0)
VEN EN 0 PWL(0 0 {tw+100n} 0 {tw+102n} {vdd})

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

* full-scale steps both ways, and steps between the ends and mid-scale
VIN0 IN0 0 0.5
VIN1 IN1 0 2.5
VIN2 IN2 0 0.5
VIN3 IN3 0 2.5
VIN4 IN4 0 1.5
VIN5 IN5 0 0.5
VIN6 IN6 0 1.0
VIN7 IN7 0 2.5
VIN8 IN8 0 2.0
VIN9 IN9 0 0.5
VIN10 IN10 0 1.5
VIN11 IN11 0 2.5
VIN12 IN12 0 1.0
VIN13 IN13 0 0.5
VIN14 IN14 0 2.0
VIN15 IN15 0 2.5

* ideal read edges: RD[k] opens td_off after edge k+1, RD[k+1] closes td_on after it
VRD0 RD0 0 PWL(0 {vdd} 20n {vdd} {20n+tedge} 0 {tstart+td_on} 0 {tstart+td_on+tedge} {vdd} {tstart+1*tclk+td_off} {vdd} {tstart+1*tclk+td_off+tedge} 0)
VRD1 RD1 0 PWL(0 0 {tstart+1*tclk+td_on} 0 {tstart+1*tclk+td_on+tedge} {vdd} {tstart+2*tclk+td_off} {vdd} {tstart+2*tclk+td_off+tedge} 0)
VRD2 RD2 0 PWL(0 0 {tstart+2*tclk+td_on} 0 {tstart+2*tclk+td_on+tedge} {vdd} {tstart+3*tclk+td_off} {vdd} {tstart+3*tclk+td_off+tedge} 0)
VRD3 RD3 0 PWL(0 0 {tstart+3*tclk+td_on} 0 {tstart+3*tclk+td_on+tedge} {vdd} {tstart+4*tclk+td_off} {vdd} {tstart+4*tclk+td_off+tedge} 0)
VRD4 RD4 0 PWL(0 0 {tstart+4*tclk+td_on} 0 {tstart+4*tclk+td_on+tedge} {vdd} {tstart+5*tclk+td_off} {vdd} {tstart+5*tclk+td_off+tedge} 0)
VRD5 RD5 0 PWL(0 0 {tstart+5*tclk+td_on} 0 {tstart+5*tclk+td_on+tedge} {vdd} {tstart+6*tclk+td_off} {vdd} {tstart+6*tclk+td_off+tedge} 0)
VRD6 RD6 0 PWL(0 0 {tstart+6*tclk+td_on} 0 {tstart+6*tclk+td_on+tedge} {vdd} {tstart+7*tclk+td_off} {vdd} {tstart+7*tclk+td_off+tedge} 0)
VRD7 RD7 0 PWL(0 0 {tstart+7*tclk+td_on} 0 {tstart+7*tclk+td_on+tedge} {vdd} {tstart+8*tclk+td_off} {vdd} {tstart+8*tclk+td_off+tedge} 0)
VRD8 RD8 0 PWL(0 0 {tstart+8*tclk+td_on} 0 {tstart+8*tclk+td_on+tedge} {vdd} {tstart+9*tclk+td_off} {vdd} {tstart+9*tclk+td_off+tedge} 0)
VRD9 RD9 0 PWL(0 0 {tstart+9*tclk+td_on} 0 {tstart+9*tclk+td_on+tedge} {vdd} {tstart+10*tclk+td_off} {vdd} {tstart+10*tclk+td_off+tedge} 0)
VRD10 RD10 0 PWL(0 0 {tstart+10*tclk+td_on} 0 {tstart+10*tclk+td_on+tedge} {vdd} {tstart+11*tclk+td_off} {vdd} {tstart+11*tclk+td_off+tedge} 0)
VRD11 RD11 0 PWL(0 0 {tstart+11*tclk+td_on} 0 {tstart+11*tclk+td_on+tedge} {vdd} {tstart+12*tclk+td_off} {vdd} {tstart+12*tclk+td_off+tedge} 0)
VRD12 RD12 0 PWL(0 0 {tstart+12*tclk+td_on} 0 {tstart+12*tclk+td_on+tedge} {vdd} {tstart+13*tclk+td_off} {vdd} {tstart+13*tclk+td_off+tedge} 0)
VRD13 RD13 0 PWL(0 0 {tstart+13*tclk+td_on} 0 {tstart+13*tclk+td_on+tedge} {vdd} {tstart+14*tclk+td_off} {vdd} {tstart+14*tclk+td_off+tedge} 0)
VRD14 RD14 0 PWL(0 0 {tstart+14*tclk+td_on} 0 {tstart+14*tclk+td_on+tedge} {vdd} {tstart+15*tclk+td_off} {vdd} {tstart+15*tclk+td_off+tedge} 0)
VRD15 RD15 0 PWL(0 0 {tstart+15*tclk+td_on} 0 {tstart+15*tclk+td_on+tedge} {vdd} {tstart+16*tclk+td_off} {vdd} {tstart+16*tclk+td_off+tedge} 0)

X0 VDD 0 IN0 WT VR VBIAS EN RD0 COL sca_cell
X1 VDD 0 IN1 WT VR VBIAS EN RD1 COL sca_cell
X2 VDD 0 IN2 WT VR VBIAS EN RD2 COL sca_cell
X3 VDD 0 IN3 WT VR VBIAS EN RD3 COL sca_cell
X4 VDD 0 IN4 WT VR VBIAS EN RD4 COL sca_cell
X5 VDD 0 IN5 WT VR VBIAS EN RD5 COL sca_cell
X6 VDD 0 IN6 WT VR VBIAS EN RD6 COL sca_cell
X7 VDD 0 IN7 WT VR VBIAS EN RD7 COL sca_cell
X8 VDD 0 IN8 WT VR VBIAS EN RD8 COL sca_cell
X9 VDD 0 IN9 WT VR VBIAS EN RD9 COL sca_cell
X10 VDD 0 IN10 WT VR VBIAS EN RD10 COL sca_cell
X11 VDD 0 IN11 WT VR VBIAS EN RD11 COL sca_cell
X12 VDD 0 IN12 WT VR VBIAS EN RD12 COL sca_cell
X13 VDD 0 IN13 WT VR VBIAS EN RD13 COL sca_cell
X14 VDD 0 IN14 WT VR VBIAS EN RD14 COL sca_cell
X15 VDD 0 IN15 WT VR VBIAS EN RD15 COL sca_cell
CL COL 0 1p

* each read from the second on: the level 30 ns after its edge against the level at
* the next edge, and the last time that the column is more than 1 mV away from it
.control
set num_threads=1
tran 0.1n 2.3u
let worst = 0
let worst_fall = 0
let slowest = 0
let k = 1
while k < 16
    let tedge = tstart + k*tclk
    let t30 = tedge + 30n
    let tend = tedge + tclk
    meas tran v30 find v(col) at=$&t30
    meas tran vend find v(col) at=$&tend
    meas tran vprev find v(col) at=$&tedge
    let error = abs(v30 - vend)
    if error > worst
        let worst = error
    end
    if vend < vprev
        let band = vend + 1m
        if error > worst_fall
            let worst_fall = error
        end
    else
        let band = vend - 1m
    end
    meas tran tband when v(col)=$&band cross=last from=$&tedge to=$&tend
    if tband - tedge > slowest
        let slowest = tband - tedge
    end
    let k = k + 1
end
let column_settle_mv = worst*1000
let column_fall_mv = worst_fall*1000
let column_settle_ns = slowest*1e9
print column_settle_mv column_fall_mv column_settle_ns
.endc
.end
