clock generator timing and supply current
* ==============================================================================
* clock.sp  clkgen non-overlap, early lead, skew and current
* ==============================================================================

.csparam fclk={fclk}
.param period={1/fclk}
.param tstart=1.05u
.csparam tstart={tstart}

* ------------------------------------------------------------------------------
* Supply, clock and device under test
* ------------------------------------------------------------------------------
* The supply ramps from zero with the clock low, so the cross-coupled phase
* cells settle into the state that the clock input sets and no operating point
* is sought.
vdd  vdd 0 pwl(0 0 1u {vdd})
vss  vss 0 0
vclk clksrc 0 pulse(0 {vdd} {tstart} 2n 2n {period/2-2n} {period})
rclk clksrc clk 100

xdut vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

* ------------------------------------------------------------------------------
* Switch gate loads, 40 transmission gates an output
* ------------------------------------------------------------------------------
xc1  p1   vss cparasitic c=500f
xc2  p1b  vss cparasitic c=500f
xc3  p1e  vss cparasitic c=500f
xc4  p1eb vss cparasitic c=500f
xc5  p2   vss cparasitic c=500f
xc6  p2b  vss cparasitic c=500f
xc7  p2e  vss cparasitic c=500f
xc8  p2eb vss cparasitic c=500f

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vdd)
tran 0.2n 7.3u 0 0.2n uic

let half = vecmax(v(vdd))/2
let period = 1/fclk

* timing over three periods after the first
* ngspice reads < and > on a control line as redirection, so comparisons use
* lt and gt. Each meas goes to /dev/null so that only the figures are printed.
let gap = 1
let gap_early = 1
let lead = 1
let lead_max = 0
let gap_max = 0
let skew = 0
let k = 1
while k lt 4
  let edge = tstart + k*period
  let phase = 0
  while phase lt 2
    * old phase falls, new phase rises
    if phase eq 0
      meas tran old_fall             when v(p2)=$&half     fall=1 td=$&edge > /dev/null
      meas tran old_early_fall       when v(p2e)=$&half    fall=1 td=$&edge > /dev/null
      meas tran new_rise             when v(p1)=$&half     rise=1 td=$&edge > /dev/null
      meas tran new_early_rise       when v(p1e)=$&half    rise=1 td=$&edge > /dev/null
      meas tran old_complement       when v(p2b)=$&half    rise=1 td=$&edge > /dev/null
      meas tran old_early_complement when v(p2eb)=$&half   rise=1 td=$&edge > /dev/null
      meas tran new_complement       when v(p1b)=$&half    fall=1 td=$&edge > /dev/null
      meas tran new_early_complement when v(p1eb)=$&half   fall=1 td=$&edge > /dev/null
    else
      meas tran old_fall             when v(p1)=$&half     fall=1 td=$&edge > /dev/null
      meas tran old_early_fall       when v(p1e)=$&half    fall=1 td=$&edge > /dev/null
      meas tran new_rise             when v(p2)=$&half     rise=1 td=$&edge > /dev/null
      meas tran new_early_rise       when v(p2e)=$&half    rise=1 td=$&edge > /dev/null
      meas tran old_complement       when v(p1b)=$&half    rise=1 td=$&edge > /dev/null
      meas tran old_early_complement when v(p1eb)=$&half   rise=1 td=$&edge > /dev/null
      meas tran new_complement       when v(p2b)=$&half    fall=1 td=$&edge > /dev/null
      meas tran new_early_complement when v(p2eb)=$&half   fall=1 td=$&edge > /dev/null
    end
    let new_first = new_rise lt new_early_rise ? new_rise : new_early_rise
    let gap = (new_rise - old_fall) lt gap ? (new_rise - old_fall) : gap
    let gap_max = (new_rise - old_fall) gt gap_max ? (new_rise - old_fall) : gap_max
    let gap_early = (new_first - old_fall) lt gap_early ? (new_first - old_fall) : gap_early
    let lead = (old_fall - old_early_fall) lt lead ? (old_fall - old_early_fall) : lead
    let lead_max = (old_fall - old_early_fall) gt lead_max ? (old_fall - old_early_fall) : lead_max
    let pairs = abs(vector(4))
    let pairs[0] = abs(old_complement - old_fall)
    let pairs[1] = abs(old_early_complement - old_early_fall)
    let pairs[2] = abs(new_complement - new_rise)
    let pairs[3] = abs(new_early_complement - new_early_rise)
    let skew = vecmax(pairs) gt skew ? vecmax(pairs) : skew
    let edge = edge + period/2
    let phase = phase + 1
  end
  let k = k + 1
end

let nonoverlap_ns = gap/1n
let nonoverlap_max_ns = gap_max/1n
let nonoverlap_early_ns = gap_early/1n
let early_lead_ns = lead/1n
let early_lead_max_ns = lead_max/1n
let complement_skew_ns = skew/1n
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "nonoverlap_early_ns = $&nonoverlap_early_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "complement_skew_ns = $&complement_skew_ns"

* supply over three whole periods
let window_start = tstart + period
let window_end = tstart + 4*period
meas tran iavg avg i(vdd) from=$&window_start to=$&window_end > /dev/null
let clkgen_idd_ua = -iavg/1u
echo "clkgen_idd_ua = $&clkgen_idd_ua"
.endc
.end
