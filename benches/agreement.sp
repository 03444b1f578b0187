morel_ladder agreement: gain at 20 kHz beside the model
* ==============================================================================
* agreement.sp  one small 20 kHz tone through the whole filter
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

* 20 kHz at 0.1 V peak differential through 1 kOhm a side
vinp tonep vss dc {vcm_in} sin({vcm_in} 0.05 20k)
vinn tonen vss dc {vcm_in} sin({vcm_in} -0.05 20k)
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

* trapezoidal rule at trtol 20, which keeps the 20 kHz gain of gear at
* trtol 7 (doc/simulation_time.rst sections 8 and 9)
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

save v(outp) v(outn) v(xdut.vcm)
tran 10n 81.25u 0 20n
rusage all
wrdata agreement.dat v(outp) v(outn) v(xdut.vcm)
.endc
.end
