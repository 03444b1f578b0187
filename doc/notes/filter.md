# Whole-filter design notes

## 1 No operating point for the whole filter

The first tones run at tt stopped before its first time step. Gmin stepping, source stepping and the transient operating point all failed, and every node of the bias generator read nan. Two things combined. The summing nodes and the CMFB control nodes touch only capacitors and open switches, so the DC problem has no unique solution, and the bench drove the reference current from an ideal current source into a node that holds only drain capacitance.

The reference current now comes with 100 MOhm of output resistance and 2 pF of pin capacitance, as a real reference would have (benches/stimulus.spice). The whole-filter benches no longer seek an operating point at all. Each run starts with every node at zero and ramps the supply in 2 us with the clock running, so the filter powers up as it would on the chip, and the settling checks of each bench guard its window. A run with the operating point found by a transient alone (`optran 0 0 0 100n 10u 0`) and reltol 1e-4 did converge at tt and gave the same gains to 0.001 dB, but the same setting failed at reltol 1e-3, so it was not kept.

## 2 Dead output in the first converged run

The first converged tones run at tt read both outputs equal, 25 mV below vcm, from 120 us to 270 us, so the settling check refused it. That run was started while the OTA and bias netlists were still being revised, and it used intermediate versions of them. The rerun with the finished netlists read the expected response (section 3). The fault in the intermediate netlists was not traced.

## 3 Simulation time against tolerance

A tones run at tt with reltol 1e-4 and a 20 ns maximum step took 17.9 minutes and read -0.0009, -3.0123 and 18.045 dB at 5, 20 and 40 kHz. The same run with reltol 1e-3, a 100 ns maximum step and the supply-ramp start took 8.9 minutes and read -0.0009, -3.0123 and 18.046 dB. The faster setting was not kept. With reltol 1e-3 the startup bench at tt stopped with "timestep too small" 3.2 us into its 10 us supply ramp, when vdd passes about 1.05 V and the clock generator and the bias start together, and an hd3 run with a 2 us ramp stopped the same way at 0.82 us. At reltol 1e-4 the same ramps pass. Every whole-filter bench therefore runs at reltol 1e-4 with a 100 ns maximum step.

## 4 Overload stopped the transient

A 10 kHz input of 1.2 V peak a side at tt stopped the whole-filter run with "timestep too small" at iref at 25.4 us, with the integrators clipped. The run stopped before it at 25.3 us showed vbn stepping by up to 42 mV at the clock edges and vcm up to 90 mV above vdd/2. Each SC-CMFB refreshed from vbn, the gate line of every NMOS current source, and every switch to vcm shared its charge with a 55 kOhm divider and 6 pF.

The stop itself was numerical. The same run stopped within 10 ns of the same instant with an ideal 20 kOhm resistor in place of xrref, without xrref, without the reference pin's 2 pF, with gmin 1e-10, with itl4 50 and with rshunt 1e12, and it stopped at 28.5 us with the CMFB reference moved off vbn while vbn and iref stayed flat. With a 20 ns maximum step it ran through, so every whole-filter bench now steps at most 20 ns. A tones run at tt took 958 s with the 20 ns step against 934 s with 100 ns, with the same figures to 0.0001 dB.

The references were mended as well. The CMFBs take vbcm, a copy of the vbn diode on its own 5 uA with 3 pF, so vbn no longer carries switched charge, and vcm comes from two 55 kOhm rhigh with 2 x 9.6 pF. In the fullswing run at tt (10 kHz at 2 Vpp differential, 40 to 80 us, extracted integ3) vbn moves at most 1.9 mV at a clock edge, vcm 8.2 mV (median 3.7 mV), vbcm 9.7 mV and vbnc 14.7 mV, and vcm at the ADC instants stays within 1.8 mV of vdd/2. vbcm sits 4.1 mV below vbn there.

## 5 The class-AB settling bench after the p1 kick

With the kick of p1 (the ADC's 2 pF and one cd3 array) and CI3 alone on the summing nodes, ota_ab_settle reads 0.1 uV at tt, against 5.8 uV with the earlier p2-loaded kick. In p1 the summing node carries CI3 alone, so the feedback factor is near one (about 0.97 with the estimated node loads) against about 0.77 with the p2 branch load, and the loop is faster. The figure sits at the simulator's resolution at reltol 1e-5, so the bench lists settle_err_uv in as_printed.
