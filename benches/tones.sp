morel_ladder tones: gain at 5, 20 and 40 kHz
* ==============================================================================
* tones.sp  small tones through the whole filter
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

* three tones of 0.1 V peak differential through 1 kOhm a side
vinp sinp vss dc {vcm_in} sin({vcm_in} 0.05 5k) 
vinp2 srcp sinp sin(0 0.05 20k)
vinp3 tonep srcp sin(0 0.05 40k)
vinn sinn vss dc {vcm_in} sin({vcm_in} -0.05 5k)
vinn2 srcn sinn sin(0 -0.05 20k)
vinn3 tonen srcn sin(0 -0.05 40k)
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

* The summing and CMFB nodes float at DC, so no operating point is sought.
* Every run starts from a supply ramp, and the settling checks guard the window.
.option method=gear reltol=1e-4
.control
set num_threads=1

save v(outp) v(outn) v(xdut.vcm)
tran 10n 320u 120u 20n uic
wrdata tones.dat v(outp) v(outn) v(xdut.vcm)
.endc
.end
