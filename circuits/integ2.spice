* ==============================================================================
* integ2.spice  second integrator, undamped
* ==============================================================================
* Samples V1 and V3 on p2 and transfers on p1.

.subckt integ2 vdd vss v1p v1n v3p v3n v2p v2n vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb

* ------------------------------------------------------------------------------
* OTA and common-mode feedback
* ------------------------------------------------------------------------------
xota  vdd vss sumn sump v2p v2n cmc vbn vbnc vbp vbpc ota_fc
xcmfb vdd vss v2p v2n cmc vcm vbcm p2 p2b p1 p1b cmfb_sc

xcip sump v2p vss ci2_est
xcin sumn v2n vss ci2_est

* ------------------------------------------------------------------------------
* Positive half
* ------------------------------------------------------------------------------
xsrp2 rp   vcm  p2e p2eb vdd vss tgate
xsrp1 rp   sump p1e p1eb vdd vss tgate
xwrp  rp   vss  cparasitic c=5f

* from V1, straight
xc21p rp l1p vss c21_est
xs1p2 l1p  v1p  p2 p2b vdd vss tgate
xs1p1 l1p  vcm  p1 p1b vdd vss tgate

* feedback from V3, crossed
xc23p rp l3p vss c23_est
xs3p2 l3p  v3n  p2 p2b vdd vss tgate
xs3p1 l3p  vcm  p1 p1b vdd vss tgate

* ------------------------------------------------------------------------------
* Negative half
* ------------------------------------------------------------------------------
xsrn2 rn   vcm  p2e p2eb vdd vss tgate
xsrn1 rn   sumn p1e p1eb vdd vss tgate
xwrn  rn   vss  cparasitic c=5f

xc21n rn l1n vss c21_est
xs1n2 l1n  v1n  p2 p2b vdd vss tgate
xs1n1 l1n  vcm  p1 p1b vdd vss tgate

xc23n rn l3n vss c23_est
xs3n2 l3n  v3p  p2 p2b vdd vss tgate
xs3n1 l3n  vcm  p1 p1b vdd vss tgate

xwsp sump vss cparasitic c=5f
xwsn sumn vss cparasitic c=5f

* estimates of the CMFB sense capacitors: top plates on cmc, bottom plates
xwcmc cmc  vss cparasitic c=4f
xwbsp v2p  vss cparasitic c=7f
xwbsn v2n  vss cparasitic c=7f
.ends integ2
