=================================
morel-ladder simulation time
=================================

1 Whole-filter benches
======================

The whole filter holds about 300 sg13_hv transistors in the schematic and 332 cap_cmim units in the integrator arrays, and every whole-filter bench simulates the extraction of integ3 with its parallel fingers merged (layout/merge_fingers.py). At a corner, each set of identical transistors in parallel within a cell, the unit sources of ota_fc and a pair in the bias generator, is simulated as one device with m (measure/parallel.py), 23 devices fewer; a mismatch sample simulates every device, since each draws its own mismatch (section 9). Each run is one ngspice process on one thread. The agreement bench runs the model's block decks beside its transient, two at a time.

Every bench but startup starts from the filter's running state (doc/notes/filter.md section 6): the supply is up at t = 0, the floating nodes are held in the operating point, and the integrator outputs sit at the steady state of the stimulus in the ideal ladder of the netlist's capacitors. A window opens 20 periods later, once the output common mode has settled, and a least-squares fit of DC, the tones (for hd3, every harmonic up to half the clock) and the ladder's natural modes reads it (measure/spectrum.py). At a corner the tones run goes on past its window into an overload of the running filter and its recovery (doc/notes/filter.md section 16). The startup bench keeps its 10 us supply ramp and measures the start-up to 60.9 us, 1.28 times the slowest settling of 47.7 us (ss_cold), and a filter that has not settled by then is run again to 225 us. The tones, agreement and supply benches integrate by the trapezoidal rule and the startup bench by gear, all four at trtol 20, and the hd3 bench by gear at trtol 10 (sections 8 and 9). The table gives each bench's run since the second attempt of section 8.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Window
     - Simulated
   * - tones, at a corner
     - 5, 20 and 40 kHz, 0.1 V peak differential each, then from period 148 one 20 kHz cycle from 50 mV to vdd - 50 mV a side, then 20 kHz at 0.1 V
     - periods 20 to 147, recovery from period 180, gain after the overload over periods 263 to 294
     - 460.94 us
   * - tones, in a mismatch sample
     - the same
     - periods 20 to 51, 20 kHz gain only
     - 81.25 us
   * - hd3
     - 10 kHz, 1 V peak differential
     - periods 20 to 147
     - 231.25 us
   * - agreement
     - 20 kHz, 0.1 V peak differential
     - periods 20 to 51
     - 81.25 us
   * - supply
     - idle
     - 37.5 to 87.5 us
     - 87.5 us
   * - startup
     - supply ramp, idle
     - start-up to 60.9 us, or to 225 us in a second run
     - 60.94 us

The clock has 2 ns edges, and the ADC's track pulses start 15 ns after the rising edge. The ADC's reset now rises as the clock falls and falls as it rises, where it rose 15 ns after the falling edge before, so its four edges in each period fall on breakpoints that the clock sets anyway.

2 Profile before the changes
============================

Each whole-filter bench of the landed main (commit 8dfec9e) was run once at tt and once at ss_cold with `signoff sim signoff/morel_ladder.toml BENCH --corner C --samples 0`, each in its own copy of the project, from 00:13 to 01:00 UTC on 2026-12-25. The six benches of one corner ran together, each pinned to its own core (the overload bench to two cores, the agreement bench to one core shared by its transient and its model), with the tt set first and the ss_cold set after it, on cores 0 to 6. One or two development runs shared core 7 with nothing of the profile. `rusage all` was added after each transient of these copies only. Wall and CPU times come from /usr/bin/time around each `signoff sim`, and the time points from ngspice's rusage. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated
     - Wall
     - CPU
     - Time points
     - Accepted
     - Rejected
   * - tones
     - tt
     - 320 us
     - 932 s
     - 921 s
     - 176,101
     - 131,908
     - 44,193
   * - tones
     - ss_cold
     - 320 us
     - 882 s
     - 876 s
     - 178,807
     - 133,379
     - 45,428
   * - hd3
     - tt
     - 302 us
     - 980 s
     - 969 s
     - 182,449
     - 136,180
     - 46,269
   * - hd3
     - ss_cold
     - 302 us
     - 944 s
     - 938 s
     - 185,202
     - 137,675
     - 47,527
   * - supply
     - tt
     - 150 us
     - 449 s
     - 441 s
     - 81,516
     - 60,806
     - 20,710
   * - supply
     - ss_cold
     - 150 us
     - 442 s
     - 439 s
     - 83,149
     - 61,739
     - 21,410
   * - startup
     - tt
     - 250 us
     - 736 s
     - 728 s
     - 134,883
     - 100,578
     - 34,305
   * - startup
     - ss_cold
     - 250 us
     - 693 s
     - 690 s
     - 137,858
     - 102,191
     - 35,667
   * - overload, its overload run
     - tt
     - 450 us
     - 1,311 s
     - 2,213 s with its tones run
     - 257,915
     - 192,922
     - 64,993
   * - overload, its tones run
     - tt
     - 320 us
     -
     -
     - 176,101
     - 131,908
     - 44,193
   * - overload, its overload run
     - ss_cold
     - 450 us
     - 1,293 s
     - 2,177 s with its tones run
     - 262,040
     - 194,929
     - 67,111
   * - overload, its tones run
     - ss_cold
     - 320 us
     -
     -
     - 178,807
     - 133,379
     - 45,428
   * - agreement, tones run and model on one core
     - tt
     - 320 us
     - 1,310 s
     - 1,301 s
     - 176,101
     - 131,908
     - 44,193
   * - agreement, tones run and model on one core
     - ss_cold
     - 320 us
     - 1,278 s
     - 1,272 s
     - 178,807
     - 133,379
     - 45,428

Every whole-filter run cost 2.9 to 3.2 s of CPU per simulated microsecond, at about 550 time points per microsecond (860 per clock period), a quarter of them rejected. The sign-off ran 12 tones runs (four corners and eight mismatch samples at tt), 4 hd3, 1 supply, 4 startup, 4 overload and 4 agreement runs, which at these CPU times come to about 530 core-minutes: tones 180, hd3 64, supply 7, startup 47, overload 146 and agreement 86. The overload and agreement benches each ran a tones transient that repeated the tones bench at the same corner to 0.0001 dB.

3 Changes and their figures
===========================

The changes were these:

- The overload moved into the startup run, which idles to 75 us before it, and is judged against the ideal ladder of the netlist, so no tones run is repeated for it.
- The agreement bench runs one 20 kHz tone, the only tone its figure needs, for 52 periods.
- Every bench but startup starts from the running state, and every window is fitted with the ladder's natural modes, so a window opens 20 periods after t = 0 instead of 77 to 160 periods after a supply ramp.
- The tones window holds 48 samples and the fit resolves the 5 kHz tone in three eighths of its period, where the DFT needed all of it.
- The ADC's reset shares its edges with the clock. In a 10-period idle slice at tt this cut the time points from 8,607 to 8,159 (5%). reltol stays 1e-4, and the 20 ns maximum step stays, because the overload needs it.

A 100 ns maximum step cut the same slice to 8,103 points (6%), and trtol 14 to 6,791 (21%). Neither was kept, because the first failed in overload before and the second loosens the step control, which the convergence run of DR9 would have to clear first at tt and ss_cold.

The before figures are those of the profile runs of section 2, and the after figures those of the clean-clone CI run of commit 47b073c (section 4). The tolerances are 0.002 dB for gains, 1 dB for HD3 (the convergence tolerance of DR9) and 2% for settling and current. The table gives them at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - Within tolerance
   * - tones.gain_5k_db
     - 0.0027
     - 0.0029
     - 0.0022
     - 0.0024
     - yes
   * - tones.gain_20k_db
     - -3.0102
     - -3.0112
     - -3.0101
     - -3.0111
     - yes, 0.0010 dB
   * - tones.atten_40k_db
     - 18.054
     - 18.054
     - 18.053
     - 18.053
     - yes
   * - hd3.hd3_fund_db
     - -0.0564
     - -0.0564
     - -0.0568
     - -0.0568
     - yes
   * - hd3.hd3_dbc
     - -105.67
     - -104.67
     - -101.74
     - -100.83
     - 1.00 dB at tt, 0.91 dB at ss_cold
   * - hd3.hd3_v2_dbc
     - -101.55
     - -99.90
     - -111.29
     - -107.22
     - no, 1.65 dB and 4.07 dB
   * - supply.idd_ua
     - 256.8
     - 256.8
     - 241.5
     - not run (tt only)
     - yes
   * - startup.settle_us
     - 41.401
     - 41.401
     - 47.651
     - 47.651
     - yes
   * - agreement.gain_20k_delta_db
     - 0.0004
     - 0.0014
     - 0.0003
     - 0.0012
     - yes, 0.0010 dB
   * - overload_recovery
     - 0.0025
     - 0.0027
     - 0.0025
     - 0.0024
     - new definition (section 1)

The 20 kHz gain moved by 0.0010 dB because the old window, 77 periods after the supply ramp, had not settled: the fit with the ladder's modes reads -3.0112 dB in that window of the old run and in every later one (doc/notes/filter.md section 9). The agreement figure moved by the same amount, since the model's gain did not move. At ss_hot and ff_cold, HD3 moved by 2.9 and 1.4 dB (-115.93 to -113.04 and -109.09 to -107.71 dBc). HD3 at full swing lies within about 1 dB of the simulator's floor: windows of one settled run at tt that open 8 periods apart read from -104.0 to -105.9 dBc. Two 160-period hd3 runs at each of ss_hot and ss_cold (03:04 to 03:20 UTC on 2026-12-25), one with the ADC's reset on the clock's edges and one with the reset of 8dfec9e, settle the question of the reset: in every window the two read HD3 at the output within 0.5 dB of each other, and HD3 at V2 within 3 dB. The same runs show that the figure depends on where its window opens. Windows that open 20 to 96 periods after t = 0 read HD3 at the output from -111.8 to -116.4 dBc at ss_hot and from -100.6 to -103.1 dBc at ss_cold, and HD3 at V2 from -104.7 to -115.6 dBc at ss_cold, in a pattern that repeats every 32 to 64 periods. Something that the fit does not hold, at the level of the harmonic itself, leaks into the third-harmonic column, and the old bench's single window was subject to it as much. The hd3 figures therefore move by more than 1 dB between the two benches at tt (V2), ss_hot, ff_cold and ss_cold (V2), and the table records that plainly.

The after table comes from the sign-off's own logs of the same CI run (ngspice's rusage in each run.log and the files' times). Wall times are those of runs that shared the eight cores with seven others, which slowed the hd3 runs most (660 s at tt against 368 s for a 125 us run on a core of its own with two other runs on the machine, 01:09 UTC).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated
     - Wall in CI
     - Time points
     - Accepted
     - Rejected
     - Points a period
   * - tones
     - tt
     - 106.25 us
     - 311 s
     - 55,807
     - 41,519
     - 14,288
     - 821 (860 before)
   * - tones
     - ss_cold
     - 106.25 us
     - 303 s
     - 56,513
     - 42,025
     - 14,488
     - 831 (873 before)
   * - hd3
     - tt
     - 131.25 us
     - 664 s
     - 76,072
     - 56,368
     - 19,704
     - 906 (944 before)
   * - hd3
     - ss_cold
     - 131.25 us
     - 672 s
     - 77,052
     - 57,123
     - 19,929
     - 917 (958 before)
   * - supply
     - tt
     - 87.5 us
     - 381 s
     - 45,002
     - 33,346
     - 11,656
     - 804 (849 before)
   * - startup
     - tt
     - 225 us
     - 827 s
     - 123,804
     - 91,930
     - 31,874
     - 860 (843 before, without the overload)
   * - startup
     - ss_cold
     - 225 us
     - 819 s
     - 125,899
     - 93,213
     - 32,686
     - 874 (862 before)
   * - agreement, with its model beside it
     - tt
     - 81.25 us
     - 502 s
     - 42,549
     - 31,607
     - 10,942
     - 818
   * - agreement, with its model beside it
     - ss_cold
     - 81.25 us
     - 486 s
     - 43,182
     - 32,117
     - 11,065
     - 830

Summed over the runs of the CI run, the benches took these run-minutes (wall time of each run, one core each, the agreement runs' model decks beside them not counted): tones 63.7, hd3 43.9, agreement 32.4, supply 6.4, startup with the overload 54.7, model 16.4 and loops 46.0, 263.5 in all. The whole-filter benches took 201 run-minutes against about 530 core-minutes before, and ran 25 transients where 33 ran before.

4 The sign-off run
==================

The clean-clone CI run of commit 47b073c (`bash .ci/run` with ../shared beside it, an empty HOME and CI=true, alone on the machine) ran from 02:20:17 to 03:04:18 UTC on 2026-12-25, 44.0 minutes (2641 s), and ended SIGNOFF PASS on both configurations. Its parts took these times: the build, the unit tests and the sign-off of integ3 236 s, the filter's rows 2032 s, and its three planted faults 375 s. The runs started in the order of the rows: the twelve tones runs at 236 s, the hd3 runs from 545 s, the agreement runs from 863 s, supply at 1122 s, the startup runs from 1209 s, then the model and loops runs, and the last loops sample ended at 2266 s. The startup runs, which start after 21 other runs, set the tail of the rows, and the model fault's four model runs set the tail of the faults.

The clean-clone CI run of commit bc4a868, which tightens the fit's residual limit and changes nothing that is simulated, ran from 03:21:35 to 04:08:31 UTC, 46.9 minutes (2816 s), with the same table to the last digit and SIGNOFF PASS on both configurations. Its rows took 2228 s and its faults 353 s, and its runs took 287.4 run-minutes against 263.5 for the same work an hour earlier, so the machine itself varies by about 9%.

The runs are 2.3 to 2.4 times faster than the 106.8 minutes of 32f8add but miss the 30-minute aim, so ci_time stays in signoff/pending. This was the first attempt of the issue on the sign-off's time, and its profile is this file. The levers left, largest first:

- The clocked decks of the loops bench and of the model still start from a supply ramp and run 48 periods. The loops bench took 46 run-minutes and the model bench 16 in the run of 47b073c, and the model runs again beside each agreement run and under the model fault. Started from the running state, those decks could run far fewer periods, which had not been tried then and is now done (section 6).
- trtol 14 cut the time points of a 10-period slice by 21%, and would need the convergence run of DR9 at tt and ss_cold before it is kept.
- The hd3 runs took about 1.7 times as long with eight runs on the machine as on a core of their own.
- The startup run idles to 75 us before its overload. Its recovery window could open earlier than 32 periods after the overload: at tt the fit read the gain within 0.005 dB of the ideal ladder from 20 periods on (startup run of 01:01 to 01:12 UTC).

The same sign-off on two cores would need at least the 263.5 run-minutes of rows, the faults (four model runs of two processes each, about 30 core-minutes) and the build, unit tests and integ3 (about 10 core-minutes), about 300 core-minutes, so about 150 minutes, which is over CI's 120 minutes.

5 Recorded sign-off runs
========================

The table lists the whole sign-off runs made so far, each on this machine's eight cores. CI refuses a run past 120 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Conditions
   * - first `signoff run signoff/morel_ladder.toml`, ended 00:57 on 2026-12-24
     - 68.6 min
     - a second sign-off run in a clean clone shared the cores for the last 23 minutes
   * - `bash .ci/run` in a clean clone with an empty HOME, ended 01:59 on 2026-12-24
     - 58.1 min
     - alone on the machine, with mismatch samples of the loops bench measuring integ3 only; verdict SIGNOFF OPEN
   * - the landing CI of the drawn core (commit 5058558), 2026-12-24, as the issue tracker reports it
     - 84.4 min (5063 s)
     - CI passed; its log was not kept, so its figures are not quoted here
   * - `bash .ci/run` in a clean clone of 32f8add with an empty HOME, ended 17:26 on 2026-12-24
     - 106.8 min
     - alone on the machine, with the extracted integ3, the model, agreement and overload benches; verdict SIGNOFF PASS on both configurations
   * - the landing CI of 8dfec9e, as the issue tracker reports it
     - 100.3 min (6016 s)
     - CI passed
   * - `bash .ci/run` in a clean clone of e9adb47 with an empty HOME, 01:35 to 02:20 UTC on 2026-12-25
     - 45.0 min (2697 s)
     - alone on the machine, with windows 8 periods after the running state; verdict SIGNOFF FAIL, because the output common mode was still drifting by 1.5 to 3.7 mV across the tones and agreement windows at ss_hot, ss_cold and tt sample 2 (doc/notes/filter.md section 11)
   * - `bash .ci/run` in a clean clone of 47b073c with an empty HOME, 02:20 to 03:04 UTC on 2026-12-25
     - 44.0 min (2641 s)
     - alone on the machine, windows 20 periods after the running state; verdict SIGNOFF PASS on both configurations
   * - `bash .ci/run` in a clean clone of bc4a868 with an empty HOME, 03:21 to 04:08 UTC on 2026-12-25
     - 46.9 min (2816 s)
     - alone on the machine, residual limit of the fit 20 uV; the same table as 47b073c; verdict SIGNOFF PASS on both configurations
   * - `bash .ci/run` in a clean clone of 5e6f645 with an empty HOME, 08:14 to 09:01 UTC on 2026-12-25
     - 46.5 min (2792 s)
     - alone on the machine, with the measurement windows of section 7 and the loops bench's clocked decks from the running state; verdict SIGNOFF PASS on both configurations
   * - trial: `bash .ci/run` in a clean clone of the working tree with the overload in the tones run and gear at trtol 14 in the four benches, 11:17 to 12:03 UTC on 2026-12-25
     - 46.0 min (2757 s)
     - up to six development runs shared the cores until 11:35, and three slices at 11:50; verdict SIGNOFF PASS on both configurations
   * - trial: the same with the trapezoidal rule in the four benches, 12:09 to 12:49 UTC on 2026-12-25
     - 39.5 min (2368 s)
     - alone on the machine; verdict SIGNOFF FAIL, because the startup run stopped on its supply ramp at three corners (doc/notes/filter.md section 17)
   * - `bash .ci/run` in a clean clone of d55f5bb with an empty HOME, 13:04 to 13:38 UTC on 2026-12-25
     - 34.2 min (2054 s)
     - alone on the machine, with the changes of section 8; verdict SIGNOFF PASS on both configurations
   * - trial: `bash .ci/run` in a clean clone of 325d300 with an empty HOME, 15:02 to 15:28 UTC on 2026-12-25
     - 26.3 min (1579 s)
     - alone on the machine, with the changes of section 9 and the clocked decks by the trapezoidal rule; verdict SIGNOFF FAIL, because the startup run and the clocked deck of integ1 stopped at ff_cold (section 9.4)
   * - `bash .ci/run` in a clean clone of ae8aae2 with an empty HOME, 15:39 to 16:09 UTC on 2026-12-25
     - 29.97 min (1798 s)
     - alone on the machine, with the changes of section 9; verdict SIGNOFF PASS on both configurations
   * - `bash .ci/run` in a clean clone of e14693e with an empty HOME, 16:24 to 16:52 UTC on 2026-12-25
     - 28.7 min (1722 s)
     - alone on the machine, the same netlists as ae8aae2 and the same figures; verdict SIGNOFF PASS on both configurations

6 Model and loops benches
=========================

The model bench simulates five small decks (each OTA's static sweep with its .noise, each OTA's slew step, and the switch and resistor noise check) and the clocked and loop decks of the loops bench for each integrator, two ngspice processes at a time. At tt and at the ss_cold header with 125 C it took 200 s and 187 s of wall time, of which the clocked decks of the three integrators take 75 to 111 s each (model/blocks.py, run by hand on 2026-12-24). The sign-off runs the model at 125 C at each of the four corners and again under the planted model fault, and the agreement bench runs it at each corner's own temperature. The clocked decks of the model and of the loops bench now start from the running state and run 16 periods, in place of a 5 us supply ramp and 48 periods (doc/notes/loops.md section 3), with the same figures. The table gives `signoff sim` runs of each bench on 2026-12-25, before in a pristine copy of cc9f700 and after in the changed copy, on a machine that other work shared at a load of 12 to 21, so the CPU times compare better than the wall times. The loops run at tt before was followed by mismatch samples that were stopped, so its wall time is read from its files' times and its CPU time is not known.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before, wall and CPU
     - After, wall and CPU
   * - loops
     - tt
     - 214 s (07:09 to 07:13 UTC)
     - 110 s, 126 s (07:26 to 07:28 UTC)
   * - loops
     - ss_cold
     - 283 s, 341 s (07:21 to 07:26 UTC)
     - 107 s, 127 s (07:29 to 07:31 UTC)
   * - model
     - tt at 125 C
     - 204 s, 343 s (07:07 to 07:11 UTC)
     - 124 s, 148 s (07:26 to 07:29 UTC)
   * - model
     - ss_cold at 125 C
     - 276 s, 343 s (07:21 to 07:26 UTC)
     - 114 s, 144 s (07:29 to 07:31 UTC)
   * - loops
     - ff_cold
     - 239 s, 357 s (07:33 to 07:38 UTC)
     - 112 s, 136 s (07:31 to 07:33 UTC)
   * - loops
     - ss_hot
     - 224 s, 317 s (07:33 to 07:38 UTC)
     - 102 s, 120 s (07:31 to 07:33 UTC)

The clocked deck of integ3 at tt, run alone with ngspice, took 120 s before and 44 s after (07:38 to 07:41 UTC). Both ran about 2.5 s a period, so the first operating point and the reset cost about 4 s, and the clocked decks now take about a third of their time. The loop cases, 1 to 15 s each, and the model's other decks are unchanged.

7 Measurement windows and their cost
====================================

The windows were made long enough that no settling error can hide in them (doc/notes/filter.md sections 13 to 15, doc/design_review.rst section 5), and the loops bench's clocked decks were started from the running state to pay for them (section 6). The table gives the periods of each whole-filter run before and after.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the sign-off
     - Periods before
     - Periods after
   * - tones, at a corner
     - 4
     - 68
     - 148, a whole 5 kHz period in the window
   * - tones, in a mismatch sample
     - 8
     - 68
     - 52, the 20 kHz gain alone
   * - hd3
     - 4
     - 84
     - 148, two 10 kHz periods in the window
   * - startup
     - 4
     - 144
     - 195, the recovery of 107 periods and a hold of 8
   * - agreement and supply
     - 4 and 1
     - 52 and 56
     - unchanged
   * - clocked decks of loops and model, each integrator
     - 20 loops runs and 4 model runs
     - 48 after a 5 us ramp
     - 16 from the running state

The whole-filter runs simulate 2644 periods in all, against 1992 before. The clean-clone CI run of 5e6f645 (08:14 to 09:01 UTC on 2026-12-25, 46.5 minutes, SIGNOFF PASS on both configurations) took these run-minutes, each the wall time of a run's command from the files of build/signoff/morel_ladder/spec, against the CI run of 47b073c (section 3).

.. list-table::
   :header-rows: 1

   * - Bench
     - Run-minutes, 47b073c
     - Run-minutes, 5e6f645
   * - tones
     - 63.7
     - 78.7
   * - hd3
     - 43.9
     - 58.2
   * - agreement, with its model
     - 32.4
     - 21.1
   * - supply
     - 6.4
     - 4.4
   * - startup
     - 54.7
     - 69.4
   * - model
     - 16.4
     - 7.3
   * - loops
     - 46.0
     - 19.2
   * - all of these
     - 263.5
     - 258.3

The block benches added 2.3 run-minutes. The rows took 2344 s, the three planted faults 190 s, and the build, the unit tests and the sign-off of integ3 the remaining 258 s. The startup runs set the tail: they start after the 21 runs of the locked rows before them, the last one at 08:39:32 UTC, and take 16 to 19 minutes each with eight runs on the machine.

The table gives the figures at tt and ss_cold of the CI run of 47b073c and of this one. The tolerances are those of section 3, with 1 degree for phase margins and 1% for noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - Within tolerance
   * - tones.gain_5k_db
     - 0.0029
     - 0.0029
     - 0.0024
     - 0.0024
     - yes
   * - tones.gain_20k_db
     - -3.0112
     - -3.0112
     - -3.0111
     - -3.0111
     - yes
   * - tones.atten_40k_db
     - 18.054
     - 18.054
     - 18.053
     - 18.053
     - yes
   * - tones.gain_20k_db, 8 mismatch samples at tt
     - -3.0165 to -3.0060
     - -3.0164 to -3.0058
     -
     -
     - yes
   * - hd3.hd3_fund_db
     - -0.0564
     - -0.0564
     - -0.0568
     - -0.0568
     - yes
   * - hd3.hd3_dbc
     - -104.67
     - -105.01
     - -100.83
     - -101.79
     - yes, 0.34 and 0.96 dB
   * - hd3.hd3_v2_dbc
     - -99.90
     - -100.89
     - -107.22
     - -110.45
     - no at ss_cold, 3.23 dB
   * - supply.idd_ua
     - 256.8
     - 256.8
     - not run
     - not run
     - yes
   * - startup.settle_us
     - 41.401
     - 41.401
     - 47.651
     - 47.651
     - yes
   * - startup.gain_20k_delta_db
     - 0.0027
     - 0.0026
     - 0.0024
     - 0.0025
     - yes, read 115 periods after the overload in place of 32
   * - startup.recovery_periods
     - not read
     - 84
     - not read
     - 83
     - new figure
   * - agreement.gain_20k_delta_db
     - 0.0014
     - 0.0014
     - 0.0012
     - 0.0012
     - yes
   * - every phase margin and crossover of loops, iq_int3_ua, model noise and gains
     -
     -
     -
     -
     - yes, within 0.0002 deg, 0.0002 MHz, 0.0001 uA and 0.0001 uVrms (doc/notes/loops.md section 3)

HD3 at V2 moved by 3.23 dB at ss_cold because the old window misread it: on one 224-period run at ss_cold, windows of the old fit that opened 20 to 96 periods after t = 0 read V2 from -119.2 to -104.7 dBc, and windows of the present fit from -110.5 to -110.3 dBc (doc/notes/filter.md section 14). The class-AB cmc slope of ota_ab_dc is now read at 1 kHz, so its figure changed meaning and size (-2353 V/V at tt, doc/notes/ota_ab.md section 9).

The run of 46.5 minutes is within the 50 minutes that the windows' work was allowed, and misses the specification's aim of 30 minutes, so ci_time stays in signoff/pending with it.

8 Second attempt
================

This attempt cut the time points of the whole-filter runs where their figures allow it, moved the overload out of the startup run, which set the tail, and ran the drawn integrator's sign-off beside the filter's. Every row, corner, mismatch sample and planted fault of before is still in the sign-off.

8.1 Where the time points go
----------------------------

A 10-period slice of the tones bench at tt from the running state (benches/tones.sp with its transient cut to 15.625 us, 10:18 to 10:19 UTC on 2026-12-25, alone on the machine) took 8,223 time points, 6,120 accepted and 2,103 rejected, in 28,108 Newton iterations and 58.8 s, of which 45.2 s went to loading the devices and 11.2 s to the matrix. Of the 612 accepted points a period in periods 2 to 10, about 530 fall within 40 ns after the rising clock edge and within 70 ns about the falling one. There the clock's edges, the clock generator's eight outputs and the switches they drive force steps of 15 to 25 ps over 0.5 to 1 ns at each edge, and each of the ADC's three own breakpoints (15 and 17 ns after the rising edge and 2 ns before the falling one) restarts the step at a few picoseconds, which then takes 10 to 20 points to grow back. The 20 ns maximum step sets about 75 points a period between the edges. Device evaluation, not the matrix, costs the time, and the edges, not the quiet stretches, set the count of points.

The same slice was then run with each looser setting below, six at once on six cores (10:22 to 10:24 UTC), and the trapezoidal rule in two more slices (11:50 UTC), in copies of the project. The counts do not depend on what else shares the machine.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Accepted
     - Rejected
     - Iterations
     - Iterations against reltol 1e-4
   * - reltol 1e-4, trtol 7 (ngspice's own), 20 ns maximum step, the sign-off's setting
     - 8,223
     - 6,120
     - 2,103
     - 28,108
     - 1.00
   * - trtol 14
     - 6,454
     - 4,853
     - 1,601
     - 22,814
     - 0.81
   * - trtol 20
     - 5,757
     - 4,350
     - 1,407
     - 20,716
     - 0.74
   * - trtol 14 and a 50 ns maximum step
     - 6,026
     - 4,452
     - 1,574
     - 22,013
     - 0.78
   * - reltol 3e-4
     - 5,689
     - 4,281
     - 1,408
     - 20,018
     - 0.71
   * - reltol 1e-3
     - 3,717
     - 2,920
     - 797
     - 14,655
     - 0.52
   * - the trapezoidal rule
     - 5,996
     - 4,520
     - 1,476
     - 21,203
     - 0.75
   * - the trapezoidal rule and trtol 14
     - 4,887
     - 3,696
     - 1,191
     - 18,147
     - 0.65

8.2 The convergence run against each setting
--------------------------------------------

The full-swing hd3 bench is the one whose figure a looser tolerance moves first. It was run at tt and ss_cold with each setting and with the convergence run of DR9 (`make variant VARIANT=convergence_hd3`: reltol 1e-5, trtol 7, a 5 ns print step and a 10 ns maximum step), each a whole 148-period hd3 run in its own copy of the project, eight at a time on the eight cores, from 10:24 to 11:02 UTC on 2026-12-25. The trtol runs are `make variant VARIANT=trtol14_hd3` and `trtol20_hd3`. The sign-off's own figures are those of the CI run of 5e6f645. The table gives HD3 at the output and at V2, in dBc, and how far each lies from the convergence run.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt, output
     - tt, V2
     - ss_cold, output
     - ss_cold, V2
     - Largest distance from the convergence run
   * - convergence run
     - -104.67
     - -100.77
     - -101.22
     - -109.98
     -
   * - the sign-off's setting (CI of 5e6f645)
     - -105.01
     - -100.89
     - -101.79
     - -110.45
     - 0.57 dB
   * - trtol 14
     - -104.81
     - -100.39
     - -102.20
     - -111.01
     - 1.03 dB (ss_cold, V2), 0.98 dB at the output
   * - trtol 20
     - -104.82
     - -100.25
     - -101.60
     - -107.69
     - 2.29 dB
   * - trtol 14 and a 50 ns maximum step
     - -105.35
     - -100.84
     - -102.33
     - -111.56
     - 1.58 dB
   * - reltol 3e-4
     - -103.61
     - -98.83
     - -104.08
     - -109.94
     - 2.86 dB
   * - reltol 1e-3
     - -97.11
     - no figure (the V2 window was refused)
     - -103.40
     - -111.67
     - 7.56 dB
   * - the trapezoidal rule (`make variant VARIANT=trap_hd3`, 12:52 to 13:03 UTC, four corners at once)
     - -104.26
     - -100.40
     - -102.02
     - -108.49
     - 1.49 dB (ss_cold, V2)

No looser setting keeps HD3 clearly within the 1 dB of DR9: trtol 14 comes to 0.98 dB at the output and 1.03 dB at V2 at ss_cold. The trapezoidal rule, which took 25% fewer iterations than gear in the whole hd3 run (344,891 against 460,737 at tt), comes to 1.49 dB, and at ss_hot and ff_cold it moved HD3 at the output by 1.69 and 1.91 dB from the sign-off's figures (-112.58 and -110.00 dBc). The hd3 bench therefore keeps gear at reltol 1e-4 and trtol 7. The tones, agreement, supply and startup benches read gains, a current and a settling time, which trtol 14 leaves where they were (section 8.4), so those four benches run at trtol 14, the first three by the trapezoidal rule. The 50 ns maximum step saved only 2% more iterations than trtol 14 alone and was not kept.

8.3 The changes
---------------

- The overload and the recovery from it follow the tones window in the tones run at each corner, the first four runs that the sign-off starts, where they sat in the startup run, which started 22nd and set the tail (doc/notes/filter.md section 16). A corner's tones run lasts 295 periods, and the startup run ends at 60.9 us (39 periods) unless the filter has not settled by then.
- The tones, agreement and supply benches integrate by the trapezoidal rule at trtol 14, and the startup bench by gear at trtol 14, since the trapezoidal rule stopped on its supply ramp (doc/notes/filter.md section 17). The hd3 bench keeps gear at trtol 7 (section 8.2).
- The drawn integrator's sign-off runs beside the filter's, so its four integ3_gain runs fill cores that the filter's first runs leave free only later, where they ran alone before the filter's rows.
- The layout script makes every kit PCell that the drawing uses in one KLayout run (layout/integ3.py, PCELLS_USED), where it started KLayout once for each of its 22 PCells. `make layout` in a clean build took 84 s before, with eight simulations sharing the machine, and 4.6 s after, with the same geometry, polygon for polygon.

In the CI run of 5e6f645 the build, the unit tests and the drawn integrator's sign-off took 258 s before the filter's rows began. In the two trials of section 8.4 the rows began 59 and 63 s after .ci/run started.

8.4 Figures before and after
----------------------------

The before figures are those of the CI run of 5e6f645 (section 7), with gear at trtol 7 in every bench and the overload in the startup run, and the after figures those of the clean-clone CI run of d55f5bb (13:04 to 13:38 UTC on 2026-12-25, section 8.5). The tolerances are those of section 3.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - Within tolerance
   * - tones.gain_5k_db
     - 0.0029
     - 0.0029
     - 0.0024
     - 0.0024
     - yes
   * - tones.gain_20k_db
     - -3.0112
     - -3.0112
     - -3.0111
     - -3.0111
     - yes
   * - tones.atten_40k_db
     - 18.054
     - 18.054
     - 18.053
     - 18.053
     - yes
   * - tones.gain_20k_db, 8 mismatch samples at tt
     - -3.0164 to -3.0058
     - -3.0154 to -3.0058
     -
     -
     - yes; the samples moved by up to 0.0013 dB between gear and the trapezoidal rule, both at trtol 14 (trials of 11:17 and 12:09)
   * - hd3.hd3_dbc, hd3.hd3_v2_dbc
     - -105.01, -100.89
     - -105.01, -100.89
     - -101.79, -110.45
     - -101.79, -110.45
     - yes, the same run
   * - supply.idd_ua
     - 256.8
     - 256.82
     - not run
     - not run
     - yes
   * - startup.settle_us
     - 41.401
     - 41.401
     - 47.651
     - 47.651
     - yes
   * - agreement.gain_20k_delta_db
     - 0.0014
     - 0.0014
     - 0.0012
     - 0.0012
     - yes
   * - recovery_periods (startup before, tones after)
     - 84
     - 84
     - 83
     - 83
     - yes
   * - gain after the overload against the ideal ladder (startup.gain_20k_delta_db before, tones.recovery_gain_delta_db after)
     - 0.0026
     - 0.0026
     - 0.0025
     - 0.0025
     - yes
   * - vcm, vbcm and vbn steps from the overload's start
     - 5.70, 3.06, 0.19 mV
     - 5.71, 3.06, 0.19 mV
     - 10.97, 2.79, 0.25 mV
     - 11.04, 2.78, 0.25 mV
     - recorded; the overload now starts from the tones' steady state, not from idle

Every other row of the specification table, at every corner, reads as in the CI run of 5e6f645 to its last printed digit, and at ss_hot and ff_cold the reference steps after the overload moved by at most 0.07 mV.

8.5 The sign-off run
--------------------

The clean-clone CI run of d55f5bb (`bash .ci/run` with ../shared beside it, an empty HOME and CI=true, alone on the machine) ran from 13:04:31 to 13:38:45 UTC on 2026-12-25, 34.2 minutes (2054 s), and ended SIGNOFF PASS on both configurations. The build and the unit tests took 42 s, the filter's rows 1821 s (13:05:13 to 13:35:32), beside which the drawn integrator's sign-off ran, and the three planted faults 192 s. The twelve tones runs started first, the four corner runs ending 18.7 to 19.9 minutes later, and the rows ended with the short block benches, so the tail is now the work itself: 241.9 run-minutes over eight cores is 30.2 minutes. The table gives each whole-filter bench from the sign-off's own logs (ngspice's rusage in each run.log and the files' times), against the CI run of 5e6f645.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods a run
     - Time points, all runs
     - Newton iterations, all runs
     - Run-minutes, 5e6f645
     - Run-minutes, d55f5bb
   * - tones
     - 4 corners, 8 samples
     - 295 and 52
     - 789,943
     - 2,946,022
     - 78.7
     - 106.3
   * - hd3
     - 4
     - 148
     - 538,144
     - 1,844,838
     - 58.2
     - 67.4
   * - agreement, with its model
     - 4
     - 52
     - 100,616
     - 375,160
     - 21.1
     - 18.7
   * - supply
     - 1
     - 56
     - 27,181
     - 100,518
     - 4.4
     - 3.8
   * - startup, with the overload before
     - 4
     - 39 (195 before)
     - 99,037
     - 350,230
     - 69.4
     - 14.0
   * - model
     - 4
     -
     -
     -
     - 7.3
     - 7.9
   * - loops
     - 20
     -
     -
     -
     - 19.2
     - 21.5
   * - all of these
     -
     -
     -
     - 5,616,768
     - 258.3
     - 239.6

A tones run at a corner took 548,695 Newton iterations at tt (295 periods, 1,860 a period), a sample 94,250 (52 periods, 1,813 a period), and an hd3 run 460,737 (148 periods, 3,113 a period, gear at trtol 7).

The machine itself runs at different speeds at different hours. The same 10-period slice took 57.4 s alone at 12:06 UTC, 58.8 s at 10:18, and 57.7 to 74.9 s (65.9 s on average) when eight copies ran at once at 12:07, 2.34 ms an iteration. The runs of d55f5bb took 2.17 ms an iteration in the tones runs and 2.19 ms in the hd3 runs, the trials of 11:17 and 12:09 2.3 to 2.7 ms, and the tones runs of 5e6f645 about 1.66 ms, estimated from their run-minutes and the iterations a period of the same deck at trtol 7 (2,811 in the slice). The same work at the speed of 08:14 would take about three quarters of the time; that is an estimate, not a run, and the figure of record is 34.2 minutes.

The run of 34.2 minutes misses the specification's aim of 30 minutes, so ci_time stays in signoff/pending. This is the second recorded attempt of the issue on the sign-off's time (the first, 44.0 minutes, section 4). The levers left, largest first:

- Every run but startup opens its window 20 periods after t = 0, because the output common mode starts at vdd/2 and settles to the CMFBs' balance 5 to 10 mV away (doc/notes/filter.md section 11). With each CMFB's reference at its OTA's balance point (review finding M2 of the next issue), the common mode would start within 2 mV of where it settles, and a window could open sooner; the 20 periods are 420 of the 2,608 periods of the whole-filter runs.
- The hd3 runs take a third of the whole-filter iterations at gear and trtol 7. trtol 14 and the trapezoidal rule came within 1.03 and 1.49 dB of the convergence run (section 8.2); on a design whose HD3 is mended, the convergence run may allow one of them.
- The ADC's own three breakpoints a period each restart the step (section 8.1).

The same sign-off on two cores would take about 242 run-minutes of rows, the faults (four model runs of two processes each and two block benches, about 25 core-minutes), the drawn integrator's sign-off (about 16 core-minutes) and the build and unit tests (about 2), about 285 core-minutes, so about 140 minutes on two cores, which is over CI's 120 minutes.

9 Third attempt
===============

This attempt cut the work of every run that the sign-off makes, and left every bench's stimulus, window and periods as they were. Every row, corner, mismatch sample and planted fault of before is still in the sign-off.

9.1 What was tried
------------------

Each lever was first run on a 10-period slice at tt from the running state (the agreement deck, trapezoidal rule at trtol 14, and the hd3 deck, gear at trtol 7, each with its transient cut to 15.625 us and run through measure/running.py in a copy of the project, 14:28 to 14:32 UTC on 2026-12-25, up to seven at once). Time points and Newton iterations do not depend on what shares the machine; CPU times do, so the slices compared by time ran side by side.

.. list-table::
   :header-rows: 1

   * - Slice
     - Time points
     - Iterations
     - Kept
   * - agreement deck, trapezoidal rule at trtol 14
     - 4,833
     - 18,006
     -
   * - the same, the ADC's track and reset taken from p1 and p2
     - 4,635
     - 18,265
     - no
   * - the same at trtol 20
     - 4,083
     - 15,810
     - yes
   * - the same at trtol 20, the ADC from p1 and p2
     - 3,933
     - 16,372
     - no
   * - hd3 deck, gear at trtol 7
     - 8,879
     - 30,384
     -
   * - the same, the ADC from p1 and p2
     - 8,458
     - 29,731
     - no
   * - the same at trtol 10
     - 7,873
     - 27,264
     - yes

- **The ADC's own breakpoints.** B sources copied the filter's phases onto the ADC's switches (track as the lower of p1 and the clock, so that it still opens as the clock falls, and reset as p2), so that the ADC's pulses set no breakpoints of their own. That removed 4% of the time points but no Newton iterations: the switches then move on the filter's own edges, which already take the small steps. It was not kept, and the ADC keeps its pulse sources.
- **Identical transistors in parallel.** The unit sources of ota_fc (six in its tail and four in each PMOS source) and a pair in the bias generator are identical devices on the same nets. At a corner, measure/running.py and measure/startup.py hand ngspice a copy of the cells in which each such set is one device with m (measure/parallel.py), which the kit's subcircuit passes to the model as its multiplier: 23 of about 310 devices fewer, the same circuit to the simulator (measure/test_parallel.py compares six unit sources with their merged line in ngspice, in current and in AC admittance). A mismatch sample simulates every device, since each draws its own mismatch. Three slices of each, side by side (14:31 UTC), took 30.20 to 31.09 s and 28.04 to 29.95 s of transient time, 5.8% less on average, with the iterations within 0.3%.
- **trtol.** The tones, agreement and supply benches read gains and a current, and trtol 20 cut the slice's iterations by 12% against trtol 14. The hd3 bench keeps gear, and trtol 10 cut its slice's iterations by 10%; section 9.2 holds it against the convergence run.
- **The clocked decks of the loops and model benches** took about three quarters of those benches' CPU time, and each agreement run and the model fault run the model again. Gear at trtol 20 took 25% fewer iterations than gear at trtol 7 in the clocked deck of integ3 and moved no sampled state by more than 0.06 mV, and the trapezoidal rule at trtol 20 40% fewer with 0.2 mV, but the trapezoidal rule stopped at ff_cold in the trial of section 9.4, so the clocked decks use gear at trtol 20 (doc/notes/loops.md section 3). The loops bench took 92 to 97 s of CPU at the four corners against 142 s at trtol 7, and the model bench 115 to 130 s against 138 to 160 s.
- **The startup bench** was tried at trtol 20. Gear stopped on the supply ramp at ff_cold in the same trial (doc/notes/filter.md section 17), so it stays at trtol 14.

9.2 hd3 against the convergence run
-----------------------------------

The hd3 bench was run at tt and ss_cold with the merged transistors at trtol 7 and at trtol 10, each in its own copy of the project (`signoff sim signoff/morel_ladder.toml hd3 --corner C --samples 0`, 14:34 to 14:51 UTC on 2026-12-25, eight runs at once on the eight cores). The table gives HD3 at the output and at V2, in dBc, against the convergence run of DR9 (section 8.2).

.. list-table::
   :header-rows: 1

   * - Setting
     - tt, output
     - tt, V2
     - ss_cold, output
     - ss_cold, V2
     - Largest distance from the convergence run
   * - convergence run (section 8.2)
     - -104.67
     - -100.77
     - -101.22
     - -109.98
     -
   * - gear at trtol 7, before (CI of d55f5bb)
     - -105.01
     - -100.89
     - -101.79
     - -110.45
     - 0.57 dB
   * - gear at trtol 7, merged transistors
     - -104.91
     - -101.03
     - -101.83
     - -110.44
     - 0.61 dB
   * - gear at trtol 10, merged transistors, the sign-off's setting
     - -105.18
     - -100.96
     - -102.06
     - -109.91
     - 0.84 dB (ss_cold, output)

trtol 10 holds every figure within the 1 dB of DR9, where trtol 14 came to 1.03 dB (section 8.2), and moves none by more than 0.54 dB from the sign-off's figures before. The hd3 run at trtol 10 took 769 and 791 s of CPU at tt and ss_cold against 869 and 868 s at trtol 7, both merged. The merged transistors alone moved HD3 by at most 0.14 dB, which is the size of the simulator's own spread at this level (section 3).

9.3 Figures before and after
----------------------------

The before figures are those of the clean-clone CI run of d55f5bb (section 8.5) and the after figures those of the clean-clone CI run of ae8aae2 (section 9.4). The tolerances are those of section 3, with 1 degree for phase margins and 1% for noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - Within tolerance
   * - tones.gain_5k_db
     - 0.0029
     - 0.0029
     - 0.0024
     - 0.0024
     - yes
   * - tones.gain_20k_db
     - -3.0112
     - -3.0112
     - -3.0111
     - -3.0111
     - yes
   * - tones.atten_40k_db
     - 18.054
     - 18.054
     - 18.053
     - 18.053
     - yes
   * - tones.gain_20k_db, 8 mismatch samples at tt
     - -3.0154 to -3.0058
     - -3.0159 to -3.0060
     -
     -
     - yes; samples 1 and 2 run with the same header at trtol 14 and 20 read -3.0117 and -3.0130 against -3.0118 and -3.0129 (14:55 to 14:58 UTC)
   * - hd3.hd3_dbc, hd3.hd3_v2_dbc
     - -105.01, -100.89
     - -105.18, -100.96
     - -101.79, -110.45
     - -102.06, -109.91
     - yes, within 0.54 dB, and within 0.84 dB of the convergence run (section 9.2)
   * - supply.idd_ua
     - 256.82
     - 256.85
     - not run
     - not run
     - yes
   * - startup.settle_us
     - 41.401
     - 41.401
     - 47.651
     - 47.651
     - yes
   * - agreement.gain_20k_delta_db
     - 0.0014
     - 0.0014
     - 0.0012
     - 0.0012
     - yes
   * - tones.recovery_periods
     - 84
     - 84
     - 83
     - 83
     - yes
   * - tones.recovery_gain_delta_db
     - 0.0026
     - 0.0026
     - 0.0025
     - 0.0025
     - yes
   * - vcm, vbcm and vbn steps from the overload's start
     - 5.71, 3.06, 0.19 mV
     - 5.71, 3.06, 0.19 mV
     - 11.04, 2.78, 0.25 mV
     - 11.06, 2.79, 0.25 mV
     - recorded
   * - every phase margin and crossover of loops, iq_int3_ua, model noise and gains
     -
     -
     -
     -
     - yes; at tt and ss_cold in the runs of doc/notes/loops.md section 3 within 0.001 deg, 0.001 MHz and 0.001 uA, and the model's figures to the last printed digit; in the CI run the worst phase margins moved by at most 0.001 deg (pm_int2_cm at ff_cold, 84.512 to 84.511 deg) and noise_uvrms not at all (84.357 uVrms at ff_cold)

At ss_hot and ff_cold, where part 5 of the issue asks for no record and DR9 has no convergence run, HD3 moved from -114.27 to -113.13 dBc at the output and from -104.34 to -103.95 dBc at V2 at ss_hot, and from -108.09 to -108.36 and -102.55 to -103.09 dBc at ff_cold. The move of 1.14 dB at ss_hot exceeds DR9's 1 dB. The figure lies 47 dB inside the limit and is not the worst corner, and windows of one run read HD3 over a spread of several dB at that level (section 3), but it is recorded here as it is. Every other row of the specification table reads, in its worst, least and greatest figures, as in the CI run of d55f5bb to its last printed digit, but for supply.idd_ua (256.82 to 256.85 uA), the class-AB quiescent current (58.659 to 58.658 uA at its greatest) and pm_int2_cm (84.512 to 84.511 deg at its worst). The reference steps after the overload at ss_hot and ff_cold, which the README of d55f5bb gives to 0.1 mV for vcm and vbcm and 0.01 mV for vbn, moved by at most one in that last digit (vbn 0.26 to 0.27 mV at ss_hot and 0.23 to 0.22 mV at ff_cold).

9.4 The sign-off run
--------------------

A first clean-clone trial of commit 325d300, with the clocked decks by the trapezoidal rule at trtol 20 and the startup bench by gear at trtol 20 (15:02 to 15:28 UTC on 2026-12-25, 26.3 minutes), ended SIGNOFF FAIL: at ff_cold the startup run stopped on its supply ramp, and the clocked deck of integ1 in the loops bench and in the agreement bench's model stopped 21.9 us into the run, each with "timestep too small" at iref, so the rows startup, model_agreement and the eight rows of the loops bench gave no figure at ff_cold (doc/notes/filter.md section 17). Of the 94 figures that the trial gave, 82 read as in the run below to the last printed digit, and the other 12, phase margins of the class-AB mismatch samples and the model's noise at tt, within 0.0011 deg and 0.0002 uVrms. Commit ae8aae2 runs the clocked decks by gear at trtol 20 and keeps the startup bench at trtol 14, each run first at all four corners (doc/notes/loops.md section 3).

The clean-clone CI run of ae8aae2 (`bash .ci/run` with ../shared beside it, an empty HOME and CI=true, alone on the machine) ran from 15:39:18 to 16:09:16 UTC on 2026-12-25, 29.97 minutes (1798 s), and ended SIGNOFF PASS on both configurations. The build and the unit tests took 42 s, the filter's rows 1605 s (15:40:00 to 16:06:45), beside which the drawn integrator's sign-off ran, and the three planted faults 153 s, against 192 s before, because the model fault's four model runs are shorter. The rows are work-bound as before: 212.6 run-minutes over eight cores is 26.6 minutes. The table gives each bench from the sign-off's own logs (ngspice's rusage in each run.log and the files' times), against the CI run of d55f5bb.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time points, all runs
     - Newton iterations, all runs
     - Run-minutes, d55f5bb
     - Run-minutes, ae8aae2
   * - tones
     - 4 corners, 8 samples
     - 679,491 (789,943)
     - 2,619,789 (2,946,022)
     - 106.3
     - 95.8
   * - hd3
     - 4
     - 484,074 (538,144)
     - 1,682,930 (1,844,838)
     - 67.4
     - 57.6
   * - agreement, with its model
     - 4
     - 86,715 (100,616)
     - 333,905 (375,160)
     - 18.7
     - 14.6
   * - supply
     - 1
     - 22,625 (27,181)
     - 88,298 (100,518)
     - 3.8
     - 2.9
   * - startup
     - 4
     - 99,102 (99,037)
     - 350,407 (350,230)
     - 14.0
     - 12.5
   * - model
     - 4
     -
     -
     - 7.9
     - 7.0
   * - loops
     - 20
     -
     -
     - 21.5
     - 19.4
   * - block benches
     - 24
     -
     -
     - 2.3
     - 2.8
   * - all of these
     -
     -
     -
     - 241.9
     - 212.6

The tones runs took 2.19 ms a Newton iteration against 2.17 ms in the run of d55f5bb, with 7% fewer devices at the corners, so the machine ran about as fast at this hour as at 13:04, or slightly slower; the same work has taken up to a quarter less time at other hours (section 8.5). The run met the 30-minute aim by 2 s, so a run at a slower hour can miss it: the margin is the machine's, not the design's.

The clean-clone CI run of e14693e, the last commit of the attempt, which adds records, a HOME for make when the caller has none and a reading of commented device lines, and simulates the same netlists, ran from 16:24:06 to 16:52:48 UTC on 2026-12-25, 28.7 minutes (1722 s), and ended SIGNOFF PASS on both configurations with the same figures to the last digit (values.csv of the two runs compared byte for byte). Its rows took 1518 s and 200.8 run-minutes, for the same time points and iterations, and its faults 160 s.

The 30-minute aim of the specification is met, and ci_time has left signoff/pending with the run of ae8aae2 as its record. This was the third recorded attempt (the first 44.0 minutes, section 4; the second 34.2 minutes, section 8.5).

The same sign-off on two cores would take the 212.6 run-minutes of rows, the faults (four model runs of two processes each and two block benches, about 10 core-minutes), the drawn integrator's sign-off (about 16 core-minutes) and the build and unit tests (about 2), about 241 core-minutes, so about 120 minutes on two cores, at CI's limit of 120 minutes.

9.5 Levers left
---------------

- The 20 settle periods of every window but startup's, 420 of the 2,608 periods of the whole-filter runs, once each CMFB's reference sits at its OTA's balance point (review finding M2 of the next issue).
- The hd3 runs at a looser tolerance, once a mended design passes the convergence run of DR9 at it.
- The loops and model decks with the unit transistors merged, as the whole-filter runs now are.
