* pc_cell toggle: enable pattern with ALLON and RST in mid-readout
.include $ROOT/build/sizes/sca_bank16.spice
.param tedge=1n twidth={tclk-tedge} tlong={100*tclk}
.csparam tclk={tclk} half={vdd/2}

VDD VDD 0 {vdd}

* token n-1
* Each token is its own source and the sources sit in series, so A is their sum.
* Token n-1 stays high through periods 27 to 29, as a stopped clock leaves it.
VA1 A A1 PULSE(0 {vdd} {2*tclk} {tedge} {tedge} {twidth} {tlong})
VA2 A1 A2 PULSE(0 {vdd} {10*tclk} {tedge} {tedge} {twidth} {tlong})
VA3 A2 A3 PULSE(0 {vdd} {20*tclk} {tedge} {tedge} {twidth} {tlong})
VA4 A3 A4 PULSE(0 {vdd} {27*tclk} {tedge} {tedge} {3*tclk-tedge} {tlong})
VA5 A4 0 PULSE(0 {vdd} {31*tclk} {tedge} {tedge} {twidth} {tlong})

* token n+1
VB1 B B1 PULSE(0 {vdd} {4*tclk} {tedge} {tedge} {twidth} {tlong})
VB2 B1 B2 PULSE(0 {vdd} {12*tclk} {tedge} {tedge} {twidth} {tlong})
VB3 B2 B3 PULSE(0 {vdd} {22*tclk} {tedge} {tedge} {twidth} {tlong})
VB4 B3 0 PULSE(0 {vdd} {33*tclk} {tedge} {tedge} {twidth} {tlong})

* reset pulses
* The pulse in period 21 interrupts a readout. The one in period 28 comes while
* the OR output is high, so the master must clear as well as the slave.
VR1 RST R1 PWL(0 {vdd} 20n {vdd} {20n+tedge} 0)
VR2 R1 R2 PULSE(0 {vdd} {7*tclk+10n} {tedge} {tedge} 20n {tlong})
VR3 R2 R3 PULSE(0 {vdd} {17*tclk+10n} {tedge} {tedge} 20n {tlong})
VR4 R3 R4 PULSE(0 {vdd} {21*tclk+10n} {tedge} {tedge} 20n {tlong})
VR5 R4 R5 PULSE(0 {vdd} {25*tclk+10n} {tedge} {tedge} 20n {tlong})
VR6 R5 0 PULSE(0 {vdd} {28*tclk+10n} {tedge} {tedge} 20n {tlong})

* all on from mid period 11 into period 15
VALLON ALLON 0 PULSE(0 {vdd} {11.5*tclk} {tedge} {tedge} {3.75*tclk-tedge} {tlong})

X1 VDD 0 A B RST ALLON EN pc_cell

* one cell's enable and its wiring
CEN EN 0 40f

.control
set num_threads=1
let tstop = 35*tclk
tran 0.1n $&tstop

* periods in which EN must be high
compose high values 2 3 10 11 12 13 14 20 22 23 24 27 31 32

* EN at 3/4 of each period
let toggle_errors = 0
let k = 0
while k < 35
    let tsample = (k + 0.75)*tclk
    meas tran en_sample find v(en) at=$&tsample
    let level = en_sample gt half
    let expected = vecmax(high eq k)
    if level ne expected
        echo EN wrong in period $&k
        let toggle_errors = toggle_errors + 1
    end
    let k = k + 1
end

* delays in the first readout
meas tran en_rise trig v(a) val=$&half rise=1 targ v(en) val=$&half rise=1
meas tran en_fall trig v(b) val=$&half rise=1 targ v(en) val=$&half fall=1
let en_rise_ns = en_rise*1e9
let en_fall_ns = en_fall*1e9
print toggle_errors en_rise_ns en_fall_ns
.endc
.end
