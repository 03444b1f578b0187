ota_ab settling after the sampling-capacitor kick
* ==============================================================================
* ota_ab_settle.sp  class-AB integrator settling after the p1 kick
* ==============================================================================
* The 1 GOhm pair on each side holds the summing node at vcm and the output
* 0.5 V from it at DC. Its time constant is 11 ms, so it does not move the
* output within the run. The output returns to its starting level, because
* the kick takes no charge from CI, and the error is read against that level.

.include circuits/capacitors.spice
.include circuits/capacitor_loads.spice

.option method=gear

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddb  vddb 0 {vdd}
vref  vref 0 {vdd/2}
iiref 0 iref {iref}
ciref iref 0 2p
xbias vddb 0 iref vbn vbnc vbp vbpc vcm vbcm bias

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
xdut vdda 0 sumn sump outp outn cmc vbn vbnc vbp vbpc ota_ab
xcip sump outp 0 ci3_est
xcin sumn outn 0 ci3_est
xwop outp 0 cparasitic c=50f
xwon outn 0 cparasitic c=50f

rfp  outp sump 1g
rip  sump setp 1g
vsp  setp vcm  -0.5
rfn  outn sumn 1g
rin  sumn setn 1g
vsn  setn vcm  0.5

* ------------------------------------------------------------------------------
* Common-mode feedback, held in p1
* ------------------------------------------------------------------------------
* cmc has no DC path through the capacitors, so its level is set through
* 1 MH by a servo, which is open within the run.
vp1  p1  0 {vdd}
vp1b p1b 0 0
vp2  p2  0 0
vp2b p2b 0 {vdd}
xcmfb vddb 0 outp outn cmc vcm vbcm p1 p1b p2 p2b cmfb_sc
bocm ocm 0 v=0.5*(v(outp)+v(outn))
ecm  cmcs vbcm ocm vcm 1
lcm  cmc cmcs 1e6

* ------------------------------------------------------------------------------
* Kick of p1, the ADC's 2 pF and the z^-1 damping half per side
* ------------------------------------------------------------------------------
* Both hold mid-supply before p1: the ADC was reset and the damping half sat
* between vcm and the summing node. In p1 the branches are parked at vcm, so
* the summing node carries CI3 alone and the feedback factor is p1's. Reset
* opens at 10 ns and the capacitors are switched on at 15 ns.
vrst  rst  0 pulse({vdd} 0 10n 2n 2n 10u 20u)
vrstb rstb 0 pulse(0 {vdd} 10n 2n 2n 10u 20u)
vcon  con  0 pulse(0 {vdd} 15n 2n 2n 10u 20u)
vconb conb 0 pulse({vdd} 0 15n 2n 2n 10u 20u)

xkcp kp 0 cap_cmim w=36.45u l=36.45u   $ 2.0 pF, the ADC
xkcn kn 0 cap_cmim w=36.45u l=36.45u
xkdp vref kp 0 cd3_est
xkdn vref kn 0 cd3_est
xkrp kp vref rst rstb vddb 0 tgate
xkrn kn vref rst rstb vddb 0 tgate
xksp outp kp con conb vddb 0 tgate
xksn outn kn con conb vddb 0 tgate

.nodeset v(outp)={vdd/2+0.5} v(outn)={vdd/2-0.5} v(sump)={vdd/2} v(sumn)={vdd/2} v(cmc)=0.85

.control
set num_threads=1
save outp outn

* operating point at the default tolerances, which converges where the
* tight ones fall back to a transient start and can leave the bias dead
op
option reltol=1e-5 vntol=1e-7
tran 0.2n 1.6u 0 0.5n

let vod = v(outp) - v(outn)
meas tran vod_start find vod at=14n
meas tran vod_dip min vod from=15n to=200n
meas tran vod_785 find vod at=785n
meas tran vod_end find vod at=1.6u
let settle_err_uv = abs(vod_785 - vod_start) * 1e6
let kick_mv = (vod_start - vod_dip) * 1e3
let drift_uv = (vod_end - vod_start) * 1e6
print settle_err_uv kick_mv drift_uv
.endc

.end
