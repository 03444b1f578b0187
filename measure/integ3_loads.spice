* ==============================================================================
* integ3_loads.spice  net loads of the drawn class-AB integrator
* ==============================================================================
* Read only by the loops bench, which rebuilds integ3 from its schematic. Each
* value is the total capacitance of the net in `signoff extract` of
* layout/integ3.py at this landing (369 x 346 um), rounded,
* with the coupling to other nets taken to ground. The internal nets of the
* OTA cannot be reached from this level and carry none.

.subckt integ3_loads
xlsump  sump  vss cparasitic c=200f
xlsumn  sumn  vss cparasitic c=221f
xlrp    rp    vss cparasitic c=116f
xlrn    rn    vss cparasitic c=95f
xlcmc   cmc   vss cparasitic c=112f
xlv3p   v3p   vss cparasitic c=431f
xlv3n   v3n   vss cparasitic c=440f
xll2p   l2p   vss cparasitic c=166f
xll2n   l2n   vss cparasitic c=141f
xlldap  ldap  vss cparasitic c=133f
xlldan  ldan  vss cparasitic c=120f
xlldbp  ldbp  vss cparasitic c=124f
xlldbn  ldbn  vss cparasitic c=131f
.ends integ3_loads
