* ==============================================================================
* model_integ3_flat.spice  small integ3 in Magic's flattened form
* ==============================================================================
* Read in place of the extraction, which is not committed. Values differ from
* the drawn core on purpose: CI two units (472.75 fF) with 4.5 fF of wiring
* beside them, l2p one unit and one 10 x 10 um cell (387.975 fF), each damping
* half one 10 x 10 um cell (151.6 fF), and 14.5 fF of other parasitics on
* sump. The CMFB and OTA devices are
* kept, because cmc also carries a cap_cmim to the output and a clocked switch.

.subckt integ3 vdd vss v2p v2n v3p v3n vcm vbcm vbn vbnc vbp vbpc p1 p1b p1e p1eb
+ p2 p2b p2e p2eb

* ------------------------------------------------------------------------------
* Switched-capacitor network
* ------------------------------------------------------------------------------
X0 sump v3p cap_cmim l=12.5u w=12.5u
X1 sump v3p cap_cmim l=12.5u w=12.5u
X2 sumn v3n cap_cmim l=12.5u w=12.5u
X3 sumn v3n cap_cmim l=12.5u w=12.5u
X4 rp l2p cap_cmim l=12.5u w=12.5u
X5 rp l2p cap_cmim l=10u w=10u
X6 rn l2n cap_cmim l=12.5u w=12.5u
X7 rn l2n cap_cmim l=10u w=10u
X8 rp ldap cap_cmim l=10u w=10u
X9 rn ldan cap_cmim l=10u w=10u
X10 rp ldbp cap_cmim l=10u w=10u
X11 rn ldbn cap_cmim l=10u w=10u
X12 vss vss cap_cmim l=12.5u w=12.5u
X13 vss vss cap_cmim l=12.5u w=12.5u

* right plates
X20 rp p1e vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X21 rp p1eb vcm vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X22 sump p2e rp vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X23 sump p2eb rp vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X24 vcm p1e rn vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X25 vcm p1eb rn vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X26 rn p2e sumn vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X27 rn p2eb sumn vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0

* left plates, positive half
X30 v2p p1 l2p vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X31 v2p p1b l2p vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X32 l2p p2 vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X33 l2p p2b vcm vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X34 v3n p1 ldap vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X35 v3n p1b ldap vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X36 ldap p2 vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X37 ldap p2b vcm vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X38 vcm p1 ldbp vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X39 vcm p1b ldbp vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X40 ldbp p2 v3p vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X41 ldbp p2b v3p vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0

* left plates, negative half, nmos only
X42 v2n p1 l2n vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X43 l2n p2 vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X44 v3p p1 ldan vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X45 ldan p2 vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X46 vcm p1 ldbn vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X47 ldbn p2 v3n vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0

* ------------------------------------------------------------------------------
* OTA and CMFB remnants
* ------------------------------------------------------------------------------
X50 xota_ftp sumn xota_tail vss sg13_hv_nmos w=50u l=2u ng=4 ad=9.5p as=17p pd=51.52u ps=102.72u pre_layout=0
X51 xota_tail sump xota_ftn vss sg13_hv_nmos w=50u l=2u ng=4 ad=17p as=9.5p pd=102.72u ps=51.52u pre_layout=0
X52 v3p xota_gpp vdd vdd sg13_hv_pmos w=396u l=1u ng=22 ad=75.24p as=134.64p pd=404.36u ps=806.96u pre_layout=0
X53 v3p xota_zpp cap_cmim l=49u w=49u
X54 xota_zpp xota_gpp vss rppd w=1u l=6u
X60 cmc v3p cap_cmim l=18.26u w=18.26u
X61 cmc v3n cap_cmim l=18.26u w=18.26u
X62 cmc p2 xcmfb_rtp vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X63 xcmfb_rtp p1 vbcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X64 xcmfb_rtp xcmfb_rbp cap_cmim l=12.91u w=12.91u
X65 xcmfb_rbp p1 vcm vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
X66 v3p p2 xcmfb_rbp vss sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u pre_layout=0
Rfloat0 xota_nc 0 1e15

* ------------------------------------------------------------------------------
* Parasitics
* ------------------------------------------------------------------------------
Cw0 sump vss 12.5f
Cw1 sump sumn 2e-15
Cw2 sump v3p 4.5fF
Cw3 sumn vss 12.6f
Cw4 sumn v3n 4.5e-15
Cw5 rp vss 3.1e-15
Cw6 l2p cmc 0.8f
Cw7 v3p v3n 1.2e-15
.ends integ3
