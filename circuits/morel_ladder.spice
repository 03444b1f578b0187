* ==============================================================================
* morel_ladder.spice  third-order SC Butterworth lowpass, top level
* ==============================================================================

.subckt morel_ladder vdd vss inp inn outp outn clk iref

xbias vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias
xclk  vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

xint1 vdd vss inp inn v2p v2n v1p v1n vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ1
xint2 vdd vss v1p v1n outp outn v2p v2n vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ2
xint3 vdd vss v2p v2n outp outn vcm vbcm vbn vbnc vbp vbpc
+ p1 p1b p1e p1eb p2 p2b p2e p2eb integ3

* clock and bias distribution
xwp1   p1   vss cparasitic c=50f
xwp1b  p1b  vss cparasitic c=50f
xwp1e  p1e  vss cparasitic c=50f
xwp1eb p1eb vss cparasitic c=50f
xwp2   p2   vss cparasitic c=50f
xwp2b  p2b  vss cparasitic c=50f
xwp2e  p2e  vss cparasitic c=50f
xwp2eb p2eb vss cparasitic c=50f
xwcm   vcm  vss cparasitic c=50f
xwbcm  vbcm vss cparasitic c=50f
.ends morel_ladder
