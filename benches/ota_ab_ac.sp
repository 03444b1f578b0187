ota_ab loop gain in the integrator feedback network
* ==============================================================================
* ota_ab_ac.sp  class-AB OTA loop gain, differential and common mode
* ==============================================================================
* The loop is broken at both outputs and measured by voltage and current
* injection (Middlebrook). Each CI carries 1 MH in parallel, a short at DC
* that defines the floating summing nodes and an open circuit at crossover.

.include circuits/capacitors.spice
.include circuits/capacitor_loads.spice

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
xdut vdda 0 sumn sump outp outn cmc vbn vbnc vbp vbpc ota_ab

* ------------------------------------------------------------------------------
* Loop break and injection
* ------------------------------------------------------------------------------
vinjp xp outp dc 0 ac 1
vinjn xn outn dc 0 ac 1 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0

* ------------------------------------------------------------------------------
* Integrator network and load, per side
* ------------------------------------------------------------------------------
* CI3 with its plate parasitics, 2.5 pF at the summing node, 2 pF ADC plus
* 1.5 pF of branches at the output
xcip sump xp 0 ci3_est
xcin sumn xn 0 ci3_est
lcip sump xp 1e6
lcin sumn xn 1e6
xcsp sump 0 cap_cmim w=40.6u l=40.6u
xcsn sumn 0 cap_cmim w=40.6u l=40.6u
xclp xp 0 cap_cmim w=48u l=48u
xcln xn 0 cap_cmim w=48u l=48u

* ------------------------------------------------------------------------------
* Common-mode feedback, held in p2
* ------------------------------------------------------------------------------
* Its capacitors leave cmc without a DC path, so cmc is held at the SC-CMFB
* level through 1 MH by a servo, which is open at crossover.
vp1  p1  0 0
vp1b p1b 0 {vdd}
vp2  p2  0 {vdd}
vp2b p2b 0 0
xcmfb vddb 0 xp xn cmc vcm vbcm p1 p1b p2 p2b cmfb_sc
bocm ocm 0 v=0.5*(v(xp)+v(xn))
ecm  cmcs vbcm ocm vcm 1
lcm  cmc cmcs 1e6

.control
set num_threads=1

* operating point
op
let ocm_mv = (0.5 * (v(outp) + v(outn)) - v(vcm)) * 1e3
print ocm_mv

* differential injection
ac dec 20 10 1g
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=1
alter @iinjn[acmag]=1
alter @iinjn[acphase]=180
ac dec 20 10 1g

* common-mode injection
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @vinjp[acmag]=1
alter @vinjn[acmag]=1
alter @vinjn[acphase]=0
ac dec 20 10 1g
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=1
alter @iinjn[acmag]=1
alter @iinjn[acphase]=0
ac dec 20 10 1g

* loop gains
let tv_dm = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(xp) - ac1.v(xn))
let iy_dm = 0.5 * (ac2.i(vinjp) - ac2.i(vinjn))
let ti_dm = iy_dm / (1 - iy_dm)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(outp) + ac3.v(outn)) / (ac3.v(xp) + ac3.v(xn))
let iy_cm = 0.5 * (ac4.i(vinjp) + ac4.i(vinjn))
let ti_cm = iy_cm / (1 - iy_cm)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)

* phases are principal values, because the 1 MH resonances near 50 Hz
* make a continuous phase slip by whole turns
let dm_db = db(t_dm)
let dm_deg = ph(t_dm) * 180 / pi
let cm_db = db(t_cm)
let cm_deg = ph(t_cm) * 180 / pi

meas ac fc_dm when dm_db=0 fall=1
meas ac ph_dm find dm_deg at=fc_dm
meas ac fc_cm when cm_db=0 fall=1
meas ac ph_cm find cm_deg at=fc_cm
meas ac dm_1k_db find dm_db at=1k
meas ac cm_1k_db find cm_db at=1k

let ota_ab_ugf_mhz = fc_dm / 1e6
let ota_ab_cm_ugf_mhz = fc_cm / 1e6
if ph_dm > 0
  let ota_ab_pm_deg = ph_dm - 180
else
  let ota_ab_pm_deg = ph_dm + 180
end
if ph_cm > 0
  let ota_ab_cm_pm_deg = ph_cm - 180
else
  let ota_ab_cm_pm_deg = ph_cm + 180
end
print ota_ab_ugf_mhz ota_ab_pm_deg ota_ab_cm_ugf_mhz ota_ab_cm_pm_deg
.endc

.end
