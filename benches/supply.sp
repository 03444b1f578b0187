morel_ladder supply: current clocked and idle
* ==============================================================================
* supply.sp  supply current over 32 settled periods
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

* idle inputs at the input common mode
vinp srcp vss {vcm_in}
vinn srcn vss {vcm_in}
rsp srcp inp {rsrc}
rsn srcn inn {rsrc}

* trapezoidal rule at trtol 20, which keeps the current of gear at trtol 7
* (doc/simulation_time.rst sections 8 and 9)
.option method=trap reltol=1e-4 trtol=20
.csparam supply = {vdd}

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

save v(outp) v(outn) i(vsupply)
tran 10n 87.5u 0 20n
rusage all

* settling at both ends of the window, 24 periods from the start
let vcm = supply / 2
let outcm = (v(outp) + v(outn)) / 2
let outdm = v(outp) - v(outn)
meas tran cm_start avg outcm from=37.5u to=39.0625u
meas tran cm_end   avg outcm from=85.9375u to=87.5u
meas tran dm_end   avg outdm from=85.9375u to=87.5u
meas tran isupply  avg i(vsupply) from=37.5u to=87.5u
let cm_error = abs(cm_end - vcm)
let cm_drift = abs(cm_end - cm_start)
if cm_error lt 0.02 & cm_drift lt 0.001 & abs(dm_end) lt 0.01
  let idd_ua = -isupply * 1e6
  echo "idd_ua = $&idd_ua"
  let cm_start_mv = (cm_start - vcm) * 1e3
  echo "cm_start_mv = $&cm_start_mv"
else
  echo "supply: not settled, CM $&cm_error V from vdd/2, drift $&cm_drift V, differential $&dm_end V"
end
.endc
.end
