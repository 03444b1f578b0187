=================================
morel-ladder runs outside CI
=================================

These runs are too long for CI or were asked for once before the corners count as closed. Each is a make target, and each figure below names the run that made it. Runs that were not made are listed as such.

1 Convergence of HD3
====================

The convergence run of hd3 (DR9) is `make variant VARIANT=convergence_hd3`: full amplitude, reltol 1e-5, a 5 ns print step and a 10 ns maximum step. It was started at tt at 07:39 UTC on 2026-12-24 with the drawn integ3 and stopped unfinished at 09:35, when the machine was cleared for CI, after it had shared the eight cores with up to 25 other runs. An earlier start on the second floor plan was stopped the same way. No figure was measured, and the item stays in signoff/pending as convergence_hd3.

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

`make hd3-mismatch CORNER=ss_cold` and `CORNER=ff_cold` were started at 07:58 UTC on 2026-12-24 with the drawn integ3, eight samples and the nominal run at each corner, while up to 25 runs shared the eight cores. Each run passed the bench's 50-minute time-out, which was set for a machine with one run a core, and 15 of the 16 samples and both nominal runs gave no figure. The one sample that finished is not reported apart. The item stays in signoff/pending as hd3_mismatch_cold, to be run on a free machine.

5 Loops of integ2 over mismatch
===============================

A mismatch sample of the loops bench measures integ3 alone, because no row judges integ2 over mismatch. To see whether integ2 can be measured there, a copy of the bench that measured integ2 in each mismatch sample was run at ss_cold with two samples (`signoff sim signoff/morel_ladder.toml loops --corner ss_cold --samples 2`, 07:14 UTC on 2026-12-24). Sample 1 passed. Sample 2 stopped at the operating-point check of integ2 in p1: the pinned operating point put the output common mode at 1.5098 V, 15.1 mV from the clocked run's 1.5250 V, against the bench's limit of 10 mV.

The pin holds the sense capacitors at the voltage that the clocked run of the same sample showed, so it follows the sample. The summing nodes, though, are pinned across CI2 to the outputs and not to the common mode that they hold in the clocked run. A likely cause, not traced in this run, is that the mismatched folded-cascode OTA turns that difference of input common mode into output common mode. A pin that also follows the summing nodes' clocked common mode is not built, so the item stays in signoff/pending as loops_mismatch_integ2.
