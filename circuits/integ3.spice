* ==============================================================================
* integ3.spice  class-AB last integrator, damped
* ==============================================================================
* Samples V2 on p1 and transfers on p2, so V3 is held through p1, when the ADC
* samples it. Damping is split as in integ1. The CMFB takes its reference from
* vbcm. This is the drawn netlist, so it holds no estimated loads: the filter
* simulates the extraction of layout/integ3.py, and the loops bench adds the
* net loads of measure/integ3_loads.spice.

.subckt integ3 vdd vss v2p v2n v3p v3n vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb

* ------------------------------------------------------------------------------
* OTA and common-mode feedback
* ------------------------------------------------------------------------------
xota  vdd vss sumn sump v3p v3n cmc vbn vbnc vbp vbpc ota_ab
xcmfb vdd vss v3p v3n cmc vcm vbcm p1 p1b p2 p2b cmfb_sc

xcip sump v3p vss ci3
xcin sumn v3n vss ci3

* ------------------------------------------------------------------------------
* Positive half
* ------------------------------------------------------------------------------
xsrp1 rp   vcm  p1e p1eb vdd vss tgate
xsrp2 rp   sump p2e p2eb vdd vss tgate

* from V2, straight
xc32p rp l2p vss c32
xs2p1 l2p  v2p  p1 p1b vdd vss tgate
xs2p2 l2p  vcm  p2 p2b vdd vss tgate

* damping z^-1 half, crossed
xdap  rp ldap vss cd3
xsdp1 ldap v3n  p1 p1b vdd vss tgate
xsdp2 ldap vcm  p2 p2b vdd vss tgate

* damping z^0 half, straight, reset in p1
xdbp  rp ldbp vss cd3
xsep1 ldbp vcm  p1 p1b vdd vss tgate
xsep2 ldbp v3p  p2 p2b vdd vss tgate

* ------------------------------------------------------------------------------
* Negative half
* ------------------------------------------------------------------------------
xsrn1 rn   vcm  p1e p1eb vdd vss tgate
xsrn2 rn   sumn p2e p2eb vdd vss tgate

xc32n rn l2n vss c32
xs2n1 l2n  v2n  p1 p1b vdd vss tgate
xs2n2 l2n  vcm  p2 p2b vdd vss tgate

xdan  rn ldan vss cd3
xsdn1 ldan v3p  p1 p1b vdd vss tgate
xsdn2 ldan vcm  p2 p2b vdd vss tgate

xdbn  rn ldbn vss cd3
xsen1 ldbn vcm  p1 p1b vdd vss tgate
xsen2 ldbn v3n  p2 p2b vdd vss tgate

.ends integ3
