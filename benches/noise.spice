* sca_cell kT/C noise of a held sample
.include $ROOT/build/sizes/sca_bank16.spice
* The rms of N independent samples has a relative standard error of about 1/sqrt(2N), so
* 400 writes give 3.5 %. Trnoise draws anew in every run whatever the seed.
.param vin={(vin_lo+vin_hi)/2} events=400 edge=0.2n hold=8n
.param period={tw+hold+2*edge} tstop={tw+events*period}
.func phase(t) {t - tw - period*floor((t - tw)/period)}
.param na_top=0 na_bottom=0 nt=1n
.csparam events={events} period={period} tstart={tw+edge+hold-1n} tstop={tstop}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN IN 0 {vin}
VEN EN 0 0
VRD RD 0 0

* WT starts high, so the operating point is the write phase. It is a behavioural source
* because the breakpoints of a pulse that fall near those of trnoise stop the transient.
* Its edges are fast against the loop time constant, because the sources keep the
* on-resistance's density while the top switch opens, and a 2 ns edge read 9 % low.
BWT WT 0 V=time < tw ? vdd : vdd*(1 - min(max(phase(time)/edge, 0), 1) + min(max((phase(time) - edge - hold)/edge, 0), 1))

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

* thermal noise of the top and bottom write switches
VNTOP VR VRN DC 0 TRNOISE({na_top} {nt} 0 0)
VNBOTTOM IN INN DC 0 TRNOISE({na_bottom} {nt} 0 0)

X1 VDD 0 INN WT VRN VBIAS EN RD COL sca_cell
CL COL 0 {c_load}

* probes of the switch resistances and the node capacitance
ITOP 0 X1.TP DC 0 AC 1
IBOTTOM 0 X1.BP DC 0
BTEMP TEMPC 0 V=temper

* Tighten reltol, because at the default the held level wanders by about 70 uV rms from
* write to write at ss_cold_low with both sources off, and by about 22 uV at 1e-4. At
* 1e-5 the transient stops on too small a timestep.
.option method=gear reltol=1e-4

.control
set num_threads=1

* write phase
op
let temp_c = v(tempc)
set temp_c = "$&temp_c"
tf v(x1.tp) itop
let top_ohm = transfer_function
set top_ohm = "$&top_ohm"
tf v(x1.bp) ibottom
let bottom_ohm = transfer_function
set bottom_ohm = "$&bottom_ohm"

* Take the capacitance at 1 MHz, where the bottom switch holds BP and the top
* switch only adds a real part.
ac lin 1 1meg 1meg
let node_cap = imag(1/v(x1.tp))/(2*pi*frequency)
set node_cap = "$&node_cap"

* Build the static case as a circuit of its own, so that no device of the cell adds its
* density, and give it the corner's temperature, which it does not inherit.
circbyline * static case
circbyline .temp $temp_c
circbyline VTOP TOP 0 DC 0 AC 1
circbyline RTOP TOP TP $top_ohm
circbyline CNODE TP BP $node_cap
circbyline RBOTTOM BP 0 $bottom_ohm
circbyline .end
* The band lies more than four decades either side of the loop's corner (about 200 MHz).
* A loop slower than about 150 kHz loses 2 % below it.
set sqrnoise
noise v(tp,bp) vtop dec 50 10k 100T 1
set static_v2 = "$&onoise_total"
setplot previous
let density = onoise_spectrum
let bad = mean((density le 0) + (density ne density) + (onoise_rtop le 0) + (onoise_rtop ne onoise_rtop) + (onoise_rbottom le 0) + (onoise_rbottom ne onoise_rbottom))
let bad = bad + ($node_cap le 0) + ($top_ohm le 0) + ($bottom_ohm le 0)
if bad > 0
    echo "Error: negative or nan noise density, or no capacitance or resistance, in the static case"
else

* Size each source from its resistor's share of the density at the low end, where the
* capacitor takes the whole loop voltage.
    let s_top = onoise_rtop[0]*inoise_spectrum[0]/density[0]
    let s_bottom = onoise_rbottom[0]*inoise_spectrum[0]/density[0]
    let kt = 1.380649e-23*($temp_c + 273.15)
    let static_noise_uv = sqrt($static_v2)*1e6
    let static_error_pct = abs(static_noise_uv/(sqrt(kt/$node_cap)*1e6) - 1)*100
    set static_noise_uv = "$&static_noise_uv"
    set static_error_pct = "$&static_error_pct"

* Step the sources at a twentieth of the loop time constant, so that their sampling takes
* about 1 % off the rms. Trnoise interpolates between independent samples of rms NA, so
* its one-sided density is 2 NA^2 NT at low frequency.
    let nt = ($top_ohm + $bottom_ohm)*$node_cap/20
    let na_top = sqrt(s_top/(2*nt))
    let na_bottom = sqrt(s_bottom/(2*nt))
    let top_switch_ohm = $top_ohm
    let bottom_switch_ohm = $bottom_ohm
    let write_cap_ff = $node_cap*1e15
    print static_noise_uv static_error_pct top_switch_ohm bottom_switch_ohm write_cap_ff

* noise_static.spice stops here, without the transient
    if events > 0

* back to the cell, the older of the two circuits
        setcirc 2
        alterparam nt = $&nt
        alterparam na_top = $&na_top
        alterparam na_bottom = $&na_bottom
        reset

* held samples, skipping the first write, which starts from the operating point
        option interp
        save v(x1.tp)
        tran 0.5n $&tstop
        let tp = v(x1.tp)
        let held = vector(events - 1)
        let k = 1
        while k < events
            let held[k - 1] = tp[floor((tstart + k*period)/0.5n + 0.5)]
            let k = k + 1
        end
        let ktc_noise_uv = sqrt(mean((held - mean(held))^2))*1e6
        print ktc_noise_uv
    end
end
.endc
.end
