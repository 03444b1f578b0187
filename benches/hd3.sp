morel_ladder hd3: third harmonic at full swing
* ==============================================================================
* hd3.sp  10 kHz at 2 Vpp differential output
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

* 10 kHz at 1 V peak differential through 1 kOhm a side
vinp tonep vss dc {vcm_in} sin({vcm_in} 0.5 10k)
vinn tonen vss dc {vcm_in} sin({vcm_in} -0.5 10k)
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

* The summing and CMFB nodes float at DC, so no operating point is sought.
* Every run starts from a supply ramp, and the settling checks guard the window.
.option method=gear reltol=1e-4
.control
set num_threads=1

save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm)
tran 10n 302u 198u 20n uic
wrdata hd3.dat v(outp) v(outn) v(xdut.vcm)
wrdata hd3_v2.dat v(xdut.v2p) v(xdut.v2n) v(xdut.vcm)
.endc
.end
