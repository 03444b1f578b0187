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

The table is the specification table of the clean-clone CI run of commit ae8aae2 (`bash .ci/run` with ../shared beside it, an empty HOME and CI=true, alone on the machine's eight cores, from 15:39 to 16:09 UTC on 2026-12-25, 29.97 minutes, verdict SIGNOFF PASS on both configurations; the run of e14693e, from 16:24 to 16:52 UTC, 28.7 minutes, gave the same table), as `signoff run signoff/morel_ladder.toml` wrote it into build/signoff/morel_ladder/spec/table.md. Every whole-filter bench simulates the extracted integ3 and the model takes its capacitors from it (the cell list of signoff/morel_ladder.toml), while the other blocks are simulated from their schematics, and the status column of sign-off says "on the schematic" for every row all the same. The rows marked (model) are estimates of the model. Rows that are not met stand in signoff/pending, which CI prints after both verdicts, and a stretch row is printed and gates nothing. The datasheet is doc/datasheet.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 20.0 kHz, typical corner alone (transistors) | at least -3.25, at most -2.75 | -3.0112 | dB | tt | -3.0112 | -3.0112 | met on the schematic |
| Gain at 20.0 kHz, corner within 2% (transistors, extracted core) | at least -3.25, at most -2.75 | -3.0117 | dB | ff_cold | -3.0117 | -3.011 | met on the schematic |
| Gain at 20.0 kHz over mismatch samples (transistors) | at least -3.25, at most -2.75 | -3.0159 | dB | tt sample 4 | -3.0159 | -3.006 | met on the schematic |
| Gain at 5 kHz (transistors) | at least -0.15, at most 0.15 | 0.0031 | dB | ss_hot | 0.0024 | 0.0031 | met on the schematic |
| Attenuation at 40 kHz (transistors) | at least 17 | 18.053 | dB | ss_cold | 18.053 | 18.055 | met on the schematic |
| HD3, 10 kHz tone at 2 Vpp differential (transistors, extracted core) | at most -66 | -102.06 | dBc | ss_cold | -113.13 | -102.06 | met on the schematic |
| HD3, 10 kHz tone at 2 Vpp differential, stretch (transistors) | at most -80 | -102.06 | dBc | ss_cold | -113.13 | -102.06 | met on the schematic (stretch) |
| Model against transistors, gain at 20.0 kHz (model and transistors) | at most 0.13 | 0.0019 | dB | ff_cold | 0.0009 | 0.0019 | met on the schematic |
| Supply current, clocked and idle, 3.3 V and 27 C (transistors) | at most 300 | 256.85 | uA | tt | 256.85 | 256.85 | met on the schematic |
| Settling after power-up: output CM within 20 mV of vcm, differential within 10 mV of zero (transistors) | at most 200 | 47.651 | us | ss_cold | 39.839 | 47.651 | met on the schematic |
| In-band output noise to 20 kHz at 125 C, estimate (model) | at most 90 | 84.357 | uVrms | ff_cold temp=125 | 81.931 | 84.357 | met on the schematic |
| In-band output noise to 20 kHz at 125 C, stretch, estimate (model) | at most 50 | 84.357 | uVrms | ff_cold temp=125 | 81.931 | 84.357 | missed on the schematic (stretch) |
| Phase margin, first integrator, differential loop (transistors) | at least 55 | 82.859 | deg | ff_cold | 82.859 | 90.722 | met on the schematic |
| Phase margin, first integrator, common-mode loop (transistors) | at least 55 | 90.692 | deg | ff_cold | 90.692 | 93.814 | met on the schematic |
| Phase margin, second integrator, differential loop (transistors) | at least 55 | 66.17 | deg | ff_cold | 66.17 | 70.3 | met on the schematic |
| Phase margin, second integrator, common-mode loop (transistors) | at least 55 | 84.511 | deg | ff_cold | 84.511 | 86.548 | met on the schematic |
| Phase margin, class-AB integrator, differential loop (transistors) | at least 55 | 74.788 | deg | ss_hot | 74.788 | 78.874 | met on the schematic |
| Phase margin, class-AB integrator, common-mode loop (transistors) | at least 55 | 72.161 | deg | ff_cold | 72.161 | 76.031 | met on the schematic |
| Phase margin, class-AB integrator, differential loop, mismatch samples at both cold corners (transistors) | at least 55 | 76.05 | deg | ff_cold sample 4 | 76.05 | 79.288 | met on the schematic |
| Periods from the end of one 20 kHz cycle with each input from 50 mV to vdd - 50 mV about vdd/2, applied to the running filter after the tones window, until the differential output stays within 1 mV of the ideal ladder's steady response to the 20 kHz tone after it; the ideal ladder rings down from rail-to-rail states at 3.6 V in 91 periods, and the margin is 16 (transistors, extracted core) | at most 107 | 85 | periods | ff_cold | 83 | 85 | met on the schematic |
| Gain at 20.0 kHz over the last 32 of the 115 periods after the same overload, against the ideal ladder of the netlist (transistors, extracted core) | at most 0.05 | 0.0031 | dB | ff_cold | 0.0023 | 0.0031 | met on the schematic |
| Model gain at 20.0 kHz at 125 C, capacitors from the netlist (model) | at least -3.25, at most -2.75 | -3.0101 | dB | ss_hot temp=125 | -3.0101 | -3.01 | met on the schematic |
| Class-AB output stage quiescent current, both sides, within 15% of 60 uA (transistors) | at least 51, at most 69 | 55.339 | uA | ss_cold | 55.339 | 58.658 | met on the schematic |
| Class-AB integrator, error 770 ns after the p1 kick of the ADC and the z^-1 damping half at 0.5 V, e^-8 of 1 V (transistors) | at most 335 | 1 | uV | ff_cold | 0.1 | 1 | met on the schematic |
| Folded-cascode OTA, output common mode against cmc, must fall (transistors) | at most 0 | -24.771 | V/V | ss_hot | -33.258 | -24.771 | met on the schematic |
| Class-AB OTA, output common mode against cmc at 1 kHz about its balance point, must fall (transistors) | at most 0 | -1662.6 | V/V | ss_hot | -3182.2 | -1662.6 | met on the schematic |
| Clock generator, smallest gap between one phase falling and the other rising (transistors) | at least 2 | 3.63 | ns | ff_cold | 3.63 | 8.902 | met on the schematic |
| Clock generator, smallest lead of an early phase's fall before its late phase (transistors) | at least 2 | 3.42 | ns | ff_cold | 3.42 | 7.533 | met on the schematic |
| Transmission gate, worst on-resistance from 0.9 to 2.4 V (transistors) | at most 5 | 3.125 | kOhm | ss_hot | 1.0923 | 3.125 | met on the schematic |
| Bias generator starts from a 10 us supply ramp (transistors) | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |

The table gives the third harmonic at the output and at V2 of the same run at every corner.

| Corner | hd3_dbc, output | hd3_v2_dbc, V2 | Unit |
|---|---|---|---|
| tt | -105.18 | -100.96 | dBc |
| ss_hot | -113.13 | -103.95 | dBc |
| ss_cold | -102.06 | -109.91 | dBc |
| ff_cold | -108.36 | -103.09 | dBc |

The overload rows come from the tones run at each corner: after the tones window, the tones stop, one 20 kHz cycle drives each input from 50 mV to vdd - 50 mV about vdd/2, and a 20 kHz tone of 0.1 V follows. The differential output stayed within 1 mV of the ideal ladder's steady response from 84, 84, 83 and 85 periods after the overload's end at tt, ss_hot, ss_cold and ff_cold, where the ideal ladder itself needs 84, 83, 83 and 85, and over the run's last 32 periods the 20 kHz gain was within 0.0026, 0.0023, 0.0025 and 0.0031 dB of the ideal ladder. From the overload's start to the run's end, vcm moved at most 5.7, 9.5, 11.1 and 9.0 mV at the sampling instants, vbcm 3.1, 2.7, 2.8 and 3.5 mV, and vbn 0.19, 0.27, 0.25 and 0.22 mV at the same four corners. HD3 is read from two periods of 10 kHz with every harmonic in the fit, and windows that open anywhere from period 20 to 96 of one run at ss_cold read it within 0.18 dB at the output and 0.26 dB at V2 (doc/notes/filter.md section 14).

The model's own row, model_gain_20k (its 20 kHz gain at 125 C within the specification's window), read -3.0101 to -3.0100 dB at the four corners in model 15:21, and -3.3454 dB at ss_hot with the planted model fault applied by hand (doc/notes/model.md). The noise estimate splits into 54 to 60 uVrms of kT/C, 38 to 40 uVrms of folded OTA thermal noise and 44 to 48 uVrms of OTA flicker noise from 1 Hz, and the model attributes HD3 mostly to OTA2 (-126 dBc at ss with 125 C against -138 dBc for OTA1 and -148 dBc for OTA3). The transistors' HD3 is about 20 dB worse than the model's. The model leaves out the switches' signal-dependent on-resistance and charge injection and the ADC's kick in the hold phase, so it gives only the OTAs' share, and which of the left-out sources sets the transistors' figure has not been traced.

In the first complete sign-off run (ended 00:57 UTC on 2026-12-24, every block from its schematic), four of the sixteen mismatch runs of the loops bench stopped at the operating-point check of integ2, which no mismatch row judges, so the class-AB row was not measured in that run. The bench now measures only integ3 in a mismatch sample. The settling of the class-AB integrator (project row ota3_settling, at most 335 uV) was not measured at ss_cold in that run, because the bench's reference input had no pin capacitance. With that mended, `signoff sim` read 0.5 uV at ss_cold and 5.8 uV at tt. The planted common-mode fault was not caught at ss_hot in that run, because the cmc sweep of ota_ab_dc read one point past the end of its vector. That bench now reads the slope at 1 kHz at its balance point (doc/notes/ota_ab.md section 9).

## 2 Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 PDK under $PDK_ROOT, GNU Make 4.3 or later, and Python 3 with its venv module. The Python packages are installed by make.

The table lists the two commands that a fresh clone starts with.

| Command | Action |
|---|---|
| `make sim` | builds the Python environment, the capacitor arrays, the layout of integ3 and its extraction, then runs the tones bench of the whole filter at the typical corner (no mismatch samples) and prints its gains and its recovery from the overload that follows them |
| `make test` | what CI runs (`.ci/run`): builds the same and the gm/ID tables, runs the unit tests, then `signoff run` on signoff/morel_ladder.toml with signoff/integ3.toml run beside it, prints both reports, and prints signoff/pending |

The Python environment is a venv in build/venv, installed from requirements.txt with pip, so the first command needs the package index. Every recipe runs the venv's python3, and so do the command benches that signoff starts from make. Each target rebuilds only what is older than its sources, and the venv is installed again when requirements.txt changes. `make CORNER=ss_cold sim` runs another corner, and `make clean` removes build/. Without a usable HOME, make sets HOME to build/home, because Magic, which the extraction of integ3 starts, exits on signal 11 without one.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints after both verdicts.

Runs too long for CI are make targets, recorded in doc/open_runs.rst: `make variant VARIANT=NAME` (the convergence run of hd3, its runs at looser truncation tolerances and the ADC window runs of benches/variants.py), `make response` (the frequency response from 13 tones at once), `make hd3-mismatch CORNER=ss_cold`, `make crossings` and `make slice`. `make plots` draws the datasheet's curves from the recorded runs in doc/data/.

The whole-filter benches tones, hd3, supply and agreement are command benches (`python3 -m measure.running BENCH`) that start the filter from its running state: the supply is up, the floating nodes are held in the operating point, and the integrator outputs sit at the steady state of the stimulus in the ideal ladder of the netlist's capacitors (doc/notes/filter.md section 6). Each window is read by a least-squares fit of DC, the tones (for hd3, every harmonic up to half the clock) and the ladder's natural modes, and is refused when the modes' peak, the residual or the common mode says that it has not settled. The tones window holds a whole period of 5 kHz, and the hd3 window two periods of 10 kHz. At a corner the tones run goes on past its window: the tones stop, an overload drives the running filter, and the run measures the recovery time and the gain after it (measure/overload.py). In a mismatch sample the tones run stops after one period of 20 kHz and prints only the 20 kHz gain, the one figure that a sample is judged on. The startup bench (`python3 -m measure.startup`) ramps the supply and measures the start-up to 60.9 us, and runs again to 225 us if the filter has not settled by then (doc/notes/filter.md sections 13 to 16).

The model of errors and noise (model/, doc/notes/model.md) is the command bench `model`: it simulates each OTA and a MIM unit at the corner, reads the capacitors, phases and polarities from the netlist that sign-off gives it, so that the extraction of integ3 counts, and prints the gains, HD3 with its attribution to each OTA, and the in-band noise estimate. The bench `agreement` runs one 20 kHz tone through the whole filter beside the model at the same corner. The datasheet is doc/datasheet.md.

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
