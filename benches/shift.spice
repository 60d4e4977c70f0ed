* sr_cell chain of 8 stages: token shift at 15 MHz and 30 MHz
.include $ROOT/build/sizes/sca_bank16.spice
.param tstart=100n tedge=1n per={tclk}
.csparam tclk={tclk} tstart={tstart} supply={vdd}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VWT WT 0 0
VEN EN 0 0
VBIAS VBIAS 0 0
VIN IN 0 {vin_lo}
VRST RST 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0)

* At ss_cold_low the operating point needs ngspice's transient fallback, for the columns
* of the load cells and the nodes between two off transistors in the register's stacks.
* The register starts in reset and every figure is taken after edge 0, and a copy with
* WT and EN high for the first 20 ns gave the same figures within 5 ps.

* clock edge j at tstart + j*per, the token loaded at edge 0
VCLK CLK 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {per/2-tedge} {per})
VTIN TIN 0 PWL(0 0 {tstart-per/2} 0 {tstart-per/2+tedge} {vdd} {tstart+per/2} {vdd} {tstart+per/2+tedge} 0)

* register
XS0 VDD 0 CLK RST TIN Q0 RD0 sr_cell
XS1 VDD 0 CLK RST Q0 Q1 RD1 sr_cell
XS2 VDD 0 CLK RST Q1 Q2 RD2 sr_cell
XS3 VDD 0 CLK RST Q2 Q3 RD3 sr_cell
XS4 VDD 0 CLK RST Q3 Q4 RD4 sr_cell
XS5 VDD 0 CLK RST Q4 Q5 RD5 sr_cell
XS6 VDD 0 CLK RST Q5 Q6 RD6 sr_cell
XS7 VDD 0 CLK RST Q6 Q7 RD7 sr_cell

* one read switch on each RD
XC0 VDD 0 IN WT VR VBIAS EN RD0 COL0 sca_cell
XC1 VDD 0 IN WT VR VBIAS EN RD1 COL1 sca_cell
XC2 VDD 0 IN WT VR VBIAS EN RD2 COL2 sca_cell
XC3 VDD 0 IN WT VR VBIAS EN RD3 COL3 sca_cell
XC4 VDD 0 IN WT VR VBIAS EN RD4 COL4 sca_cell
XC5 VDD 0 IN WT VR VBIAS EN RD5 COL5 sca_cell
XC6 VDD 0 IN WT VR VBIAS EN RD6 COL6 sca_cell
XC7 VDD 0 IN WT VR VBIAS EN RD7 COL7 sca_cell
CL0 COL0 0 1p
CL1 COL1 0 1p
CL2 COL2 0 1p
CL3 COL3 0 1p
CL4 COL4 0 1p
CL5 COL5 0 1p
CL6 COL6 0 1p
CL7 COL7 0 1p

* two pc_cell OR inputs and their wiring on each Q
CQ0 Q0 0 15f
CQ1 Q1 0 15f
CQ2 Q2 0 15f
CQ3 Q3 0 15f
CQ4 Q4 0 15f
CQ5 Q5 0 15f
CQ6 Q6 0 15f
CQ7 Q7 0 15f

* Each check, from just before the loading edge to the edge after the token has
* left, counts the stages whose Q or RD is on the wrong side of 10 % or 90 % of
* the supply late in the period.
.control
set num_threads=1
save clk q0 q1 q2 q3 q4 q5 q6 q7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7

* 15 MHz
let stop = tstart + 9*tclk
tran 0.1n $&stop 0 1n
let per = tclk
let high = 0.9*supply
let low = 0.1*supply
let errors = 0
let j = -1
while j < 9
    let t = tstart + (j + 0.9)*per
    let k = 0
    while k < 8
        meas tran qk find v(q$&k) at=$&t
        meas tran rdk find v(rd$&k) at=$&t
        if k = j
            if qk < high | rdk < high
                let errors = errors + 1
            end
        else
            if qk > low | rdk > low
                let errors = errors + 1
            end
        end
        let k = k + 1
    end
    let j = j + 1
end
let shift_errors = errors
print shift_errors

* stage 4, loaded at edge 4 and cleared at edge 5
let half = supply/2
meas tran q_rise trig v(clk) val=$&half rise=5 targ v(q4) val=$&half rise=1
meas tran q_fall trig v(clk) val=$&half rise=6 targ v(q4) val=$&half fall=1
meas tran rd_rise trig v(clk) val=$&half rise=5 targ v(rd4) val=$&half rise=1
meas tran rd_fall trig v(clk) val=$&half rise=6 targ v(rd4) val=$&half fall=1
let clk_to_q_ns = max(q_rise, q_fall)*1e9
let rd_rise_ns = rd_rise*1e9
let rd_fall_ns = rd_fall*1e9

* narrowest gap between RD[k] below 10 % and RD[k+1] above 10 %
let gap = per
let k = 0
while k < 7
    let next = k + 1
    unlet rd_off rd_on width
    meas tran rd_off when v(rd$&k)=$&low fall=1
    meas tran rd_on when v(rd$&next)=$&low rise=1
    let width = rd_on - rd_off
    if width < gap
        let gap = width
    end
    let k = k + 1
end
let rd_gap_ns = gap*1e9
print clk_to_q_ns rd_rise_ns rd_fall_ns rd_gap_ns

* 30 MHz
let period = tclk/2
alterparam per = $&period
reset
let stop = tstart + 9*period
tran 0.1n $&stop 0 1n
let per = tclk/2
let high = 0.9*supply
let low = 0.1*supply
let errors = 0
let j = -1
while j < 9
    let t = tstart + (j + 0.9)*per
    let k = 0
    while k < 8
        meas tran qk find v(q$&k) at=$&t
        meas tran rdk find v(rd$&k) at=$&t
        if k = j
            if qk < high | rdk < high
                let errors = errors + 1
            end
        else
            if qk > low | rdk > low
                let errors = errors + 1
            end
        end
        let k = k + 1
    end
    let j = j + 1
end
let shift_errors_30mhz = errors
print shift_errors_30mhz
.endc
.end
