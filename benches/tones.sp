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
.include benches/running_state.spice
vsupply vdd 0 {vdd}

* three tones of 0.1 V peak differential through 1 kOhm a side
vinp sinp vss dc {vcm_in} sin({vcm_in} 0.05 5k)
vinp2 srcp sinp sin(0 0.05 20k)
vinp3 tonep srcp sin(0 0.05 40k)
vinn sinn vss dc {vcm_in} sin({vcm_in} -0.05 5k)
vinn2 srcn sinn sin(0 -0.05 20k)
vinn3 tonen srcn sin(0 -0.05 40k)
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

.option method=gear reltol=1e-4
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

save v(outp) v(outn) v(xdut.vcm)
tran 10n 231.25u 0 20n
rusage all
wrdata tones.dat v(outp) v(outn) v(xdut.vcm)
.endc
.end
