=================================
morel-ladder simulation time
=================================

1 Whole-filter benches
======================

The whole filter holds about 300 sg13_hv transistors in the schematic and 332 cap_cmim units in the integrator arrays, and every whole-filter bench simulates the extraction of integ3 with its parallel fingers merged (layout/merge_fingers.py). Each run is one ngspice process on one thread. The agreement bench runs the model's block decks beside its transient, two at a time.

Every bench but startup starts from the filter's running state (doc/notes/filter.md section 6): the supply is up at t = 0, the floating nodes are held in the operating point, and the integrator outputs sit at the steady state of the stimulus in the ideal ladder of the netlist's capacitors. A window opens 20 periods later, once the output common mode has settled, and a least-squares fit of DC, the tones and the ladder's natural modes reads it (measure/spectrum.py). The startup bench keeps its 10 us supply ramp, measures the start-up over 75 us, 1.6 times the slowest settling of 47.7 us (ss_cold), and then overloads the running filter and measures its recovery in the same run. The table gives each bench's run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Window
     - Simulated
   * - tones
     - 5, 20 and 40 kHz, 0.1 V peak differential each
     - periods 20 to 67
     - 106.25 us
   * - hd3
     - 10 kHz, 1 V peak differential
     - periods 20 to 83
     - 131.25 us
   * - agreement
     - 20 kHz, 0.1 V peak differential
     - periods 20 to 51
     - 81.25 us
   * - supply
     - idle
     - 37.5 to 87.5 us
     - 87.5 us
   * - startup
     - supply ramp, idle to 75 us, one 20 kHz cycle from 50 mV to vdd - 50 mV a side, then 20 kHz at 0.1 V
     - start-up to 75 us, recovery periods 112 to 143
     - 225 us

The clock has 2 ns edges, and the ADC's track pulses start 15 ns after the rising edge. The ADC's reset now rises as the clock falls and falls as it rises, where it rose 15 ns after the falling edge before, so its four edges in each period fall on breakpoints that the clock sets anyway.

2 Profile before the changes
============================

Each whole-filter bench of the landed main (commit 8dfec9e) was run once at tt and once at ss_cold with `signoff sim signoff/morel_ladder.toml BENCH --corner C --samples 0`, each in its own copy of the project, from 00:13 to 01:00 UTC on 2026-12-25. The six benches of one corner ran together, each pinned to its own core (the overload bench to two cores, the agreement bench to one core shared by its transient and its model), with the tt set first and the ss_cold set after it, and nothing else ran on the machine. `rusage all` was added after each transient of these copies only. Wall and CPU times come from /usr/bin/time around each `signoff sim`, and the time points from ngspice's rusage. The table gives the figures.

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

AFTER_TABLE

4 The sign-off run
==================

SIGNOFF_RUN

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
RECORDED_RUNS

6 Model and loops benches
=========================

The model bench simulates five small decks (each OTA's static sweep with its .noise, each OTA's slew step, and the switch and resistor noise check) and the clocked and loop decks of the loops bench for each integrator, two ngspice processes at a time. At tt and at the ss_cold header with 125 C it took 200 s and 187 s of wall time, of which the clocked decks of the three integrators take 75 to 111 s each (model/blocks.py, run by hand on 2026-12-24). The sign-off runs the model at 125 C at each of the four corners and again under the planted model fault, and the agreement bench runs it at each corner's own temperature. The clocked decks of the model and of the loops bench still start from a supply ramp and run 48 periods, which is the next lever named in section 4.
