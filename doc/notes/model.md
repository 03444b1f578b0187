# Model of errors and noise

## 1 Equations

The model solves the ladder by charge conservation at each summing node, one half clock period at a time (model/ladder.py). In the phase in which an integrator delivers, its node obeys

    CI (vs - v) + Cp vs + sum_b Cb (vs - s_b L_b) = CI (vs' - v') + Cp vs' - sum_b Cb s_b L_b'

where v is the output, vs the summing-node voltage, Cp the node's other capacitance, and L_b the left-plate voltage of each branch (its source in the phase in which it samples, vcm otherwise), with s_b = +1 for a straight and -1 for a crossed branch. Primes mark the end of the previous half period. In the other phase only CI and Cp hold charge. The OTA closes each node with vs = -(e1 v + e3 v^3) + vn, so the finite-gain error of Martin and Sedra follows from the equations without a separate correction, and the curvature e3 gives gain-induced HD3 as in Lee and Meyer. Every output that delivers then settles exponentially with the time constant 1 / (2 pi fc) of the loop crossover fc of that phase, for the half period less 11.25 ns, and slews at the OTA's slew rate where its step exceeds SR / (2 pi fc).

The gains come from the steady state of those equations for a complex tone, with the output taken at the end of p1, where the ADC samples. HD3 comes from a time-domain run of the same equations at 10 kHz and 1 V peak differential output, 256 periods to settle and a 64-sample coherent window, once with every OTA's curvature and slewing and once for each OTA alone, which is the attribution of DR8.

## 2 Noise

Each branch adds 4 k T C of differential charge variance per period (kT/C in each phase, on each side), white over 0 to fs/2, and reaches the output through the transfer from its summing node. Each OTA adds a sample of variance S (pi/2) fc at the end of each phase (DR7), with S its white input-referred density from .noise and fc that phase's loop crossover, also white over 0 to fs/2. Flicker noise, flicker_v2 / f, is taken in band without folding, through the transfer of a voltage held over both phases. The in-band noise is integrated from 1 Hz to 20 kHz. Capacitors are taken at the corner's MIM density (DR10), measured on a unit cell at the corner and temperature, and the noise row runs at 125 C. The figure is an estimate, because ngspice has no periodic noise analysis.

## 3 Inputs

The capacitors, phases and polarities come from the netlist that sign-off gives the bench (model/netlist.py), so that the extraction of integ3 counts: every cap_cmim of a branch or CI, with the wiring capacitance beside CI or beside a branch added to it. Each OTA's e1, e3, slew rate and noise come from block runs at the corner, and fc from the loops bench's own decks (model/blocks.py).

## 4 What the model leaves out

The model leaves out the charge injection and clock feedthrough of the switches, the on-resistance of the switches beyond its kT/C, the noise of vcm, vbcm and the bias lines, the ADC's kick in the hold phase of integ3, the capacitors' voltage coefficient (the kit's MIM model has none), and the source resistance ahead of the filter.

## 5 Failures met on the way

The first model run under sign-off (`signoff sim signoff/morel_ladder.toml model --corner tt`, 14:58 UTC on 2026-12-24) stopped at tt with 125 C: the slew deck of ota_ab failed its first time point with "timestep too small" at iref, where an ideal current source fed the bias diode alone. The deck now feeds iref as the whole-filter stimulus does (100 MOhm and 2 pF) and runs with gear and reltol 1e-4. In the runs at the four corners from 15:15 UTC it then still stopped at tt with 125 C in the bias (xbias.pm1), which gmin 1e-10 cured in a hand run of the same deck, while gmin 1e-10 stopped the same deck at ss with 125 C, and at tt with -40 C the operating point was found only by ngspice's transient fallback. No single set of options ran at every corner, so the deck tries three sets in turn (model/blocks.py, SLEW_OPTIONS) and takes the first that runs with a true operating point. The slew rate is read between 10% and 90% of the step, where none of these options moves it.

At ff_cold, at -40 C and at 27 C, the fitted gain of ota_ab came out negative, -2.7e-7 and -1.8e-7 V/V (`signoff sim signoff/morel_ladder.toml model --corner ss_cold,ff_cold,tt --at temp=-40,27`, 15:21 UTC on 2026-12-24). Its gain is beyond 120 dB there, and the input error over the 1 V fit span is below ngspice's vntol of 1 uV, so the slope is noise. The fit now takes 120 dB wherever the slope is smaller than 1e-6 V/V either way, and still fails on a reversed gain beyond that. At 120 dB the finite-gain error of integ3 is below 0.0001 dB.

The netlist reader, run by hand on the ss_cold cells file of the overload run at 13:04 UTC, first counted the 66 fF of extracted wiring between the summing node and the output of integ3 as summing-node load. It lies beside CI3 and now counts as part of it, as wiring beside a branch capacitor counts as part of that branch.

At tt with -40 C, which no row of the model or the agreement bench uses, the slew deck (15:29 UTC run with --at temp=-40,27) of ota_ab finds no operating point with any of the three sets (the bias stops at iref), so the model bench fails there. The sign-off runs the model at 125 C at each corner and the agreement bench at each corner's own temperature, and both ran at those conditions.

The swing figure first required a positive local slope of the input error, which at ff_cold is noise below 1 uV, and it refused the sweep. It now requires the slope's magnitude to be at most that of 60 dB.
