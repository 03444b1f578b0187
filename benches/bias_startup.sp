bias generator start-up from a supply ramp
* ==============================================================================
* bias_startup.sp  bias generator start-up from a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference ramps
* ------------------------------------------------------------------------------
vdd   vdd  0 pwl(0 0 10u {vdd})
vss   vss  0 0
iiref 0    iref pwl(0 0 10u {iref})

xdut vdd vss iref vbn vbnc vbp vbpc vcm vbcm bias

* ------------------------------------------------------------------------------
* Unit loads, one cascoded source of each type
* ------------------------------------------------------------------------------
vnload  vdd  nload 0
xnloadc nload vbnc nsrc vss sg13_hv_nmos w=4u  l=1u
xnload  nsrc  vbn  vss  vss sg13_hv_nmos w=4u  l=2u
vpload  pload 0    0
xploadc pload vbpc psrc vdd sg13_hv_pmos w=12u l=1u
xpload  psrc  vbp  vdd  vdd sg13_hv_pmos w=12u l=2u

* ------------------------------------------------------------------------------
* Second copy on a fixed supply, for the operating point alone
* ------------------------------------------------------------------------------
vfixed  vfix 0     {vdd}
iiref2  0    iref2 {iref}
xfixed  vfix vss iref2 vbn2 vbnc2 vbp2 vbpc2 vcm2 vbcm2 bias
vnload2 vfix nload2 0
xnload2c nload2 vbnc2 nsrc2 vss sg13_hv_nmos w=4u l=1u
xnload2  nsrc2  vbn2  vss   vss sg13_hv_nmos w=4u l=2u

* ------------------------------------------------------------------------------
* Bottom-plate charge on vcm, 0.3 pC at each clock edge
* ------------------------------------------------------------------------------
* The bottom-plate charges of the two sides nearly cancel. This kick stands for
* the rest of an input branch whose common mode differs from vcm by 0.15 V.
vkick kick 0 pulse(0 0.3 20u 2n 2n 779n 1.5625u)
xckick kick vcm cap_cmim w=25.7u l=25.7u

.control
set num_threads=1
save vdd vbn vbnc vbp vbpc vcm nsrc psrc vdd#branch vnload#branch vpload#branch vnload2#branch

* operating point of the fixed copy, which must not rest in the zero-current state
op
let inunit_op_ua = 1e6 * i(vnload2)
let bias_op_ok = (inunit_op_ua gt 4) and (inunit_op_ua lt 6)
print inunit_op_ua bias_op_ok

tran 10n 40u

* ------------------------------------------------------------------------------
* Settled bias at 19.5 us, before the kicks
* ------------------------------------------------------------------------------
meas tran vbn_v   find v(vbn)  at=19.5u
meas tran vbnc_v  find v(vbnc) at=19.5u
meas tran vbp_v   find v(vbp)  at=19.5u
meas tran vbpc_v  find v(vbpc) at=19.5u
meas tran vcm_v   find v(vcm)  at=19.5u
meas tran vdd_v   find v(vdd)  at=19.5u
meas tran nsrc_v  find v(nsrc) at=19.5u
meas tran psrc_v  find v(psrc) at=19.5u
meas tran idd_a   find i(vdd)  at=19.5u
meas tran inl_a   find i(vnload) at=19.5u
meas tran ipl_a   find i(vpload) at=19.5u

* vcm after a kick, at its peak and at the end of the half period
meas tran vcm_peak find v(vcm) at=38.77u
meas tran vcm_end  find v(vcm) at=39.52u

let vbn_mv     = 1000 * vbn_v
let vbnc_mv    = 1000 * vbnc_v
let vbp_mv     = 1000 * vbp_v
let vbpc_mv    = 1000 * vbpc_v
let vcm_err_mv = 1000 * (vcm_v - vdd_v / 2)
let nsrc_mv    = 1000 * nsrc_v
let psrc_mv    = 1000 * (vdd_v - psrc_v)
let inunit_ua  = 1e6 * inl_a
let ipunit_ua  = 1e6 * ipl_a
let ibias_ua   = -1e6 * idd_a - inunit_ua - ipunit_ua
let vcm_kick_mv  = 1000 * abs(vcm_peak - vcm_v)
let vcm_resid_mv = 1000 * abs(vcm_end - vcm_v)

* start-up check, every bias within its window and both units near 5 uA
let ok = (vbn_mv gt 600) and (vbn_mv lt 1100)
let ok = ok and (vbnc_mv - vbn_mv gt 200) and (vbnc_mv - vbn_mv lt 700)
let ok = ok and (vdd_v * 1000 - vbp_mv gt 600) and (vdd_v * 1000 - vbp_mv lt 1200)
let ok = ok and (vbp_mv - vbpc_mv gt 200) and (vbp_mv - vbpc_mv lt 700)
let ok = ok and (abs(vcm_err_mv) lt 20)
let ok = ok and (inunit_ua gt 4) and (inunit_ua lt 6) and (ipunit_ua gt 4) and (ipunit_ua lt 6)
let ok = ok and (nsrc_mv gt 250) and (psrc_mv gt 250)
let bias_start_ok = ok

print vbn_mv vbnc_mv vbp_mv vbpc_mv vcm_err_mv
print nsrc_mv psrc_mv inunit_ua ipunit_ua ibias_ua vcm_kick_mv vcm_resid_mv
print bias_start_ok
.endc

.end
