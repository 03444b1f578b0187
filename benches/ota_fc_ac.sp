folded-cascode OTA, loop gain in capacitive feedback
* ==============================================================================
* ota_fc_ac.sp  folded-cascode OTA, loop gain in capacitive feedback
* ==============================================================================

.include circuits/cmfb_sc.spice

vdd   vdd  0 {vdd}
vss   vss  0 0
iiref 0    iref {iref}

xbias vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias

* ------------------------------------------------------------------------------
* OTA and switched-capacitor CMFB, clocks held in one phase
* ------------------------------------------------------------------------------
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp2   p2   0 0
vp2b  p2b  0 {vdd}

xota  vdd vss gp gn outp outn cmcg vbn vbnc vbp vbpc ota_fc
xcmfb vdd vss outp outn cmcs vcm vbcm p1 p1b p2 p2b cmfb_sc

* ------------------------------------------------------------------------------
* Feedback network, beta = 8 / (8 + 2 + parasitics), 3 pF load per side
* ------------------------------------------------------------------------------
xcfp  sn   outp cap_cmim   w=73u   l=73u
xcfn  sp   outn cap_cmim   w=73u   l=73u
xcinp sp   vcm  cap_cmim   w=36.5u l=36.5u
xcinn sn   vcm  cap_cmim   w=36.5u l=36.5u
xpsp  sp   vss  cparasitic c=5f
xpsn  sn   vss  cparasitic c=5f
xclp  outp vss  cap_cmim   w=44.6u l=44.6u
xcln  outn vss  cap_cmim   w=44.6u l=44.6u

* ------------------------------------------------------------------------------
* DC paths, shorts at DC and open from 1 Hz up
* ------------------------------------------------------------------------------
* The summing nodes and cmc float at DC. lfp and lfn close the differential
* loop at DC. lcm ties cmc to the settled CMFB voltage, cmc = vbcm plus the
* output common-mode error, made by lsense and ebattery. The sense path must
* have no DC resistance, because the switch leakage at 125 C flows through it.
lfp      outp sn   1e12
lfn      outn sp   1e12
lsensep  outp cms  1e12
lsensen  outn cms  1e12
ebattery cmpin cms vbcm vcm 1
lcm      cmpin cmcs 1e12

* ------------------------------------------------------------------------------
* Loop probes, voltage and current injection
* ------------------------------------------------------------------------------
vprp  sp   gp   dc 0 ac 0
vprn  sn   gn   dc 0 ac 0
iinp  0    gp   dc 0 ac 0
iinn  0    gn   dc 0 ac 0
vprc  cmcs cmcg dc 0 ac 0
iinc  0    cmcg dc 0 ac 0

.control
set num_threads=1
save outp outn sp sn gp gn cmcs cmcg vdd vcm vprp#branch vprn#branch vprc#branch

let pm_dm_worst = 180
let pm_cm_worst = 180
let ugf_worst   = 1e12
let gain_worst  = 1000
let phase_index = 1
op
let supply = v(vdd)
set vsupply = $&supply

* ------------------------------------------------------------------------------
* Both clock phases, p1 then p2
* ------------------------------------------------------------------------------
repeat 2

  * operating point, output common mode against vcm
  op
  let ocm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  print phase_index ocm_err_mv

  * differential loop, voltage injection
  alter vprp acmag = 1
  alter vprn acmag = 1
  alter vprn acphase = 180
  ac dec 20 1 1g
  set dm_voltage = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 0

  * differential loop, current injection
  alter iinp acmag = 1
  alter iinn acmag = 1
  alter iinn acphase = 180
  ac dec 20 1 1g
  set dm_current = $curplot
  alter iinp acmag = 0
  alter iinn acmag = 0

  * common-mode loop through cmc, voltage then current injection
  alter vprc acmag = 1
  ac dec 20 1 1g
  set cm_voltage = $curplot
  alter vprc acmag = 0
  alter iinc acmag = 1
  ac dec 20 1 1g
  alter iinc acmag = 0

  * loop gains, Middlebrook's double injection
  * The current sources inject 1 A into each side, so 2 A differential.
  let tv_dm  = -({$dm_voltage}.v(sp) - {$dm_voltage}.v(sn)) / ({$dm_voltage}.v(gp) - {$dm_voltage}.v(gn))
  let a_ol   = ({$dm_voltage}.v(outp) - {$dm_voltage}.v(outn)) / ({$dm_voltage}.v(gp) - {$dm_voltage}.v(gn))
  let beta_l = ({$dm_voltage}.v(sp) - {$dm_voltage}.v(sn)) / ({$dm_voltage}.v(outp) - {$dm_voltage}.v(outn))
  let iy_dm  = {$dm_current}.i(vprp) - {$dm_current}.i(vprn)
  let ti_dm  = -iy_dm / (2 + iy_dm)
  let t_dm   = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
  let tv_cm  = -{$cm_voltage}.v(cmcs) / {$cm_voltage}.v(cmcg)
  let iy_cm  = i(vprc)
  let ti_cm  = -iy_cm / (1 + iy_cm)
  let t_cm   = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)

  * crossover and margins
  let tdm_db = db(t_dm)
  let tdm_ph = 180 / pi * cph(t_dm)
  let tcm_db = db(t_cm)
  let tcm_ph = 180 / pi * cph(t_cm)
  meas ac ugf_dm when tdm_db = 0 fall = 1
  meas ac ph_dm  find tdm_ph at = ugf_dm
  meas ac ugf_cm when tcm_db = 0 fall = 1
  meas ac ph_cm  find tcm_ph at = ugf_cm
  let pm_dm      = 180 + ph_dm
  let pm_cm      = 180 + ph_cm
  let gain_db    = db(a_ol[0])
  let beta_dc    = abs(real(beta_l[0]))
  let ugf_mhz    = ugf_dm / 1e6
  let ugf_cm_mhz = ugf_cm / 1e6
  print phase_index gain_db beta_dc ugf_mhz pm_dm ugf_cm_mhz pm_cm
  if pm_dm lt pm_dm_worst
    let const.pm_dm_worst = pm_dm
  end
  if pm_cm lt pm_cm_worst
    let const.pm_cm_worst = pm_cm
  end
  if ugf_mhz lt ugf_worst
    let const.ugf_worst = ugf_mhz
  end
  if gain_db lt gain_worst
    let const.gain_worst = gain_db
  end

  * next phase
  alter vp1  = 0
  alter vp1b = $vsupply
  alter vp2  = $vsupply
  alter vp2b = 0
  let const.phase_index = phase_index + 1
end

let ota_fc_gain_db   = const.gain_worst
let ota_fc_ugf_mhz   = const.ugf_worst
let ota_fc_pm_deg    = const.pm_dm_worst
let ota_fc_cm_pm_deg = const.pm_cm_worst
print ota_fc_gain_db ota_fc_ugf_mhz ota_fc_pm_deg ota_fc_cm_pm_deg
.endc

.end
