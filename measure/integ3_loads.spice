* ==============================================================================
* integ3_loads.spice  net loads of the drawn class-AB integrator
* ==============================================================================
* Read only by the loops bench, which rebuilds integ3 from its schematic. Each
* value is the total capacitance of the net in `signoff extract` of
* layout/integ3.py at this landing (374 x 361 um), rounded,
* with the coupling to other nets taken to ground. The internal nets of the
* OTA cannot be reached from this level and carry none.

.subckt integ3_loads
xlsump  sump  vss cparasitic c=258f
xlsumn  sumn  vss cparasitic c=256f
xlrp    rp    vss cparasitic c=124f
xlrn    rn    vss cparasitic c=125f
xlcmc   cmc   vss cparasitic c=169f
xlv3p   v3p   vss cparasitic c=523f
xlv3n   v3n   vss cparasitic c=531f
xll2p   l2p   vss cparasitic c=252f
xll2n   l2n   vss cparasitic c=253f
xlldap  ldap  vss cparasitic c=141f
xlldan  ldan  vss cparasitic c=144f
xlldbp  ldbp  vss cparasitic c=150f
xlldbn  ldbn  vss cparasitic c=154f
.ends integ3_loads
