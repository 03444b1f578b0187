integ3 gain: settled DC gain of the drawn class-AB integrator
* ==============================================================================
* integ3_gain.sp  damped integrator DC gain against C32 / (2 CD3)
* ==============================================================================
* V2 is held 0.4 V differential about mid-supply, and V3 settles to
* C32 / (2 CD3) of it, 1.15633 with the drawn arrays. The damping pole at
* 0.822 per period has settled to e^-12 after 60 periods.

.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/clkgen.spice
.include benches/adc_load.spice

xbias vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias
xclk  vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xdut  vdd vss v2p v2n outp outn vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ3

.include benches/stimulus.spice
vsupply vdd 0 pwl(0 0 2u {vdd})

* V2 through 1 kOhm a side, as from integ2's output
vv2p v2ps vss pwl(0 0 2u {vdd / 2 + 0.2})
vv2n v2ns vss pwl(0 0 2u {vdd / 2 - 0.2})
rv2p v2ps v2p 1k
rv2n v2ns v2n 1k

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(v2p) v(v2n)
tran 10n 101u 90u 20n uic

* four ADC instants, 5 ns before the falling edges of periods 60 to 63
let period = 1 / 640e3
let vod = v(outp) - v(outn)
let vid = v(v2p) - v(v2n)
let k = 0
let v3_sum = 0
let v2_sum = 0
while k lt 4
  let instant = (60 + k + 0.5) * period - 5n
  meas tran v3_k find vod at=$&instant > /dev/null
  meas tran v2_k find vid at=$&instant > /dev/null
  let v3_sum = v3_sum + v3_k
  let v2_sum = v2_sum + v2_k
  let k = k + 1
end
let integ3_gain = v3_sum / v2_sum
let gain_error_pct = 100 * (integ3_gain / 1.15633 - 1)
print integ3_gain gain_error_pct
.endc
.end
