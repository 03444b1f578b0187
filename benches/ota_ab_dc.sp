ota_ab dc operating point, gain over the swing and cmc polarity
* ==============================================================================
* ota_ab_dc.sp  class-AB OTA currents, gain and cmc slope
* ==============================================================================
* Both loops are closed by bench servos. The differential servo drives the
* inputs until the output equals vtgt. It acts through 1 TH and 1 F, so at
* 10 mHz the input is driven by vac alone and the AC response is the
* incremental open-loop gain at that output. A DC sweep cannot resolve it,
* because the gain is near 120 dB and the input steps would be nanovolts.
*
* The cmc slope is read at 1 kHz, where the common-mode path integrates onto
* the Miller capacitors, and it is negative for an inverting path. At DC the
* open-loop common-mode gain is 100 to 130 dB, and at ff_cold the class-AB
* stage is bistable over about 9 uV of cmc, so no DC window is linear.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* ------------------------------------------------------------------------------
* Bias generator
* ------------------------------------------------------------------------------
iiref 0 iref {iref}
xbias vddb 0 iref vbn vbnc vbp vbpc vcm vbcm bias

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdda 0 inp inn outp outn cmc vbn vbnc vbp vbpc ota_ab

* ------------------------------------------------------------------------------
* Differential servo
* ------------------------------------------------------------------------------
vtgt tgt 0 0
evod vod 0 outp outn 1
evid vids 0 tgt vod 1
lsv  vids vid 1e12
csv  vid 0 1
vac  vidac vid dc 0 ac 1
einp inp vcm vidac 0 0.5
einn inn vcm vidac 0 -0.5

* ------------------------------------------------------------------------------
* Common-mode servo
* ------------------------------------------------------------------------------
* cmc = vbcm + vocm - vdd/2, the level and sign of the SC-CMFB
bocm ocm 0 v=0.5*(v(outp)+v(outn))
ecm  cmcs vbcm ocm vcm 1
vcmo cmc cmcs dc 0 ac 0

* Bias guesses keep the operating point off the generator's zero-current state.
* The iref guess keeps rref within its vmax while the cold corners converge.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vbnc)=1.3 v(vbp)={vdd-0.95}
.nodeset v(iref)=0.85 v(vbn)=0.85

.control
set num_threads=1

* operating point
op
let iq = @n.xdut.xmopp.nsg13_hv_pmos[ids] + @n.xdut.xmopn.nsg13_hv_pmos[ids]
let iq_ab_ua = abs(iq) * 1e6
let idd_ab_ua = -i(vdda) * 1e6
let cmc_offset_mv = (v(cmc) - v(vbcm)) * 1e3
let ocm_mv = (v(ocm) - v(vcm)) * 1e3
print iq_ab_ua idd_ab_ua cmc_offset_mv ocm_mv

* balance point
* A reversed cmc path latches the servo's loop at a rail, where the OTA has no
* gain, so the servo is then inverted to bring the outputs back to vcm.
if abs(ocm_mv) > 100
  alter ecm gain=-1
end
op
let cmc_balance = v(cmc) - v(vbcm)
print cmc_balance

* cmc slope
alter vac acmag=0
alter vcmo acmag=1
ac lin 1 1k 1k
let cmc_slope_ab = -imag(v(ocm) / v(cmc))
print cmc_slope_ab
alter vcmo acmag=0
alter vac acmag=1

* gain over +-1.2 V differential
setplot const
let gain_worst = 1e3
let gain_mid = 0
let step = 0
repeat 25
  let target = -1.2 + 0.1 * step
  alter vtgt dc=$&target
  ac lin 1 10m 10m
  let gain_db = db(v(outp) - v(outn))
  if gain_db < gain_worst
    let gain_worst = gain_db
  end
  if step = 12
    let gain_mid = gain_db
  end
  let step = step + 1
  destroy
end
let ota_ab_gain_min_db = gain_worst
let ota_ab_gain_mid_db = gain_mid
print ota_ab_gain_min_db ota_ab_gain_mid_db
.endc

.end
