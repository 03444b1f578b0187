* ==============================================================================
* cmfb_sc.spice  switched-capacitor common-mode feedback
* ==============================================================================

.subckt cmfb_sc vdd vss outp outn cmc vcm vbcm p1 p1b p2 p2b cs=0.5p cr=0.25p
* Drawn inside integ3, so it holds no ideal estimates. An integrator that is not
* drawn puts the estimates of its sense capacitors on cmc and on the outputs.
* The refresh nodes rtp, rbp, rtn and rbn carry no estimate: their 2 to 5 fF
* against cr move the settled output common mode by about 2% of cmc - vbcm,
* which the OTAs hold within a few mV, and the settling per period by about 2%.

* ------------------------------------------------------------------------------
* Sense capacitors, top plates on cmc, bottom plates on the outputs
* ------------------------------------------------------------------------------
xcsp    cmc  outp cap_cmim   w={sqrt(cs / 1.5e-3)} l={sqrt(cs / 1.5e-3)}  $ cs, ripple and load of ota_fc
xcsn    cmc  outn cap_cmim   w={sqrt(cs / 1.5e-3)} l={sqrt(cs / 1.5e-3)}  $ cs

* ------------------------------------------------------------------------------
* Refresh capacitors, top plates on rtp and rtn, charged to vcm - vbcm in p1
* ------------------------------------------------------------------------------
xcrp    rtp  rbp  cap_cmim   w={sqrt(cr / 1.5e-3)} l={sqrt(cr / 1.5e-3)}  $ cr = cs/2, error 2/3 per period
xcrn    rtn  rbn  cap_cmim   w={sqrt(cr / 1.5e-3)} l={sqrt(cr / 1.5e-3)}  $ cr

* refresh, p1
xs1bp   rbp  vcm  p1 p1b vdd vss tgate
xs1tp   rtp  vbcm p1 p1b vdd vss tgate
xs1bn   rbn  vcm  p1 p1b vdd vss tgate
xs1tn   rtn  vbcm p1 p1b vdd vss tgate

* share, p2
xs2bp   rbp  outp p2 p2b vdd vss tgate
xs2tp   rtp  cmc  p2 p2b vdd vss tgate
xs2bn   rbn  outn p2 p2b vdd vss tgate
xs2tn   rtn  cmc  p2 p2b vdd vss tgate

.ends cmfb_sc
