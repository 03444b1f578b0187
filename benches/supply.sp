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
vsupply vdd 0 pwl(0 0 2u {vdd})

* idle inputs at the input common mode
vinp srcp vss {vcm_in}
vinn srcn vss {vcm_in}
rsp srcp inp {rsrc}
rsn srcn inn {rsrc}

* The summing and CMFB nodes float at DC, so no operating point is sought.
* Every run starts from a supply ramp, and the settling checks guard the window.
.option method=gear reltol=1e-4
.csparam supply = {vdd}

.control
set num_threads=1

save v(outp) v(outn) i(vsupply)
tran 10n 150u 90u 20n uic

* settling at both ends of the window
let vcm = supply / 2
let outcm = (v(outp) + v(outn)) / 2
let outdm = v(outp) - v(outn)
meas tran cm_start avg outcm from=100u to=101.5625u
meas tran cm_end   avg outcm from=148.4375u to=150u
meas tran dm_end   avg outdm from=148.4375u to=150u
meas tran isupply  avg i(vsupply) from=100u to=150u
let cm_error = abs(cm_end - vcm)
let cm_drift = abs(cm_end - cm_start)
if cm_error lt 0.02 & cm_drift lt 0.001 & abs(dm_end) lt 0.01
  let idd_ua = -isupply * 1e6
  echo "idd_ua = $&idd_ua"
  let cm_start_mv = (cm_start - vcm) * 1e3
  echo "cm_start_mv = $&cm_start_mv"
else
  echo "supply: not settled, CM error $&cm_error V, drift $&cm_drift V, differential $&dm_end V"
end
.endc
.end
