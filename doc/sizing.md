# Sizing

Every size of the core comes from the kits' own simulations. `pistil-gen fit` fits the ACM parameters and the mismatch constants of the thick-oxide NMOS and PMOS from ngspice runs, and `pistil-gen size` sizes the core's matched devices from the fitted file. The blocks take their sizes from the sizing module in Rust (`crates/pistil/src/sizing/`), never from numbers copied out of a report.

| Command | What it does | Where it runs |
|---|---|---|
| `pistil-gen fit --kit K` | runs the sweeps and the Monte Carlo, writes `kits/K/fitted.toml` and the raw results in `tests/cases/fit/` | outside CI, when a kit or the method changes |
| `pistil-gen fit --kit K --check` | repeats the regressions on the committed CSV files and compares them with `kits/K/fitted.toml` | CI (`make sizing`) |
| `pistil-gen size --kit K [--out DIR]` | prints the sizing report and the area table, and with `--out` writes `sizing.toml` and four subcircuits for the comparison | CI (`make sizing`) |
| `python3 measure/sizing_check.py --kit K --sizing DIR --run RUN` | holds the sizing's predictions against ngspice | CI (`make sizing`) |
| `python3 measure/offset_budget.py --kit K` | holds the predicted OTA offset sigma at tt against the Monte Carlo sigma of the `offset_sigma` row | CI (`make signoff`), SKY130 only |

## The ACM model

The sizing uses the ACM model. With the specific current IS = ISQ W/L and the inversion coefficient if = ID/IS, a device in saturation with its source on the bulk has

    gm/ID = 2 / (n UT (1 + sqrt(1 + if)))
    VGS   = VT0 + n UT (sqrt(1 + if) - 2 + ln(sqrt(1 + if) - 1))

UT is kT/q at the corner's temperature. PMOS figures are magnitudes. A stack of m units of length L in series is one device of length m L.

## Device fit

### Sweeps

For each device and each corner of `signoff/potentiostat_K.limits.toml`, one ngspice run holds devices at W = 10 um and L = 1, 2, 5, 10 and 20 um, and stacks of two, four and eight 20 um units. |VDS| is 1.65 V and |VG| goes from 0 to 2.5 V in 25 mV steps. The stacks stand in for devices of 40, 80 and 160 um, which no SKY130 model card holds, and each is fitted as one device of its equivalent length.

For each curve, the fit takes a window from the weak-inversion plateau of gm/ID up to a quarter of its peak, which is near if = 50. Points within three decades of the curve's lowest current are left out, since leakage and ngspice's gmin bend gm/ID there. IS is found by a search on log IS, and at each IS a straight line VG = VT0 + n VP gives n and VT0. The file keeps ISQ = IS L/W, n, VT0 and the rms residual in VG.

### Mismatch

For each device, one ngspice run at tt with the kit's mismatch section (`tt_mm` on SKY130, `mos_tt_mismatch` on SG13G2) holds 200 pairs at each of W = L = 2, 5 and 10 um, with a fixed seed. Both kits draw mismatch for each device instance, so each pair is one sample. Each pair is biased near if = 0.1 and near if = 30, with 5 mV either side of each point for gm/ID. With g the pair's mean gm/ID at a point, d ln ID = -g dVT + dbeta/beta at both points gives dVT and dbeta/beta for every pair. The sigmas at the three areas are regressed through the origin on 1/sqrt(WL).

The constants are per device, as in equations 9 and 10 of *A low-power integrated potentiostat for Chagas disease detection*, section 2.1. A pair difference spreads by sqrt(2) times as much.

### Mismatch constants

The fitted figures come from `pistil-gen fit --kit K`. The kit figures are read from the kits' model files (`models_global.spice` on SKY130, `sg13g2_moshv_mismatch.lib` on SG13G2), and `crates/pistil/tests/fitted_against_kit.rs` holds the fit within 15 % of them in CI.

| Kit | Device | AVT fitted, mV um | AVT in the kit, mV um | Abeta fitted, % um | Abeta in the kit, % um |
|---|---|---|---|---|---|
| SKY130 | nfet_g5v0d10v5 | 7.776 | 8.2 | 0.135 | none |
| SKY130 | pfet_g5v0d10v5 | 12.48 | 12.0 | 0.486 | none |
| SG13G2 | sg13_hv_nmos | 7.129 | 7.0 | 0.675 | 0.656 |
| SG13G2 | sg13_hv_pmos | 4.721 | 4.5 | 0.566 | 0.583 |

The SG13G2 kit figure for Abeta combines its mobility factor (0.5 and 0.4 % um) with dW and dL of 3 nm each, which add 0.42 % um on square devices.

The 0.6 um process of the reference (Table 3 of the same paper) gives AVT of 12.9 for NMOS and 13.5 for PMOS, with the unit printed as uV/um in our copy, and Abeta of 1.84 and 1.61 % um. Our fitted beta terms are a third of these or less, and the SG13G2 PMOS is about three times better matched in VT.

The SKY130 models have no beta term. The fitted Abeta there comes from the model itself, as a shift of VTH0 alone also moves the strong-inversion current by more than gm/ID times the shift. Its dbeta correlates fully with dVT. The sizing treats the two as independent, and the term is small next to AVT.

### Stack mismatch

A second run per device checks how the constants carry over to stacks. It holds 200 pairs of each of the stacks of two, four and eight 20 um units at W = 1 um, the width of a least-area mirror, with the same section, the same two-point method and seeds of its own (1503 for NMOS, 1504 for PMOS). The biases come from the tt fit of the same stack at W = 10 um. These pairs stay out of the regression. For each stack, `fitted.toml` keeps the pair sigmas of dVT and dbeta/beta beside the pair figures that the fitted AVT and Abeta give at the stack's gate area, W times the equivalent length. The samples are in `tests/cases/fit/K_stack_mismatch.csv`.

From `pistil-gen fit --kit sky130` and `pistil-gen fit --kit sg13g2`, which print these lines. Each entry is the measured pair sigma against the predicted one.

| Kit | Device | Stack | Area, um2 | Sigma dVT, mV | Sigma dbeta/beta, % |
|---|---|---|---|---|---|
| SKY130 | NMOS | 1/(2 x 20) | 40 | 1.903 against 1.739 | 0.476 against 0.030 |
| SKY130 | NMOS | 1/(4 x 20) | 80 | 1.325 against 1.230 | 0.415 against 0.021 |
| SKY130 | NMOS | 1/(8 x 20) | 160 | 0.923 against 0.869 | 0.320 against 0.015 |
| SKY130 | PMOS | 1/(2 x 20) | 40 | 2.802 against 2.791 | 0.489 against 0.109 |
| SKY130 | PMOS | 1/(4 x 20) | 80 | 1.801 against 1.974 | 0.527 against 0.077 |
| SKY130 | PMOS | 1/(8 x 20) | 160 | 1.371 against 1.396 | 0.456 against 0.054 |
| SG13G2 | NMOS | 1/(2 x 20) | 40 | 1.704 against 1.594 | 0.647 against 0.151 |
| SG13G2 | NMOS | 1/(4 x 20) | 80 | 1.110 against 1.127 | 0.561 against 0.107 |
| SG13G2 | NMOS | 1/(8 x 20) | 160 | 0.899 against 0.797 | 0.435 against 0.076 |
| SG13G2 | PMOS | 1/(2 x 20) | 40 | 0.994 against 1.056 | 0.441 against 0.126 |
| SG13G2 | PMOS | 1/(4 x 20) | 80 | 0.774 against 0.746 | 0.385 against 0.089 |
| SG13G2 | PMOS | 1/(8 x 20) | 160 | 0.488 against 0.528 | 0.288 against 0.063 |

- **VT carries over.** The dVT figures lie within 13 % of the prediction on both kits, and ten of the twelve within 10 %. A sigma from 200 pairs has a standard error of 5 %.
- **Beta does not.** The dbeta/beta figures are 3.5 to 21 times the prediction, and they fall by less than sqrt(2) from two units to four and from four to eight. The SKY130 models draw no beta term at all, yet their stacks show 0.3 to 0.5 %. In weak inversion every unit of a stack weighs the same in the current, so the method's dVT is the mean of the units' shifts. In strong inversion the units do not weigh the same, and the part of the current mismatch that this leaves over is read as dbeta. We have not yet tested this reading with a run of its own. On SG13G2 the drawn dW adds to it, as dW/W at W = 1 um does not fall with the length of the stack.
- **A stacked device in moderate or strong inversion therefore mismatches more than AVT and Abeta predict.** The sizing takes for a stack the larger of the fitted Abeta and the stack's own figure, sigma(dbeta/beta) / sqrt(2) x sqrt(area), from the shortest measured stack of at least its series count. The discharge mirror's Monte Carlo below agrees with the prediction made this way within 8 % on both kits.

### Gate-oxide capacitance

For each device, one AC run at tt with the nominal section holds W = 10 um at L = 10 and 20 um, with drain, source and bulk together and |VGS| = 2.5 V, so that both are in strong inversion. A 1 V AC source drives the gates at 1 kHz, and C = imag(I) / (2 pi f) for each. Cox is (C20 - C10) / (W x 10 um), in which the overlap and fringe cancel. The four capacitances are in `tests/cases/fit/K_cox.csv`, and `fitted.toml` keeps `cox_ff_um2` per device.

`crates/pistil/tests/fitted_against_kit.rs` holds Cox within 20 % of 3.9 eps0 over the oxide thickness in the kit's model file (`toxe` on the binned cards of `models_fet.spice` on SKY130, and `toxo` of the PSP card in `sg13g2_moshv_parm.lib` times its tt factor on SG13G2).

The capacitances and Cox are from `pistil-gen fit --kit sky130` and `pistil-gen fit --kit sg13g2`, and the oxide figures are computed as in the test.

| Kit | Device | C at L = 10 um, fF | C at L = 20 um, fF | Cox fitted, fF/um2 | Oxide in the kit, nm | 3.9 eps0 / tox, fF/um2 | Difference |
|---|---|---|---|---|---|---|---|
| SKY130 | nfet_g5v0d10v5 | 290.4 | 578.1 | 2.878 | 11.6 | 2.977 | -3.3 % |
| SKY130 | pfet_g5v0d10v5 | 282.6 | 563.3 | 2.808 | 11.75 | 2.939 | -4.5 % |
| SG13G2 | sg13_hv_nmos | 440.5 | 874.5 | 4.340 | 7.426 | 4.650 | -6.7 % |
| SG13G2 | sg13_hv_pmos | 447.0 | 891.8 | 4.448 | 6.945 | 4.972 | -10.5 % |

The fitted figures lie below the oxide's, as inversion-layer and poly depletion make the effective oxide thicker.

### ACM constants at tt

From `pistil-gen fit --kit K`, at W = 10 um. Each entry is ISQ in nA, n and VT0 in V. The ss_cold and ff_hot entries are in `kits/K/fitted.toml`.

| Kit | Device | L = 1 | L = 5 | L = 20 | L = 2 x 20 | L = 8 x 20 |
|---|---|---|---|---|---|---|
| SKY130 | NMOS | 290, 2.02, 0.902 | 222, 2.02, 0.884 | 171, 1.91, 0.861 | 171, 1.98, 0.868 | 155, 1.99, 0.864 |
| SKY130 | PMOS | 92.6, 1.82, 1.092 | 69.8, 1.87, 1.104 | 59.4, 1.82, 1.096 | 57.0, 1.87, 1.096 | 45.7, 1.82, 1.081 |
| SG13G2 | NMOS | 70.1, 1.33, 0.632 | 59.9, 1.37, 0.585 | 58.5, 1.38, 0.575 | 60.5, 1.38, 0.576 | 62.3, 1.39, 0.578 |
| SG13G2 | PMOS | 28.6, 1.52, 0.666 | 26.0, 1.53, 0.682 | 24.9, 1.52, 0.683 | 25.0, 1.52, 0.682 | 25.0, 1.52, 0.682 |

The rms residual in VG is 0.2 to 1.0 mV on SG13G2 at every corner, 0.7 to 3.4 mV for the SKY130 PMOS and 1.1 to 5.8 mV for the SKY130 NMOS. The stacks have the lowest residuals on SKY130.

- The SKY130 NMOS gm/ID does not follow one slope factor. At L = 10 um and tt the committed sweep gives 17.6 to 18.0 per volt from 8 nA to 120 nA, while the fitted n of 1.98 gives 19.6 per volt in weak inversion, about 9 % above.
- On SG13G2 the stacks of two, four and eight 20 um units fit the same ISQ as a single 20 um device to within 7 % at tt, as the series composition of the ACM model says. On SKY130 the stacks of two and four do so within 8 %, but the stack of eight fits 9 % less for the NMOS and 23 % less for the PMOS.
- The floor of the SKY130 curves is gmin times VDS, 1.65 pA, and the three-decade cut leaves out every point below 1.65 nA. The stacks of eight have an IS of 9.7 nA (NMOS) and 2.9 nA (PMOS) at tt, so their windows start at if of about 0.2 and 0.8. On SG13G2 at ff_hot the PMOS stack of eight starts near if = 1.8. These fits are extrapolated in weak inversion.
- On SG13G2 at ff_hot, the lowest current of the sweep is still channel current, so the three-decade cut starts the window at if of 0.025 to 0.25. Below that the fit is extrapolated.

## Sizing the core

### Design inputs

The inputs are constants of the sizing module, named after the lines of the architecture that set them.

| Input | Value | Source |
|---|---|---|
| IREF | 100 nA | ports |
| OTA tail | 150 nA, 75 nA a side | first sizing |
| Output mirror ratio A | 20 | first sizing |
| Cell current | 1 to 10 uA read, 20 uA at the CE limit | operation |
| Comparators | 100 nA tail and 50 nA second stage each | supply budget, 300 nA for two |
| Output mirror ratio sigma | at most 1.2 % at 1 uA | read-out error budget |
| Discharge mirror ratio sigma | at most 0.3 % | read-out error budget, as designed |
| OTA offset target | 1.2 mV, 0.4 of the 3 mV `offset_sigma` limit, with a fallback of 0.45 | see below |
| Rail for headroom | 2.6 V at every fitted corner, with 0.1 V of margin | design review R3.1 |
| Rail for the output mirror's tests at 20 uA | each corner's own, 3.3, 3.0 and 3.6 V, with 0.1 V of margin | the plan's CE limit, design review R4.2 |
| CE limit | 12 to 30 uA, from the `ce_current_limit` row, predicted with a 60 nA sink | limits file, design review R4.1 |
| Limit sense | 1/390 of the diode side's width | design review R4.1 |
| Cascode bias | 50 nA into a PMOS diode, which sets VB | design review R4.2 |
| Body factor of the PMOS | 0.30 on SKY130 and 0.45 on SG13G2, in `kits/K/devices.toml` | `tests/cases/body/K_pmos.sp` |
| Pole of an OTA mirror node | at least 250 kHz at every corner | design review R3.3 |

The limit is read from `signoff/potentiostat_K.limits.toml`. The target is set at 0.4 of it because the prediction may read 30 % low, and a 40-sample sigma reads up to a third high, so 1.2 mV x 1.3 x 1.33 is still only about 2.1 mV. Where no OTA meets the target, it is sized for 0.45 of the limit, which still gives 2.3 mV, and the sizing report, `sizing.toml` and `make sizing` all say so.

The headroom tests take allowances for the parts that later blocks size. Each is a constant of the module and is printed under the headroom table.

| Allowance | Value | Source |
|---|---|---|
| Comparator delay td1 and td2 | 1 us, on CT of 10 pF | to be measured by the phase bench |
| Steering switch | 0.05 V at 100 nA | to be measured by the phase bench |
| VDS of M5 | 0.15 V | plan's headroom table |
| Saturation of the OTA tail | 0.2 V | plan's headroom table |
| OTA output at 10 uA | 2.0 V | plan's headroom table, CE plus VGS of M5 |
| CE | VREF + 10 kOhm x ICE, so 0.8 V at 10 uA and 0.9 V at 20 uA | cell model |

### Rules

- **Lengths.** The search takes every single length of the fit and the stacks of two, four and eight units of the longest card, 20 um. A fitted file without one of these stacks stops the sizing with one line.
- **Fit's reach.** Mirrors and loads stay at if of at most 100 at their largest current at every corner, one factor of two past the end of the fit's window.
- **Least area.** The OTA and the discharge mirror are the least gate area, cascodes included, that meets every bound below. The output mirror is the least footprint of its island fold (see below). Equal areas go to fewer units, then to the longer stack.
- **Matching.** A mirror ratio sigma is sigma_unit^2 (1/input units + 1/output units), with sigma_unit^2 = (gm/ID)^2 AVT^2/area + Abeta^2/area for one unit at the unit current, at every corner. A stack takes its own beta term (see Stack mismatch).
- **Offset.** The budget sums, for each matched pair of devices, 2 (gm^2 sigma_VT^2 + ID^2 sigma_beta^2) over gm of the pair squared, as in equations 11 to 17 of *A low-power integrated potentiostat for Chagas disease detection*, section 2.1. It is held at every corner. The pair, the NMOS loads and copies (one size) and the PMOS mirror M9 M10 are chosen together. The loads and mirrors come from the sizes that no smaller size beats at every corner, and for each of them the narrowest pair that meets the target is found for every length and finger count. The pair is PMOS in weak inversion, designed for if of at most 0.5 at every corner.
- **Headroom.** Each test below must leave 0.1 V at every corner with the rail at 2.6 V, except that the output mirror's tests at the 20 uA limit take each corner's own rail. The saturation voltage is UT (sqrt(1 + if) + 3). Under the output mirror's cascode, a unit's VSD is (VSG of the bias diode less VSG of the cascode) / (1 + k), where k is the body factor, since the cascode's source sits that VSD below its well.

| Test | Holds |
|---|---|
| Imes output at 10 uA | VDD/4 less the overshoot Imes td1/CT, over the output unit's VSD under VB and the cascode's VDSAT |
| Diode side at 10 uA, and at 20 uA on the corner's rail | VDD less VSG of the unit, VDS of M5 and CE |
| Output cascode at 20 uA, on the corner's rail | VSG of the unit over its VSD under VB and the input cascode's VDSAT, as the Mirror is wide-swing |
| Cascode bias at 20 uA, on the corner's rail | the unit's VSD under VB over its VDSAT |
| Discharge output | VDD/4 less the undershoot IREF td2/CT and the switch, over the cascode and the unit |
| Discharge cascode | as the output cascode, at 100 nA |
| Pair over its loads | VREF + VSG of the pair less VGS of the load, over the pair's VDSAT |
| Pair under its tail | VDD less VREF and VSG of the pair, over the tail |
| M10 under the M5 gate | VDD less the OTA output, over M10's VDSAT |
| M7 under M9 | VDD less VSG of M9, over M7's VDSAT |

- **Poles.** A node of the loads or of M9 M10 carries the gates of the diode and its copy. Its pole is gm / (2 pi C) with C the sum of both gate capacitances in saturation, from the ACM charges: Cgs = 2/3 Cox WL qs (qs + 3)/(qs + 2)^2 with qs = sqrt(1 + if) - 1, and Cgb = (n - 1)/n (Cox WL - Cgs). Cox is the fitted one.
- **Output mirror's fold.** For each candidate of the output mirror, the Mirror primitive draws its units folded into each row count that they allow, and `crates/pistil/src/blocks` arranges each fold as one island, as `driver` would. The footprint is the least of those islands' ring boxes. A footprint is never under the gate area, so folds are drawn from the least gate area up, and only while that is under the least footprint found. The candidates of the chosen unit count are all drawn, so that the report gives both areas for each stack.
- **Cascode bias.** VB comes from one PMOS finger at 50 nA, whose VSG must reach VSG of the cascode plus (1 + k) (VDSAT + 0.1 V) of the unit at 20 uA at every corner. Of the fitted stacks, each at the widest finger that reaches it, the one that exceeds it least at its worst corner is taken. It may run to if = 400, four times the mirrors' bound, as it carries no matching. The diode's VSG there is extrapolated, and `make sizing` holds the unit's VSD that it gives against ngspice.
- **Limit sense.** The sense is one finger of the unit's length and series count, 1/390 of the diode side's width on the kit's grid and never under the kit's least width, under a cascode of 1/390 of the input cascodes' width. The trip is predicted as 60 nA times the diode side's width over the sense's at every corner. On 2.6 V it is the lesser of that and the current at which the diode side runs out of room in the limit bench, with CE at 10 kOhm times the current over M5's 0.15 V. It must lie within the `ce_current_limit` row on the corners' rails and reach its least value on 2.6 V.
- **Cascodes.** A cascode carries no matching. Over each unit sit two cascode fingers, single devices of the least area that keep if at most 1 at the unit's design current at every corner. Their VDSAT enters the headroom tests.
- **Comparators.** The comparator input pairs are in weak inversion, NMOS for the high threshold and PMOS for the low one. Their offset moves the thresholds and cancels in the read-out, so they are not sized for it.

### Results

From `pistil-gen size --kit sky130` and `pistil-gen size --kit sg13g2`. W is one finger, and the area is the gate area of one side of a pair, one OTA device, or a whole mirror without its cascodes.

| Device | SKY130 W/L, units | if | Area, um2 | SG13G2 W/L, units | if | Area, um2 |
|---|---|---|---|---|---|---|
| Pair M1 M2 | 17.95/2, 20 | 0.007 | 718 | 19.3/1, 4 | 0.034 | 77 |
| Loads M3 M4 | 0.8/(2 x 20), 1 | 21.9 | 32 | 0.85/(2 x 20), 1 | 58.3 | 34 |
| Copies M7 M8 | 0.8/(2 x 20), 1 | 21.9 | 32 | 0.85/(2 x 20), 1 | 58.3 | 34 |
| Mirror M9 M10 | 1.55/(2 x 20), 1 | 34.0 | 62 | 0.85/20, 1 | 70.8 | 17 |
| Output mirror | 14.45/20, 20:1 | 0.58 | 12,138 | 14.55/5, 20:1 | 0.33 | 3,056 |
| Output cascode | 3.55/1 | 0.76 | 149 | 12.25/1 | 0.71 | 515 |
| Cascode bias diode | 0.76/(2 x 20), 1 | 46.2 | 30 | 2.495/(4 x 20), 1 | 63.9 | 200 |
| Discharge mirror | 3.6/(8 x 20), 2:2 | 7.2 | 4,608 | 1.65/(8 x 20), 2:2 | 38.9 | 2,112 |
| Discharge cascode | 0.42/1 | 0.21 | 3 | 0.6/1 | 0.59 | 5 |
| High comparator pair | 0.42/1, 4 | 0.10 | 1.7 | 0.6/1, 4 | 0.30 | 2.4 |
| Low comparator pair | 0.42/1, 4 | 0.32 | 1.7 | 1.25/1, 4 | 0.35 | 5.0 |

| Figure | SKY130 tt / ss_cold / ff_hot | SG13G2 tt / ss_cold / ff_hot |
|---|---|---|
| Predicted OTA offset sigma, mV | 1.318 / 1.316 / 1.350 | 1.118 / 1.009 / 1.199 |
| Pair term of the offset, mV | 0.659 | 0.761 |
| Load node pole, kHz | 583 / 715 / 510 | 376 / 385 / 357 |
| M9 M10 node pole, kHz | 271 / 301 / 251 | 584 / 655 / 532 |
| Output mirror ratio sigma at 1 uA, % | 1.002 / 1.198 / 0.864 | 0.944 / 1.199 / 0.803 |
| Unit VSD at 20 uA under VB, V | 0.285 / 0.238 / 0.325 | 0.256 / 0.224 / 0.285 |
| Predicted CE limit, uA, each corner's rail and 2.6 V | 23.43 | 23.44 |
| Discharge mirror ratio sigma, % | 0.246 / 0.299 / 0.216 | 0.290 / 0.300 / 0.279 |
| Least headroom margin, V | 0.100, cascode bias at ss_cold | 0.100, cascode bias at ss_cold |

The report also prints VGS, VDSAT and if of every device at every corner, every headroom margin, and for each mirror the least area on each stack or the bound that rules the stack out.

### Area

From the same runs. The gate area is that of the devices and their cascodes. The drawn area is that of each device's own primitive, with its dummies and ring, before any block places and routes them, so the OTA's line counts four rings where the block will have one. The output mirror's drawn area is the footprint of its least island fold. M5 is not sized yet and is left out of the output mirror's line.

| Part | Plan, um2 | SKY130 gate | SKY130 drawn | SG13G2 gate | SG13G2 drawn |
|---|---|---|---|---|---|
| OTA pair, loads, copies and M9 M10 | 6,000 | 1,688 | 5,369 | 324 | 2,903 |
| Output mirror with cascodes (M5 to come) | 16,000 | 12,287 | 22,397 | 3,570 | 8,409 |
| Discharge mirror with cascodes | 2,000 | 4,611 | 14,639 | 2,117 | 12,929 |
| These parts | 24,000 of 66,500 | 18,586 | 42,404 | 6,011 | 24,240 |

### Findings

- **The SKY130 OTA misses its offset target.** At the 250 kHz pole bound the NMOS loads and the PMOS M9 M10 can be no longer than two 20 um units, and each of the three terms of copies, loads and M9 M10 is then about 0.65 mV with the stacks' measured beta term. That leaves too little of 1.2 mV for the pair, and a larger pair in weak inversion has so low a VSG that it leaves saturation above its loads at ff_hot. The least offset that a scan of the target reached was about 1.24 mV, with a pair of over 15,000 um2 a side. The OTA is therefore sized for the fallback of 1.35 mV, which `miss:sizing_sky130_offset_target` lists. SG13G2 meets 1.2 mV.
- **The SKY130 output mirror keeps its unit.** With the limit tests on the corners' rails, the stacks of two, four and eight 20 um units pass the diode side at 20 uA, but with VB following their VDSAT they leave 0.086, 0.036 and 0.034 V of the Imes output test at 10 uA on 2.6 V, against 0.1 V. The single 20 um unit at if = 0.58 stays, bound by its 1.2 % sigma. Its gate area of 12,287 um2 is within the 16,000 um2 line, but its least island fold of 22,397 um2 is not (`miss:sizing_sky130_output_mirror_area`).
- **The discharge mirrors exceed 2,000 um2.** At 0.3 % both kits take 2:2 units on the stack of eight, 4,611 um2 of gate on SKY130 and 2,117 um2 on SG13G2, and the stack of four misses 0.3 % at ss_cold even on its widest unit. Without the stacks' measured beta term, SKY130 would have come to about 3,500 um2, but the Monte Carlo below reads within 8 % of the prediction that includes it. Both stay in `signoff/pending` as `miss:sizing_K_discharge_mirror_area`.
- **Stacked mirrors draw long rows.** The Mirror primitive puts every unit in one row, so a 2:2 mirror of eight 20 um gates a finger is 64 gates long, about 1.4 mm, and its drawn area is three to six times its gate area. Folding the row into two or more rows is a layout change that the discharge mirror's drawn area needs.
- **The poles are predicted low.** The ACM gate capacitance counts Cgb with the fitted slope factor, which is high on SKY130. A scratch AC deck of the SKY130 M9 M10 node at ff_hot, run outside CI, read 321 kHz against 251 kHz predicted, with 28 % less capacitance than predicted. The `make sizing` comparison of the load node reads +14 % on SKY130 and +2 % on SG13G2. The pole bound is therefore met with some margin, and it costs some offset on SKY130.
- **The cascodes are small.** Sized for their VDSAT alone, the cascodes take 149 and 3 um2 on SKY130, against half of the first sizing's mirror area.

## Output mirror

The plan's paragraph on the CE limit moved the output mirror's tests at 20 uA from the 2.6 V rail to each corner's own, and made three parts of the driver follow the unit (design review R4.1 and R4.2). The sizing before that change is that of commit `d17f40a`. Every figure of the new sizing is from `pistil-gen size --kit K` in this tree.

| Figure | SKY130 before | SKY130 now | SG13G2 before | SG13G2 now |
|---|---|---|---|---|
| Unit, two fingers | 14.45/20 | 14.45/20 | 3.45/10 | 14.55/5 |
| Cascode, two fingers | 3.55/1 | 3.55/1 | 12.25/1 | 12.25/1 |
| Gate area with cascodes, um2 | 12,287 | 12,287 | 1,964 | 3,570 |
| Footprint of the least island fold, um2 | not drawn | 22,397, one row | not drawn | 8,409, one row |
| Drawn as a primitive of its own, um2 | 23,013 | 23,013 | 11,152 | not drawn |
| Ratio sigma at 1 uA, tt / ss_cold / ff_hot, % | 1.002 / 1.198 / 0.864 | 1.002 / 1.198 / 0.864 | 0.999 / 1.196 / 0.874 | 0.944 / 1.199 / 0.803 |
| Cascode bias diode | 0.42/20, fixed | 0.76/(2 x 20) | 0.42/20, fixed | 2.495/(4 x 20) |
| Sense | 3/(2 x 20), fixed | 1.48/20 under 0.42/1 | 3/(2 x 20), fixed | 1.49/5 under 1.255/1 |

- On SKY130 the stacks are refused by the Imes output test on 2.6 V once VB follows their VDSAT, and the unit stays (see Findings).
- On SG13G2 the 3.45/10 unit no longer passes the cascode bias test at 20 uA, and the search ranks the 5, 10 and 20 um lengths by footprint. The 14.55/5 unit draws 8,409 um2 against 13,426 for the 9.6/10 unit and 34,935 for the 19.45/20 unit, each in one row.
- The ratio sigma stays within 1.2 % at every corner on both kits, with ss_cold binding.

The trip that the sizing predicts and what the limit bench reads on the extracted SKY130 cells (doc/ota_driver.md, Limit) are:

| Corner | Predicted, uA | Limit bench, corner's rail, uA | Limit bench, 2.6 V, uA |
|---|---|---|---|
| tt | 23.43 | 17.53 | 17.44 |
| ss_cold | 23.43 | 15.74 | 15.68 |
| ff_hot | 23.43 | 18.47 | 18.30 |

The prediction reads 25 to 33 % high, as the narrow sense and the wide units fall in different width bins of the kit's PMOS cards, which the fit at W = 10 um does not see. `signoff/pending` lists it as `miss:limit_trip_prediction_sky130`.

The body factors come from `tests/cases/body/K_pmos.sp`, a diode-connected device of the output cascode's size at 1 uA whose source steps 0.4 V below its well. Run with ngspice at tt, ss and ff with their temperatures, it reads 0.294 to 0.299 V of VSG per V on SKY130 and 0.445 to 0.463 on SG13G2. The fitted slope factor less one would give 0.82 and 0.52. It is not used for the body effect, as on SKY130 it is almost three times the measured figure.

## Second simulation

`make sizing` holds eight of the sizing's figures against ngspice on each kit, and the offset target and the area lines against their rows in `signoff/pending`, through `measure/sizing_check.py`.

- **Pair device.** One side of the OTA pair, as the netlist writer writes it, is biased at the predicted VGS and |VDS| = 1.65 V at tt with the nominal models. ID comes from the operating point, and gm from two more copies at VGS plus and minus 1 mV. Both must lie within 10 % of the prediction.
- **Mirrors.** Forty instances of each mirror's schematic, from the Mirror primitive, run with the tt mismatch section. The output mirror takes 1 uA at IN and the discharge mirror 100 nA, with OUT held at the voltage of IN and the cascode gate 0.3 V from it. The samples are split into decks of about a thousand devices, the cheapest size for the SKY130 library, with seeds from 4017 for the output mirror and from 4117 for the discharge mirror. The sigma of each ratio must lie within 30 % of the prediction.
- **Load pole.** One AC run of an OTA load node at the corner of its lowest predicted pole, with the diode and its copy on the node, the copy's drain at half the rail and the branch current fed in with a unit AC current. The frequency at which the node falls 3 dB under its low-frequency level, interpolated in dB against log frequency, must lie within 30 % of the prediction.
- **Headroom point.** One side of the pair over the load diode on a 2.6 V rail, at the process and temperature of the hottest corner, with the gate at VREF and the branch current fed into the source. Its VSD must lie within 30 % of VREF + VSG - VGS. The line also prints the simulated VSG and VGS.
- **Cascode bias.** The PMOS diode of `[cascode_bias]`, fed its 50 nA, sets VCAS of the whole output mirror at tt on the corner's rail, with the nominal models. IN sinks the 20 uA cell current of the CE limit and OUT is held at half the rail. The diode's VSG must lie within 10 % of the prediction and the VSD of an input unit, read at the unit's drain inside the mirror, within 30 %. One line prints both, and a miss of either fails it.
- **Offset target.** The sizing's verdict on its own offset target. A miss needs its `miss:sizing_K_offset_target` row, and a met target with a row left in fails.
- **Area lines.** Each part of the area table meets its line of the plan when both its gate and its drawn area are within it. A miss needs its `miss:sizing_K_PART_area` row, and a met line with a row left in fails.

A factor of 2 either way fails each comparison, which the tests in `measure/test_sizing_check.py` show. A `miss:sizing_K_NAME` row lets a missed comparison through, and a row left after it is met fails.

From the `make sizing` run that added the cascode bias comparison:

| Kit | Figure | Predicted | ngspice | Difference | Limit |
|---|---|---|---|---|---|
| SKY130 | pair ID | 75.0 nA | 69.1 nA | -7.9 % | 10 % |
| SKY130 | pair gm | 1.61 uS | 1.61 uS | +0.0 % | 10 % |
| SKY130 | output mirror sigma | 1.00 % | 0.78 % | -22.2 % | 30 % |
| SKY130 | discharge mirror sigma | 0.25 % | 0.23 % | -7.5 % | 30 % |
| SKY130 | load pole at ff_hot | 510 kHz | 579 kHz | +13.6 % | 30 % |
| SKY130 | pair VSD at ff_hot, 2.6 V | 0.256 V | 0.261 V | +1.8 % | 30 % |
| SKY130 | cascode bias diode VSG | 1.418 V | 1.355 V | -4.4 % | 10 % |
| SKY130 | output mirror unit VSD at 20 uA | 0.285 V | 0.250 V | -12.3 % | 30 % |
| SG13G2 | pair ID | 75.0 nA | 73.3 nA | -2.3 % | 10 % |
| SG13G2 | pair gm | 1.89 uS | 1.84 uS | -2.3 % | 10 % |
| SG13G2 | output mirror sigma | 0.94 % | 0.86 % | -8.8 % | 30 % |
| SG13G2 | discharge mirror sigma | 0.29 % | 0.29 % | -1.6 % | 30 % |
| SG13G2 | load pole at ff_hot | 357 kHz | 364 kHz | +1.9 % | 30 % |
| SG13G2 | pair VSD at ff_hot, 2.6 V | 0.244 V | 0.217 V | -10.9 % | 30 % |
| SG13G2 | cascode bias diode VSG | 0.997 V | 0.994 V | -0.3 % | 10 % |
| SG13G2 | output mirror unit VSD at 20 uA | 0.256 V | 0.250 V | -2.3 % | 30 % |

All sixteen are met. The SKY130 offset target, both kits' discharge mirror areas and the SKY130 output mirror's drawn area are listed as missed.

- The SKY130 pair now sits at L = 2 um and if = 0.007, below the fit's window, and its ID reads 7.9 % low, near the 10 % bound. Its gm/ID reads 8.5 % high against the prediction.
- The SKY130 output mirror sigma reads low, as before. Its unit of 578 um2 lies well above the largest area of the mismatch fit (100 um2).
- A 40-sample sigma has a standard error of about 11 %, so the 30 % band can reject a correct prediction now and then.
- The SKY130 bias diode reads 63 mV under its predicted VSG, which raises VCAS and takes 35 mV from the unit's VSD.

## Offset budget against Monte Carlo

The sizing predicts the OTA offset sigma at tt, which `sizing.toml` keeps as `predicted_mv` in its `[offset]` table. The potentiostat's configuration measures the same figure in its row `offset_sigma`, the sigma of `offset.vos_mv` over 40 mismatch samples with fixed seeds at tt. After the whole runs of `make signoff`, `measure/offset_budget.py` holds the prediction within 30 % of the Monte Carlo sigma, in either direction.

    python3 measure/offset_budget.py --kit sky130 --sizing build/sizing/sky130 --report build/signoff/potentiostat_sky130/report.json

The two paths shown are the defaults. The sizing folder is the one that `make sizing` writes, so `make signoff` run on its own needs a `make sizing` before it. Only SKY130 has a potentiostat configuration so far, and the target calls the check for SKY130 alone.

The check reads these keys of the signoff report.

| Key | Read for |
|---|---|
| `name` | the configuration, `potentiostat_K` or one of its variants |
| `checks.spec.items`, the item named `offset_sigma` | its `text`, such as `1.250042 mV (at most 3) at tt, sigma of 40 samples`, which gives the unit, the corner, the statistic and the sample count |
| `figures`, the key `spec.offset_sigma` | the Monte Carlo sigma, which must agree with the text to the text's seven digits |

While a cell has no layout, signoff judges the row on the schematic only. The row's own item then says so, and the figure stands under the item `offset_sigma/schematic` and the key `spec.offset_sigma.schematic`. The check takes these only where the row's own item holds no figure, and its line then says `schematic` in place of `layout`.

The check prints one line with both sigmas, their difference as a share of the Monte Carlo sigma and the verdict. It fails, with one line naming the reason, in these cases.

- The prediction lies more than 30 % above or below the Monte Carlo sigma, and `signoff/pending` does not list the miss.
- `signoff/pending` is missing.
- `sizing.toml` or `report.json` is missing or is not valid TOML or JSON, or the sizing is of another kit.
- `sizing.toml` has no `[offset]` table or no `predicted_mv`.
- The report has no spec check, no `offset_sigma` row or no figure for it, or the row's text holds no figure (a bench that did not run, for instance).
- The row is not the sigma of 40 samples at tt in mV, or its text lacks the statistic, the sample count or the corner.
- Either sigma is not a finite number above zero.

The band is the one of the mirror comparisons above. A 40-sample sigma has a standard error of about 11 %, so 30 % is nearly three standard errors of the Monte Carlo alone, and the prediction's own error adds to that. `measure/test_offset_budget.py` holds the check to the cases in `tests/cases/offset_budget/`: agreement, just past and just inside 30 % in both directions, a factor of 2 either way and each broken input above.

A missed comparison passes only while `signoff/pending` lists `miss:offset_budget_K`, and a met comparison with that row left in fails.

From `make signoff`, with the Monte Carlo of `offset_sigma` on the extracted `ota` and `driver`:

| Kit | Predicted at tt | Monte Carlo at tt | Difference | Limit |
|---|---|---|---|---|
| SKY130 | 1.318 mV | 1.259 mV, 40 samples | +4.6 % | 30 % |

The comparison is met. A 300-sample run of the same bench (`signoff sim signoff/potentiostat_sky130.toml offset --samples 300`) read 1.223 mV, 7.8 % under the prediction. An earlier layout of `driver` gave 0.955 mV for the same 40 seeds, 38 % under the prediction, since the device order of the extracted netlist sets each device's draw, so the 40-sample figure can leave the band on a sound prediction. `doc/ota_driver.md` gives the other offset figures.

The prediction is from `pistil-gen size --kit sky130`.
