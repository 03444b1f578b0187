* ==============================================================================
* integ1.spice  first integrator, damped, input summing
* ==============================================================================
* Samples vin and V2 on p1 and transfers on p2. The damping capacitor is split
* into a z^-1 half (crossed) and a z^0 half (straight); wired alike they cancel.

.subckt integ1 vdd vss inp inn v2p v2n v1p v1n vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb

* ------------------------------------------------------------------------------
* OTA and common-mode feedback
* ------------------------------------------------------------------------------
xota  vdd vss sumn sump v1p v1n cmc vbn vbnc vbp vbpc ota_fc
xcmfb vdd vss v1p v1n cmc vcm vbcm p1 p1b p2 p2b cmfb_sc

* integrating capacitors
xcip sump v1p vss ci1_est
xcin sumn v1n vss ci1_est

* ------------------------------------------------------------------------------
* Positive half
* ------------------------------------------------------------------------------
* shared top plates
xsrp1 rp   vcm  p1e p1eb vdd vss tgate
xsrp2 rp   sump p2e p2eb vdd vss tgate
xwrp  rp   vss  cparasitic c=5f

* input, straight
xcinp rp lip vss cin1_est
xsip1 lip  inp  p1 p1b vdd vss tgate
xsip2 lip  vcm  p2 p2b vdd vss tgate

* feedback from V2, crossed
xc12p rp lfp vss c12_est
xsfp1 lfp  v2n  p1 p1b vdd vss tgate
xsfp2 lfp  vcm  p2 p2b vdd vss tgate

* damping z^-1 half, crossed
xdap  rp ldap vss cd1_est
xsdp1 ldap v1n  p1 p1b vdd vss tgate
xsdp2 ldap vcm  p2 p2b vdd vss tgate

* damping z^0 half, straight, reset in p1
xdbp  rp ldbp vss cd1_est
xsep1 ldbp vcm  p1 p1b vdd vss tgate
xsep2 ldbp v1p  p2 p2b vdd vss tgate

* ------------------------------------------------------------------------------
* Negative half
* ------------------------------------------------------------------------------
xsrn1 rn   vcm  p1e p1eb vdd vss tgate
xsrn2 rn   sumn p2e p2eb vdd vss tgate
xwrn  rn   vss  cparasitic c=5f

xcinn rn lin vss cin1_est
xsin1 lin  inn  p1 p1b vdd vss tgate
xsin2 lin  vcm  p2 p2b vdd vss tgate

xc12n rn lfn vss c12_est
xsfn1 lfn  v2p  p1 p1b vdd vss tgate
xsfn2 lfn  vcm  p2 p2b vdd vss tgate

xdan  rn ldan vss cd1_est
xsdn1 ldan v1p  p1 p1b vdd vss tgate
xsdn2 ldan vcm  p2 p2b vdd vss tgate

xdbn  rn ldbn vss cd1_est
xsen1 ldbn vcm  p1 p1b vdd vss tgate
xsen2 ldbn v1n  p2 p2b vdd vss tgate

* summing-node wiring
xwsp sump vss cparasitic c=5f
xwsn sumn vss cparasitic c=5f

* estimates of the CMFB sense capacitors: top plates on cmc, bottom plates
xwcmc cmc  vss cparasitic c=4f
xwbsp v1p  vss cparasitic c=7f
xwbsn v1n  vss cparasitic c=7f
.ends integ1
