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
.include benches/running_state.spice
vsupply vdd 0 {vdd}

* 10 kHz at 1 V peak differential through 1 kOhm a side
vinp tonep vss dc {vcm_in} sin({vcm_in} 0.5 10k)
vinn tonen vss dc {vcm_in} sin({vcm_in} -0.5 10k)
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

* gear at trtol 10, which the convergence run of DR9 holds within 1 dB at tt
* and ss_cold, where trtol 14 missed it (doc/simulation_time.rst section 9)
.option method=gear reltol=1e-4 trtol=10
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

save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm)
tran 10n 231.25u 0 20n
rusage all
wrdata hd3.dat v(outp) v(outn) v(xdut.vcm)
wrdata hd3_v2.dat v(xdut.v2p) v(xdut.v2n) v(xdut.vcm)
.endc
.end
