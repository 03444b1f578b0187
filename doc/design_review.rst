===============================
morel-ladder design review
===============================

1 Findings
==========

The plan was reviewed before design work by readers who had only the requirements and the plan, working concrete cases by hand. A second reading of the plan added the cases R1 and R2. The table gives each failing case, its severity, the fix, and the test or run that covers it. Where the cover is not built yet, the row says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Both damping halves netlisted alike cancel the termination, and the filter reads +25 dB at 1 kHz.
     - serious
     - Each branch has its sampling phase, delivery phase and wiring. The z^-1 half is crossed and the z^0 half straight in integ1 and integ3.
     - design/test_coefficients.py (a reversed half leaves the filter undamped) and the tones bench at tt. model/test_ladder.py requires the model to refuse a reversed half of integ3 and, with its check set aside, to miss the specification's response.
   * - DR2
     - The loops bench has no valid operating point, because the summing and CMFB control nodes float at DC, so a phase margin read at a rail passes falsely.
     - serious
     - 1 MH pins across each CI and in series with the settled CMFB capacitor voltage, an operating point compared with the clocked run within 10 mV, and failure on a missing crossover.
     - The loops bench (measure/loops.py), which rebuilds each integrator from its cells, pins the floating nodes, compares the output common mode with the clocked run and fails on a difference or a missing crossover. A step cross-check in each phase is recorded in doc/notes/loops.md.
   * - DR3
     - The CMFB reused on the two-stage OTA closes a positive common-mode loop, which latches the output common mode at power-up.
     - serious
     - ota_ab takes cmc at its own entry point with one inversion. Start-up is judged against vcm and zero, not against the end of the run.
     - The cmc sweeps of benches/ota_fc_dc.sp and benches/ota_ab_dc.sp, the startup bench, and the planted fault tests/faults/ota3_cm_polarity.patch.
   * - DR4
     - Translinear-loop mismatch at a cold corner moves OTA3's quiescent current and its output pole.
     - serious
     - Loop devices of about 24 um2 (NMOS) and 10 um2 or more (PMOS) at gm/ID near 18.
     - The row pm_int3_mismatch (eight samples at ss_cold and ff_cold) and the project row ota3_quiescent on the quiescent current that the loops bench prints. The mismatch run of the hd3 bench at both cold corners (make hd3-mismatch, doc/open_runs.rst section 4) read -99.76 dBc at worst in 15 of 16 samples. One ff_cold sample gave no figure, because its output common mode sat 20.9 mV from vcm against the bench's 20 mV window, and that miss stays open.
   * - DR5
     - The run list does not fit 30 minutes on 8 cores.
     - serious
     - Bench pulses drive the ADC switches, windows are short, top plates of each integrator half share their switches, and the benches save only the nodes that a measure needs.
     - doc/simulation_time.rst, from the recorded runs.
   * - DR6
     - A 10 V/us slew target for OTA3 conflicts with its noise and the supply budget.
     - serious
     - Settling to e^-8 within 770 ns after the charge kick replaces the slew target. OTA3 has a 50 uA first stage and about 9 pF of Miller capacitance.
     - benches/ota_ab_settle.sp, held by the project row ota3_settling at every corner.
   * - DR7
     - OTA noise integrated to 20 kHz without folding reads a ninth of the sampled noise power.
     - minor
     - The model folds white OTA noise over 0 to fs/2.
     - model/ladder.py takes a sample of variance S (pi/2) fc in each phase, white over 0 to fs/2, and flicker noise in band. model/test_ladder.py works one damped integrator with a white-noise OTA by hand and requires the model's figure within 0.1% of it and more than 9 times the unfolded power.
   * - DR8
     - HD3 summed in power underrates the second integrator, whose errors reach the output with 0.95 dB of loss at 30 kHz.
     - minor
     - HD3 budget in amplitude, OTA2 held to 80 dB, and HD3 of the V2 samples reported.
     - hd3_v2_dbc beside hd3_dbc in the hd3 bench, and the model bench's hd3_int1_dbc to hd3_int3_dbc, each from a run with that OTA's curvature and slewing alone. model/test_ladder.py requires the whole figure to be no more than the amplitude sum of the parts.
   * - DR9
     - Numerical error that scales with the signal does not show in a small-amplitude run.
     - minor
     - A full-amplitude convergence run at reltol 1e-5 and half the time step must agree within 1 dB on HD3 and 0.01 dB on the fundamental.
     - make variant VARIANT=convergence_hd3 at tt: HD3 0.73 dB and the fundamental 0.0001 dB from the CI settings (doc/open_runs.rst section 1). Met at tt; the other corners were not run.
   * - DR10
     - The noise row must see the low MIM corner.
     - minor
     - The model takes capacitance at the corner's MIM density.
     - The model bench measures a cap_cmim unit at the corner and temperature and scales every MIM capacitor by it (mim_scale_pct), and the noise row runs at 125 C at every corner, ff_cold with the low MIM among them. model/test_ladder.py requires kT/C to rise as 1 / sqrt(0.9) at 0.9 times the density.
   * - DR11
     - Transient benches measured before the common mode has settled.
     - minor
     - CMFB refresh capacitors of at least a quarter of the sense capacitors, and a settling check in every transient bench before its window.
     - measure/spectrum.py and benches/supply.sp print no figure when the output common mode is off or drifting.
   * - R1
     - ADC switches timed loosely from clk can close while p2 still holds integ2 sampling V3, which dips V3 by charge sharing and stores the error in integ2.
     - serious
     - The ADC tracks from 15 ns after the rising clock edge, after p2 has fallen, to the falling edge, before p2 rises. One timing serves every bench (benches/stimulus.spice).
     - Every whole-filter bench, and the tones and hd3 runs at the window's earliest and latest edges at tt (doc/open_runs.rst section 2).
   * - R2
     - A signed model-minus-transistor difference passes any negative error under a lone maximum.
     - serious
     - gain_20k_delta_db is the absolute difference, tested with the model above and below the transistors by more than 0.13 dB.
     - The agreement bench (model/agreement.py) prints the absolute difference of its own tones transient and the model at the same corner. model/test_agreement.py requires a model 0.2 dB above and 0.2 dB below the transistors to fail.

2 Review of the first landing
=============================

The first landing was read again against the specification, with concrete failing cases. The table gives each finding with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At tt, a 10 kHz input of 2.4 times full scale stops the whole-filter transient with "timestep too small" at iref, and vbn jumps 50 to 95 mV at clock edges, because every SC-CMFB refreshes from vbn and every bottom-plate switch from the 55 kOhm vcm divider.
     - serious
     - The stop comes from ngspice's step control while the OTAs slew, not from the circuit. Runs with a 20 kOhm ideal resistor in place of xrref, without the reference pin's 2 pF, without xrref, with gmin 1e-10, with itl4 50 and with rshunt 1e12 all stopped within 10 ns of the same instant, and runs with a 20 ns maximum step did not stop. Every whole-filter bench now steps at most 20 ns, which cost 2.6% of the tones run at tt. The CMFBs take their reference from vbcm, a copy of the vbn diode on its own 5 uA with 3 pF, and vcm is two 55 kOhm rhigh with 2 x 9.6 pF. The mend was reviewed before it was built (section 3).
     - The overload bench and its row overload_recovery at every corner, and the edge steps of vbn and vcm at full swing (section 4).
   * - L2
     - cmfb_sc has the top plates of its sense and refresh capacitors on the outputs and on the refresh side, and the bottom plates on cmc, rtp and rtn.
     - moderate
     - The top plates are on cmc, rtp and rtn. The drawn cmfb_sc holds no estimate, and the integrators that are not drawn put 4 fF on cmc and 7 fF on each output.
     - LVS of the drawn integ3 against circuits/cmfb_sc.spice.
   * - L3
     - A V2 common-mode error deletes hd3_dbc, the output common mode is judged against vdd/2, and no differential settling is checked.
     - moderate
     - V2 is measured apart and reports v2_measured, the common mode is judged against the sampled vcm, and the differential residual after the tones and their second and third harmonics must stay under 200 uV rms.
     - measure/test_spectrum.py (a V2 failure keeps hd3_dbc, a 1.70 V common mode passes against a 1.70 V vcm and fails against 1.65 V, a decaying 20 mV tail fails and a fast one passes, the residual keeps only the named bins).
   * - L4
     - ota_ab_settle kicks 2.75 pF with the p2 summing-node load.
     - minor
     - The kick is the ADC's 2 pF and a cd3 array, both held at mid-supply, switched onto the outputs with CI3 alone on the summing nodes, as at the start of p1. Its error at tt is 0.1 uV, at the simulator's resolution, because the p1 feedback factor is near one.
     - The row ota3_settling at every corner. The larger transfer of p2 is held by the gain and HD3 rows of the whole filter.
   * - L5
     - Each branch array puts its non-integer part in one smaller square.
     - moderate
     - The non-integer part is one rectangle of one to two units with the unit's perimeter-to-area ratio, after McCreary (1981). c32 is 7 units and 25.395 x 8.290 um, cd3 2 units and 32.490 x 7.740 um.
     - design/test_coefficients.py, and the drawn cells of layout/integ3.py, which LVS holds to the netlist.
   * - L6
     - The clock and ota_ab_dc benches find their operating point only through the transient fallback.
     - minor
     - The clock bench ramps its supply in 1 us with the clock low and reads its figures from the periods after, with no operating point sought. Its figures are unchanged at every corner. In ota_ab_dc every operating point of the closed loops converges at every corner. Only the first point of the two open-loop cmc sweeps falls back at ss_cold, where the output common mode sits at a rail. With the common-mode loop open and the differential servo closed the circuit has one operating point, and the sweep continues from that point, so the fallback state is the one measured. A version that started each sweep at the balance point read the crossing wrongly on a falling sweep and was not kept.
     - The clock and ota_ab_dc benches at every corner (no "Transient op" in their logs except the ss_cold sweeps named here).

3 Review of the overload mend
=============================

The mend of L1 was read before it was built by a reviewer who had no part in it, with simulations of the candidate and of the landed circuit. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 30

   * - Failing case
     - Severity
     - Recommended fix
     - Outcome
   * - The CMFB reference vbcm does not cure the stop. With the overload at tt and a 100 ns maximum step the candidate stops at 28.55 us with vbn and iref flat, and the landed circuit at 25.40 us. With a 20 ns maximum step both run to 32 us.
     - serious
     - Record the stop as a step-control failure of ngspice, limit the step to 20 ns in every whole-filter bench, and keep vbcm for a quiet vbn.
     - Taken. vbn moves at most 2.0 mV at a clock edge in overload with vbcm, against 51 mV before. vbcm sits 2.6 to 4.5 mV below vbn at the four corners.
   * - The overload bench as asked (100 us of overload, 96 periods, a 128-sample window and a reference tones run) costs about 37 minutes a corner at 2.9 s per simulated microsecond.
     - moderate
     - A 30 us burst, then recovery judged on the ADC samples within about 100 us.
     - Not taken, because the row is defined by its overload, its wait and its coherent window. The two transients run side by side, so the bench's wall time is that of its longer run, and its cost is recorded in the simulation-time record.
   * - The stiffness claimed for the new vcm is larger than simulated. Edge steps in overload fell from 33 to 21 mV (median), and the shift at the sampling instants from 56 to 35 mV, about 1.5 times, because about 15 pF of switched capacitance shares each edge.
     - minor
     - Correct the record and keep the change without a buffer.
     - Taken. A buffer was not added, because vcm recovers in about 2.7 us and a buffer would not act on steps that are over within nanoseconds.

4 Review of the second landing
==============================

The second landing was read again with a clean-clone sign-off and whole-filter runs beside it. Findings M1, M2, M4, M5 and M6 (the sources of HD3, the output common mode, the agreement row, integ3's capacitor centroids and records without runs) are open and go into the work that follows. The table gives the two that are mended.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M3
     - The overload bench ramps the supply and starts the 1.3 V overload at t = 0, so the running filter sees about 55 us of it, and at ff_cold the input tops out at 2.95 V, 0.65 V below the 3.6 V rail.
     - moderate
     - The overload is applied to the running filter: one 20 kHz cycle with each input from 50 mV to vdd - 50 mV about vdd/2 in opposite phases, then a 20 kHz tone, whose gain is held within 0.05 dB of the ideal ladder of the netlist. The run prints the input's distance from each rail and the largest move of vcm, vbcm and vbn at the sampling instants. It first moved into the startup run after 75 us of idle, beyond the slowest start-up of 47.7 us at ss_cold. Since the second attempt on the sign-off's time it follows the 148-period tones window of the tones run at each corner, once that window's settling checks have passed (doc/notes/filter.md section 16).
     - The row overload_recovery at every corner, from the startup run, in the clean-clone CI run of 47b073c (02:20 to 03:04 UTC on 2026-12-25), which read 0.0024 to 0.0034 dB, inputs 50 mV from each rail, and vcm moving at most 11.0 mV (ss_cold). Since then the rows overload_recovery_time and overload_recovery at every corner, from the tones run (measure/overload.py), in the clean-clone CI runs of d55f5bb (13:04 to 13:38 UTC on 2026-12-25) and ae8aae2 (15:39 to 16:09 UTC), which read 83 to 85 periods and 0.0023 to 0.0031 dB, inputs 50 mV from each rail, and vcm moving at most 11.0 and 11.1 mV (ss_cold).
   * - M7
     - The clean-clone CI run took 106.8 minutes on eight cores, with 33 whole-filter transients, eight of them copies of a tones run, each starting with 40 to 50 us of supply ramp.
     - serious
     - Every whole-filter bench but startup starts from the running state (doc/notes/filter.md section 6), the overload and agreement benches run no tones transient of their own, each window is as short as its fit allows, and the ADC's reset shares its edges with the clock. The second attempt moved the overload into the tones run, which starts first, cut the time points of the tones, agreement, supply and startup benches with the truncation tolerance and the integration rule, and runs the drawn integrator's sign-off beside the filter's. The third simulates the unit transistors of ota_fc merged at the corners, loosens the truncation tolerance of every whole-filter bench but startup and of the clocked decks of the loops and model benches, and keeps each setting that the figures allow. doc/simulation_time.rst holds the profile before and after each attempt.
     - The clean-clone CI runs of 47b073c and bc4a868, 44.0 and 46.9 minutes with every row, corner, sample and fault of before, and of d55f5bb, 34.2 minutes, the second attempt, with the overload in the tones run, the trapezoidal rule at trtol 14 in the tones, agreement and supply benches and the drawn integrator signed off beside the filter (doc/simulation_time.rst section 8), and of ae8aae2, 29.97 minutes, the third attempt, which meets the 30-minute aim by 2 s with SIGNOFF PASS on both configurations, and of e14693e, 28.7 minutes with the same figures (doc/simulation_time.rst section 9). The item ci_time has left signoff/pending.

5 Review of the third landing
=============================

The running-state benches, their least-squares windows and the overload in the startup run were read again, and each finding was reproduced on synthetic waveforms through the project's own fit. The table gives each finding with its failing case, the fix and the test or run that covers it. The unit tests of measure/test_windows.py, measure/test_overload.py and measure/test_startup.py run each bench as the sign-off does (`measure.running.run` and `measure.startup.run` with the ideal ladder of the netlist), with a written waveform in place of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The 48-sample tones window holds three eighths of a 5 kHz period, and with the ladder's modes in the fit a 7 mV differential ramp over 75 us moved gain_5k by -0.152 dB and a 20 mV tail of 60 us by +0.028 dB, both with every settling check passed.
     - serious
     - The tones window at a corner holds 128 samples, a whole period of 5 kHz, four of 20 kHz and eight of 40 kHz. Both cases are refused there, with the fitted modes at 16.4 mV and 10.9 mV against the 5 mV limit. A mismatch sample is judged on the 20 kHz gain alone, so its run stops after 52 periods and prints that figure only, with a note in its log. There the ramp moves the 20 kHz gain by 0.0057 dB and the tail by 0.0087 dB.
     - measure/test_windows.py: both cases through `running.run("tones")` at a corner and in a sample, the whole window read against the ideal ladder within 0.0001 dB, and the shorter run of a sample.
   * - N2
     - The transient figure was the fitted modal sum at the window's first sample, where the sine half of the complex mode is zero, so 100 mV of it read 0.000 mV and passed.
     - serious
     - The figure is the peak of the fitted modal part over the whole window.
     - measure/test_windows.py: the sine half at 30 mV (14.2 mV peak) and a real mode against the cosine half of the pair, zero at the first sample (7.4 mV peak), are both refused, and 1 mV of the pair reads its own peak.
   * - N3
     - The recovery window opened 32 periods after the overload, allowed 0.5 V of modes and was judged by the 20 kHz gain alone, so a 10 mV differential tail of 200 us moved the gain by 0.044 dB and passed. The datasheet quoted a bench that is gone.
     - serious
     - The overload's run prints recovery_periods, the periods from the overload's end until the differential output stays within 1 mV of the ideal ladder's steady response to the tone after it. The project row overload_recovery_time holds it to 107 periods, the ideal ladder's 91-period ring-down from rail-to-rail states at 3.6 V and a margin of 16. The run lasts 115 periods after the overload, and the gain row reads its last 32 periods with the normal 5 mV limit on the modes. The datasheet quotes its figures from their runs. The overload ran in the startup run then and runs in the tones run at each corner now (M3).
     - measure/test_overload.py, through `running.run("tones")` as the sign-off runs it at a corner: the ideal ladder's own recovery from the bench's stimulus reads 84 periods, the 10 mV tail reads 108 periods, over the limit, and 20 mV of ringing in the gain window is refused while the tones' figures stay. model/test_ladder.py: the clipped ring-down of the designed ladder is 91 periods at 3.6 V.
   * - N4
     - Over one 10 kHz period the mode columns carry 1.97 of HD4 and 0.72 of HD5 into HD3, so HD3 of -100 dBc beside HD5 of -110 dBc read -98.4 to -102.1 dBc as the window moved, and HD3 of -70 dBc beside HD5 of -88 dBc left 25 uV of residual and gave no figure.
     - serious
     - The hd3 window holds two periods of 10 kHz (128 samples), and the fit holds every harmonic below 320 kHz and the alternating column at 320 kHz beside DC and the modes, so no harmonic is left to leak. Its residual limit is 2.5 uV, so a differential tail that could move HD3 of -110 dBc by more than about 2 dB is refused.
     - measure/test_windows.py: HD3 of -100 dBc beside HD4 or HD5 of -110 dBc at eight phases reads -100.00 dBc, HD3 of -70 dBc beside HD5 of -88 dBc reads -70.00 dBc, and HD3 of -110 dBc beside a 0.1 mV tail of 60 us is refused with 12.3 uV of residual. The window-start scan at ss_cold is in doc/notes/filter.md section 14.
   * - N5
     - settle_us was read from the 48 samples before the overload at 75 us with 8 settled samples, so a start-up of 64 to 200 us gave no figure.
     - moderate
     - A filter that has not settled by the end of the first run runs again to 225 us. The first run ended at the overload at 75 us, and ends at 60.9 us since the overload left the startup run. A filter that settles as today runs once.
     - measure/test_startup.py: a start-up that settles at 150 us reads 150.8 us, the first ADC instant after it, from the second run, one that settles at 57 us, too late for 8 settled samples in the first run, reads 57.0 us from the second, and one that settles at 300 us fails.
   * - N6
     - ota_ab_dc read the class-AB cmc slope as -33, -30, -30 and -36 V/V at tt, ss_cold, ss_hot and ff_cold, exactly vdd over its 0.1 V sweep, and at ss_cold its operating points came from ngspice's transient fallback.
     - minor
     - The open-loop common-mode gain about the balance point is 100 to 130 dB, so the linear range of cmc is a few microvolts, and at ff_cold the class-AB stage is bistable over about 9 uV of cmc, so no DC window gives the sign there. The slope is read at 1 kHz at the closed loop's balance point, where the path integrates onto the Miller capacitors, and the bench solves no open-loop operating point (doc/notes/ota_ab.md section 9).
     - ota_ab_dc at the four corners (07:15 UTC on 2026-12-25): -2353, -2509, -1663 and -3182 V/V at tt, ss_cold, ss_hot and ff_cold, no transient operating point in any log. The planted fault tests/faults/ota3_cm_polarity.patch read +2407 V/V at tt and +3267 V/V at ff_cold, and it is a [[fault]] of the sign-off at every corner.
   * - N7
     - The CI log held no line of signoff/pending.
     - minor
     - `make signoff`, which `make test` and so .ci/run call, prints the list after both verdicts, whatever they are, and fails when the file is missing.
     - The clean-clone CI run of 5e6f645 (08:14 to 09:01 UTC on 2026-12-25), whose log holds the list after both verdicts.
   * - N8
     - In a fresh clone, `make sim` stopped at once because it built nothing that it simulated, and the Python packages came only from .ci/run.
     - moderate
     - make builds the venv in build/venv from requirements.txt, the capacitor arrays, the layout of integ3 and its extraction before it simulates, and runs every recipe with the venv first on PATH. .ci/run calls `make test`.
     - In a copy of the tree without build/ and with an empty HOME, `make sim` built everything and printed the tt gains (07:17 to 07:39 UTC on 2026-12-25, with mismatch samples then), and `make build unit` passed. In the clean-clone CI run of 5e6f645, .ci/run set everything up through `make test`. In a fresh clone of 50bf8e2 with ../shared beside it and an empty HOME, `make sim` built the venv, the arrays, the layout and its extraction and printed 0.0029, -3.0112 and 18.054 dB at tt in 846 s (09:03 to 09:17 UTC).
