* lead-in and lead-out of the chip: one token through their b_bias + f stages
.include $ROOT/build/sizes/sca_bank16.spice
.param tstart=100n tedge=1n
.csparam tclk={tclk} tstart={tstart} supply={vdd}

VDD VDD 0 {vdd}
VRST RST 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0)

* clock edge j at tstart + j*tclk, the token loaded at edge 0
VCLK CLK 0 PULSE(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
VTIN TIN 0 PWL(0 0 {tstart-tclk/2} 0 {tstart-tclk/2+tedge} {vdd} {tstart+tclk/2} {vdd} {tstart+tclk/2+tedge} 0)

* The lead-in's last stage feeds the lead-out, as the bank's 16 stages would. The ports
* are those of b_bias = 2 and f = 1.
XIN VDD 0 CLK RST TIN L1 L0 sca_leadin
XOUT VDD 0 CLK RST L1 N0 sca_leadout

* a bank's token tracks and enable inputs on each output
CL0 L0 0 100f
CL1 L1 0 100f
CN0 N0 0 100f

* Stage k holds the token from edge k to edge k+1: late in every period each output
* must be high in its own period and low in the others.
.control
set num_threads=1
let stop = tstart + 5*tclk
tran 0.1n $&stop 0 1n
let high = 0.9*supply
let low = 0.1*supply
let errors = 0
let j = 0
while j < 5
    let t = tstart + (j + 0.9)*tclk
    let k = 0
    foreach out l0 l1 n0
        meas tran level find v($out) at=$&t
        if j = k
            if level < high
                let errors = errors + 1
            end
        else
            if level > low
                let errors = errors + 1
            end
        end
        let k = k + 1
    end
    let j = j + 1
end
let t2 = tstart + 2*tclk
meas tran lead_delay when v(n0)=$&supply/2 rise=1 from=$&t2
let lead_shift_errors = errors
let lead_delay_ns = (lead_delay - t2)*1e9
print lead_shift_errors lead_delay_ns
.endc
.end
