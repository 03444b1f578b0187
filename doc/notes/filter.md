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

## 13 Tails that the short windows let through

With the ladder's modes in the fit, as the sign-off fits, the 48-sample tones window passed a 7 mV differential ramp over 75 us with 0.6 uV of residual and read gain_5k 0.152 dB low, and passed the 20 mV tail of 60 us of section 12 with 0.7 uV and read it 0.028 dB high. The figures of section 12 were made without the modes. Three eighths of a 5 kHz period look like DC, a slope and a curvature, which the mode columns and the tone share between them. The check on what was left of the start read the modal sum at the window's first sample only, where the sine half of the complex mode is zero, so it saw none of that half.

The tones window at a corner now holds 128 samples, a whole period of 5 kHz, and the transient figure is the peak of the fitted modal part over the window. The ramp is refused with 16.4 mV in the modes and the tail with 10.9 mV (limit 5 mV), and both leave over 100 uV of residual. The tones run at tt (07:34 to 07:46 UTC on 2026-12-25, `signoff sim signoff/morel_ladder.toml tones --corner tt --samples 0`) read 0.0029, -3.0112 and 18.054 dB, the same as the 48-sample window of the CI run of 47b073c, with 0.016 uV of residual and 0.035 mV in the modes at their peak. A mismatch sample needs only the 20 kHz gain, so its run stops after 52 periods with a 32-sample window, one period of 20 kHz. The eight samples at tt (07:15 to 07:33 UTC) read -3.0164 to -3.0058 dB, against -3.0165 to -3.0060 dB from the 48-sample window of that CI run.

## 14 Harmonics that leaked into HD3

Over one 10 kHz period the harmonics are orthogonal to one another, but not to the mode columns, and the fit held only the second and third harmonics. Per volt of an unfitted harmonic, 1.97 of HD4 and 0.72 of HD5 reached the HD3 column at the worst window start, which is the pattern of section 9 that repeated every 32 to 64 periods. HD3 of -70 dBc beside HD5 of -88 dBc left 25 uV of residual and no figure, although it meets the -66 dBc row.

The hd3 window now holds two periods (128 samples), and the fit holds every harmonic up to half the clock beside DC and the modes. Nothing periodic is left out of the fit, and the two periods keep the modes apart from the harmonics. What a slow tail leaves in the residual reaches HD3 at about a quarter of its size, so the residual limit of the hd3 window is 2.5 uV. A 0.1 mV tail of 60 us at the window's start leaves 12.3 uV and is refused. A 0.02 mV tail passes with 2.47 uV and moves HD3 of -110 dBc by 1.8 dB, which is the largest error that the window lets through at the aim of the HD3 work. The hd3 run at tt (07:34 to 07:47 UTC on 2026-12-25) read -105.01 dBc at the output and -100.89 dBc at V2 with 0.35 uV of residual, against -104.67 and -99.90 dBc from the one-period window of the CI run of 47b073c.

The window-start scan of section 9 was repeated at ss_cold on one hd3 run of 224 periods (`signoff sim signoff/morel_ladder.toml hd3 --corner ss_cold --samples 0` in a copy whose deck stopped at 350 us, 07:31 to 07:51 UTC on 2026-12-25). Its waveform was read with windows opening every 4 periods from period 20 to 96, by the fit of cc9f700 (64 samples, the second and third harmonics) and by the present one. The table gives the range of each figure over the 20 windows.

| Figure | Fit of cc9f700 | Present fit | Unit |
|---|---|---|---|
| hd3_dbc, output | -103.12 to -100.54 (2.58) | -101.97 to -101.79 (0.18) | dBc |
| hd3_v2_dbc, V2 | -119.17 to -104.70 (14.47) | -110.51 to -110.26 (0.26) | dBc |
| residual, output and V2 | up to 0.96 | 0.13 to 0.27 | uV rms |

For the window from period 48 the old fit gave no V2 figure, because its 64 samples read a common-mode drift of 1.04 mV (limit 1 mV). The spread of the present fit is within the 1 dB of the convergence run of DR9, so the pattern of section 9 was the leak of HD4 and HD5 and not the circuit. The window from period 20, which the bench reads, gives -101.79 dBc at the output and -110.45 dBc at V2.

## 15 Overload recovery and the start-up range

The overload row read the 20 kHz gain 32 periods after the overload and allowed 0.5 V in the fitted modes, so it could not tell a clean recovery from a slow one. A 10 mV differential tail of 200 us from the overload's end moved the gain by 0.044 dB against a limit of 0.05 dB and passed. The start-up figure was read from the 48 samples before the overload at 75 us and needed 8 settled samples, so a filter that settled between 64 and 200 us, which the specification allows, gave no figure.

The startup bench now prints recovery_periods, the periods from the overload's end until the differential output stays within 1 mV of the ideal ladder's steady response to the 20 kHz tone after it. The ideal ladder of the netlist rings down from rail-to-rail states at 3.6 V in 91 periods (model/ladder.py, clipped_ring_down), and the project row overload_recovery_time allows 16 more, 107 periods. The run lasts 115 periods after the overload, and the gain row reads its last 32 periods with the normal 5 mV limit on the modes. The 10 mV tail reads 108 periods and fails the row (measure/test_startup.py). A filter that has not settled by 75 us is run again with the overload at 225 us, so settle_us is read up to 212 us, and a synthetic start-up that settles at 150 us reads 150.8 us, the first ADC instant after it. A filter that settles as this one does runs once.

The table gives the startup runs at tt (07:15 to 07:41 UTC on 2026-12-25) and ss_cold (07:49 to 08:05 UTC), each one `signoff sim signoff/morel_ladder.toml startup --corner C --samples 0` on a machine that other runs shared.

| Figure | tt | ss_cold | Unit |
|---|---|---|---|
| settle_us | 41.401 | 47.651 | us |
| recovery_periods | 84 | 83 | periods |
| recovery_ideal_periods, the ideal ladder from the same stimulus | 84 | 83 | periods |
| gain_20k_delta_db, last 32 periods | 0.0026 | 0.0025 | dB |
| vcm_step_mv, vbcm_step_mv, vbn_step_mv | 5.70, 3.06, 0.19 | 10.97, 2.79, 0.25 | mV |

The transistors recover in the same period as the ideal ladder, so what is left after the ring-down of the ladder's own modes lies within the 1 mV band.

## 16 The overload in the tones run

The startup run carried the overload and its recovery, 147 of its 195 periods, and it started 22nd of the 25 whole-filter runs, because sign-off starts runs in the order of the locked rows. With every core busy it took 16 to 19 minutes and ended last, so it set the tail of the sign-off (doc/simulation_time.rst section 7).

The overload now follows the tones window in the tones run at each corner, the first four runs to start. At period 148, as the window ends, a pulse gates the three tones off in 1 ns (two B sources, benches/tones.sp), and the overload and the 20 kHz tone after it follow as they did in the startup run. Before that instant every source after the tones is zero, so the filter sees the same input in the window as before. The recovery is judged against the ideal ladder's steady response to the 20 kHz tone, and the ideal ladder's own recovery starts from the steady state of the three tones. A mismatch sample stops after 52 periods, before the overload, and a corner run lasts 295 periods. A failure of the overload's windows is printed and leaves the tones' figures, so the overload rows then get no figure and fail (measure/overload.py, measure/test_overload.py). The startup run now ends at 60.9 us, 1.28 times the slowest start-up of 47.7 us (ss_cold), and a filter not settled by then runs again to 225 us.

The table compares the tones run at tt with the overload (`signoff sim signoff/morel_ladder.toml tones --corner tt --samples 0`, 10:47 to 11:17 UTC on 2026-12-25, trtol 14, a machine that eight other runs shared) with the tones run at trtol 14 of the same hour and the startup run at tt of section 15.

| Figure | Before | After | Unit |
|---|---|---|---|
| gain_5k_db, gain_20k_db, atten_40k_db | 0.0029, -3.0112, 18.054 | 0.0029, -3.0112, 18.054 | dB |
| recovery_periods, recovery_ideal_periods | 84, 84 | 84, 84 | periods |
| recovery_gain_delta_db (gain_20k_delta_db before) | 0.0026 | 0.0026 | dB |
| vcm_step_mv, vbcm_step_mv, vbn_step_mv | 5.70, 3.06, 0.19 | 5.73, 3.06, 0.19 | mV |
| input_low_mv, input_high_mv | 50, 50 | 50, 50 | mV |

A written waveform through `running.run("tones")` found what the 32-sample gain window after the overload lets through, which it did in the startup run as well: 1 mV at 7 kHz or 3 kHz from the overload's end, neither a fitted tone nor a mode of the ladder, leaves 2.7 and 4.0 uV of residual against the 20 uV limit and 2.5 and 0.5 mV in the fitted modes against 5 mV, and moves the gain by 0.0195 and 0.0179 dB, within the row's 0.05 dB. recovery_periods reads 87 and 74, within 107, because 1 mV sits at the edge of its band. At 5 mV the modes exceed their limit and the window is refused. A window over more of the 115 periods would meet the ladder's ring-down, which the 5 mV limit on the modes refuses, and a tighter residual limit has not been weighed against the runs; the case stands in signoff/pending as overload_gain_window and in measure/test_overload.py as a listed miss.

The clean-clone CI run of d55f5bb, whose tones runs integrate by the trapezoidal rule at trtol 14, read the recovery figures of the startup runs of the CI run of 5e6f645 again at all four corners, apart from the reference steps, which moved by at most 0.07 mV (doc/simulation_time.rst section 8.4).

## 17 The trapezoidal rule stopped on the supply ramp

To cut the time points further, the whole-filter benches other than hd3 were run with the trapezoidal rule at trtol 14 in place of gear (a 10-period slice at tt took 18,147 Newton iterations against 22,814 with gear at trtol 14 and 28,108 with gear at trtol 7). In a clean-clone trial of the whole sign-off (12:09 to 12:49 UTC on 2026-12-25), the tones, agreement and supply runs passed with every gain at the corners and the agreement to the last printed digit of gear at trtol 14, the mismatch samples' 20 kHz gains within 0.0013 dB, and the supply current within 0.01 uA. The startup run stopped with "timestep too small" at the node iref 2.4 to 4.7 us into the supply ramp at tt, ss_cold and ff_cold, and the row startup gave no figure at those corners. The node iref holds only the reference's 2 pF pin capacitance and its 100 MOhm beside the bias generator's input, and the trapezoidal rule does not damp what rings there, where gear does. That cause is likely but was not traced further: gear at trtol 14 passed on the same ramp at every corner (the trial of 11:17 UTC).

The startup bench keeps gear, at trtol 14, and the tones, agreement and supply benches, which start from the running state with the supply up, use the trapezoidal rule at trtol 14. Since the third attempt on the sign-off's time, the tones, agreement and supply benches run at trtol 20. The startup bench stays at trtol 14: at trtol 20, gear stopped on the same ramp at ff_cold, with "timestep too small" at iref 2.42 us into the run, in the clean-clone trial of 325d300 (doc/simulation_time.rst section 9), while it passed at tt and ss_cold; at trtol 14 it passed at all four corners with the transistors of ota_fc merged (runs of 15:31 to 15:34 UTC on 2026-12-25), with the same settling times to the last printed digit. In the same trial the clocked deck of integ1 in the loops bench and in the agreement bench's model, by the trapezoidal rule at trtol 20 from the running state, stopped at ff_cold with "timestep too small" at iref 21.9 us into the run, well after any ramp, so the node rings under the trapezoidal rule without a supply ramp too; those decks use gear (doc/notes/loops.md section 3).
