* bank read: pattern, readout stopped at stage 15, complement, reset, full readout
.include $ROOT/build/sizes/sca_bank16.spice
.include $ROOT/build/xschem/bank/sca_bank16_chain_top.spice
.param tedge=1n tinit=20n slot={tw + 7n} mirror_w=16 mirror_l=1
.param write1=60n read1={write1 + 16*slot + tclk}
.param write2={read1 + (b_bias + 16)*tclk + 20n} reset2={write2 + 16*slot + 10n}
.param read2={reset2 + 20n + tclk} tstop={read2 + (b_bias + 16 + f)*tclk}
.csparam tclk={tclk} b_bias={b_bias} b={b} read1={read1} read2={read2} tstop={tstop}
.csparam vin_lo={vin_lo} vin_hi={vin_hi}

* Integrate with Gear, because the trapezoidal rule rings by 5 mV from step to step on
* a follower source that has just turned on, which no real node does. Twice the default
* truncation tolerance moved no settling figure by more than 2 uV. KLU, a relative
* tolerance of 2e-3 and device bypass for run time: at the five corners none of them
* moved a figure by more than a tenth of its margin (design note "The 16-cell bank").
.option method=gear trtol=14 klu reltol=2e-3 bypass=1

* the pattern: ends of the range, and mid-scale samples between them
.param p0=0.5 p1=2.5 p2=0.5 p3=1 p4=2.5 p5=1.2 p6=0.5 p7=1.4
.param p8=2.5 p9=1.6 p10=0.5 p11=1.8 p12=2.5 p13=2 p14=0.5 p15=2.5
.param vfull={vin_lo + vin_hi}
.csparam p0={p0} p1={p1} p2={p2} p3={p3} p4={p4} p5={p5} p6={p6} p7={p7}
.csparam p8={p8} p9={p9} p10={p10} p11={p11} p12={p12} p13={p13} p14={p14} p15={p15}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VRST RST 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0 {reset2} 0 {reset2+tedge} {vdd} {reset2+20n} {vdd} {reset2+20n+tedge} 0)
* Every strobe and ALLON are high until tinit, inside the reset, so that the operating
* point has each top plate at VR and each tail node driven. With the storage nodes
* floating the operating point failed, and its transient fallback left a top plate at
* 615 V (ss, 0 C, 3.3 V), which stopped KLU at the first write of that cell.
VALLON ALLON 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0)

* clock: rising edge j of a readout at readN + j*tclk, stopped after its last edge
VCLK1 CLK1 0 PULSE(0 {vdd} {read1-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {b_bias+16})
VCLK2 CLK CLK1 PULSE(0 {vdd} {read2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {b_bias+16+f})
VSTART START 0 PWL(0 0 {read1-tclk/2} 0 {read1-tclk/2+tedge} {vdd} {read1+tclk/2} {vdd} {read1+tclk/2+tedge} 0
+ {read2-tclk/2} 0 {read2-tclk/2+tedge} {vdd} {read2+tclk/2} {vdd} {read2+tclk/2+tedge} 0)

* write bus: cell k in slot k, the pattern first and its complement after the stopped readout
VIN IN 0 PWL(0 {p0}
+ {write1+1*slot} {p0} {write1+1*slot+tedge} {p1}
+ {write1+2*slot} {p1} {write1+2*slot+tedge} {p2}
+ {write1+3*slot} {p2} {write1+3*slot+tedge} {p3}
+ {write1+4*slot} {p3} {write1+4*slot+tedge} {p4}
+ {write1+5*slot} {p4} {write1+5*slot+tedge} {p5}
+ {write1+6*slot} {p5} {write1+6*slot+tedge} {p6}
+ {write1+7*slot} {p6} {write1+7*slot+tedge} {p7}
+ {write1+8*slot} {p7} {write1+8*slot+tedge} {p8}
+ {write1+9*slot} {p8} {write1+9*slot+tedge} {p9}
+ {write1+10*slot} {p9} {write1+10*slot+tedge} {p10}
+ {write1+11*slot} {p10} {write1+11*slot+tedge} {p11}
+ {write1+12*slot} {p11} {write1+12*slot+tedge} {p12}
+ {write1+13*slot} {p12} {write1+13*slot+tedge} {p13}
+ {write1+14*slot} {p13} {write1+14*slot+tedge} {p14}
+ {write1+15*slot} {p14} {write1+15*slot+tedge} {p15}
+ {write2+0*slot} {p15} {write2+0*slot+tedge} {vfull-p0}
+ {write2+1*slot} {vfull-p0} {write2+1*slot+tedge} {vfull-p1}
+ {write2+2*slot} {vfull-p1} {write2+2*slot+tedge} {vfull-p2}
+ {write2+3*slot} {vfull-p2} {write2+3*slot+tedge} {vfull-p3}
+ {write2+4*slot} {vfull-p3} {write2+4*slot+tedge} {vfull-p4}
+ {write2+5*slot} {vfull-p4} {write2+5*slot+tedge} {vfull-p5}
+ {write2+6*slot} {vfull-p5} {write2+6*slot+tedge} {vfull-p6}
+ {write2+7*slot} {vfull-p6} {write2+7*slot+tedge} {vfull-p7}
+ {write2+8*slot} {vfull-p7} {write2+8*slot+tedge} {vfull-p8}
+ {write2+9*slot} {vfull-p8} {write2+9*slot+tedge} {vfull-p9}
+ {write2+10*slot} {vfull-p9} {write2+10*slot+tedge} {vfull-p10}
+ {write2+11*slot} {vfull-p10} {write2+11*slot+tedge} {vfull-p11}
+ {write2+12*slot} {vfull-p11} {write2+12*slot+tedge} {vfull-p12}
+ {write2+13*slot} {vfull-p12} {write2+13*slot+tedge} {vfull-p13}
+ {write2+14*slot} {vfull-p13} {write2+14*slot+tedge} {vfull-p14}
+ {write2+15*slot} {vfull-p14} {write2+15*slot+tedge} {vfull-p15}
+ )

VWT0 WT0 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+0*slot+2n} 0 {write1+0*slot+2n+tedge} {vdd} {write1+0*slot+2n+tedge+tw} {vdd} {write1+0*slot+2n+2*tedge+tw} 0
+ {write2+0*slot+2n} 0 {write2+0*slot+2n+tedge} {vdd} {write2+0*slot+2n+tedge+tw} {vdd} {write2+0*slot+2n+2*tedge+tw} 0)
VWT1 WT1 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+1*slot+2n} 0 {write1+1*slot+2n+tedge} {vdd} {write1+1*slot+2n+tedge+tw} {vdd} {write1+1*slot+2n+2*tedge+tw} 0
+ {write2+1*slot+2n} 0 {write2+1*slot+2n+tedge} {vdd} {write2+1*slot+2n+tedge+tw} {vdd} {write2+1*slot+2n+2*tedge+tw} 0)
VWT2 WT2 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+2*slot+2n} 0 {write1+2*slot+2n+tedge} {vdd} {write1+2*slot+2n+tedge+tw} {vdd} {write1+2*slot+2n+2*tedge+tw} 0
+ {write2+2*slot+2n} 0 {write2+2*slot+2n+tedge} {vdd} {write2+2*slot+2n+tedge+tw} {vdd} {write2+2*slot+2n+2*tedge+tw} 0)
VWT3 WT3 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+3*slot+2n} 0 {write1+3*slot+2n+tedge} {vdd} {write1+3*slot+2n+tedge+tw} {vdd} {write1+3*slot+2n+2*tedge+tw} 0
+ {write2+3*slot+2n} 0 {write2+3*slot+2n+tedge} {vdd} {write2+3*slot+2n+tedge+tw} {vdd} {write2+3*slot+2n+2*tedge+tw} 0)
VWT4 WT4 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+4*slot+2n} 0 {write1+4*slot+2n+tedge} {vdd} {write1+4*slot+2n+tedge+tw} {vdd} {write1+4*slot+2n+2*tedge+tw} 0
+ {write2+4*slot+2n} 0 {write2+4*slot+2n+tedge} {vdd} {write2+4*slot+2n+tedge+tw} {vdd} {write2+4*slot+2n+2*tedge+tw} 0)
VWT5 WT5 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+5*slot+2n} 0 {write1+5*slot+2n+tedge} {vdd} {write1+5*slot+2n+tedge+tw} {vdd} {write1+5*slot+2n+2*tedge+tw} 0
+ {write2+5*slot+2n} 0 {write2+5*slot+2n+tedge} {vdd} {write2+5*slot+2n+tedge+tw} {vdd} {write2+5*slot+2n+2*tedge+tw} 0)
VWT6 WT6 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+6*slot+2n} 0 {write1+6*slot+2n+tedge} {vdd} {write1+6*slot+2n+tedge+tw} {vdd} {write1+6*slot+2n+2*tedge+tw} 0
+ {write2+6*slot+2n} 0 {write2+6*slot+2n+tedge} {vdd} {write2+6*slot+2n+tedge+tw} {vdd} {write2+6*slot+2n+2*tedge+tw} 0)
VWT7 WT7 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+7*slot+2n} 0 {write1+7*slot+2n+tedge} {vdd} {write1+7*slot+2n+tedge+tw} {vdd} {write1+7*slot+2n+2*tedge+tw} 0
+ {write2+7*slot+2n} 0 {write2+7*slot+2n+tedge} {vdd} {write2+7*slot+2n+tedge+tw} {vdd} {write2+7*slot+2n+2*tedge+tw} 0)
VWT8 WT8 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+8*slot+2n} 0 {write1+8*slot+2n+tedge} {vdd} {write1+8*slot+2n+tedge+tw} {vdd} {write1+8*slot+2n+2*tedge+tw} 0
+ {write2+8*slot+2n} 0 {write2+8*slot+2n+tedge} {vdd} {write2+8*slot+2n+tedge+tw} {vdd} {write2+8*slot+2n+2*tedge+tw} 0)
VWT9 WT9 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+9*slot+2n} 0 {write1+9*slot+2n+tedge} {vdd} {write1+9*slot+2n+tedge+tw} {vdd} {write1+9*slot+2n+2*tedge+tw} 0
+ {write2+9*slot+2n} 0 {write2+9*slot+2n+tedge} {vdd} {write2+9*slot+2n+tedge+tw} {vdd} {write2+9*slot+2n+2*tedge+tw} 0)
VWT10 WT10 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+10*slot+2n} 0 {write1+10*slot+2n+tedge} {vdd} {write1+10*slot+2n+tedge+tw} {vdd} {write1+10*slot+2n+2*tedge+tw} 0
+ {write2+10*slot+2n} 0 {write2+10*slot+2n+tedge} {vdd} {write2+10*slot+2n+tedge+tw} {vdd} {write2+10*slot+2n+2*tedge+tw} 0)
VWT11 WT11 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+11*slot+2n} 0 {write1+11*slot+2n+tedge} {vdd} {write1+11*slot+2n+tedge+tw} {vdd} {write1+11*slot+2n+2*tedge+tw} 0
+ {write2+11*slot+2n} 0 {write2+11*slot+2n+tedge} {vdd} {write2+11*slot+2n+tedge+tw} {vdd} {write2+11*slot+2n+2*tedge+tw} 0)
VWT12 WT12 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+12*slot+2n} 0 {write1+12*slot+2n+tedge} {vdd} {write1+12*slot+2n+tedge+tw} {vdd} {write1+12*slot+2n+2*tedge+tw} 0
+ {write2+12*slot+2n} 0 {write2+12*slot+2n+tedge} {vdd} {write2+12*slot+2n+tedge+tw} {vdd} {write2+12*slot+2n+2*tedge+tw} 0)
VWT13 WT13 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+13*slot+2n} 0 {write1+13*slot+2n+tedge} {vdd} {write1+13*slot+2n+tedge+tw} {vdd} {write1+13*slot+2n+2*tedge+tw} 0
+ {write2+13*slot+2n} 0 {write2+13*slot+2n+tedge} {vdd} {write2+13*slot+2n+tedge+tw} {vdd} {write2+13*slot+2n+2*tedge+tw} 0)
VWT14 WT14 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+14*slot+2n} 0 {write1+14*slot+2n+tedge} {vdd} {write1+14*slot+2n+tedge+tw} {vdd} {write1+14*slot+2n+2*tedge+tw} 0
+ {write2+14*slot+2n} 0 {write2+14*slot+2n+tedge} {vdd} {write2+14*slot+2n+tedge+tw} {vdd} {write2+14*slot+2n+2*tedge+tw} 0)
VWT15 WT15 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+15*slot+2n} 0 {write1+15*slot+2n+tedge} {vdd} {write1+15*slot+2n+tedge+tw} {vdd} {write1+15*slot+2n+2*tedge+tw} 0
+ {write2+15*slot+2n} 0 {write2+15*slot+2n+tedge} {vdd} {write2+15*slot+2n+tedge+tw} {vdd} {write2+15*slot+2n+2*tedge+tw} 0)

* IREF from a PMOS mirror fed by an ideal current
IREF0 PG 0 {ibias}
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMP1 IREF PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}

* the first and only bank of a chip, behind its lead-in and ahead of its lead-out, is
* placed at the top level by the chain's include
CL COL 0 {c_load}

* Each read: the column 30 ns after its edge against its level 1 ns before the next
* edge, and the last time that it is more than 1 mV away from that level. Cells 0 and 15
* stand at the two ends of COL, so their settling is printed apart as well. The turn-on of cell n runs from the edge that loads token n-b until its follower
* source stays within 1 mV of its level at the end of its read; a source still outside
* at its read edge is followed into the read period, so that the figure exceeds b periods.
.control
set num_threads=1
tran 0.1n $&tstop 0 2n
* Each cell's node is copied by its literal path, because the sign-off renames such a
* path for the flat netlist of the extracted bank and leaves one built in a loop alone.
let src0 = v(xbank.xslice0.xcell.src)
let src1 = v(xbank.xslice1.xcell.src)
let src2 = v(xbank.xslice2.xcell.src)
let src3 = v(xbank.xslice3.xcell.src)
let src4 = v(xbank.xslice4.xcell.src)
let src5 = v(xbank.xslice5.xcell.src)
let src6 = v(xbank.xslice6.xcell.src)
let src7 = v(xbank.xslice7.xcell.src)
let src8 = v(xbank.xslice8.xcell.src)
let src9 = v(xbank.xslice9.xcell.src)
let src10 = v(xbank.xslice10.xcell.src)
let src11 = v(xbank.xslice11.xcell.src)
let src12 = v(xbank.xslice12.xcell.src)
let src13 = v(xbank.xslice13.xcell.src)
let src14 = v(xbank.xslice14.xcell.src)
let src15 = v(xbank.xslice15.xcell.src)
let vin = vector(32)
let level = vector(32)
let settle = 0
let settle_first = 0
let settle_last = 0
let settle_time = 0
let turn_on = 0
let k = 0
foreach readout 1 2
    let start = read$readout
    foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let te = start + (b_bias + $n)*tclk
        let t30 = te + 30n
        let tend = te + tclk - 1n
        meas tran col30 find v(col) at=$&t30
        meas tran colend find v(col) at=$&tend
        let settle = max(settle, abs(col30 - colend))
        if $n = 0
            let settle_first = max(settle_first, abs(col30 - colend))
        end
        if $n = 15
            let settle_last = max(settle_last, abs(col30 - colend))
        end
        let col_error = abs(v(col) - colend)
        meas tran col_far max col_error from=$&te to=$&tend
        if col_far > 1m
            meas tran col_in when col_error=1m cross=last from=$&te to=$&tend
            let settle_time = max(settle_time, col_in - te)
        end
        let level[k] = colend
        let vin[k] = p$n
        if $readout = 2
            let vin[k] = vin_lo + vin_hi - p$n
        end

        meas tran srcend find src{$n} at=$&tend
        let src_error = abs(src{$n} - srcend)
        let ton_start = te - b*tclk
        meas tran src_edge find src_error at=$&te
        let ton_stop = te
        if src_edge > 1m
            let ton_stop = tend - 1n
        end
        meas tran src_in when src_error=1m cross=last from=$&ton_start to=$&ton_stop
        let turn_on = max(turn_on, src_in - ton_start)
        let k = k + 1
    end
end

* endpoint line through the mean levels of the 0.5 V and 2.5 V reads
let low_sum = 0
let low_count = 0
let high_sum = 0
let high_count = 0
let k = 0
while k < 32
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
let span = abs(high - low)
let slope = (high - low)/(vin_hi - vin_lo)

* INL of every read, and the cells with a read more than 1 % of full scale off the line
let inl = 0
let missed = vector(16)*0
let misread_cells = 0
let k = 0
while k < 32
    let off = abs(level[k] - (low + slope*(vin[k] - vin_lo)))/span*100
    let inl = max(inl, off)
    if off > 1
        if missed[k % 16] = 0
            let misread_cells = misread_cells + 1
        end
        let missed[k % 16] = 1
    end
    let k = k + 1
end
let settle_error_mv = settle*1000
let settle_cell0_mv = settle_first*1000
let settle_cell15_mv = settle_last*1000
let read_settle_ns = settle_time*1e9
let turn_on_ns = turn_on*1e9
let inl_pct = inl
print settle_error_mv settle_cell0_mv settle_cell15_mv read_settle_ns turn_on_ns inl_pct misread_cells
.endc
.end
