# Corner crossings

## 1 Crossing runs

The four sign-off corners pair slow transistors with slow passives and fast transistors with fast passives, each at one supply. Every block bench and the drawn integ3 were also run once, outside CI, at five crossings that the specification's ranges of 3.0 to 3.6 V and -40 to 125 C allow. The table lists these corners. Each keeps the bench parameters of the sign-off corners.

| Corner | MOS | vdd (V) | Temp (C) | res | cap | hbt | Crossing |
|---|---|---|---|---|---|---|---|
| x_ss_cold_36 | ss | 3.6 | -40 | wcs | wcs | wcs | slow and cold at high supply |
| x_ff_hot_30 | ff | 3.0 | 125 | bcs | bcs | bcs | fast and hot at low supply |
| x_ss_bcs | ss | 3.0 | 125 | bcs | bcs | wcs | slow transistors, fast passives |
| x_ff_wcs | ff | 3.6 | -40 | wcs | wcs | bcs | fast transistors, slow passives |
| x_ss_cold_bcs | ss | 3.0 | -40 | bcs | bcs | typ | slow cold transistors, fast passives |

x_ss_cold_bcs names no hbt corner, so the kit's typical HBT models were loaded. The design holds no HBT.

`make crossings` runs every bench below at the five corners. The block figures were printed by `signoff sim benches/crossings/blocks.toml BENCH --corner CORNER --samples 0` in a copy of the project on 2026-12-24. benches/crossings/blocks.toml is of kind models and holds the block benches of signoff/morel_ladder.toml and the five corners, without the limits file and without rows. Each block figure is therefore compared below with the limit of the project row that judges it at the sign-off corners. These figures are from the schematic netlists in circuits/.

The integ3_gain figure is from the extracted integ3 of the layout that is signed off (374 x 361 um, parallel fingers merged). It was printed by `signoff sim benches/crossings/integ3.toml integ3_gain --corner CORNER` in a copy of the project at 07:30 to 07:55 UTC, where benches/crossings/integ3.toml is signoff/integ3.toml with the five corners, the integ3_gain bench and its row integ3_dc_gain alone. signoff judged the row itself. `signoff validate` refuses that file, because a configuration of kind analog needs a corner named tt, but `signoff sim` runs it.

The table gives each judged figure at the five crossings. A row is met when its figure meets the limit at all five.

| Bench | Figure | Row | Limit | x_ss_cold_36 | x_ff_hot_30 | x_ss_bcs | x_ff_wcs | x_ss_cold_bcs | Result |
|---|---|---|---|---|---|---|---|---|---|
| clock | nonoverlap_ns | clock_nonoverlap | >= 2 | 4.626 | 7.326 | 8.700 | 3.707 | 5.327 | met |
| clock | early_lead_ns | clock_early_lead | >= 2 | 3.747 | 6.860 | 7.534 | 3.419 | 4.618 | met |
| tgate_ron | tgate_ron_max_kohm | switch_resistance | <= 5 | 1.800 | 2.214 | 3.125 | 1.092 | 2.583 | met |
| bias_startup | bias_start_ok | bias_start | >= 1 | 1 | 1 | 1 | 1 | 1 | met |
| ota_fc_dc | cmc_slope_fc | ota_fc_cmc_slope | <= 0 | -32.97 | -25.59 | -24.77 | -33.26 | -25.50 | met |
| ota_ab_dc | cmc_slope_ab | ota3_cmc_slope | <= 0 | -36 | -30 | -30 | -36 | -30 | met |
| ota_ab_settle | settle_err_uv | ota3_settling | <= 335 | 0.1 | 0.1 | 0.0 | 1.0 | 0.1 | met |
| integ3_gain | gain_error_pct | integ3_dc_gain | -0.5 to 0.5 | 0.051 | 0.065 | 0.074 | 0.045 | 0.071 | met |

No block stopped working and no row was missed at the crossings. The smallest margins are the clock gap and early lead at x_ff_wcs (3.71 ns and 3.42 ns against 2 ns), where fast transistors at 3.6 V and -40 C give the generator its shortest delays, and the switch resistance at x_ss_bcs (3.13 kOhm against 5 kOhm). cmc_slope_ab reads vdd over the 0.1 V window of its sweep, because the output common mode goes from rail to rail inside that window, so the figure gives the sign of the slope and not its size.

Only ota_ab_dc at x_ss_cold_36 fell back to "Transient op". Gmin and source stepping failed at one point of each of its two open-loop cmc sweeps, and the transient operating point was then found. This is the fallback already seen at ss_cold, and both sweeps ran to their end. At x_ss_cold_bcs the same bench reported singular matrices (xdut.znp, xdut.znn and a node of xdut.xrznn) in the operating points of its AC gain loop, which gmin stepping then solved. No row judges the gain that loop prints. The rppd model warned that V(i,c) exceeded vmax in several runs of bias_startup, ota_fc_dc, ota_ab_dc and ota_ab_settle, as it does in bias_startup at tt, and every such run converged and printed its figures. No run.log behind the table holds an ngspice error.

A first integ3_gain run at x_ss_cold_36 printed no figure, because its deck measured v(outp,outn) and ngspice found no such vector. The deck now measures the vod and vid vectors. Earlier runs of integ3_gain on two earlier floor plans of integ3 read 0.086 to 0.115 % at the five corners.

The following were not run at the crossings:

- mismatch samples
- the whole-filter benches (tones, hd3, supply, startup, overload, loops)
- the AC benches ota_fc_ac and ota_ab_ac
- the block benches on the extracted integ3
- other crossings, such as ff at 3.6 V and 125 C

own_rules was not run either, because no corner bears on it.
