# morel-ladder datasheet

Third-order switched-capacitor Butterworth lowpass, 20 kHz, for IHP SG13G2

## 1 Description

morel-ladder is a fully differential third-order switched-capacitor lowpass filter with a Butterworth response and a 20.0 kHz corner at a 640 kHz clock. It is the anti-alias and channel filter ahead of a sigma-delta ADC that samples at the same clock, and its output is valid at the falling clock edge, where the ADC samples it. Three bottom-plate LDI integrators realize a doubly terminated ladder, so the response is set by capacitor ratios and the clock alone. The last integrator uses a class-AB OTA, which keeps HD3 below -101 dBc at 2 Vpp differential output at every corner of the sign-off. The IP uses only sg13_hv transistors, kit resistors and cap_cmim capacitors, and runs from one 3.0 to 3.6 V supply over -40 to 125 C.

Features:

- 20.0 kHz corner (-3.01 dB), 18 dB of attenuation at 40 kHz, 0 dB passband gain
- HD3 of -102.1 dBc at worst over the corners at 2 Vpp differential output, 10 kHz (CI 15:39)
- 257 uA from 3.3 V with the clock running (CI 15:39)
- the last integrator drawn and simulated from its extraction
- back within 1 mV of its steady response 83 to 85 clock periods after one 20 kHz cycle from 50 mV to vdd - 50 mV on each input, as soon as the ideal ladder (CI 15:39)

## 2 Block diagram

The filter is three integrators in a loop, a clock generator, and a bias generator that also makes the mid-supply reference vcm.

```
            1 kOhm/side
 inp,inn --/\/\--+      +-----------+  V1   +-----------+  V2   +-----------+  V3
                 +----->| integ1    |------>| integ2    |------>| integ3    |---+--> outp,outn
                        | OTA1  FC  |<------| OTA2  FC  |<------| OTA3  AB  |   |
                        | damped    |  V2   |           |  V3   | damped    |  2 pF/side
                        +-----------+       +-----------+       +-----------+  ADC sampling
   clk  --> clkgen --> p1 p1e p2 p2e and complements, to every switch
   iref --> bias   --> vbn vbnc vbp vbpc to every OTA, vbcm vcm to every CMFB and switch
```

## 3 Pins

The table lists the pins of the top cell morel_ladder.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| inp, inn | input | differential input, sampled on p1 (clk high) |
| outp, outn | output | differential output, held while clk is high and valid at its falling edge |
| clk | input | 640 kHz clock, full swing, p1 follows its high half |
| iref | input | 10 uA reference current into the chip |

## 4 Operating conditions

The table gives the conditions under which the characteristics of section 5 hold. The corners of the sign-off are tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with resistors, capacitors and bipolar devices at the worst or best case that goes with each.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 640 | | kHz |
| Clock edges | | 2 | | ns |
| Reference current iref | | 10 | | uA |
| Input common mode | | 1.65 | | V |
| Source resistance, each side | | 1 | | kOhm |
| ADC sampling capacitance, each side | | 2 | | pF |
| Output swing, differential | | | 2.4 | Vpp |

## 5 Electrical characteristics

The table gives each row of the specification with its limit, the typical figure at tt and the worst figure over the corners, each with the run that made it and whether it comes from the schematic, the extracted integ3, or the model. "CI 10:00" is the clean-clone sign-off run started at 10:00 UTC on 2026-12-24, whose whole-filter benches with the extracted integ3 had finished when it was stopped. "Sign-off 00:57" is the first complete `signoff run`, which ended at 00:57 UTC on 2026-12-24 with every block from its schematic. "tt runs" are `signoff sim signoff/morel_ladder.toml BENCH --corner tt` from 07:22 to 07:48 UTC on 2026-12-24 with the extracted integ3. "Model 15:21" is the model bench at the four corners with 125 C (`signoff sim`), "CI 15:38" the clean-clone CI run of commit 32f8add started at 15:38 UTC on 2026-12-24, "CI 02:20" the clean-clone CI run of commit 47b073c started at 02:20 UTC on 2026-12-25, whose whole-filter benches start from the running state (doc/notes/filter.md section 6), "CI 08:14" the clean-clone CI run of commit 5e6f645 started at 08:14 UTC on 2026-12-25, with the measurement windows of doc/notes/filter.md sections 13 to 15, "CI 13:04" the clean-clone CI run of commit d55f5bb started at 13:04 UTC on 2026-12-25, with the overload in the tones run (doc/notes/filter.md section 16), and "CI 15:39" the clean-clone CI run of commit ae8aae2 started at 15:39 UTC on 2026-12-25, which took 29.97 minutes, with the simulator settings and the merged unit transistors of doc/simulation_time.rst section 9.

| Row | Limit | Typical (tt) | Worst | Source and run |
|---|---|---|---|---|
| Gain at 20.0 kHz | -3.25 to -2.75 dB | -3.0112 dB | -3.0117 dB (ff_cold) | extracted; CI 15:39 |
| Gain at 20.0 kHz, 8 mismatch samples at tt | -3.25 to -2.75 dB | | -3.0159 dB | extracted; CI 15:39 |
| Gain at 5 kHz | -0.15 to 0.15 dB | 0.003 dB | 0.003 dB (ss_hot) | extracted; CI 15:39 |
| Attenuation at 40 kHz | at least 17 dB | 18.05 dB | 18.05 dB (ss_cold) | extracted; CI 15:39 |
| HD3, 10 kHz at 2 Vpp differential output | at most -66 dBc (stretch -80 dBc) | -105.2 dBc | -102.1 dBc (ss_cold) | extracted; CI 15:39 |
| HD3, 8 mismatch samples at ss_cold and ff_cold | at most -66 dBc | | -99.8 dBc (ss_cold), one ff_cold sample without a figure | extracted; doc/open_runs.rst section 4 |
| In-band output noise to 20 kHz at 125 C | at most 90 uVrms (stretch 50 uVrms) | 82.7 uVrms | 84.4 uVrms (ff_cold, low MIM) | model, estimate; CI 15:39 |
| Model gain at 20.0 kHz against the transistors | at most 0.13 dB | 0.0014 dB | 0.0019 dB (ff_cold) | model and extracted; CI 15:39 |
| Phase margin, integ1, differential and common mode | at least 55 deg | | 82.9 and 90.7 deg (ff_cold) | loops rebuilt from the schematic; CI 15:39 |
| Phase margin, integ2, differential and common mode | at least 55 deg | | 66.2 and 84.5 deg (ff_cold) | loops rebuilt from the schematic; CI 15:39 |
| Phase margin, integ3, differential and common mode | at least 55 deg | 75.8 deg (differential) | 74.8 (ss_hot) and 72.2 deg (ff_cold) | loops with extracted net loads; CI 15:39 |
| Supply current, 3.3 V, 27 C, clocked | at most 300 uA | 256.9 uA | | extracted; CI 15:39 |
| Start-up settling from a 10 us supply ramp | at most 200 us | 41.4 us | 47.7 us (ss_cold) | extracted; CI 15:39 |
| Periods from the end of one 20 kHz cycle with each input from 50 mV to vdd - 50 mV until the output stays within 1 mV of its steady response | at most 107, the ideal ladder's 91 from rail-to-rail states and a margin of 16 | 84 | 85 (ff_cold) | extracted; CI 15:39 |
| 20 kHz gain over the last 32 of the 115 periods after the same overload | at most 0.05 dB from the ideal ladder | 0.0026 dB | 0.0031 dB (ff_cold) | extracted; CI 15:39 |

Every row above was judged by CI 15:39, which ended SIGNOFF PASS. README.md holds the whole table. The project's own rows on the blocks (clock non-overlap and early lead, switch on-resistance, bias start-up, the cmc polarity of both OTAs, the class-AB settling and quiescent current, and integ3's DC gain against its capacitor ratio) are listed in README.md.

## 6 Typical curves

The plots are made by `make plots` (doc/plots.py) from the runs' own outputs in doc/data/.

Frequency response at tt from 13 small tones at once (`make response`, 13:38 UTC on 2026-12-24, extracted integ3) against the ideal sampled-data ladder of the drawn capacitor ratios. The transistors follow it within 0.02 dB to 120 kHz.

![Frequency response](response.png)

Output spectrum at tt for a 10 kHz tone at 2 Vpp differential output, one period of 64 samples at the ADC instants (tt runs, hd3, extracted integ3). The bench itself reads HD3 from two periods with every harmonic in its fit, -105.0 dBc at tt in CI 15:39.

![HD3 spectrum](hd3_spectrum.png)

Output noise density at ff_cold and 125 C, where the MIM is at its low corner, from the model (model 15:21, estimate): kT/C of each integrator's branches, folded OTA thermal noise, and OTA flicker noise in band. The in-band total to 20 kHz is 84.4 uVrms, of which 59.9 uVrms is kT/C, 39.8 uVrms folded OTA thermal noise and 44.1 uVrms flicker noise integrated from 1 Hz.

![Noise estimate](noise.png)

Start-up at tt: the supply ramps from zero in 10 us with the clock running and the inputs at vcm (tt runs, startup, extracted integ3). The output common mode is within 20 mV of vcm and the differential output within 10 mV of zero from 41.4 us on.

![Start-up](startup.png)

Layout of integ3, 374 x 361 um (layout/integ3.py, picture by layout/plot_integ3.py).

![integ3 layout](integ3_layout.png)

## 7 Application notes

**ADC sampling window.** The output is held while clk is high (p1) and changes while clk is low (p2). The ADC should track from at least 15 ns after the rising clock edge, when p2 has fallen at every corner, and sample at the falling edge. The windows from 12 ns after the rising edge and to 7 ns after the falling edge were run at tt and moved the 20 kHz gain by at most 0.0015 dB and HD3 by at most 0.3 dB (doc/open_runs.rst section 2). The benches reset the ADC's capacitors to mid-supply while the clock is low, with the reset's edges on the clock's own.

**Clock.** The clock must be full swing with edges near 2 ns. The clock generator makes the non-overlapping phases itself, with a gap of at least 3.6 ns and an early-phase lead of at least 3.4 ns at every corner. A different clock frequency scales the corner with it.

**Input common mode.** The benches drive the input at 1.65 V common mode through 1 kOhm a side. The input capacitors are switched to vcm, so the input common mode is rejected, but the first integrator's summing nodes move by about 0.4 times the difference between the input common mode and vcm.

**Overload and recovery.** One 20 kHz cycle that drives each input from 50 mV to vdd - 50 mV about vdd/2, in opposite phases, clips the integrators of the running filter; the bench applies it after the tones window of its tones run at each corner. The differential output is back within 1 mV of its steady response to the signal that follows 83 to 85 clock periods after the overload's end over the four corners, the same as the ideal ladder of the drawn capacitors, whose own modes ring down that long from this overload. Over the last 32 of the 115 periods after the overload the 20 kHz gain is within 0.0023 to 0.0031 dB of the ideal ladder. From the overload's start to 115 periods after its end, vcm moves at the sampling instants by up to 5.7 mV at tt and 11.1 mV at ss_cold, vbcm by up to 3.5 mV and vbn by up to 0.27 mV over the four corners (rows overload_recovery_time and overload_recovery, CI 15:39).

**Start-up.** The filter needs no reset. The common-mode loops start from any state in about 25 clock periods, and the output settles 39.8 to 47.7 us after the supply ramp starts, over the four corners (CI 15:39). A filter that settles later is still read by the startup bench up to 212 us.

## 8 Not met and not modelled

The table names what is not met, as signoff/pending holds it.

| Item | Status |
|---|---|
| HD3 over mismatch at the cold corners | one of 16 samples gave no figure: its output common mode sat 20.9 mV from vcm, beyond the bench's 20 mV window (doc/open_runs.rst section 4) |
| Loops of integ2 in a mismatch sample | a mismatch sample measures integ3 alone, because the pin of integ2's operating point does not follow the sample (doc/open_runs.rst section 5) |
| Wide-line spacing in the kit's DRC deck | the deck misses two cases of the wide-line rules on the project's test cases; the project's own rule script stands in on integ3 |
| Gain window after the overload | 1 mV at 3 or 7 kHz, neither fitted nor a mode of the ladder, passes the 32-sample window and moves the gain by up to 0.02 dB (doc/notes/filter.md section 16) |
| Noise, stretch | 84.4 uVrms against the stretch of 50 uVrms; printed, gates nothing |

The kit's MIM model has no voltage coefficient, so capacitor distortion is not simulated. Charge injection and clock feedthrough are in the transistor runs but not in the model. The noise is an estimate from the model, because ngspice has no periodic noise analysis.
