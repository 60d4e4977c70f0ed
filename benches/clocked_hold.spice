* bank hold with the clock running: write, hold with no token, read once
.include $ROOT/build/sizes/sca_bank16.spice
.include $ROOT/build/xschem/bank/sca_bank16_chain_top.spice
.param tedge=1n tinit=20n slot={tw + 7n} mirror_w=16 mirror_l=1
.param write=60n hold0={write + 16*slot + 20n} hold1={hold0 + thold}
.param read={hold1 + tclk} tstop={read + (b_bias + 16 + f)*tclk}
.param edges={floor((read - hold0)/tclk)} clk0={read - tedge/2 - edges*tclk}
.csparam tclk={tclk} b_bias={b_bias} hold0={hold0} hold1={hold1} read={read} tstop={tstop}
.csparam vin_lo={vin_lo} vin_hi={vin_hi}

* the read bench's pattern
.param p0=0.5 p1=2.5 p2=0.5 p3=1 p4=2.5 p5=1.2 p6=0.5 p7=1.4
.param p8=2.5 p9=1.6 p10=0.5 p11=1.8 p12=2.5 p13=2 p14=0.5 p15=2.5
.csparam p0={p0} p1={p1} p2={p2} p3={p3} p4={p4} p5={p5} p6={p6} p7={p7}
.csparam p8={p8} p9={p9} p10={p10} p11={p11} p12={p12} p13={p13} p14={p14} p15={p15}

* Integrate with Gear, because the trapezoidal rule rings by about a microvolt from
* step to step on the floating top plates, which is more than a droop at tt.
.option method=gear

* KLU, as in the read bench
.option klu

VDD VDD 0 {vdd}
VR VR 0 {vr}
VRST RST 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0)
* every strobe and ALLON high until tinit, inside the reset, as in the read bench
VALLON ALLON 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0)

* The clock starts with the hold and runs into the read on the same edges, as on a chip
* whose other banks are being read. RST stays low and START brings the only token at the read.
VCLK CLK 0 PULSE(0 {vdd} {clk0} {tedge} {tedge} {tclk/2-tedge} {tclk} {edges+b_bias+16+f})
VSTART START 0 PWL(0 0 {read-tclk/2} 0 {read-tclk/2+tedge} {vdd} {read+tclk/2} {vdd} {read+tclk/2+tedge} 0)

* write bus: cell k in slot k
VIN IN 0 PWL(0 {p0}
+ {write+1*slot} {p0} {write+1*slot+tedge} {p1}
+ {write+2*slot} {p1} {write+2*slot+tedge} {p2}
+ {write+3*slot} {p2} {write+3*slot+tedge} {p3}
+ {write+4*slot} {p3} {write+4*slot+tedge} {p4}
+ {write+5*slot} {p4} {write+5*slot+tedge} {p5}
+ {write+6*slot} {p5} {write+6*slot+tedge} {p6}
+ {write+7*slot} {p6} {write+7*slot+tedge} {p7}
+ {write+8*slot} {p7} {write+8*slot+tedge} {p8}
+ {write+9*slot} {p8} {write+9*slot+tedge} {p9}
+ {write+10*slot} {p9} {write+10*slot+tedge} {p10}
+ {write+11*slot} {p10} {write+11*slot+tedge} {p11}
+ {write+12*slot} {p11} {write+12*slot+tedge} {p12}
+ {write+13*slot} {p12} {write+13*slot+tedge} {p13}
+ {write+14*slot} {p13} {write+14*slot+tedge} {p14}
+ {write+15*slot} {p14} {write+15*slot+tedge} {p15}
+ )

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

* IREF from a PMOS mirror fed by an ideal current
IREF0 PG 0 {ibias}
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMP1 IREF PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}

* the first and only bank of a chip, behind its lead-in and ahead of its lead-out, is
* placed at the top level by the chain's include
CL COL 0 {c_load}

* Droop is the move of each top plate over the hold, read from the vectors because meas
* rounds to seven digits. The read after the hold is judged against its own endpoint line.
* At most 5 ns a step, as in the hold bench; the runs in the design note "Characterisation
* of the bank" were made with 20 ns.
.control
set num_threads=1
tran 0.1n $&tstop 0 5n
* Each cell's node is copied by its literal path, because the sign-off renames such a
* path for the flat netlist of the extracted bank and leaves one built in a loop alone.
let tp0 = v(xbank.xslice0.xcell.tp)
let tp1 = v(xbank.xslice1.xcell.tp)
let tp2 = v(xbank.xslice2.xcell.tp)
let tp3 = v(xbank.xslice3.xcell.tp)
let tp4 = v(xbank.xslice4.xcell.tp)
let tp5 = v(xbank.xslice5.xcell.tp)
let tp6 = v(xbank.xslice6.xcell.tp)
let tp7 = v(xbank.xslice7.xcell.tp)
let tp8 = v(xbank.xslice8.xcell.tp)
let tp9 = v(xbank.xslice9.xcell.tp)
let tp10 = v(xbank.xslice10.xcell.tp)
let tp11 = v(xbank.xslice11.xcell.tp)
let tp12 = v(xbank.xslice12.xcell.tp)
let tp13 = v(xbank.xslice13.xcell.tp)
let tp14 = v(xbank.xslice14.xcell.tp)
let tp15 = v(xbank.xslice15.xcell.tp)
let n0 = mean(time lt hold0)*length(time)
let n1 = mean(time lt hold1)*length(time)
let droop = 0
let vin = vector(16)
let level = vector(16)
let k = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tp = tp{$n}
    let droop = max(droop, abs(tp[n1] - tp[n0]))
    let tend = read + (b_bias + $n + 1)*tclk - 1n
    meas tran colend find v(col) at=$&tend
    let level[k] = colend
    let vin[k] = p$n
    let k = k + 1
end

* endpoint line through the mean levels of the 0.5 V and 2.5 V reads
let low_sum = 0
let low_count = 0
let high_sum = 0
let high_count = 0
let k = 0
while k < 16
    if abs(vin[k] - vin_lo) < 1m
        let low_sum = low_sum + level[k]
        let low_count = low_count + 1
    end
    if abs(vin[k] - vin_hi) < 1m
        let high_sum = high_sum + level[k]
        let high_count = high_count + 1
    end
    let k = k + 1
end
let low = low_sum/low_count
let high = high_sum/high_count
let slope = (high - low)/(vin_hi - vin_lo)
let clocked_misread_cells = 0
let k = 0
while k < 16
    if abs(level[k] - (low + slope*(vin[k] - vin_lo)))/abs(high - low) > 0.01
        let clocked_misread_cells = clocked_misread_cells + 1
    end
    let k = k + 1
end
let clocked_droop_mv = droop*1000
print clocked_droop_mv clocked_misread_cells
.endc
.end
