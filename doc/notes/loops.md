# loops bench notes

## 1 Design

The loops bench measures the phase margin of the differential and common-mode loop of each integrator in each clock phase. It is the command `python3 -m measure.loops`, which writes its own decks into the run folder from circuits/integ1.spice, integ2.spice and integ3.spice, the top level circuits/morel_ladder.spice and the whole-filter stimulus benches/stimulus.spice, and runs them with `ngspice -b`, at most two at a time.

Each integrator is rebuilt from its own text. Every element is kept, and its ports are renamed to the nets of the top level. Nets other than the supplies, the bias, the clocks and the integrator's own outputs rest at vcm, because they are driven by the other OTAs or by the source and are quiet at zero input. The script stops with an error when the text lacks exactly one OTA line, one cmfb_sc line on the OTA outputs and control, or one integrating capacitor across each OTA input and output, or when it holds an element that is not one of the known cells.

The other integrators' loads are copied from their own text. From the outputs of the integrator under test, the copy follows every capacitor and every switch that is on in the phase. Switches that are off are kept for their junctions, and their far side is tied to vcm, as are the other integrators' summing and control nodes. integ3 also drives the ADC sampling load of benches/adc_load.spice, tracking in p1 and reset in p2.

The clock ports are held at DC. In p1, p1 and p1e sit at vdd and p1b and p1eb at 0, while p2 and p2e sit at 0 and their complements at vdd. The levels are swapped for p2.

## 2 Loop gain

The loop is broken at each OTA output by a series voltage source between the OTA pin and the output net and a shunt current source into the output net. Four AC sweeps from 1 kHz to 1 GHz inject in turn a voltage and a current, antisymmetric for the differential loop and symmetric for the common-mode loop. The voltage and current return ratios Tv and Ti give the loop gain

T = (Tv Ti - 1) / (Tv + Ti + 2)

after R. D. Middlebrook, "Measurement of loop gain in feedback systems" (1975), and M. Tian et al., "Striving for small-signal stability" (2001). Tv is minus the ratio of the driver-side to the load-side voltage in the voltage run. Ti is the current into the OTA pin over the current into the load in the current run.

The margin is read at every 0 dB crossing as 180 deg less the magnitude of the unwrapped phase, and the smallest is kept. A loop whose phase at 1 kHz lies above +90 deg is positive feedback, and its phase is counted beyond -180 deg so that it reads a negative margin. A sweep without a crossing fails. measure/test_loops.py checks the formula on a differential transconductor loop solved by nodal analysis and on a single-stage circuit in ngspice, and the margin on two-pole loops of known margin.

## 3 Operating point

The summing nodes and the CMFB control node see only capacitors and open switches, so they float at DC. Each case pins them with elements that are shorts at DC and open at crossover:

- 1 MH across each integrating capacitor.
- 1 MH from cmc to the output common mode less the settled voltage of the sense capacitors. That voltage is vcm - vbcm, which the refresh capacitors carry, plus the deviation that the clocked run shows in the same phase.

The pin of the sense capacitors acts on the output common mode alone. Two pins, one on each sense capacitor, also fix the differential output at DC, while the pins across the integrating capacitors hold the OTA inputs equal, so the OTA offset has nowhere to go, and the ota_ab would drive its first stage to a rail. The pin follows vcm - vbcm through controlled sources during the iterations, because a fixed voltage lets cmc wander from vbn while the bias generator converges, and the ota_ab operating point then fails at ss_cold.

A clocked run of the same integrator copy, without the probes and pins, gives the settled state. Its clock generator is driven as in the whole-filter stimulus, and its inputs rest at vcm. It lasts 16 periods, and the OTA outputs are sampled 5 ns before the falling edge of each phase in the last period. The state of the OTA, the bias generator and the floating nodes at that instant is the starting guess of each loop case, which otherwise fell into the zero-current state of the bias generator.

The run starts from the running state, as the whole-filter benches do (doc/notes/filter.md sections 6 to 8). The supply is up at t = 0, and the operating point holds the summing nodes and the outputs at vdd/2, cmc at vbcm, the class-AB output gates at the levels of their replicas (xota.rp for xota.gpp and xota.gpn, xota.rn for xota.gnp and xota.gnn), the clock phases at their p2 levels and, for integ3, the ADC capacitors at vref. vbcm and the replica levels are read from a first operating point of the same deck (tran 1n 1n), and the deck is then reset with them (alterparam), so nothing is taken from another run. `.option noopiter` goes straight to gmin stepping, which the whole filter needs at ss_cold. The holds are released at t = 0, the end of a p2, when the refresh capacitors hang between held nodes. The run fails on ngspice's note of a transient operating point and on a hold of a node that does not exist, which ngspice reports only as a warning.

Until then the run powered up from zero with the supply ramped over 5 us and lasted 48 periods, because an operating point held by initial conditions had not converged for the ota_ab at ss_cold and ff_cold. With the holds and the option of the whole filter it converges at the four corners and in the mismatch samples at ss_cold, and no run fell back to a transient operating point.

The held state lies within a few millivolts of the settled one. vcm is vdd/2, and the sense capacitors start at vdd/2 - vbcm, which differs from their settled voltage by the charge injection of the switches alone (the sense figures of section 4). The output common mode starts 0.1 to 6.2 mV from its value at the end of the run and loses about a quarter of the difference each period. integ2 starts furthest from its end value and settles slowest, most so at ss_cold. The table gives the largest change over the last 5 periods, the check of the table below, of the ss_cold run of 48 periods from the running state (loops bench, 07:14 to 07:18 UTC on 2026-12-25), had it stopped after N periods.

| Periods N | 10 | 12 | 14 | 16 | 20 |
|---|---|---|---|---|---|
| integ1 | 0.15 mV | 0.12 mV | 0.08 mV | 0.05 mV | 0.02 mV |
| integ2 | 1.15 mV | 0.70 mV | 0.42 mV | 0.26 mV | 0.09 mV |
| integ3 | 0.08 mV | 0.08 mV | 0.08 mV | 0.05 mV | 0.01 mV |

16 periods keep the change within 0.31 mV, under a third of the 1 mV limit, at every corner and in the mismatch samples below, where 12 and 14 periods would leave integ2 at ss_cold at 0.70 and 0.42 mV. After 48 periods, the state that this run sampled agreed with that of the 48-period ramp run at the same corner (pristine copy of cc9f700, 07:21 to 07:26 UTC) within 0.02 mV on every net, the summing nodes included, so both runs settle to the same state.

The runs below, each one `signoff sim signoff/morel_ladder.toml BENCH --corner C` with SETTLE_PERIODS = 16 on 2026-12-25, with `--samples 0` but for the last, which ran `--samples 8`, gave the largest change over the last 5 periods of any integrator in either phase, and the largest start of the common mode from its end value. Each passed every check of the table below.

| Bench | Corner | UTC | Largest change over the last 5 periods | Largest start from the end value |
|---|---|---|---|---|
| loops | tt | 07:26 to 07:29 | 0.16 mV, integ2 in p2 | 4.8 mV, integ2 in p2 |
| loops | ss_cold | 07:29 to 07:31 | 0.26 mV, integ2 in p2 | 4.4 mV, integ2 in p2 |
| loops | ff_cold | 07:31 to 07:33 | 0.13 mV, integ2 in p2 | 6.2 mV, integ2 in p2 |
| loops | ss_hot | 07:31 to 07:33 | 0.11 mV, integ2 in p2 | 3.4 mV, integ2 in p2 |
| model | tt at 125 C | 07:26 to 07:29 | 0.10 mV, integ2 in p2 | 4.3 mV, integ2 in p2 |
| model | ss_cold at 125 C | 07:29 to 07:31 | 0.11 mV, integ2 in p2 | 3.4 mV, integ2 in p2 |
| loops, 8 mismatch samples, integ3 alone | ss_cold | 07:38 to 07:46 | 0.31 mV, sample 6 in p1 | 12.3 mV, sample 4 in p1 |

The mismatch samples start further from their end value, as each sample's offsets move the settled state away from the held one, but integ3 settles faster than integ2. They read pm_int3_dm_deg from 78.41 to 79.29 deg and iq_int3_ua from 52.98 to 57.29 uA. They were not run with the ramp for comparison, and no mismatch samples were run at ff_cold.

The figures did not move. Against the 48-period ramp runs of a pristine copy of cc9f700 at the same corner (loops and model at tt from 07:07 UTC, at ss_cold from 07:21 UTC, loops at ff_cold and ss_hot from 07:33 UTC), every phase margin agreed within 0.0002 deg, every crossover within 0.0002 MHz and iq_int3_ua within 0.0001 uA. ocm moved by at most 0.04 mV and sense by at most 0.09 mV, both at integ2. The model bench's figures, noise_uvrms and the gains among them, agreed to the last printed digit but for 0.0001 in noise_int1_uvrms and fc_int1_p1_mhz at ss_cold. The loops bench took 110 s at tt and 107 s at ss_cold against 214 s and 283 s, and the model bench 124 s and 114 s against 204 s and 276 s, on a machine shared with other work.

The clocked run integrates by gear at trtol 20, where it used ngspice's own trtol of 7. It reads only a settled state, to a fraction of a millivolt, and the clocked decks had become the largest part of the loops and model benches (44.6, 32.0 and 47.6 s of integ1, integ2 and integ3 at tt and 125 C against under 12 s for every other deck, run one at a time from about 14:30 UTC on 2026-12-25). The 16-period clocked deck of integ3 from that model run took these Newton iterations and CPU times, four at once on a machine that eight other runs shared (14:34 to 14:36 UTC), and moved every sampled state by at most the figure given against gear at trtol 7: gear at trtol 7, 47,414 and 56.6 s; gear at trtol 14, 38,828, 43.8 s and 0.026 mV; gear at trtol 20, 35,639, 42.2 s and 0.058 mV; the trapezoidal rule at trtol 20, 28,616, 34.1 s and 0.194 mV.

The trapezoidal rule was tried first. At tt and ss_cold it left every figure of the loops and model benches where gear at trtol 7 put them (phase margins within 0.001 deg, ocm within 0.061 mV), but in the clean-clone trial of 325d300 (doc/simulation_time.rst section 9) the clocked deck of integ1 stopped at ff_cold, in the loops bench and in the agreement bench's model at -40 C, with "timestep too small" at iref 21.9 us into the run, and those rows gave no figure (doc/notes/filter.md section 17). Gear at trtol 20 was then run in a copy of the change (`signoff sim signoff/morel_ladder.toml BENCH --corner C`, 15:31 to 15:39 UTC on 2026-12-25): the loops bench at all four corners, the model bench at all four corners, the agreement bench at ff_cold and the loops bench with `--samples 8` at ss_cold and ff_cold. Every run passed every check of the table below. Against gear at trtol 7 in a copy of commit deb3b46 (14:54 to 14:58 UTC), at tt and ss_cold, every phase margin agreed within 0.001 deg, every crossover within 0.001 MHz, iq_int3_ua within 0.001 uA and ocm within 0.015 mV, and the model bench's figures to the last printed digit. The mismatch samples read pm_int3_dm_deg from 78.41 to 79.29 deg at ss_cold, as above, and from 76.05 to 76.98 deg at ff_cold. The loops bench took 142.7 and 141.6 s of CPU at tt and ss_cold at trtol 7 and 92.3 and 94.6 s at trtol 20, the model bench 160.3 and 138.0 s at trtol 7 and 130.0 and 127.5 s at trtol 20.

The checks below make a case fail, with no figure printed.

| Check | Limit |
|---|---|
| Clocked common mode, change over the last 5 periods | 1 mV |
| Operating-point output common mode against the clocked sample of the same phase | 10 mV |
| Operating point found only by a transient run | none allowed |
| Hold of a node that does not exist, or a transient operating point, in the clocked run | none allowed |
| Unity-gain crossing in the sweep | at least one |
| ngspice error, abort, missing or garbled output | none allowed |

## 4 Figures

The bench prints the figures in the table below. INT is int1, int2 or int3, LOOP is dm or cm, and PHASE is p1 or p2.

| Figure | Meaning |
|---|---|
| pm_INT_LOOP_deg | phase margin, worst of both phases |
| pm_INT_LOOP_PHASE_deg | phase margin in one phase |
| fc_INT_LOOP_PHASE_mhz | crossover frequency |
| iq_int3_ua | quiescent current of both ota_ab output stages, p1 operating point |
| ocm_INT_PHASE_mv | operating-point output common mode less the clocked sample |
| sense_INT_PHASE_mv | settled sense-capacitor voltage less vcm - vbcm |

## 5 Results

The figures below were printed by `signoff sim` runs of the loops bench on the schematic, without mismatch. A run writes build/signoff/loops.sim.loops/spec/loops/CORNER, which the next run empties, so the three runs are kept in build/scratch/loops_run_CORNER. A run took about 4 minutes then, and takes about 2 minutes since its clocked runs start from the running state (section 3). The first table gives the figures that the locked rows judge, each the worse of the two phases, against a limit of 55 deg.

| Figure | tt | ss_cold | ff_cold | Unit |
|---|---|---|---|---|
| pm_int1_dm_deg | 86.3 | 88.5 | 82.9 | deg |
| pm_int1_cm_deg | 96.1 | 94.9 | 95.3 | deg |
| pm_int2_dm_deg | 68.1 | 68.8 | 66.0 | deg |
| pm_int2_cm_deg | 85.2 | 85.7 | 84.4 | deg |
| pm_int3_dm_deg | 76.7 | 79.8 | 77.5 | deg |
| pm_int3_cm_deg | 72.7 | 73.6 | 70.0 | deg |
| iq_int3_ua | 57.3 | 55.3 | 58.7 | uA |

The second table gives the margin and crossover of each loop in each phase. Each integrator's differential loop is fastest in its hold phase, where its feedback factor is near one and the load is light, and the undamped integ2 in p2 has the least margin.

| Loop | Phase | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| int1 dm | p1 | 86.3 deg, 28.5 MHz | 88.5 deg, 30.3 MHz | 82.9 deg, 35.3 MHz |
| int1 dm | p2 | 102.7 deg, 6.41 MHz | 107.3 deg, 6.91 MHz | 97.4 deg, 8.10 MHz |
| int1 cm | p1 | 96.1 deg, 4.39 MHz | 96.2 deg, 4.43 MHz | 95.3 deg, 5.46 MHz |
| int1 cm | p2 | 96.4 deg, 2.00 MHz | 94.9 deg, 2.01 MHz | 95.9 deg, 2.50 MHz |
| int2 dm | p1 | 98.5 deg, 6.41 MHz | 101.9 deg, 6.77 MHz | 94.5 deg, 8.21 MHz |
| int2 dm | p2 | 68.1 deg, 51.9 MHz | 68.8 deg, 54.4 MHz | 66.0 deg, 64.6 MHz |
| int2 cm | p1 | 96.9 deg, 1.82 MHz | 95.0 deg, 1.84 MHz | 96.4 deg, 2.27 MHz |
| int2 cm | p2 | 85.2 deg, 18.1 MHz | 85.7 deg, 18.8 MHz | 84.4 deg, 21.8 MHz |
| int3 dm | p1 | 76.7 deg, 3.71 MHz | 79.8 deg, 3.68 MHz | 77.5 deg, 4.71 MHz |
| int3 dm | p2 | 80.9 deg, 2.90 MHz | 83.8 deg, 2.88 MHz | 81.0 deg, 3.68 MHz |
| int3 cm | p1 | 72.7 deg, 2.22 MHz | 73.6 deg, 2.37 MHz | 70.0 deg, 2.96 MHz |
| int3 cm | p2 | 74.8 deg, 2.22 MHz | 75.8 deg, 2.37 MHz | 72.2 deg, 2.96 MHz |

The operating-point common mode agreed with the clocked samples within 0.5 mV in every case. The sense capacitors settled 3.5 to 9.8 mV above vcm - vbcm in the refresh phase of their CMFB and within 1.3 mV of it in the share phase, so the pin takes the clocked value in each phase. The mismatch rows were not run through signoff. One sample at ss_cold, run as signoff runs it with the kit's mismatch libraries and seed 3, read pm_int3_dm_deg = 79.9 deg and iq_int3_ua = 55.2 uA, with every check passed.

## 6 Step-response cross-check

One case in each phase was compared with a small step in the clocked circuit at tt. The cases are the differential loop of integ3 in p1 and that of integ2 in p2, which has the least margin. The clocked deck of the bench, run for 40 periods, had a 7 x 7 um cap_cmim from each output to a bench source. The sources stepped by +0.1 V and -0.1 V within 0.2 ns in the middle of the phase in the last period, and the same run without the step was subtracted.

A charge step at the outputs decays as the step response of 1/(1 + T), so its undershoot below zero is the overshoot of the closed loop. The prediction is the impulse response of the closed-loop differential output impedance from the bench's own current-injection sweep, times the injected charge of 7.5 fC a side. The table compares both.

| Case | Margin, crossover | Source | Peak | Undershoot | Decay to 10% | Within 1% |
|---|---|---|---|---|---|---|
| int3 dm, p1 | 76.7 deg, 3.71 MHz | transient | 10.9 mV | 3.0% | 4.1 ns | 75 ns |
| int3 dm, p1 | 76.7 deg, 3.71 MHz | AC sweep | 11.6 mV | 2.7% | 3.6 ns | 74 ns |
| int2 dm, p2 | 68.1 deg, 51.9 MHz | transient | 16.8 mV | 1.2% | 5.7 ns | 11 ns |
| int2 dm, p2 | 68.1 deg, 51.9 MHz | AC sweep | 18.5 mV | 0.9% | 5.1 ns | 6.9 ns |

The ringing of the transient agrees with the sweep within 0.3% of the peak, so the clocked circuit behaves as the loop gain that gave the margins. The transient peaks are 6 to 9% lower because the injection capacitors add 75 fF to each output, which the sweep does not include. The runs are in build/scratch/loops_step/runs, written by the script step.py in that folder from the deck functions of measure/loops.py, and are not part of CI.

A first attempt stepped the summing nodes instead. In the hold phase the integrating capacitor couples most of that charge straight to the lightly loaded outputs, and the feedthrough hid the loop response, so the outputs were stepped.

## 7 Limits of the method

Each integrator is measured alone, with the other integrators' outputs and summing nodes at vcm. Their OTAs hold those nodes at a low impedance near crossover, and the far side of each load branch is tied to the same node in the real filter. The vcm node itself is loaded by the bench's loads alone, not by every branch of the filter.

The inputs rest at vcm. At ss_cold and ss_hot, the filter's input common mode vcm_in is 150 mV above vcm, which by charge balance shifts the summing nodes of integ1 by about 60 mV in the filter. The bench leaves this out, so that the pinned and clocked states agree.

Mismatch draws follow the order of the devices in a deck. The loop and clocked decks of one integrator list the same devices in the same order, with the clock generator last, so that they share the draws of a sample. The expanded decks of integ3 at ss_cold with seed 3 showed equal draws for every device compared, in the bias generator, the OTA and the switches. The clocked deck is parsed twice, since it is reset after its first operating point (section 3). A deck of two equal sg13_hv_nmos with the kit's mismatch library and seed 3 read the same drain currents, each different from the other, before and after alterparam and reset (07:09 UTC on 2026-12-25), so the reset draws again what the first parse drew.

## 8 Mismatch samples

In the first whole sign-off run, 4 of the 16 mismatch samples stopped at the operating-point check of integ2 in p1, whose output common mode read 13.4 to 29.4 mV from the clocked run against the 10 mV limit (ss_cold samples 2, 4 and 5, ff_cold sample 4). The pin of the sense capacitors takes its deviation from the clocked run without mismatch in mind, and that is not mended yet. No row judges integ2 over mismatch, so a mismatch sample now measures integ3 alone, which the row pm_int3_mismatch judges and which also saves about two thirds of the run time. The 12 samples that ran read pm_int3_dm_deg from 77.5 to 80.4 deg and iq_int3_ua from 55.2 to 63.1 uA. The integ2 finding stays on the pending list as loops_mismatch_integ2.

## 9 The CMFB reference off the fixed nets

After the CMFBs moved to their own reference vbcm, the first loops run at tt stopped at integ1 in p1: the operating-point common mode read 0.8438 V against 0.8057 V in the clocked run, both far below vcm. The bench passes every net that is not a supply, bias, clock or driven output to its quiet net, vcm, and vbcm was not yet among the fixed nets. The CMFB reference therefore sat at vcm and regulated the outputs to vbn's level. vbcm is now a fixed net, and measure/test_loops.py checks that each integrator's CMFB line reaches the deck with vbcm.
