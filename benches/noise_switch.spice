* sca_cell kT/C noise by .noise with the real write switches
.include $ROOT/build/sizes/sca_bank16.spice
.param vin={(vin_lo+vin_hi)/2}

VDD VDD 0 {vdd}
VR VR 0 {vr}
VIN IN 0 {vin}
VWT WT 0 {vdd}
VEN EN 0 0
VRD RD 0 0

* bias branch, a quarter of one tail
IB VDD VBIAS {ibias}
XD VBIAS VBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={tail_l} W={tail_w/4}

VTOP VR VRN DC 0 AC 1
X1 VDD 0 IN WT VRN VBIAS EN RD COL sca_cell
CL COL 0 {c_load}

* probes of the switch resistances and the node capacitance
ITOP 0 X1.TP DC 0 AC 1
IBOTTOM 0 X1.BP DC 0
BTEMP TEMPC 0 V=temper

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
ac lin 1 1meg 1meg
let node_cap = imag(1/v(x1.tp))/(2*pi*frequency)
set node_cap = "$&node_cap"
alter itop ac = 0

* The same band as the static case of the noise bench. Every device's share goes to
* noise_switch.raw in the run folder.
set sqrnoise
noise v(x1.tp,x1.bp) vtop dec 20 10k 100T 1
set total_v2 = "$&onoise_total"
set filetype=ascii
write noise_switch.raw
setplot previous
let density = onoise_spectrum
let negative_points = mean((density le 0) + (density ne density))*length(density)
let kt = 1.380649e-23*($temp_c + 273.15)

* The loop density at the low end against the thermal density of the on-resistances
let switch_density_pct = density[0]/(4*kt*($top_ohm + $bottom_ohm))*100
let switch_noise_uv = sqrt($total_v2)*1e6
let switch_error_pct = abs(switch_noise_uv/(sqrt(kt/$node_cap)*1e6) - 1)*100
print switch_noise_uv switch_error_pct switch_density_pct negative_points
.endc
.end
