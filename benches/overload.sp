morel_ladder overload: tones after 100 us at 2.6 times full scale
* ==============================================================================
* overload.sp  recovery from an input near the rails
* ==============================================================================

.include circuits/capacitors.spice
.include circuits/capacitor_loads.spice
.include circuits/integ1.spice
.include circuits/integ2.spice
.include circuits/morel_ladder.spice
.include benches/adc_load.spice

xdut vdd vss inp inn outp outn clk iref morel_ladder
.include benches/stimulus.spice
vsupply vdd 0 pwl(0 0 2u {vdd})

* 10 kHz at 1.3 V peak a side for one cycle, 0.35 to 2.95 V. The second source
* starts at 100 us in antiphase and cancels the first exactly.
vover1 ovp  vss dc {vcm_in} sin({vcm_in} 1.3 10k)
vover2 ov2p ovp sin(0 -1.3 10k 100u)
vovern1 ovn vss dc {vcm_in} sin({vcm_in} -1.3 10k)
vovern2 ov2n ovn sin(0 1.3 10k 100u)

* then the tones stimulus, three tones of 0.1 V peak differential
vinp  sinp ov2p sin(0 0.05 5k 100u)
vinp2 srcp sinp sin(0 0.05 20k 100u)
vinp3 tonep srcp sin(0 0.05 40k 100u)
vinn  sinn ov2n sin(0 -0.05 5k 100u)
vinn2 srcn sinn sin(0 -0.05 20k 100u)
vinn3 tonen srcn sin(0 -0.05 40k 100u)
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

.option method=gear reltol=1e-4
.control
set num_threads=1

save v(outp) v(outn) v(xdut.vcm)
tran 10n 450u 250u 20n uic
wrdata overload.dat v(outp) v(outn) v(xdut.vcm)
.endc
.end
