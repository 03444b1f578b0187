* ==============================================================================
* bias.spice  cascode bias generator and mid-supply reference
* ==============================================================================

.subckt bias vdd vss iref vbn vbnc vbp vbpc vcm vbcm

* ------------------------------------------------------------------------------
* Reference input, 10 uA into two NMOS units
* ------------------------------------------------------------------------------
xnref1  iref vbn  vss  vss sg13_hv_nmos w=4u  l=2u     $ unit source, gm/ID 7.9, diode
xnref2  iref vbn  vss  vss sg13_hv_nmos w=4u  l=2u     $ unit source, gm/ID 7.9, diode
xrref   iref vbn  vss      rhigh        w=1u  l=15u    $ 20 kOhm, with cref a 13 MHz filter
xcref   vbn  vss           cap_cmim     w=20u l=20u    $ 0.6 pF

* ------------------------------------------------------------------------------
* PMOS source gate, wide-swing diode of the PMOS units
* ------------------------------------------------------------------------------
xnp     np1  vbn  vss  vss sg13_hv_nmos w=4u  l=2u     $ unit source, 5 uA
xnpc    vbp  vbnc np1  vss sg13_hv_nmos w=4u  l=1u     $ unit cascode, source held near 0.4 V
xpp     pp1  vbp  vdd  vdd sg13_hv_pmos w=12u l=2u     $ unit source, gm/ID 7.6, gate from cascode drain
xppc    vbp  vbpc pp1  vdd sg13_hv_pmos w=12u l=1u     $ unit cascode, same vds as every PMOS source

* ------------------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------------------
xpc     pc1  vbp  vdd  vdd sg13_hv_pmos w=12u l=2u     $ unit source, 5 uA
xpcc    vbnc vbpc pc1  vdd sg13_hv_pmos w=12u l=1u     $ unit cascode
xnc     vbnc vbnc nc1  vss sg13_hv_nmos w=4u  l=1u     $ copy of the unit cascode, diode
xnct    nc1  vbnc vss  vss sg13_hv_nmos w=1u  l=4u     $ triode, W/L sets nc1 near 0.4 V

* ------------------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------------------
* xnb has no cascode, so that vbpc rests on vbn alone and cannot join the
* zero-current state of the loop below. Its higher vds adds about 10% of current.
xnb     vbpc vbn  vss  vss sg13_hv_nmos w=4u  l=2u     $ unit source, 5 uA
xpb     vbpc vbpc pb1  vdd sg13_hv_pmos w=12u l=1u     $ copy of the unit cascode, diode
xpbt    pb1  vbpc vdd  vdd sg13_hv_pmos w=2u  l=2u     $ triode, W/L sets pb1 to vdd - 0.35 V

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The vbp and vbnc branches hold each other off when both start at zero, and
* an operating point can land there. While vbp is near vdd, xnsense pulls st
* low and xpstart drives vbnc up. Once vbp carries current, xpsense lifts st to
* vdd and xpstart is off.
xpsense st   vbp  vdd  vdd sg13_hv_pmos w=12u l=2u     $ unit source, 5 uA available
xnsense st   vbn  vss  vss sg13_hv_nmos w=1u  l=4u     $ W/L an eighth of the unit, 0.6 uA
xpstart vbnc st   vdd  vdd sg13_hv_pmos w=1u  l=1u     $ strong kick, off with st at vdd

* ------------------------------------------------------------------------------
* CMFB reference
* ------------------------------------------------------------------------------
* A copy of the vbn diode on its own 5 uA, so that the refresh charge of the
* SC-CMFBs never reaches the gate line of the current sources.
xpm     pm1  vbp  vdd  vdd sg13_hv_pmos w=12u l=2u     $ unit source, 5 uA
xpmc    vbcm vbpc pm1  vdd sg13_hv_pmos w=12u l=1u     $ unit cascode
xnm     vbcm vbcm vss  vss sg13_hv_nmos w=4u  l=2u     $ unit diode, vbn's density
xcm     vbcm vss           cap_cmim     w=45u l=45u    $ 3 pF against six 0.25 pF refresh caps

* ------------------------------------------------------------------------------
* Mid-supply reference
* ------------------------------------------------------------------------------
xrcm1   vdd  vcm  vss      rhigh        w=1u  l=40u    $ 55 kOhm, two in series draw 30 uA
xrcm3   vcm  vss  vss      rhigh        w=1u  l=40u    $ 55 kOhm
xccm1   vdd  vcm           cap_cmim     w=80u l=80u    $ 9.6 pF, split so vcm follows vdd/2
xccm2   vcm  vss           cap_cmim     w=80u l=80u    $ 9.6 pF, 530 ns with 27.5 kOhm

.ends bias
