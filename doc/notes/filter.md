# Whole-filter design notes

## 1 No operating point for the whole filter

The first tones run at tt stopped before its first time step. Gmin stepping, source stepping and the transient operating point all failed, and every node of the bias generator read nan. Two things combined. The summing nodes and the CMFB control nodes touch only capacitors and open switches, so the DC problem has no unique solution, and the bench drove the reference current from an ideal current source into a node that holds only drain capacitance.

The reference current now comes with 100 MOhm of output resistance and 2 pF of pin capacitance, as a real reference would have (benches/stimulus.spice). The whole-filter benches no longer seek an operating point at all. Each run starts with every node at zero and ramps the supply in 2 us with the clock running, so the filter powers up as it would on the chip, and the settling checks of each bench guard its window. A run with the operating point found by a transient alone (`optran 0 0 0 100n 10u 0`) and reltol 1e-4 did converge at tt and gave the same gains to 0.001 dB, but the same setting failed at reltol 1e-3, so it was not kept.

## 2 Dead output in the first converged run

The first converged tones run at tt read both outputs equal, 25 mV below vcm, from 120 us to 270 us, so the settling check refused it. That run was started while the OTA and bias netlists were still being revised, and it used intermediate versions of them. The rerun with the finished netlists read the expected response (section 3). The fault in the intermediate netlists was not traced.

## 3 Simulation time against tolerance

A tones run at tt with reltol 1e-4 and a 20 ns maximum step took 17.9 minutes and read -0.0009, -3.0123 and 18.045 dB at 5, 20 and 40 kHz. The same run with reltol 1e-3, a 100 ns maximum step and the supply-ramp start took 8.9 minutes and read -0.0009, -3.0123 and 18.046 dB. The faster setting was not kept. With reltol 1e-3 the startup bench at tt stopped with "timestep too small" 3.2 us into its 10 us supply ramp, when vdd passes about 1.05 V and the clock generator and the bias start together, and an hd3 run with a 2 us ramp stopped the same way at 0.82 us. At reltol 1e-4 the same ramps pass. Every whole-filter bench therefore runs at reltol 1e-4 with a 100 ns maximum step.

## 4 Overload stopped the transient

A 10 kHz input of 1.2 V peak a side at tt stopped the whole-filter run with "timestep too small" at iref at 25.4 us, with the integrators clipped. The run stopped before it at 25.3 us showed vbn stepping by up to 42 mV at the clock edges and vcm up to 90 mV above vdd/2. Each SC-CMFB refreshed from vbn, the gate line of every NMOS current source, and every switch to vcm shared its charge with a 55 kOhm divider and 6 pF.

The stop itself was numerical. The same run stopped within 10 ns of the same instant with an ideal 20 kOhm resistor in place of xrref, without xrref, without the reference pin's 2 pF, with gmin 1e-10, with itl4 50 and with rshunt 1e12, and it stopped at 28.5 us with the CMFB reference moved off vbn while vbn and iref stayed flat. With a 20 ns maximum step it ran through, so every whole-filter bench now steps at most 20 ns. A tones run at tt took 958 s with the 20 ns step against 934 s with 100 ns, with the same figures to 0.0001 dB.

The references were mended as well. The CMFBs take vbcm, a copy of the vbn diode on its own 5 uA with 3 pF, so vbn no longer carries switched charge, and vcm comes from two 55 kOhm rhigh with 2 x 9.6 pF. In the fullswing run at tt (10 kHz at 2 Vpp differential, 40 to 80 us, extracted integ3) vbn moves at most 1.9 mV at a clock edge, vcm 8.2 mV (median 3.7 mV), vbcm 9.7 mV and vbnc 14.7 mV, and vcm at the ADC instants stays within 1.8 mV of vdd/2. vbcm sits 4.1 mV below vbn there.

## 5 The class-AB settling bench after the p1 kick

With the kick of p1 (the ADC's 2 pF and one cd3 array) and CI3 alone on the summing nodes, ota_ab_settle reads 0.1 uV at tt, against 5.8 uV with the earlier p2-loaded kick. In p1 the summing node carries CI3 alone, so the feedback factor is near one (about 0.97 with the estimated node loads) against about 0.77 with the p2 branch load, and the loop is faster. The figure sits at the simulator's resolution at reltol 1e-5, so the bench lists settle_err_uv in as_printed.

## 6 Start from the running state

Every whole-filter bench but startup now starts from the filter's running state instead of a supply ramp (measure/running.py, benches/running_state.spice). The supply is up from t = 0, and the operating point is found with the floating nodes held by .ic and released at t = 0, which is the end of a p2. The summing nodes sit at vdd/2, each cmc at vbcm, the ADC capacitors at vref, and the integrator outputs at the steady state of the bench's stimulus in the ladder of the netlist's own capacitors with ideal OTAs (model/ladder.py, held_states). vbcm and the class-AB quiescent gate levels are read from a first operating point of the same deck, and the deck is then reset with them (alterparam), so nothing is taken from another run. What the transistors do otherwise than the ideal ladder decays in the ladder's natural modes, which each window's least-squares fit takes out with the tones (measure/spectrum.py).

Section 1 above still describes the startup bench, which keeps the 10 us supply ramp from zero because its row is the power-up itself.

## 7 The class-AB output stage kicked at release

The first running-state runs at tt (tones and hd3, 40 and 96 periods, 00:22 to 01:04 UTC on 2026-12-25) read the output common mode 1.48 V above vcm 1 ns after t = 0 and 0.7 V above it at the first ADC sample, and the differential state lost about 80 mV of its 92 mV in the same nanosecond. The differential output then stood 5 mV (tones) and 12 mV (hd3) from the ideal trajectory and decayed over about 30 periods. The operating point held the outputs of ota_ab while its common-mode loop was open, so its first stage railed (xota_gpp and xota_gnp at 0.31 V at tt) and the PMOS output stage was fully on when the hold was released.

The gates of the output stage are now held at the levels of their replicas (xota_rp for xota_gpp and xota_gpn, xota_rn for xota_gnp and xota_gnn), which is the quiescent point that the translinear loop sets. In the hd3 run at tt from 01:09 UTC the differential output then started within 0.03 mV of the ideal trajectory, and the natural modes left at the window's start fell from 7.9 mV to 0.16 mV.

## 8 No operating point at ss_cold

At ss_cold the held operating point failed in gmin and source stepping, and ngspice fell back to a transient operating point, which ignores every .ic and left the outputs near 1.03 V. The clock generator alone failed the same way, and integ1 alone failed with its outputs held and passed without. Holding the clock phases at their p2 levels cured the clock generator. The whole filter still failed, with and without the class-AB holds and with gmin, itl1, gminsteps, srcsteps, rshunt, reltol or vntol changed. `.option noopiter`, which skips the direct Newton step and goes straight to gmin stepping, converged. With both mends the operating point of the running state converged at the four corners and in eight mismatch samples at each (36 runs of the first operating points alone, 01:34 UTC on 2026-12-25). Each running-state bench fails on ngspice's note of a transient operating point and on a hold of a node that does not exist, which ngspice reports only as a warning.

## 9 The natural modes in the fit

A fit with each mode and its first-order drift (k p^k, to follow the transistors' small shift of each pole) read the 20 kHz gain to 0.0001 dB in every window, but it moved HD3 of a settled window of the old hd3 run from -105.67 to -98.1 dBc and its second harmonic from -127 to -78 dBc. Over one 10 kHz period the drift columns lie close to the second and third harmonics, so the half microvolt of numerical residual reached HD3. The fit now takes the modes without their drift.

The same fit showed that the old tones window, 77 periods after the supply ramp, had not settled: the fit with the modes read -3.0112 dB at 20 kHz there and in every later window of the same run, against -3.0102 dB from the old single-bin DFT, and the DFT read -3.0112 dB only 141 periods after the ramp. The new tones bench reads -3.0112 dB at tt.

HD3 at full swing lies near the simulator's floor. In the 160-period hd3 run at tt (01:16 to 01:32 UTC), windows opening from 56 to 96 periods read -104.0 to -105.9 dBc with the modes in the fit and -104.8 to -105.6 dBc without, with about 0.6 uV rms of residual against a third harmonic of about 5.5 uV. A change of the bench that moves HD3 by less than about 1 dB cannot be told from this scatter, which is also what the convergence run of DR9 moved (0.73 dB). Runs of 160 periods at ss_hot and ss_cold (03:04 to 03:20 UTC) read HD3 at the output from -111.8 to -116.4 dBc (ss_hot) and -100.6 to -103.1 dBc (ss_cold), and at V2 from -104.7 to -115.6 dBc (ss_cold), as the window opened 20 to 96 periods after t = 0, in a pattern that repeats every 32 to 64 periods. The spread is not the start: it is as wide 60 periods on. The same runs with the ADC's reset of the old stimulus read within 0.5 dB at the output and 3 dB at V2 of these in every window, so the new reset timing is not what moved HD3 between the old and new benches. Finding the component that the fit does not hold is part of the work on HD3's sources (review finding M1).

## 10 The supply bench refused its own message

The first supply run from the running state (tt, 01:01 UTC) failed on its own line "supply: not settled, CM error ...", which the run checker took for an ngspice error. The common mode had drifted 2.2 mV across a window that opened 16 periods after t = 0. The window now opens after 24 periods, and the line no longer says "error".

## 11 Windows opened before the common mode had settled

The first clean-clone CI run of the running-state benches (commit e9adb47, 01:35 to 02:20 UTC on 2026-12-25) failed. The tones windows opened 8 periods after t = 0 and the agreement window likewise, and at ss_hot, ss_cold and tt sample 2 the output common mode still drifted by 1.5 to 3.7 mV across them (limit 1 mV). At ss_cold it stood 1.4 mV from its end value after 12 periods, 1.0 mV after 16 and 0.2 mV after 24. The operating point holds the outputs at vdd/2 and each cmc at vbcm, while the CMFBs settle 5 to 10 mV off vcm (review finding M2), so the common mode moves by that much after t = 0. Every window now opens 20 periods after t = 0, and the CI run of 47b073c read drifts of 0.01 to 0.16 mV.

## 12 What the short windows do not see

The 48-sample tones window holds three eighths of a period of 5 kHz, so a slow differential tail that is not one of the ladder's modes is taken partly into the DC and 5 kHz columns of the fit instead of the residual. With the old limit of 200 uV rms, a 20 mV tail with a 60 us time constant, which the old 128-sample window refused with 430 uV, passed with 77 uV and moved the 20 kHz gain by 0.11 dB. The fit leaves under 1 uV rms in every window of the CI run of 47b073c (0.003 to 0.96 uV), so the residual limit is now 20 uV, which refuses that tail and every such tail above about 10 mV. A 5 mV tail passes with 19 uV and moves the 20 kHz gain by 0.006 dB.
