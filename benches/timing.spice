* power-cycling timing: register, enables and read switches of a slice
.include $ROOT/build/sizes/sca_bank16.spice
.param tstart=400n tedge=1n mirror_w=16 mirror_l=1
.csparam tclk={tclk} tstart={tstart}

VDD VDD 0 {vdd}
VR VR 0 {vr}
* The write and the reset start at power-up, so the register and the top plates are
* defined at the operating point. At ss_cold_low it still needs ngspice's transient
* fallback, for the column, which no cell drives before edge 1, and the nodes between
* two off transistors in the register's stacks. Every figure is taken after edge 2.
VWT WT 0 PWL(0 {vdd} {12n+tw} {vdd} {14n+tw} 0)
VRST RST 0 PWL(0 {vdd} 200n {vdd} 201n 0)
VALLON ALLON 0 0

* clock edge k at tstart + k*tclk
VCLK CLK 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
VTIN TIN 0 PWL(0 0 {tstart+0.5*tclk} 0 {tstart+0.5*tclk+tedge} {vdd} {tstart+1.5*tclk} {vdd} {tstart+1.5*tclk+tedge} 0)

* bias: IREF from a PMOS mirror fed by an ideal current
IREF0 PG 0 {ibias}
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XMP1 IREF PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L={mirror_l} W={mirror_w}
XB VDD 0 IREF VDD VBIAS bank_bias

* register: the token enters stage 0 at edge 1
XS0 VDD 0 CLK RST TIN Q0 RD0 sr_cell
XS1 VDD 0 CLK RST Q0 Q1 RD1 sr_cell
XS2 VDD 0 CLK RST Q1 Q2 RD2 sr_cell
XS3 VDD 0 CLK RST Q2 Q3 RD3 sr_cell
XS4 VDD 0 CLK RST Q3 Q4 RD4 sr_cell

* Enables of cells 1 to 3 with b = 1 and f = 1. Cell 0 takes TIN for token -1, so it
* reads in period 1 and its enable falls at edge 2, as in the bank. Without it the
* column floated until edge 2, and its level from the operating point set the first step.
XP0 VDD 0 TIN Q1 RST ALLON EN0 pc_cell
XP1 VDD 0 Q0 Q2 RST ALLON EN1 pc_cell
XP2 VDD 0 Q1 Q3 RST ALLON EN2 pc_cell
XP3 VDD 0 Q2 Q4 RST ALLON EN3 pc_cell

* cells 0 and 2 read high and cells 1 and 3 low, so the column falls by full scale at
* edges 2 and 4
VIN0 IN0 0 {vin_lo}
VIN1 IN1 0 {vin_hi}
VIN2 IN2 0 {vin_lo}
VIN3 IN3 0 {vin_hi}
X0 VDD 0 IN0 WT VR VBIAS EN0 RD0 COL sca_cell
X1 VDD 0 IN1 WT VR VBIAS EN1 RD1 COL sca_cell
X2 VDD 0 IN2 WT VR VBIAS EN2 RD2 COL sca_cell
X3 VDD 0 IN3 WT VR VBIAS EN3 RD3 COL sca_cell
CL COL 0 {c_load}

* A read switch counts as open once its NMOS gate (RDN) is below 10 % of VDD and
* its PMOS gate (RDB) above 90 %, where neither device conducts at any column level
* of the range; it counts as closed as soon as either gate has crossed those levels.
* Both gates are local to the cell, behind the read gate on WT.
.control
set num_threads=1
tran 0.05n 760n
let edge2 = tstart + 2*tclk
let edge3 = tstart + 3*tclk
let edge4 = tstart + 4*tclk
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let half = 0.5*v(vdd)[0]

meas tran en_rise when v(en2)=$&half rise=1 from=$&edge2
meas tran en_fall when v(en2)=$&half fall=1 from=$&edge4
meas tran rd_fall when v(rd2)=$&half fall=1 from=$&edge4
meas tran rd_rise when v(rd3)=$&half rise=1 from=$&edge4
meas tran rdn_low when v(x2.rdn)=$&low fall=1 from=$&edge4
meas tran rdb_high when v(x2.rdb)=$&high rise=1 from=$&edge4
meas tran rdn_start when v(x3.rdn)=$&low rise=1 from=$&edge4
meas tran rdb_start when v(x3.rdb)=$&high fall=1 from=$&edge4

* the follower source of cell 2 within 1 mV of its level at the read edge
meas tran src_final find v(x2.src) at=$&edge3
let src_error = abs(v(x2.src) - src_final)
meas tran src_in when src_error=1m cross=last from=$&edge2 to=$&edge3

let en_rise_ns = (en_rise - edge2)*1e9
let enable_off_ns = (en_fall - edge4)*1e9
let rd_fall_ns = (rd_fall - edge4)*1e9
let rd_rise_ns = (rd_rise - edge4)*1e9
let opened = rdn_low
if rdb_high > rdn_low
    let opened = rdb_high
end
let closed = rdn_start
if rdb_start < rdn_start
    let closed = rdb_start
end
let holdoff_ns = (opened - edge4)*1e9
let read_close_ns = (closed - edge4)*1e9
let read_gap_ns = (closed - opened)*1e9
let enable_margin_ns = enable_off_ns - holdoff_ns
let buffer_on_ns = (src_in - edge2)*1e9
print en_rise_ns enable_off_ns rd_fall_ns rd_rise_ns holdoff_ns read_close_ns read_gap_ns enable_margin_ns buffer_on_ns
.endc
.end
