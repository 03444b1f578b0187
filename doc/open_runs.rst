=================================
morel-ladder runs outside CI
=================================

These runs are too long for CI or were asked for once before the corners count as closed. Each is a make target, and each figure below names the run that made it. Runs that were not made are listed as such.

The runs below were made with the benches of their day, which started from a supply ramp and reset the ADC 15 ns after the falling clock edge. The benches now start from the running state (doc/notes/filter.md section 6), and the ADC's reset shares the clock's edges. `make variant` and `make response` write the new forms, and none of them has been run again yet.

1 Convergence of HD3
====================

The convergence run of hd3 (DR9) is `make variant VARIANT=convergence_hd3`: full amplitude, reltol 1e-5, a 5 ns print step and a 10 ns maximum step. It was run at tt from 13:03 to 13:44 UTC on 2026-12-24 in a copy of the project, with integ3 extracted from the layout of the committed script, while seven other runs shared the eight cores. The table compares it with the hd3 run at the CI settings of the same netlist (tt, 07:22 to 07:38 UTC on 2026-12-24).

.. list-table::
   :header-rows: 1

   * - Run
     - hd3_fund_db
     - hd3_dbc
     - hd3_v2_dbc
   * - CI settings, reltol 1e-4, 20 ns step
     - -0.0564
     - -105.67
     - -101.55
   * - reltol 1e-5, 10 ns step
     - -0.0565
     - -104.94
     - -100.92
   * - difference
     - 0.0001
     - 0.73
     - 0.63

The fundamental agrees within 0.0001 dB (limit 0.01 dB) and HD3 within 0.73 dB (limit 1 dB), so the hd3 figure is not set by the simulator's tolerance. An earlier start of the same run (07:39 UTC) left a figure of -104.90 dBc at 09:09 that was not read at the time. The item has left signoff/pending.

2 ADC sampling window
=====================

The ADC must track V3 only while p2 is low. In the clock bench, p2 falls 5.4 to 10.5 ns after the rising clock edge and rises 8.8 to 19.2 ns after the falling edge over the four corners (50% points). The benches track from 15 ns after the rising edge to the falling edge. The two limits were run at tt: tracking from 12 ns after the rising edge (adc_early), and tracking on to 7 ns after the falling edge (adc_late). Each was run with `make variant VARIANT=NAME` (benches/variants.py) in a copy of the project at 07:39 UTC on 2026-12-24, with the extracted integ3 as drawn. The table compares them with the CI settings of the same netlist, run at tt at 07:22 UTC.

.. list-table::
   :header-rows: 1

   * - Run
     - gain_20k_db
     - gain_5k_db
     - atten_40k_db
     - hd3_dbc
     - hd3_v2_dbc
   * - CI timing
     - -3.0102
     - 0.0027
     - 18.054
     - -105.67
     - -101.55
   * - adc_early
     - -3.0102
     - 0.0027
     - 18.054
     - -105.35
     - -101.22
   * - adc_late
     - -3.0087
     - 0.0039
     - 18.054
     - -108.16
     - -101.90

HD3 moves by less than 3 dB and stays about 40 dB inside the limit, and the gains do not move at the printed precision. The first adc_late tones run, with the 20 ns maximum step of the benches and Magic's extraction with separate fingers, stopped at 75.78 us with "timestep too small" at iref, so it was run again with a 10 ns maximum step and the merged extraction.

3 Crossings
===========

The shortest bench of each block was run at five crossings of the specification's ranges, outside the four sign-off corners. The corners, figures and misses are in doc/notes/crossings.md.

4 HD3 over mismatch at the cold corners
=======================================

The hd3 bench was run over eight mismatch samples and the nominal run at each cold corner (DR4), with `signoff sim signoff/morel_ladder.toml hd3 --corner C --samples 8 -j 3`, which is `make hd3-mismatch CORNER=C` on three cores, from 13:04 to about 14:20 UTC on 2026-12-24 in copies of the project with integ3 extracted, while up to eight runs shared the eight cores. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal hd3_dbc
     - Samples with a figure
     - hd3_dbc over the samples
     - Output CM error over the samples
   * - ss_cold
     - -101.74
     - 8 of 8
     - -99.76 to -102.39
     - 2.0 to 17.1 mV
   * - ff_cold
     - -109.09
     - 7 of 8
     - -106.83 to -109.67
     - 4.6 to 19.7 mV

Every figure meets the limit of -66 dBc and the stretch of -80 dBc. Sample 8 at ff_cold gave no figure: its output common mode sat 20.9 mV from the sampled vcm at the ADC instants, and the bench refuses a window beyond 20 mV. The common mode of the nominal runs is 6.9 mV (ss_cold) and 9.9 mV (ff_cold) from vcm, and mismatch of the class-AB OTA and its CMFB adds up to about 10 mV, so the nominal offset leaves too little room at ff_cold. The offset is the difference between vbcm and the cmc level at which ota_ab balances, and it is not trimmed yet. The item stays in signoff/pending as hd3_mismatch_cold with this miss. In five ff_cold samples and three ss_cold samples the V2 samples drifted 1.3 to 1.4 mV between the last periods (limit 1 mV) or sat 25.9 mV from vcm, so hd3_v2_dbc was not measured there. HD3 of V3 is judged apart from V2 since L3.

5 Loops of integ2 over mismatch
===============================

A mismatch sample of the loops bench measures integ3 alone, because no row judges integ2 over mismatch. To see whether integ2 can be measured there, a copy of the bench that measured integ2 in each mismatch sample was run at ss_cold with two samples (`signoff sim signoff/morel_ladder.toml loops --corner ss_cold --samples 2`, 07:14 UTC on 2026-12-24). Sample 1 passed. Sample 2 stopped at the operating-point check of integ2 in p1: the pinned operating point put the output common mode at 1.5098 V, 15.1 mV from the clocked run's 1.5250 V, against the bench's limit of 10 mV.

The pin holds the sense capacitors at the voltage that the clocked run of the same sample showed, so it follows the sample. The summing nodes, though, are pinned across CI2 to the outputs and not to the common mode that they hold in the clocked run. A likely cause, not traced in this run, is that the mismatched folded-cascode OTA turns that difference of input common mode into output common mode. A pin that also follows the summing nodes' clocked common mode is not built, so the item stays in signoff/pending as loops_mismatch_integ2.

6 Frequency response
====================

The response run is `make response CORNER=tt` (benches/variants.py). It is the tones bench with its three tones replaced by 13 tones of 10 mV peak differential each, at bins 1 to 32 of the 128-sample window (5 to 160 kHz), so that one transient gives the transistors' frequency response while the filter stays linear. measure/response.py samples the output at the ADC instants of the tones window, applies the settling checks of measure.spectrum and writes response.csv. The run was made at tt from 13:38 to 13:53 UTC on 2026-12-24 in a copy of the project, with integ3 extracted from the drawn layout (merged fingers), and took 937 s on a machine shared with other runs. The output common mode was 7.5 mV from vcm and the residual after the 13 tones was 0.64 uV rms. The table compares the gains with the ideal sampled-data ladder of the realized capacitor arrays (design/coefficients.py).

.. list-table::
   :header-rows: 1

   * - Frequency (kHz)
     - Transistors (dB)
     - Ideal ladder (dB)
     - Transistors less ideal (dB)
   * - 5
     - 0.0021
     - 0.0013
     - 0.0008
   * - 10
     - -0.0547
     - -0.0584
     - 0.0037
   * - 15
     - -0.7015
     - -0.7008
     - -0.0007
   * - 20
     - -3.0078
     - -3.0105
     - 0.0027
   * - 25
     - -6.8348
     - -6.8265
     - -0.0083
   * - 30
     - -10.9191
     - -10.9134
     - -0.0057
   * - 35
     - -14.6928
     - -14.6831
     - -0.0097
   * - 40
     - -18.0569
     - -18.0435
     - -0.0134
   * - 50
     - -23.7331
     - -23.7150
     - -0.0181
   * - 60
     - -28.3537
     - -28.3386
     - -0.0151
   * - 80
     - -35.5397
     - -35.5347
     - -0.0050
   * - 120
     - -45.2598
     - -45.2477
     - -0.0121
   * - 160
     - -51.5686
     - -51.5324
     - -0.0362

The transistors follow the ideal ladder within 0.02 dB up to 120 kHz and within 0.04 dB at 160 kHz. At 5, 20 and 40 kHz the gains are within 0.003 dB of the tones run of the same netlist at ten times the amplitude (0.0027, -3.0102 and -18.054 dB, tt, 07:22 UTC). doc/data/response_tt.csv is the run's response.csv, from which `make plots` draws doc/response.png.
