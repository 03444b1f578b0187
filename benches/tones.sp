morel_ladder tones: gain at 5, 20 and 40 kHz, then an overload and recovery
* ==============================================================================
* tones.sp  small tones through the whole filter, then an overload
* ==============================================================================

.include circuits/capacitors.spice
.include circuits/capacitor_loads.spice
.include circuits/integ1.spice
.include circuits/integ2.spice
.include circuits/morel_ladder.spice
.include benches/adc_load.spice

xdut vdd vss inp inn outp outn clk iref morel_ladder
.include benches/stimulus.spice
.include benches/running_state.spice
vsupply vdd 0 {vdd}

.param overload_start = 231.25u
.param overload_end   = {overload_start + 50u}
.param swing          = {vdd / 2 - 50m}

* three tones of 0.1 V peak differential, up to the overload
vinp sinp vss dc {vcm_in} sin({vcm_in} 0.05 5k)
vinp2 srcp sinp sin(0 0.05 20k)
vinp3 tonesp srcp sin(0 0.05 40k)
vinn sinn vss dc {vcm_in} sin({vcm_in} -0.05 5k)
vinn2 srcn sinn sin(0 -0.05 20k)
vinn3 tonesn srcn sin(0 -0.05 40k)

* Overload: the tones stop at overload_start, and one 20 kHz cycle takes each
* side from 50 mV to vdd - 50 mV about vdd/2 in opposite phases. The second
* sine starts a cycle later in antiphase and cancels the first exactly. Before
* overload_start every source after the tones is zero. measure/running.py
* sets overload_start to the end of the tones window; a mismatch sample stops
* before it.
vtoneson toneson vss pulse(1 0 {overload_start} 1n 1n 1 2)
bgatep gatep vss v = {vcm_in} + (v(tonesp) - {vcm_in}) * v(toneson)
bgaten gaten vss v = {vcm_in} + (v(tonesn) - {vcm_in}) * v(toneson)
vshiftp ovcp gatep pulse(0 {vdd / 2 - vcm_in} {overload_start} 1n 1n {overload_end - overload_start - 1n} 1)
vshiftn ovcn gaten pulse(0 {vdd / 2 - vcm_in} {overload_start} 1n 1n {overload_end - overload_start - 1n} 1)
vovp1 ovp1 ovcp sin(0 {swing} 20k {overload_start})
vovp2 ovp2 ovp1 sin(0 {-swing} 20k {overload_end})
vovn1 ovn1 ovcn sin(0 {-swing} 20k {overload_start})
vovn2 ovn2 ovn1 sin(0 {swing} 20k {overload_end})

* then 20 kHz at 0.1 V peak differential, all through 1 kOhm a side
vtonep tonep ovp2 sin(0 0.05 20k {overload_end})
vtonen tonen ovn2 sin(0 -0.05 20k {overload_end})
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

* trapezoidal rule at trtol 20, which keeps every gain of gear at trtol 7
* (doc/simulation_time.rst sections 8 and 9)
.option method=trap reltol=1e-4 trtol=20
.control
set num_threads=1

* levels of the running state from a first operating point
tran 1n 1n
let vbcm_start = v(xdut.vbcm)[0]
let gp_quiescent = v(xdut.xint3.xota_rp)[0]
let gn_quiescent = v(xdut.xint3.xota_rn)[0]
alterparam cmc_start = $&vbcm_start
alterparam gp_start = $&gp_quiescent
alterparam gn_start = $&gn_quiescent
reset

save v(outp) v(outn) v(xdut.vcm) v(xdut.vbcm) v(xdut.vbn) v(tonep) v(tonen)
tran 10n 460.9375u 0 20n
rusage all
wrdata tones.dat v(outp) v(outn) v(xdut.vcm)
wrdata references.dat v(xdut.vcm) v(xdut.vbcm) v(xdut.vbn)
wrdata input.dat v(tonep) v(tonen)
.endc
.end
