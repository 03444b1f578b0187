* ==============================================================================
* running_state.spice  floating nodes of the running filter at t = 0
* ==============================================================================
* The summing, CMFB control and ADC nodes touch only capacitors and gates, so
* the operating point holds them here and releases them at t = 0, the end of
* a p2. Each cmc starts at vbcm and the class-AB output gates at their
* replicas' quiescent levels (xota_rp, xota_rn), which the deck reads from a
* first operating point. Left free with its outputs held, the first stage of
* ota_ab rails and its output stage kicks both outputs by over 1 V. t = 0 sits
* in p2, so the refresh and sampling capacitors hang between held nodes and
* start with the charge that the design gives them. The names are those of
* the extraction of integ3, which every whole-filter bench simulates.

* At ss_cold the direct Newton step from zero lands where gmin and source
* stepping both fail with the outputs held, and ngspice falls back to a
* transient operating point that drops every hold. Going straight to gmin
* stepping converges.
.option noopiter

.param cmc_start = 0.85
.param gp_start  = {vdd - 0.7}
.param gn_start  = 0.65

.ic v(xdut.xint1.sump)={vdd / 2} v(xdut.xint1.sumn)={vdd / 2} v(xdut.xint1.cmc)={cmc_start}
.ic v(xdut.xint2.sump)={vdd / 2} v(xdut.xint2.sumn)={vdd / 2} v(xdut.xint2.cmc)={cmc_start}
.ic v(xdut.xint3.sump)={vdd / 2} v(xdut.xint3.sumn)={vdd / 2} v(xdut.xint3.cmc)={cmc_start}

.ic v(xdut.xint3.xota_gpp)={gp_start} v(xdut.xint3.xota_gpn)={gp_start}
.ic v(xdut.xint3.xota_gnp)={gn_start} v(xdut.xint3.xota_gnn)={gn_start}

* clock generator in p2. At ss_cold ngspice found no operating point for its
* cross-coupled phase cells alone, so the phases are held at their p2 levels.
.ic v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p1e)=0 v(xdut.p1eb)={vdd}
.ic v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.p2e)={vdd} v(xdut.p2eb)=0

* ADC capacitors, reset to vref in the last half
.ic v(xadc.adcp)={vdd / 2} v(xadc.adcn)={vdd / 2}
