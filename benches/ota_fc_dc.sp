folded-cascode OTA, DC gain over the swing and cmc polarity
* ==============================================================================
* ota_fc_dc.sp  folded-cascode OTA, DC gain over the swing and cmc polarity
* ==============================================================================

vdd   vdd  0 {vdd}
vss   vss  0 0
iiref 0    iref {iref}

xbias vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias

* ------------------------------------------------------------------------------
* Gain copy, output held by a DC loop, open from 1 Hz up
* ------------------------------------------------------------------------------
* lfbp and lfbn close the differential loop at DC only, so vsetp - vsetn sets
* the differential output and the gain is read open loop at 10 Hz. rsensep,
* rsensen and ebattery stand for the settled switched-capacitor CMFB, which
* makes cmc = vbcm + (output common mode - vcm).
vddg     vdd   vddg  0
xgain    vddg vss inpg inng outpg outng cmcg vbn vbnc vbp vbpc ota_fc
lfbp     outpg setp  1e12
vsetp    setp  inng  dc 0
lfbn     outng setn  1e12
vsetn    setn  inpg  dc 0
vind     drvp  drvn  dc 0 ac 1
rdrvp    drvp  vcm   1e9
rdrvn    drvn  vcm   1e9
cdrvp    drvp  inpg  1u
cdrvn    drvn  inng  1u
rsensep  outpg cmsg  1e10
rsensen  outng cmsg  1e10
ebattery cmcg  cmsg  vbcm vcm 1

* ------------------------------------------------------------------------------
* Polarity copy, differential loop closed, cmc driven about the gain copy's
* ------------------------------------------------------------------------------
rfbp    outpc innc 1e9
rfbn    outnc inpc 1e9
rinp    inpc  vcm  1e9
rinn    innc  vcm  1e9
vcmc    cmcc  cmcg 0
xpolar  vdd vss inpc innc outpc outnc cmcc vbn vbnc vbp vbpc ota_fc

.control
set num_threads=1
save outpg outng inpg inng outpc outnc cmcg vcm vddg#branch
let gain_min = 1e12
let gain_mid = 0
let level    = -1.2

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let idd_fc_ua  = 1e6 * i(vddg)
let cmc_nom_mv = 1000 * v(cmcg)
let ocm_err_mv = 1000 * ((v(outpg) + v(outng)) / 2 - v(vcm))
print idd_fc_ua cmc_nom_mv ocm_err_mv

* ------------------------------------------------------------------------------
* Gain at seven output levels, each output within vcm +- 0.6 V
* ------------------------------------------------------------------------------
repeat 7
  let half = level / 2
  let minus_half = -half
  alter vsetp = $&half
  alter vsetn = $&minus_half
  ac lin 1 10 10
  let gain = mag((v(outpg) - v(outng)) / (v(inpg) - v(inng)))
  let vod_dc_mv = 1000 * level
  print vod_dc_mv gain
  if gain lt gain_min
    let const.gain_min = gain
  end
  if abs(level) lt 0.01
    let const.gain_mid = gain
  end
  let const.level = level + 0.4
end
let ota_fc_gain_dc_db  = 20 * log10(gain_mid)
let ota_fc_gain_min_db = 20 * log10(gain_min)
print ota_fc_gain_dc_db ota_fc_gain_min_db

* ------------------------------------------------------------------------------
* Output common mode against cmc, 100 mV about the nominal point
* ------------------------------------------------------------------------------
alter vsetp = 0
alter vsetn = 0
dc vcmc -50m 50m 1m
let ocm = (v(outpc) + v(outnc)) / 2
let cmc_slope_fc = (ocm[100] - ocm[0]) / 0.1
let ocm_low_mv  = 1000 * ocm[100]
let ocm_high_mv = 1000 * ocm[0]
let ocm_slope   = deriv(ocm)
let cmc_slope_nominal = ocm_slope[50]
print cmc_slope_fc cmc_slope_nominal ocm_low_mv ocm_high_mv

* ------------------------------------------------------------------------------
* Input-referred noise, differential
* ------------------------------------------------------------------------------
* the noise analysis saves its spectra only, and refuses to run under a node list
delete all
noise v(outpg, outng) vind dec 10 100 10meg
* points 10, 30 and 40 fall on 1 kHz, 100 kHz and 1 MHz
setplot previous
let ota_fc_noise_1k_nv   = 1e9 * inoise_spectrum[10]
let ota_fc_noise_100k_nv = 1e9 * inoise_spectrum[30]
let ota_fc_noise_1m_nv   = 1e9 * inoise_spectrum[40]
print ota_fc_noise_1k_nv ota_fc_noise_100k_nv ota_fc_noise_1m_nv
.endc

.end
