morel_ladder startup: settling after power-up
* ==============================================================================
* startup.sp  supply ramp and idle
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

* idle input, through 1 kOhm a side
vinp tonep vss {vcm_in}
vinn tonen vss {vcm_in}
rsp tonep inp {rsrc}
rsn tonen inn {rsrc}

* gear at twice ngspice's trtol; the trapezoidal rule stopped on the supply
* ramp (doc/notes/filter.md section 17)
.option method=gear reltol=1e-4 trtol=14
.control
set num_threads=1
save v(outp) v(outn) v(xdut.vcm)
tran 10n 60.9375u 0 20n uic
rusage all
wrdata startup.dat v(outp) v(outn) v(xdut.vcm)
.endc
.end
