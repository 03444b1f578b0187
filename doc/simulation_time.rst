=================================
morel-ladder simulation time
=================================

1 Whole-filter benches
======================

The whole filter holds about 300 sg13_hv transistors in the schematic and 332 cap_cmim units in the integrator arrays. Every whole-filter bench is one ngspice process on one core, except the overload bench, which runs its overload and its reference tones side by side on two. Since integ3 is drawn, the filter simulates its extraction. Magic gives every finger of a transistor as its own device, 234 devices where the schematic has 81, and layout/merge_fingers.py writes each set of parallel fingers back as one device with its widths, junction areas and perimeters summed. The two netlists give the same output to 0.1 mV on the 20-period slice.

1.1 Time points of the slice
----------------------------

The 20-period slice (`make slice`, 31.25 us, reltol 1e-4, gear) was timed alone on the machine with the schematic integ3 and a 100 ns maximum step, and later with the extracted integ3 and a 20 ns maximum step while other runs shared the cores. The table gives ngspice's rusage figures.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Time points
     - Accepted
     - Rejected
     - Iterations
   * - tt, schematic integ3, 100 ns, alone
     - 96.9 s
     - 16,879
     - 12,351
     - 4,528
     - 58,865
   * - ss_cold, schematic integ3, 100 ns, alone
     - 74.6 s
     - 17,084
     - 12,527
     - 4,557
     - 59,228
   * - tt, Magic's extraction of integ3, 20 ns, shared
     - 148.3 s
     - 17,166
     -
     -
     -
   * - tt, merged extraction of integ3, 20 ns, shared
     - 86.3 s
     -
     -
     -
     -

The count of time points hardly moves between the runs. About twelve source edges fall in every period (the clock and the ADC's track and reset pulses with their complements), and each edge forces small steps, so the cost lies in the points that the edges demand and in device evaluation, which the merged fingers cut.

1.2 Settings tried on the tones bench
-------------------------------------

Each setting was run once at tt with the schematic integ3 while five to seven other runs shared the eight cores. The table gives the wall time and the 20 kHz gain.

.. list-table::
   :header-rows: 1

   * - Setting
     - Wall time
     - gain_20k_db
     - Kept
   * - reltol 1e-4, 100 ns maximum step
     - 934 s
     - -3.0126
     - no
   * - reltol 1e-4, 20 ns maximum step
     - 958 s
     - -3.0126
     - yes, an overload runs through
   * - reltol 1e-4 to 30 us, then 1e-3 (stop, option, resume), 100 ns
     - 864 s
     - -3.0126
     - no
   * - KLU in place of Sparse 1.3 (slice, earlier record)
     - 117 s against 106 s
     -
     - no

The looser tolerance after start-up saved 7.5% with the same figures to 0.0001 dB. It was not kept, because it was tried at one corner only and the saving is small against a setting that failed in the supply ramp at reltol 1e-3. A first try with `stop when time > 30u` and a window that started at 120 us stopped only at the first saved point after 120 us, so the stop must be set with the run saving from time zero.


2 The sign-off run
==================

With 12 tones runs (four corners and eight mismatch samples), four hd3 runs, four startup runs and one supply run, the whole-filter benches need about 330 core-minutes, which is about 42 minutes on eight cores if they pack perfectly. This is over the plan's 30 minutes and under the 60 minutes that CI allows. The block benches take seconds each. The loops bench is not counted yet. The wall time of the first complete `signoff run` is recorded in section 3.

3 Recorded sign-off runs
========================

The table lists the whole sign-off runs made so far, each on this machine's eight cores.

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

The run took 33 minutes for the first two waves of whole-filter runs (twelve tones and four hd3 runs), about 10 minutes for the twenty runs of the loops bench (four corners and sixteen mismatch samples, each with up to two ngspice processes), and then about 20 minutes for the startup and supply runs, which started last. The first run was over both the 30-minute aim and the 60-minute cap. The clean-clone CI run fits the cap but not the aim, which stands as the item ci_time in signoff/pending. Since that run, mismatch samples of the loops bench measure only the class-AB integrator, which removes about two thirds of their cost.

A clean-clone `bash .ci/run` of the drawn core was started at 10:00 UTC on 2026-12-24 and stopped unfinished when the session ended. Its integ3 sign-off ended SIGNOFF FAIL after 15 minutes, because the own_rules bench did not read $SIGNOFF_NETLIST, which sign-off requires of a command bench, and the planted layout fault could therefore catch nothing. The bench now reads the netlist and counts the ports that have no label in the drawn top cell. The filter's sign-off had not finished when the run was stopped. The landing CI of the same work, with the own_rules mend, passed in 84.4 minutes.

4 Model and agreement benches
=============================

The model bench simulates five small decks (each OTA's static sweep with its .noise, each OTA's slew step, and the switch and resistor noise check) and the clocked and loop decks of the loops bench for each integrator, two ngspice processes at a time. At tt and at the ss_cold header with 125 C it took 200 s and 187 s of wall time, of which the clocked decks of the three integrators take 75 to 111 s each (model/blocks.py, run by hand on 2026-12-24). The sign-off runs the model bench at 125 C at each of the four corners, and again under the planted model fault. The agreement bench runs its own tones transient beside the model: at tt it took about 16 minutes (14:58 to 15:14 UTC on 2026-12-24, `signoff sim signoff/morel_ladder.toml agreement --corner tt`, with up to ten runs sharing the eight cores). The four agreement runs add about 70 core-minutes to the sign-off, and the model runs about 30.
