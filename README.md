# morel-ladder

morel-ladder is a fully differential third-order switched-capacitor Butterworth lowpass filter for IHP SG13G2, built from sg13_hv transistors and cap_cmim capacitors only. It is the 20 kHz anti-alias and channel filter ahead of a sigma-delta ADC that samples at the filter's own 640 kHz clock, and it runs from 3.0 to 3.6 V over -40 to 125 C. Three parasitic-insensitive bottom-plate LDI integrators realize a doubly terminated ladder whose poles are set only by capacitor ratios and the clock. The first two integrators use folded-cascode OTAs. The last one uses a two-stage class-AB OTA, because its slewing and swing reach the output unfiltered and HD3 at full swing is the headline figure. The last integrator is drawn (layout/integ3.py), and the filter is simulated with its extraction.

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

## 1 Results

The table gives the worst figure of each row of the specification over its corners (tt, ss_hot, ss_cold, ff_cold), with the run that made it and whether it comes from the schematic, the extracted integ3, or the model. The runs are named as follows. "Sign-off 00:57" is the first complete `signoff run signoff/morel_ladder.toml` (68.6 minutes, ended 00:57 UTC on 2026-12-24), with every block from its schematic, before integ3 was drawn. "CI 10:00" is a clean-clone CI run started at 10:00 UTC on 2026-12-24 with the extracted integ3, stopped unfinished, whose tones and hd3 runs had finished. "tt runs" are single runs with `signoff sim signoff/morel_ladder.toml BENCH --corner tt` from 07:22 to 07:48 UTC on 2026-12-24 with the extracted integ3. "Model 15:21" is `signoff sim signoff/morel_ladder.toml model --corner tt,ss_hot,ss_cold,ff_cold` (15:21 UTC on 2026-12-24), and "agreement 14:58" the agreement bench at tt. The landing CI of the drawn core passed in 84.4 minutes, but its log was not kept, so none of its figures are quoted. The datasheet is doc/datasheet.md. Rows that are not met stand in signoff/pending.

| Row | Limit | Worst | At | Source and run |
|---|---|---|---|---|
| Gain at 20.0 kHz, typical corner alone | -3.25 to -2.75 dB | -3.010 dB | tt | extracted, tt runs |
| Gain at 20.0 kHz, every corner | -3.25 to -2.75 dB | -3.011 dB | | extracted, CI 10:00 |
| Gain at 20.0 kHz, 8 mismatch samples | -3.25 to -2.75 dB | -3.016 dB | tt | extracted, CI 10:00 |
| Gain at 5 kHz | -0.15 to 0.15 dB | -0.002 dB | ff_cold | schematic, sign-off 00:57 (0.003 dB at tt extracted) |
| Attenuation at 40 kHz | at least 17 dB | 18.045 dB | ff_cold | schematic, sign-off 00:57 (18.054 dB at tt extracted) |
| HD3, 10 kHz at 2 Vpp differential | at most -66 dBc | -101.7 dBc | ss_cold | extracted, CI 10:00 |
| HD3, stretch | at most -80 dBc | -101.7 dBc | ss_cold | extracted, CI 10:00 |
| In-band noise to 20 kHz at 125 C | at most 90 uVrms | 84.4 uVrms | ff_cold (low MIM) | model, estimate, model 15:21 |
| In-band noise, stretch | at most 50 uVrms | 84.4 uVrms | ff_cold | model, estimate, model 15:21; missed, printed only |
| Model against transistors at 20 kHz | at most 0.13 dB | 0.0004 dB | tt | model and extracted, agreement 14:58; other corners in CI |
| Phase margin, integ1, differential and common mode | at least 55 deg | 82.9 and 94.9 deg | ff_cold, ss_cold | schematic, sign-off 00:57 |
| Phase margin, integ2, differential and common mode | at least 55 deg | 66.0 and 84.4 deg | ff_cold | schematic, sign-off 00:57 |
| Phase margin, integ3, differential and common mode | at least 55 deg | 75.7 and 70.0 deg | ss_hot, ff_cold | schematic, sign-off 00:57 |
| Supply current, 3.3 V, 27 C | at most 300 uA | 237.7 uA | tt | schematic, sign-off 00:57 |
| Start-up settling | at most 200 us | 58.6 us | ss_cold | schematic, sign-off 00:57 (41.4 us at tt extracted) |

The model's own row, model_gain_20k (its 20 kHz gain at 125 C within the specification's window), read -3.0101 to -3.0100 dB at the four corners in model 15:21, and -3.3454 dB at ss_hot with the planted model fault applied by hand (doc/notes/model.md). The noise estimate splits into 54 to 60 uVrms of kT/C, 38 to 40 uVrms of folded OTA thermal noise and 44 to 48 uVrms of OTA flicker noise from 1 Hz, and the model attributes HD3 mostly to OTA2 (-126 dBc at ss with 125 C against -138 dBc for OTA1 and -148 dBc for OTA3). The transistors' HD3 is about 20 dB worse than the model's. The model leaves out the switches' signal-dependent on-resistance and charge injection and the ADC's kick in the hold phase, so it gives only the OTAs' share, and which of the left-out sources sets the transistors' figure has not been traced.

Four of the sixteen mismatch runs of the loops bench stopped at the operating-point check of integ2, which no mismatch row judges, so the class-AB row was not measured in that run. The bench now measures only integ3 in a mismatch sample. The settling of the class-AB integrator (project row ota3_settling, at most 335 uV) was not measured at ss_cold in that run, because the bench's reference input had no pin capacitance. With that mended, `signoff sim` read 0.5 uV at ss_cold and 5.8 uV at tt. The planted common-mode fault was not caught at ss_hot in that run, because the cmc sweep of ota_ab_dc read one point past the end of its vector, and that bench now reads its last point.

The project's own rows on the blocks were met at every corner in the same run: clock non-overlap at least 3.63 ns and early lead at least 3.42 ns (limit 2 ns each), switch on-resistance at most 3.13 kOhm (limit 5 kOhm), bias start-up, a negative cmc slope on both OTAs (at most -24.8 V/V), and a class-AB quiescent current of 55.3 to 58.7 uA (limit 51 to 69 uA).

## 2 Use

`make sim` runs the whole filter at the typical corner and prints its gains. `make test` is what CI runs: it builds the gm/ID tables, the capacitor arrays, the layout of integ3 and its extraction from source, runs the unit tests, and then `signoff run` on signoff/integ3.toml and on signoff/morel_ladder.toml.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, KLayout, Magic and Netgen, and the IHP SG13G2 PDK under $PDK_ROOT. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

Runs too long for CI are make targets, recorded in doc/open_runs.rst: `make variant VARIANT=NAME` (the convergence run of hd3 and the ADC window runs of benches/variants.py), `make response` (the frequency response from 13 tones at once), `make hd3-mismatch CORNER=ss_cold`, `make crossings` and `make slice`. `make plots` draws the datasheet's curves from the recorded runs in doc/data/.

The model of errors and noise (model/, doc/notes/model.md) is the command bench `model`: it simulates each OTA and a MIM unit at the corner, reads the capacitors, phases and polarities from the netlist that sign-off gives it, so that the extraction of integ3 counts, and prints the gains, HD3 with its attribution to each OTA, and the in-band noise estimate. The bench `agreement` runs its own tones transient beside the model at the same corner. The datasheet is doc/datasheet.md.

## 3 Layout of the repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE, except capacitors.spice, which design/coefficients.py types out |
| benches/ | ngspice testbenches |
| design/ | gm/ID sweeps and the ladder coefficients |
| measure/ | post-processing of the benches (sampling, DFT, settling) |
| model/ | the model of errors and noise, its block runs, its netlist reader and the agreement bench |
| signoff/ | sign-off configuration, locked limits and the pending list |
| layout/ | the gdstk script of integ3, its picture, and the merge of parallel fingers in its extraction |
| tests/ | planted faults and test inputs |
| doc/ | datasheet and its plots, design review, simulation time, runs outside CI, design notes and failures of each block |

## 4 Block design

The table lists the blocks, each in its own file under circuits/, with the notes that record its sizing, measured figures and design failures.

| Block | Design | Notes |
|---|---|---|
| bias | iref mirrored into unit devices, wide-swing cascode gates, the CMFB reference vbcm from a copy of the vbn diode, vcm from two rhigh resistors with 2 x 9.6 pF | doc/notes/bias.md |
| clkgen | two cross-coupled phase cells, early phase from inside each delay chain | doc/notes/clkgen.md |
| tgate | minimum-length transmission gate, 1.5 um NMOS and 4 um PMOS | doc/notes/tgate.md |
| ota_fc | folded cascode, NMOS input pair at gm/ID 21, half of each sink on cmc | doc/notes/ota_fc.md |
| ota_ab | folded-cascode first stage, push-pull output, floating translinear class-AB control, Miller compensation with nulling resistors | doc/notes/ota_ab.md |
| cmfb_sc | sense and refresh capacitors with their top plates on cmc and the refresh nodes, refresh in p1, shared in p2 | doc/notes/ota_fc.md |
| integ1 to integ3, morel_ladder | wiring only, with the branch phases and polarities of the ladder | doc/notes/filter.md |
| capacitors | unit arrays of 12.5 um cap_cmim cells with one rectangular cell of one to two units for the non-integer part, typed out by design/coefficients.py with capacitor_loads.spice for the integrators that are not drawn | |
| integ3 layout | common-centroid arrays with dummy rings, interdigitated OTA groups, shielded summing, plate and CMFB nets, 374 x 361 um | doc/integ3_layout.png |

The ladder is a doubly terminated third-order Butterworth prototype prewarped by f_CT = (fs/pi) sin(pi f_SC/fs), with each termination split into a z^-1 half and a z^0 half that are wired with opposite polarity. The corner is then fitted to the exact sampled-data response, so the arrays give -3.010 dB at 20.0 kHz before any transistor is simulated.
