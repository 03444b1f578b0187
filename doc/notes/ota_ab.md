# ota_ab design notes

## 1 Design

ota_ab is the two-stage fully differential OTA of the last integrator. An NMOS input pair with a 25 uA cascoded tail folds into PMOS sources of 22.5 uA, leaving 10 uA in each folded branch. The branch runs through a PMOS cascode into the gate of the output PMOS, through a floating pair of complementary transistors into the gate of the output NMOS, and through an NMOS cascode into the bottom sink. Each output is a push-pull common-source pair that carries about 30 uA at rest.

The quiescent current is set by two translinear loops. Two diode-connected PMOS at 5 uA in series from vdd bias the gate of the floating PMOS, and two diode-connected NMOS at 5 uA in series from vss bias the gate of the floating NMOS. The floating pair are copies of the upper diodes, and the output devices are 5.5 copies of the lower diodes. The output NMOS and PMOS therefore see the vgs of their replica diodes at rest, while a large signal turns one floating device off and lets the other output device carry more than its quiescent current. Every loop device runs at gm/ID near 18.

Miller compensation is split between the two output gates of each side, 3.6 pF with a 1.6 kOhm rppd nulling resistor to each gate, so 7.2 pF per side in all.

The common-mode input cmc drives one side of a PMOS pair with a 5 uA tail, whose other side is gated by vbn. The cmc side, one third of the pair's width, feeds a cascoded NMOS diode that is mirrored 1:6 into both bottom sinks. Raising cmc lowers the sink current, which raises both output gates and lowers the output common mode. The path from cmc to the output common mode therefore has exactly one inversion, and the non-inverting SC-CMFB closes a negative loop. The pair is balanced at cmc = vbn, so the CMFB reference vbcm is vbn. Because the sinks carry the whole branch current, the entry has about 110 uS per side and the required cmc stays within 2 mV of vbn at every corner. With the input pair off, the sinks can still take 30 uA, more than the 22.5 uA sources, so the output cannot latch low.

## 2 Ports

The table lists the ports of `.subckt ota_ab`.

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | supplies |
| inp, inn | input | vdd/2 | summing nodes, outp follows inp |
| outp, outn | output | vdd/2 | 2.4 Vpp differential at 3.0 V |
| cmc | input | vbn at balance | common-mode control, negative slope, vbcm = vbn |
| vbn | bias | about 0.8 to 0.9 V | NMOS source gate, 5 uA in a 4/2 um unit |
| vbnc | bias | about 1.2 to 1.4 V | NMOS cascode gate, holds the unit at 0.35 V |
| vbp | bias | about vdd - 0.9 V | PMOS source gate, 5 uA in a 12/2 um unit |
| vbpc | bias | about vdd - 1.3 V | PMOS cascode gate, holds the unit 0.35 V below vdd |

## 3 Sizing

Sizes come from the gm/ID tables of the kit models at tt and 27 C, and the gm/ID column is read from the operating point of the ota_ab_dc bench at tt. Current sources are copies of the bias units, with equal finger widths.

| Devices | W/L (um) | Current | gm/ID | Reason |
|---|---|---|---|---|
| xmip, xmin | 50/2 | 12.1 uA | 14.9 | 1.9 MHz loop crossover at ss_hot, where gm/ID falls to 12 |
| xmts, xmtc | 20/2, 20/1 | 24.3 uA | 7.9 | five source and cascode units |
| xmsp, xmsn | 54/2 | 22.0 uA | 7.6 | nine half units |
| xmcp, xmcn, xmkp, xmkn | 24/1, 8/1 | 9.9 uA | 10.2, 10.6 | unit cascode density at 10 uA |
| xmbp, xmbn | 12/2 | 9.9 uA | 9.2 | six copies of the mirror diode xmqd |
| xmqc, xmqr | 18/1, 36/1 | 1.7, 3.3 uA | 16.6 | one third of the tail on the cmc side at balance |
| xmrp1, xmrp2, xmfpp, xmfpn | 72/1 | 4.9 uA | 17.9 | 72 um2 for mismatch, L = 1 um against channel-length modulation |
| xmrn1, xmrn2, xmfnp, xmfnn | 44/2 | 4.9 uA | 18.0 | 88 um2 for mismatch, L = 2 um against channel-length modulation |
| xmopp, xmopn | 396/1 | 28.7 uA | 17.7 | 5.5 PMOS replicas |
| xmonp, xmonn | 242/2 | 28.7 uA | 17.9 | 5.5 NMOS replicas |
| xcc.. | 49 x 49 um cap_cmim | | | 3.6 pF to each output gate |
| xrz.. | rppd 1/6 | | | 1.6 kOhm, near 1/gm of an output device |

The loop devices are larger than the 24 um2 NMOS and 10 um2 PMOS that mismatch alone needs. Their length is set by channel-length modulation, because the replica diodes sit at one vgs and the output devices at vdd/2. At L = 1 um NMOS and 0.5 um PMOS the quiescent current was 25% high. The 5.5 ratio removes the remaining offset of about 7%.

## 4 Results

The figures below were printed by `signoff sim` runs of the three benches on the schematic, with the bias generator of the project fed with 10 uA. Supply current is that of ota_ab alone. The ota_ab_ac bench loads each side with CI3 (8.75 pF with its plate parasitics), 2.5 pF at the summing node and 3.5 pF at the output, and holds the SC-CMFB cell in its share phase. Its crossover is that of the loop gain, which is the feedback factor times the unity-gain frequency of the OTA.

| Figure | tt | ss_cold | ff_cold | ss_hot | Unit |
|---|---|---|---|---|---|
| iq_ab_ua, both output stages | 57.3 | 55.3 | 58.6 | 56.8 | uA |
| idd_ab_ua | 116.0 | 113.4 | 117.1 | 116.1 | uA |
| cmc_offset_mv, cmc - vbn | -1.7 | -2.0 | -2.0 | -1.7 | mV |
| cmc_slope_ab, at 1 kHz | -2353 | -2509 | -3182 | -1663 | V/V |
| ota_ab_gain_min_db, +-1.2 V differential | 127.2 | 131.3 | 130.9 | 104.0 | dB |
| ota_ab_ugf_mhz, differential crossover | 2.91 | 2.89 | 3.69 | 2.16 | MHz |
| ota_ab_pm_deg | 75.9 | 78.6 | 76.7 | 75.0 | deg |
| ota_ab_cm_ugf_mhz | 2.22 | 2.37 | 2.96 | 1.58 | MHz |
| ota_ab_cm_pm_deg | 71.0 | 71.8 | 68.3 | 72.5 | deg |
| kick_mv, differential dip | 227 | 205 | 267 | 188 | mV |
| settle_err_uv, 770 ns after the kick | 5.8 | 0.2 | 1.0 | 0.0 | uV |

The settling limit is e^-8 of the 1 V differential output, 0.34 mV. A rerun at tt with reltol 1e-6 and half the time step read 0.0048 mV and a dip of 227.1 mV.

The quiescent current under mismatch was read from operating points with the kit's mismatch models, outside the benches. The table gives the spread of the current of one output stage.

| Corner | Seeds | Bias | Mean | 3 sigma |
|---|---|---|---|---|
| tt | 1 to 40 | bias generator | 28.6 uA | 8.0% |
| ss_cold | 1 to 30 | ideal bench units | 28.8 uA | 13.7% |
| ff_cold | 1 to 30 | bias generator | 29.2 uA | 9.5% |

At ss_cold the bias generator was replaced by ideal units, because one sample stopped in the operating point fallback of ngspice with the generator off, which says nothing of the OTA.

## 5 Test methods

The gain of ota_ab_dc is the AC response at 10 mHz at 25 output levels from -1.2 V to 1.2 V differential. The differential servo that sets each level acts through 1 TH and 1 F, so it is open at that frequency. A DC sweep was tried first and could not resolve the input steps, which are nanovolts at this gain.

The cmc slope is the response of the output common mode to cmc at 1 kHz, read at the balance point that the common-mode servo of the bench sets. At that frequency the common-mode path integrates onto the Miller capacitors and the response is imaginary. The figure is its imaginary part with the sign reversed, so it is negative for an inverting path. A reversed OTA latches the servo's loop at a rail, where it has no gain. When the output common mode is more than 100 mV from vcm, the bench therefore inverts its servo and reads the slope at the new balance point. The planted fault that swaps the drains of the control pair reads +2407 V/V at tt and +3267 V/V at ff_cold, with its closed-loop output common mode at 0 V before the servo is inverted.

The loop gain of ota_ab_ac is measured by voltage and current injection at both outputs (Middlebrook), differentially and in common mode. A 1 MH inductor across each CI and another in series with the cmc servo define the DC state and are open at crossover.

ota_ab_dc seeds its operating point with nodesets, and ota_ab_settle solves it at default tolerances before the tight transient. Without this, ngspice fell back to a transient operating point in some runs and stopped with the bias generator off (vbnc near 0.38 V, vbp near vdd).

## 6 Design failures

### 6.1 Output common-mode error from a weak cmc entry

The first netlist took cmc into a PMOS pair whose vbn side injected 1.25 uA into each bottom folding node. The ota_ab_dc deck read cmc 32 mV from vbn at ss_hot, which with a unity-gain SC-CMFB is a 32 mV output common-mode error. The entry had only about 9 uS per side, against a few hundred nanoamperes of imbalance between sources and sinks. The pair now feeds a mirror into the whole sink current, and cmc sits within 2 mV of vbn.

### 6.2 Output latched low in the loop-gain bench

With a balanced pair and a 1:4 mirror, the ota_ab_ac bench at tt settled with both outputs and both inputs at 0 V. The inputs follow the output common mode through the DC path across CI, as they do through CI in the integrator, so the input pair turned off and the 22.5 uA sources exceeded the 20 uA that the sinks could take. The pair was made 1:2 with a 1:6 mirror, which keeps the balance point at cmc = vbn and raises the sink range to 30 uA.

### 6.3 Quiescent current 25% high

With loop devices at L = 1 um NMOS and 0.5 um PMOS and a ratio of 6, the ota_ab_dc deck read 75 uA at tt and 82 uA at ff_cold against 60 uA. The replica diodes sit at one vgs and the output devices at vdd/2, and the short devices differ by their channel-length modulation. L was raised to 2 um NMOS and 1 um PMOS, and the ratio set to 5.5.

### 6.4 Crossover below 1.9 MHz at ss_hot

With 4.55 pF to each output gate, the ota_ab_ac bench read a crossover of 1.73 MHz at ss_hot, where the input pair falls to gm/ID 12. Cc was cut to 3.6 pF per gate, 7.2 pF per side, which gives 2.16 MHz at ss_hot and still 75 degrees of margin. The tail current over Cc is then 3.5 V/us.

## 7 Limitations

Noise, slew rate and distortion of ota_ab were not simulated. Phase margin under mismatch was not run. In the hold phase of the integrator the summing node carries only parasitics and the feedback factor is near one. A variant of ota_ab_ac with 50 fF at the summing node and 2.85 pF at the output read 3.72 MHz and 76 degrees at tt and 4.27 MHz and 83 degrees at ff_cold. At ff_cold that variant also shows the loop gain above 0 dB again between 40 MHz and 250 MHz, while a current step into the summing nodes of the same circuit shows no ringing. The loops bench with the real integrator is the test for that phase.

## 8 Benches that failed in the first sign-off run

In the first whole sign-off run, ota_ab_settle found no operating point at ss_cold, because its ideal reference current drove a node that held only drain capacitance. The bench now gives the reference 2 pF of pin capacitance, and `signoff sim` then read 0.5 uV at ss_cold. In the same run the planted polarity fault made ota_ab_dc stop at ss_hot instead of failing its row, because the cmc sweep ended one point short and the slope read index 20 of a 20-point vector. The slope is now taken from the last point of the sweep, and the patched copy read a positive slope at all four corners.

## 9 cmc slope across the rails

Up to cc9f700, ota_ab_dc read the slope from a DC sweep of cmc over 100 mV about the point where the open-loop output common mode crossed vcm. The output common mode went from one rail to the other inside that window, so the figure was vdd over the window and not a slope. The first point of each sweep also sat at a rail, and at ss_cold ngspice found it only through its transient operating point, after gmin and source stepping had failed and rref had passed its vmax.

The open-loop common-mode gain about the balance point was read with ngspice on copies of the bench's run decks, as the AC response at 10 mHz with the loop closed at DC. It is -1.59e6 V/V at tt, -2.71e6 at ss_cold and -1.07e5 at ss_hot, so the linear range is a few microvolts of cmc. At ff_cold it reads +2.30e6 V/V with a right-half-plane pole near 1.4 Hz. Open-loop DC sweeps there, in steps of 1 uV, stay high up to about 1.846 mV of cmc when rising and stay low down to about 1.838 mV when falling, with the same result at reltol 1e-7. The class-AB stage is therefore bistable over about 9 uV of cmc at ff_cold, and the balance point lies on the unstable branch between the two. The closed loop is stable there (ota_ab_ac reads 68.3 degrees of common-mode margin at ff_cold), and above about 10 Hz the response is that of an inverting integrator at every corner. No DC window gives the sign of the loop at ff_cold, so the slope is now read at 1 kHz. The bench solves only operating points of the closed loop, at its balance point. A nodeset on iref and vbn keeps rref within its vmax at the cold corners.

The table gives the figure of the bench before and after the change. Each run was one `signoff sim signoff/morel_ladder.toml ota_ab_dc` at the corner, on 2026-12-25.

| Corner | Before | Run (UTC) | After | Run (UTC) | Unit |
|---|---|---|---|---|---|
| tt | -33 | 07:07:51 | -2353 | 07:15:00 | V/V |
| ss_cold | -30 | 07:08:10 | -2509 | 07:15:00 | V/V |
| ss_hot | -30 | 07:08:10 | -1663 | 07:15:09 | V/V |
| ff_cold | -36 | 07:08:26 | -3182 | 07:15:09 | V/V |

After the change no log of the four runs holds a transient operating point, a failed stepping or a vmax warning, and every operating point converges by dynamic gmin stepping. The currents, offsets and gains are unchanged to the printed digit. cmc_balance is now the balance of the closed loop (1.73 mV at tt) and no longer a crossing interpolated on a 2 mV grid (1.0 mV). With tests/faults/ota3_cm_polarity.patch applied to a copy, the bench read +2407 V/V at tt and +3267 V/V at ff_cold (07:15:25 UTC), and the row ota3_cmc_slope was missed at both.
