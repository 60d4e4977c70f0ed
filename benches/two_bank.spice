* two banks in one chain, fed from a 32-branch IREF source
.include $ROOT/build/sizes/sca_bank16.spice
.include $ROOT/benches/iref32.spice
.param tedge=1n tinit=20n slot={tw + 7n} ratio=4 c_gate=0 c_wire=0
.param write1=60n read1={write1 + 16*slot + tclk} tstop={read1 + (b_bias + 32 + f)*tclk}
.param tstep=200n tstep_off=1.5u v_branch=1.2
.csparam tclk={tclk} b={b} f={f} b_bias={b_bias} read1={read1} tstop={tstop}
.csparam tstep={tstep} tstep_off={tstep_off}
.csparam half={vdd/2}

* Gear against the ringing of a source that has just turned on, and KLU for run time.
* The read bench's reltol 2e-3 and device bypass were not tried on this deck.
.option method=gear trtol=14 klu

* alternate full-scale cells, even cells at 2.5 V, so that every read of an even cell
* is a full-scale falling step of the column
.param p_even={vin_hi} p_odd={vin_lo}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VRST RST 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0)
* every strobe and ALLON high until tinit, inside the reset, as in the read bench
VALLON ALLON 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0)

* clock: rising edge j of the readout at read1 + j*tclk
VCLK CLK 0 PULSE(0 {vdd} {read1-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk} {b_bias+32+f})
VSTART START 0 PWL(0 0 {read1-tclk/2} 0 {read1-tclk/2+tedge} {vdd} {read1+tclk/2} {vdd} {read1+tclk/2+tedge} 0)

* write bus and strobes, cell k of both banks in slot k
VIN IN 0 PWL(0 {p_even}
+ {write1+1*slot} {p_even} {write1+1*slot+tedge} {p_odd}
+ {write1+2*slot} {p_odd} {write1+2*slot+tedge} {p_even}
+ {write1+3*slot} {p_even} {write1+3*slot+tedge} {p_odd}
+ {write1+4*slot} {p_odd} {write1+4*slot+tedge} {p_even}
+ {write1+5*slot} {p_even} {write1+5*slot+tedge} {p_odd}
+ {write1+6*slot} {p_odd} {write1+6*slot+tedge} {p_even}
+ {write1+7*slot} {p_even} {write1+7*slot+tedge} {p_odd}
+ {write1+8*slot} {p_odd} {write1+8*slot+tedge} {p_even}
+ {write1+9*slot} {p_even} {write1+9*slot+tedge} {p_odd}
+ {write1+10*slot} {p_odd} {write1+10*slot+tedge} {p_even}
+ {write1+11*slot} {p_even} {write1+11*slot+tedge} {p_odd}
+ {write1+12*slot} {p_odd} {write1+12*slot+tedge} {p_even}
+ {write1+13*slot} {p_even} {write1+13*slot+tedge} {p_odd}
+ {write1+14*slot} {p_odd} {write1+14*slot+tedge} {p_even}
+ {write1+15*slot} {p_even} {write1+15*slot+tedge} {p_odd}
+ )

VWT0 WT0 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+0*slot+2n} 0 {write1+0*slot+2n+tedge} {vdd} {write1+0*slot+2n+tedge+tw} {vdd} {write1+0*slot+2n+2*tedge+tw} 0)
VWT1 WT1 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+1*slot+2n} 0 {write1+1*slot+2n+tedge} {vdd} {write1+1*slot+2n+tedge+tw} {vdd} {write1+1*slot+2n+2*tedge+tw} 0)
VWT2 WT2 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+2*slot+2n} 0 {write1+2*slot+2n+tedge} {vdd} {write1+2*slot+2n+tedge+tw} {vdd} {write1+2*slot+2n+2*tedge+tw} 0)
VWT3 WT3 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+3*slot+2n} 0 {write1+3*slot+2n+tedge} {vdd} {write1+3*slot+2n+tedge+tw} {vdd} {write1+3*slot+2n+2*tedge+tw} 0)
VWT4 WT4 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+4*slot+2n} 0 {write1+4*slot+2n+tedge} {vdd} {write1+4*slot+2n+tedge+tw} {vdd} {write1+4*slot+2n+2*tedge+tw} 0)
VWT5 WT5 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+5*slot+2n} 0 {write1+5*slot+2n+tedge} {vdd} {write1+5*slot+2n+tedge+tw} {vdd} {write1+5*slot+2n+2*tedge+tw} 0)
VWT6 WT6 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+6*slot+2n} 0 {write1+6*slot+2n+tedge} {vdd} {write1+6*slot+2n+tedge+tw} {vdd} {write1+6*slot+2n+2*tedge+tw} 0)
VWT7 WT7 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+7*slot+2n} 0 {write1+7*slot+2n+tedge} {vdd} {write1+7*slot+2n+tedge+tw} {vdd} {write1+7*slot+2n+2*tedge+tw} 0)
VWT8 WT8 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+8*slot+2n} 0 {write1+8*slot+2n+tedge} {vdd} {write1+8*slot+2n+tedge+tw} {vdd} {write1+8*slot+2n+2*tedge+tw} 0)
VWT9 WT9 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+9*slot+2n} 0 {write1+9*slot+2n+tedge} {vdd} {write1+9*slot+2n+tedge+tw} {vdd} {write1+9*slot+2n+2*tedge+tw} 0)
VWT10 WT10 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+10*slot+2n} 0 {write1+10*slot+2n+tedge} {vdd} {write1+10*slot+2n+tedge+tw} {vdd} {write1+10*slot+2n+2*tedge+tw} 0)
VWT11 WT11 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+11*slot+2n} 0 {write1+11*slot+2n+tedge} {vdd} {write1+11*slot+2n+tedge+tw} {vdd} {write1+11*slot+2n+2*tedge+tw} 0)
VWT12 WT12 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+12*slot+2n} 0 {write1+12*slot+2n+tedge} {vdd} {write1+12*slot+2n+tedge+tw} {vdd} {write1+12*slot+2n+2*tedge+tw} 0)
VWT13 WT13 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+13*slot+2n} 0 {write1+13*slot+2n+tedge} {vdd} {write1+13*slot+2n+tedge+tw} {vdd} {write1+13*slot+2n+2*tedge+tw} 0)
VWT14 WT14 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+14*slot+2n} 0 {write1+14*slot+2n+tedge} {vdd} {write1+14*slot+2n+tedge+tw} {vdd} {write1+14*slot+2n+2*tedge+tw} 0)
VWT15 WT15 0 PWL(0 {vdd} {tinit} {vdd} {tinit+tedge} 0 {write1+15*slot+2n} 0 {write1+15*slot+2n+tedge} {vdd} {write1+15*slot+2n+tedge+tw} {vdd} {write1+15*slot+2n+2*tedge+tw} 0)

* source: bank A on branch 0, bank B on branch 1, an idle bank_bias on every other branch
XSOURCE VDD 0 BRANCHA BRANCHB SPARE2 SPARE3 SPARE4 SPARE5 SPARE6 SPARE7 SPARE8 SPARE9 SPARE10 SPARE11 SPARE12 SPARE13 SPARE14 SPARE15 SPARE16 SPARE17 SPARE18 SPARE19 SPARE20 SPARE21 SPARE22 SPARE23 SPARE24 SPARE25 SPARE26 SPARE27 SPARE28 SPARE29 SPARE30 SPARE31
+ iref32 iref={ibias} ratio={ratio} c_gate={c_gate}
VIA BRANCHA IREFA 0
VIB BRANCHB IREFB 0

* IREF wires
CWIREA IREFA 0 {c_wire}
CWIREB IREFB 0 {c_wire}

* idle loads
XIDLE2 VDD 0 SPARE2 0 IDLE2 bank_bias
XIDLE3 VDD 0 SPARE3 0 IDLE3 bank_bias
XIDLE4 VDD 0 SPARE4 0 IDLE4 bank_bias
XIDLE5 VDD 0 SPARE5 0 IDLE5 bank_bias
XIDLE6 VDD 0 SPARE6 0 IDLE6 bank_bias
XIDLE7 VDD 0 SPARE7 0 IDLE7 bank_bias
XIDLE8 VDD 0 SPARE8 0 IDLE8 bank_bias
XIDLE9 VDD 0 SPARE9 0 IDLE9 bank_bias
XIDLE10 VDD 0 SPARE10 0 IDLE10 bank_bias
XIDLE11 VDD 0 SPARE11 0 IDLE11 bank_bias
XIDLE12 VDD 0 SPARE12 0 IDLE12 bank_bias
XIDLE13 VDD 0 SPARE13 0 IDLE13 bank_bias
XIDLE14 VDD 0 SPARE14 0 IDLE14 bank_bias
XIDLE15 VDD 0 SPARE15 0 IDLE15 bank_bias
XIDLE16 VDD 0 SPARE16 0 IDLE16 bank_bias
XIDLE17 VDD 0 SPARE17 0 IDLE17 bank_bias
XIDLE18 VDD 0 SPARE18 0 IDLE18 bank_bias
XIDLE19 VDD 0 SPARE19 0 IDLE19 bank_bias
XIDLE20 VDD 0 SPARE20 0 IDLE20 bank_bias
XIDLE21 VDD 0 SPARE21 0 IDLE21 bank_bias
XIDLE22 VDD 0 SPARE22 0 IDLE22 bank_bias
XIDLE23 VDD 0 SPARE23 0 IDLE23 bank_bias
XIDLE24 VDD 0 SPARE24 0 IDLE24 bank_bias
XIDLE25 VDD 0 SPARE25 0 IDLE25 bank_bias
XIDLE26 VDD 0 SPARE26 0 IDLE26 bank_bias
XIDLE27 VDD 0 SPARE27 0 IDLE27 bank_bias
XIDLE28 VDD 0 SPARE28 0 IDLE28 bank_bias
XIDLE29 VDD 0 SPARE29 0 IDLE29 bank_bias
XIDLE30 VDD 0 SPARE30 0 IDLE30 bank_bias
XIDLE31 VDD 0 SPARE31 0 IDLE31 bank_bias

* The chain is wired here for b = 1, f = 1 and b_bias = 2, because tutam bank writes
* one-bank chains only. The control block stops the run for any other sizes.
XLEADIN VDD 0 CLK RST START LEAD1 LEAD0 sca_leadin
XBANKA VDD 0 IN WT15 WT14 WT13 WT12 WT11 WT10 WT9 WT8 WT7 WT6 WT5 WT4 WT3 WT2 WT1 WT0 VR IREFA CLK RST ALLON
+ LEAD1 LEAD0 LEAD1 A_NEXT0 A_OUT A_LAST1 A_LAST0 A_FIRST0 COL sca_bank16
XBANKB VDD 0 IN WT15 WT14 WT13 WT12 WT11 WT10 WT9 WT8 WT7 WT6 WT5 WT4 WT3 WT2 WT1 WT0 VR IREFB CLK RST ALLON
+ A_LAST1 A_LAST0 A_OUT B_NEXT0 B_OUT B_LAST1 B_LAST0 A_NEXT0 COL sca_bank16
XLEADOUT VDD 0 CLK RST B_OUT B_NEXT0 sca_leadout
CL COL 0 {c_load}

* Second copy of the source for the statement: branch 0 held at 1.2 V, branch 1 stepped
* from zero to full current with the drain waveform of a bank whose bias turns on
* (VDD to 0.1 V in 1 ns, then up to 1.16 V as the bias line charges), and back to VDD
* in 2 ns as that bias turns off.
XPROBE VDD 0 HELD STEPPED PROBE2 PROBE3 PROBE4 PROBE5 PROBE6 PROBE7 PROBE8 PROBE9 PROBE10 PROBE11 PROBE12 PROBE13 PROBE14 PROBE15 PROBE16 PROBE17 PROBE18 PROBE19 PROBE20 PROBE21 PROBE22 PROBE23 PROBE24 PROBE25 PROBE26 PROBE27 PROBE28 PROBE29 PROBE30 PROBE31
+ iref32 iref={ibias} ratio={ratio} c_gate={c_gate}
VHELD HELD 0 {v_branch}
VSTEPPED STEPPED 0 PWL(0 {vdd} {tstep} {vdd} {tstep+1n} 0.1 {tstep+5n} 0.35 {tstep+10n} 0.58
+ {tstep+20n} 0.86 {tstep+30n} 1.04 {tstep+40n} 1.13 {tstep+60n} 1.16
+ {tstep_off} 1.16 {tstep_off+2n} {vdd})
XPROBE_IDLE2 VDD 0 PROBE2 0 PROBE_IDLE2 bank_bias
XPROBE_IDLE3 VDD 0 PROBE3 0 PROBE_IDLE3 bank_bias
XPROBE_IDLE4 VDD 0 PROBE4 0 PROBE_IDLE4 bank_bias
XPROBE_IDLE5 VDD 0 PROBE5 0 PROBE_IDLE5 bank_bias
XPROBE_IDLE6 VDD 0 PROBE6 0 PROBE_IDLE6 bank_bias
XPROBE_IDLE7 VDD 0 PROBE7 0 PROBE_IDLE7 bank_bias
XPROBE_IDLE8 VDD 0 PROBE8 0 PROBE_IDLE8 bank_bias
XPROBE_IDLE9 VDD 0 PROBE9 0 PROBE_IDLE9 bank_bias
XPROBE_IDLE10 VDD 0 PROBE10 0 PROBE_IDLE10 bank_bias
XPROBE_IDLE11 VDD 0 PROBE11 0 PROBE_IDLE11 bank_bias
XPROBE_IDLE12 VDD 0 PROBE12 0 PROBE_IDLE12 bank_bias
XPROBE_IDLE13 VDD 0 PROBE13 0 PROBE_IDLE13 bank_bias
XPROBE_IDLE14 VDD 0 PROBE14 0 PROBE_IDLE14 bank_bias
XPROBE_IDLE15 VDD 0 PROBE15 0 PROBE_IDLE15 bank_bias
XPROBE_IDLE16 VDD 0 PROBE16 0 PROBE_IDLE16 bank_bias
XPROBE_IDLE17 VDD 0 PROBE17 0 PROBE_IDLE17 bank_bias
XPROBE_IDLE18 VDD 0 PROBE18 0 PROBE_IDLE18 bank_bias
XPROBE_IDLE19 VDD 0 PROBE19 0 PROBE_IDLE19 bank_bias
XPROBE_IDLE20 VDD 0 PROBE20 0 PROBE_IDLE20 bank_bias
XPROBE_IDLE21 VDD 0 PROBE21 0 PROBE_IDLE21 bank_bias
XPROBE_IDLE22 VDD 0 PROBE22 0 PROBE_IDLE22 bank_bias
XPROBE_IDLE23 VDD 0 PROBE23 0 PROBE_IDLE23 bank_bias
XPROBE_IDLE24 VDD 0 PROBE24 0 PROBE_IDLE24 bank_bias
XPROBE_IDLE25 VDD 0 PROBE25 0 PROBE_IDLE25 bank_bias
XPROBE_IDLE26 VDD 0 PROBE26 0 PROBE_IDLE26 bank_bias
XPROBE_IDLE27 VDD 0 PROBE27 0 PROBE_IDLE27 bank_bias
XPROBE_IDLE28 VDD 0 PROBE28 0 PROBE_IDLE28 bank_bias
XPROBE_IDLE29 VDD 0 PROBE29 0 PROBE_IDLE29 bank_bias
XPROBE_IDLE30 VDD 0 PROBE30 0 PROBE_IDLE30 bank_bias
XPROBE_IDLE31 VDD 0 PROBE31 0 PROBE_IDLE31 bank_bias

.control
set num_threads=1

* sizes the chain above is wired for
if (b <> 1) or (f <> 1) or (b_bias <> 2)
  echo two_bank: chain wired for b=1 f=1 b_bias=2 only
  quit 1
end

tran 0.1n $&tstop 0 2n

* every read: the column 30 ns after its edge against its level 1 ns before the next
let error = vector(32)*0
let k = 0
while k < 32
  let te = read1 + (b_bias + k)*tclk
  let t30 = te + 30n
  let tend = te + tclk - 1n
  meas tran col30 find v(col) at=$&t30
  meas tran colend find v(col) at=$&tend
  let error[k] = abs(col30 - colend)
  let k = k + 1
end
let worst_settle_mv = vecmax(error)*1000

* kicked reads, reads 0 to 15 being bank A's cells and 16 to 31 bank B's: bank A's
* cells 16 - b_bias and 15 while bank B's bias turns on, and bank B's cell f - 1, read
* on the edge where bank A's bias turns off
let a_kicked_first_error_mv = error[16 - b_bias]*1000
let a_kicked_last_error_mv = error[15]*1000
let b_kicked_error_mv = error[16 + f - 1]*1000

* bank A's branch 25 ns after bank B's bias enable rises, and bank B's after bank A's falls.
* Both enables are high under ALLON at power-up, so the search starts at the readout.
let ia = i(via)
let ib = i(vib)
meas tran t_b_on when v(xbankb.ben)=$&half rise=1 td=$&read1
meas tran t_a_off when v(xbanka.ben)=$&half fall=1 td=$&read1
let t_before = t_b_on - 1n
let t_after = t_b_on + 25n
meas tran ia_before find ia at=$&t_before
meas tran ia_after find ia at=$&t_after
let t_before = t_a_off - 1n
let t_after = t_a_off + 25n
meas tran ib_before find ib at=$&t_before
meas tran ib_after find ib at=$&t_after
let a_branch_error_pct = abs(ia_after - ia_before)/abs(ia_before)*100
let b_branch_error_pct = abs(ib_after - ib_before)/abs(ib_before)*100

* the statement: the held branch's largest error against its settled current, from 25 ns
* after each step until one period after it, the latest the next clock edge can come.
* A point at 25 ns alone passes a source that rings through zero there.
let t_on25 = tstep + 25n
let t_on_edge = tstep + tclk
let t_on_end = tstep_off - 10n
let t_off25 = tstep_off + 25n
let t_off_edge = tstep_off + tclk
let t_off_end = tstop - 10n
meas tran held_on find i(vheld) at=$&t_on_end
meas tran held_off find i(vheld) at=$&t_off_end
let held_on_error = abs(i(vheld) - held_on)
let held_off_error = abs(i(vheld) - held_off)

* meas max looks only at time points inside the window, so the ends are read as well.
* The turn-off error is largest right at 25 ns, and the first point after it is lower.
let held_worst = vector(3)
meas tran held_on_first find held_on_error at=$&t_on25
meas tran held_on_inside max held_on_error from=$&t_on25 to=$&t_on_edge
meas tran held_on_last find held_on_error at=$&t_on_edge
let held_worst[0] = held_on_first
let held_worst[1] = held_on_inside
let held_worst[2] = held_on_last
let branch_on_error_pct = vecmax(held_worst)/abs(held_on)*100
meas tran held_off_first find held_off_error at=$&t_off25
meas tran held_off_inside max held_off_error from=$&t_off25 to=$&t_off_edge
meas tran held_off_last find held_off_error at=$&t_off_edge
let held_worst[0] = held_off_first
let held_worst[1] = held_off_inside
let held_worst[2] = held_off_last
let branch_off_error_pct = vecmax(held_worst)/abs(held_off)*100

print a_kicked_first_error_mv a_kicked_last_error_mv b_kicked_error_mv worst_settle_mv
print a_branch_error_pct b_branch_error_pct branch_on_error_pct branch_off_error_pct
.endc
.end
