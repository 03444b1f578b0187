morel_ladder startup: settling after power-up
* ==============================================================================
* startup.sp  supply ramped in 10 us with the clock running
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

* idle inputs at the input common mode
vinp srcp vss {vcm_in}
vinn srcn vss {vcm_in}
rsp srcp inp {rsrc}
rsn srcn inn {rsrc}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)
tran 10n 250u 0 20n uic
wrdata startup.dat v(outp) v(outn)
.endc
.end
