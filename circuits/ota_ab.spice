* ==============================================================================
* ota_ab.spice  two-stage class-AB fully differential OTA
* ==============================================================================
* cmc enters through its own pair, whose current is mirrored into the bottom
* sinks of the folded cascode. Raising cmc lowers the sink current, which
* raises both output gates and lowers the output common mode. The loop from
* cmc therefore has exactly one inversion. The CMFB reference vbcm is a copy of vbn.

.subckt ota_ab vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* ------------------------------------------------------------------------------
* Input pair and tail, 25 uA
* ------------------------------------------------------------------------------
xmip  ftp   inp  tail  vss  sg13_hv_nmos w=50u  l=2u ng=4   $ gm/ID 15 at tt and 12 at ss_hot, for 1.9 MHz
xmin  ftn   inn  tail  vss  sg13_hv_nmos w=50u  l=2u ng=4   $ gm/ID 15 at tt and 12 at ss_hot, for 1.9 MHz
xmtc  tail  vbnc tails vss  sg13_hv_nmos w=20u  l=1u ng=5   $ five cascode units
xmts  tails vbn  vss   vss  sg13_hv_nmos w=20u  l=2u ng=5   $ five 5 uA units

* ------------------------------------------------------------------------------
* Folded cascode, 10 uA per branch
* ------------------------------------------------------------------------------
xmsp  ftp   vbp  vdd   vdd  sg13_hv_pmos w=54u  l=2u ng=9   $ 22.5 uA, nine half units
xmsn  ftn   vbp  vdd   vdd  sg13_hv_pmos w=54u  l=2u ng=9   $ 22.5 uA, nine half units
xmcp  gpp   vbpc ftp   vdd  sg13_hv_pmos w=24u  l=1u ng=2   $ unit density at 10 uA
xmcn  gpn   vbpc ftn   vdd  sg13_hv_pmos w=24u  l=1u ng=2   $ unit density at 10 uA

xmkp  gnp   vbnc fbp   vss  sg13_hv_nmos w=8u   l=1u ng=2   $ unit density at 10 uA
xmkn  gnn   vbnc fbn   vss  sg13_hv_nmos w=8u   l=1u ng=2   $ unit density at 10 uA
xmbp  fbp   cmd  vss   vss  sg13_hv_nmos w=12u  l=2u ng=6   $ six copies of the mirror input
xmbn  fbn   cmd  vss   vss  sg13_hv_nmos w=12u  l=2u ng=6   $ six copies of the mirror input

* ------------------------------------------------------------------------------
* Common-mode control, 5 uA
* ------------------------------------------------------------------------------
xmqt  cms   vbp  vdd   vdd  sg13_hv_pmos w=12u  l=2u ng=1   $ one 5 uA unit
xmqc  cmd   cmc  cms   cms  sg13_hv_pmos w=18u  l=1u ng=1   $ gm/ID 17, one third of the tail at balance
xmqr  vss   vbn  cms   cms  sg13_hv_pmos w=36u  l=1u ng=2   $ two copies of xmqc
xmqk  cmd   vbnc cmk   vss  sg13_hv_nmos w=2u   l=1u ng=1   $ half-unit cascode, vds near that of the sinks
xmqd  cmk   cmd  vss   vss  sg13_hv_nmos w=2u   l=2u ng=1   $ 1.67 uA, mirror input of the sinks

* ------------------------------------------------------------------------------
* Translinear bias stacks, 5 uA each
* ------------------------------------------------------------------------------
xmrp1 rp    rp   vdd   vdd  sg13_hv_pmos w=72u  l=1u ng=4   $ gm/ID 18, long L against CLM
xmrp2 abp   abp  rp    vdd  sg13_hv_pmos w=72u  l=1u ng=4   $ gm/ID 18, replica of xmfpp
xmrpc abp   vbnc rps   vss  sg13_hv_nmos w=4u   l=1u ng=1   $ cascode unit
xmrps rps   vbn  vss   vss  sg13_hv_nmos w=4u   l=2u ng=1   $ one 5 uA unit

xmrns rns   vbp  vdd   vdd  sg13_hv_pmos w=12u  l=2u ng=1   $ one 5 uA unit
xmrnc abn   vbpc rns   vdd  sg13_hv_pmos w=12u  l=1u ng=1   $ cascode unit
xmrn2 abn   abn  rn    vss  sg13_hv_nmos w=44u  l=2u ng=4   $ gm/ID 18, replica of xmfnp
xmrn1 rn    rn   vss   vss  sg13_hv_nmos w=44u  l=2u ng=4   $ gm/ID 18, long L against CLM

* ------------------------------------------------------------------------------
* Floating class-AB control
* ------------------------------------------------------------------------------
xmfpp gpp   abp  gnp   vdd  sg13_hv_pmos w=72u  l=1u ng=4   $ equals xmrp2, 72 um2 for 15% at 3 sigma
xmfnp gpp   abn  gnp   vss  sg13_hv_nmos w=44u  l=2u ng=4   $ equals xmrn2, 88 um2 for 15% at 3 sigma
xmfpn gpn   abp  gnn   vdd  sg13_hv_pmos w=72u  l=1u ng=4   $ equals xmrp2, 72 um2 for 15% at 3 sigma
xmfnn gpn   abn  gnn   vss  sg13_hv_nmos w=44u  l=2u ng=4   $ equals xmrn2, 88 um2 for 15% at 3 sigma

* ------------------------------------------------------------------------------
* Push-pull output, 30 uA per side
* ------------------------------------------------------------------------------
* The ratio is 5.5 rather than 6 because the output devices sit at vdd/2 and
* the replica diodes at one vgs, and their channel-length modulation differs.
xmopp outp  gpp  vdd   vdd  sg13_hv_pmos w=396u l=1u ng=22  $ 22 replica fingers, gm/ID 18
xmonp outp  gnp  vss   vss  sg13_hv_nmos w=242u l=2u ng=22  $ 22 replica fingers, gm/ID 18
xmopn outn  gpn  vdd   vdd  sg13_hv_pmos w=396u l=1u ng=22  $ 22 replica fingers, gm/ID 18
xmonn outn  gnn  vss   vss  sg13_hv_nmos w=242u l=2u ng=22  $ 22 replica fingers, gm/ID 18

* ------------------------------------------------------------------------------
* Miller compensation with nulling resistors
* ------------------------------------------------------------------------------
xccpp outp  zpp  cap_cmim w=49u l=49u                       $ 3.6 pF, half of Cc, 1.9 MHz at ss_hot
xrzpp zpp   gpp  vss rppd w=1u l=6u                         $ 1.6 kOhm, near 1/gm of xmopp
xccnp outp  znp  cap_cmim w=49u l=49u                       $ 3.6 pF, half of Cc, 1.9 MHz at ss_hot
xrznp znp   gnp  vss rppd w=1u l=6u                         $ 1.6 kOhm, near 1/gm of xmonp
xccpn outn  zpn  cap_cmim w=49u l=49u                       $ 3.6 pF, half of Cc, 1.9 MHz at ss_hot
xrzpn zpn   gpn  vss rppd w=1u l=6u                         $ 1.6 kOhm, near 1/gm of xmopn
xccnn outn  znn  cap_cmim w=49u l=49u                       $ 3.6 pF, half of Cc, 1.9 MHz at ss_hot
xrznn znn   gnn  vss rppd w=1u l=6u                         $ 1.6 kOhm, near 1/gm of xmonn

.ends ota_ab
