morel_ladder startup: settling after power-up, then an overload and recovery
* ==============================================================================
* startup.sp  supply ramp, idle, overload, 20 kHz after it
* ==============================================================================

.include circuits/capacitors.spice
.include circuits/capacitor_loads.spice
.include circuits/integ1.spice
.include circuits/integ2.spice
.include circuits/morel_ladder.spice
.include benches/adc_load.spice

xdut vdd vss inp inn outp outn clk iref morel_ladder
.include benches/stimulus.spice
vsupply vdd 0 pwl(0 0 10u {vdd})

.param overload_start = 75u
.param overload_end   = {overload_start + 50u}
.param swing          = {vdd / 2 - 50m}

* Overload: one 20 kHz cycle from overload_start, each side from 50 mV to
* vdd - 50 mV about vdd/2 in opposite phases. The second sine starts a cycle
* later in antiphase and cancels the first exactly. measure/startup.py sets
* overload_start to 225 us when the filter has not settled by 75 us.
vshift ovc   vss pulse(0 {vdd / 2 - vcm_in} {overload_start} 1n 1n {overload_end - overload_start - 1n} 1)
vovp1  ovp1  ovc sin(0 {swing} 20k {overload_start})
vovp2  ovp2  ovp1 sin(0 {-swing} 20k {overload_end})
vovn1  ovn1  ovc sin(0 {-swing} 20k {overload_start})
vovn2  ovn2  ovn1 sin(0 {swing} 20k {overload_end})

* then 20 kHz at 0.1 V peak differential
vtonep tonep ovp2 dc {vcm_in} sin({vcm_in} 0.05 20k {overload_end})
vtonen tonen ovn2 dc {vcm_in} sin({vcm_in} -0.05 20k {overload_end})
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vcm) v(xdut.vbcm) v(xdut.vbn) v(tonep) v(tonen)
tran 10n 304.6875u 0 20n uic
rusage all
wrdata startup.dat v(outp) v(outn) v(xdut.vcm)
wrdata references.dat v(xdut.vcm) v(xdut.vbcm) v(xdut.vbn)
wrdata input.dat v(tonep) v(tonen)
.endc
.end
