# Sizing

Every size of the core comes from the kits' own simulations. `pistil-gen fit` fits the ACM parameters and the mismatch constants of the thick-oxide NMOS and PMOS from ngspice runs, and `pistil-gen size` sizes the core's matched devices from the fitted file. The blocks take their sizes from the sizing module in Rust (`crates/pistil/src/sizing.rs`), never from numbers copied out of a report.

| Command | What it does | Where it runs |
|---|---|---|
| `pistil-gen fit --kit K` | runs the sweeps and the Monte Carlo, writes `kits/K/fitted.toml` and the raw results in `tests/cases/fit/` | outside CI, when a kit or the method changes |
| `pistil-gen fit --kit K --check` | repeats the regressions on the committed CSV files and compares them with `kits/K/fitted.toml` | CI (`make sizing`) |
| `pistil-gen size --kit K [--out DIR]` | prints the sizing report, and with `--out` writes `sizing.toml` and two subcircuits for the comparison | CI (`make sizing`) |
| `python3 measure/sizing_check.py --kit K --sizing DIR --run RUN` | holds the sizing's predictions against ngspice | CI (`make sizing`) |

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

A second run per device checks how the constants carry over to stacks. It holds 200 pairs of each of the stacks of four and eight 20 um units at W = 1 um, the width of a least-area mirror, with the same section, the same two-point method and seeds of its own (1503 for NMOS, 1504 for PMOS). The biases come from the tt fit of the same stack at W = 10 um. These pairs stay out of the regression. For each stack, `fitted.toml` keeps the pair sigmas of dVT and dbeta/beta beside the pair figures that the fitted AVT and Abeta give at the stack's gate area, W times the equivalent length. The samples are in `tests/cases/fit/K_stack_mismatch.csv`.

From `pistil-gen fit --kit sky130` and `pistil-gen fit --kit sg13g2`, which print these lines. Each entry is the measured pair sigma against the predicted one.

| Kit | Device | Stack | Area, um2 | Sigma dVT, mV | Sigma dbeta/beta, % |
|---|---|---|---|---|---|
| SKY130 | NMOS | 1/(4 x 20) | 80 | 1.314 against 1.230 | 0.412 against 0.021 |
| SKY130 | NMOS | 1/(8 x 20) | 160 | 0.919 against 0.869 | 0.322 against 0.015 |
| SKY130 | PMOS | 1/(4 x 20) | 80 | 1.833 against 1.974 | 0.503 against 0.077 |
| SKY130 | PMOS | 1/(8 x 20) | 160 | 1.358 against 1.396 | 0.421 against 0.054 |
| SG13G2 | NMOS | 1/(4 x 20) | 80 | 1.142 against 1.127 | 0.575 against 0.107 |
| SG13G2 | NMOS | 1/(8 x 20) | 160 | 0.876 against 0.797 | 0.458 against 0.076 |
| SG13G2 | PMOS | 1/(4 x 20) | 80 | 0.738 against 0.746 | 0.344 against 0.089 |
| SG13G2 | PMOS | 1/(8 x 20) | 160 | 0.506 against 0.528 | 0.320 against 0.063 |

- **VT carries over.** The dVT figures lie within 10 % of the prediction on both kits. A sigma from 200 pairs has a standard error of 5 %.
- **Beta does not.** The dbeta/beta figures are 4 to 21 times the prediction, and they fall by less than sqrt(2) from four units to eight. The SKY130 models draw no beta term at all, yet their stacks show 0.3 to 0.5 %. In weak inversion every unit of a stack weighs the same in the current, so the method's dVT is the mean of the units' shifts. In strong inversion the units do not weigh the same, and the part of the current mismatch that this leaves over is read as dbeta. We have not yet tested this reading with a run of its own. On SG13G2 the drawn dW adds to it, as dW/W at W = 1 um does not fall with the length of the stack.
- **A stacked mirror in moderate or strong inversion therefore mismatches more than AVT and Abeta predict.** The sizing should take a stack's own figures for its beta term rather than Abeta over the area.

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
| Cell current | 1 to 20 uA, the top being the CE limit | operation |
| Comparators | 100 nA tail and 50 nA second stage each | supply budget, 300 nA for two |
| Output mirror ratio sigma | at most 1.2 % | read-out error budget |
| Discharge mirror ratio sigma | at most 0.5 % | read-out error budget |
| OTA offset target | 1.2 mV, 0.4 of the 3 mV `offset_sigma` limit | see below |

The limit is read from `signoff/potentiostat_K.limits.toml`. The target is set at 0.4 of it because the prediction may read 30 % low, and a 40-sample sigma reads up to a third high, so 1.2 mV x 1.3 x 1.33 is still only about 2.1 mV.

### Rules

- Lengths are those of the fit only, so no constant is interpolated.
- The OTA pair is PMOS in weak inversion. It is designed for if of at most 0.5 at its worst corner, and a pair with if of 1 or more at any corner is refused.
- The OTA follows the reference's current-mirror OTA. The NMOS loads M3 and M4, the NMOS copies M7 and M8 and the PMOS mirror M9 and M10 all carry 75 nA and sit at if between 10 and 100 at tt, designed at 12, on the longest fitted device, which is the stack of two 20 um units. The window is held at tt only. At ff_hot these devices fall to if of 9.6 (SKY130 M9 M10) and 8.2 (SG13G2 loads and copies), still in moderate inversion.
- The offset budget sums, for each matched pair of devices, 2 (gm^2 sigma_VT^2 + ID^2 sigma_beta^2) over gm of the pair squared, as in equations 11 to 17 of the reference. It is computed at every corner, and the worst is held against the target. The pair is then the smallest that meets the target at the design inversion level.
- The output mirror is PMOS with a cascode, 20 units on the diode side and one at the output. Its ratio sigma at a cell current of 1 uA must be at most 1.2 % at every corner, and its unit at most at if = 100 at the 20 uA design value of the CE limit. A Mirror unit is two fingers. The `ce_current_limit` row allows up to 30 uA, where the SG13G2 unit would reach about if = 118 at ss_cold.
- The discharge mirror is NMOS with a cascode, 1:1 in units that allow a common centroid, for at most 0.5 %.
- The comparator input pairs are in weak inversion, NMOS for the high threshold and PMOS for the low one. Their offset moves the thresholds and cancels in the read-out, so they are not sized for it.

A mirror ratio sigma is sigma_unit^2 (1/input units + 1/output units), with sigma_unit^2 = (gm/ID)^2 AVT^2/area + Abeta^2/area for one unit at the unit current.

### Results

From `pistil-gen size --kit sky130` and `pistil-gen size --kit sg13g2`. W is one finger. The area is the gate area of one side of a pair, or of a whole mirror with its cascodes, since the Mirror primitive draws a cascode of the unit's size over each finger.

| Device | SKY130 W/L, units | if | gm/ID | Area, um2 | SG13G2 W/L, units | if | gm/ID | Area, um2 |
|---|---|---|---|---|---|---|---|---|
| Pair M1 M2 | 17.25/20, 4 | 0.37 | 19.6 | 1,380 | 9.9/5, 4 | 0.36 | 23.4 | 198 |
| Loads M3 M4 | 1.45/(2 x 20), 1 | 12.1 | 8.5 | 58 | 4.15/(2 x 20), 1 | 12.0 | 12.2 | 166 |
| Copies M7 M8 | 1.45/(2 x 20), 1 | 12.1 | 8.5 | 58 | 4.15/(2 x 20), 1 | 12.0 | 12.2 | 166 |
| Mirror M9 M10 | 4.4/(2 x 20), 1 | 12.0 | 9.0 | 176 | 10/(2 x 20), 1 | 12.0 | 11.1 | 400 |
| Output mirror | 14.45/20, 20:1 | 0.58 | 18.8 | 24,276 | 3.45/10, 20:1 | 2.86 | 17.1 | 2,898 |
| Discharge mirror | 19.4/20, 4:4 | 0.075 | 19.9 | 12,416 | 15.35/20, 8:8 | 0.14 | 27.1 | 19,648 |
| High comparator pair | 0.42/1, 4 | 0.10 | 18.7 | 1.7 | 0.6/1, 4 | 0.30 | 27.2 | 2.4 |
| Low comparator pair | 0.42/1, 4 | 0.32 | 19.7 | 1.7 | 1.25/1, 4 | 0.35 | 23.5 | 5.0 |

| Figure | SKY130 tt / ss_cold / ff_hot | SG13G2 tt / ss_cold / ff_hot |
|---|---|---|
| Predicted OTA offset sigma, mV | 1.173 / 1.179 / 1.200 | 0.764 / 0.698 / 0.803 |
| Pair term of the offset, mV | 0.475 | 0.475 |
| Output mirror ratio sigma at 1 uA, % | 1.002 / 1.198 / 0.864 | 0.999 / 1.196 / 0.874 |
| Discharge mirror ratio sigma, % | 0.393 / 0.500 / 0.333 | 0.390 / 0.500 / 0.318 |

The SKY130 pair meets the offset target at 1,380 um2 a side, above the 600 um2 of design review DR6, and its total sits on the target at ff_hot. The pair term of the two kits agrees by chance.

### Findings

- **Stacks for the SKY130 loads.** With single devices, the loads, copies and mirror M9 M10 reach at most L = 20 um, the longest SKY130 card. At if of 10 an NMOS load then has only about 15 um2, each of these three terms is about 1.2 mV, and no pair meets the target. A device in strong inversion adds offset in proportion to 1/L whatever its width, so the remedy is a longer device. The loads are therefore stacks of two 20 um units. The Association primitive draws them, and it now lets a series chain through when its equivalent length lies past the last card (doc/primitives.md).
- **The mirrors are larger than their area lines.** At 100 nA a mirror for 0.5 % is bound by area. The discharge mirror's devices need 6,208 um2 on SKY130 and 9,824 um2 on SG13G2, and with cascodes of the same size 12,416 and 19,648 um2, against 2,000 um2 in the area budget. The SKY130 output mirror comes to 24,276 um2 with its cascodes, against 16,000 um2 for the mirror, its cascodes and M5.
- **Two ways to shrink them are open.** The cascodes need not match, so shorter cascodes would take most of their half away. And stacks of two 20 um units would take 5,104 and 6,912 um2 for the discharge mirror devices, and 7,224 um2 for the SKY130 output mirror devices. The Mirror primitive has neither option yet, and both change grid cells.
- **The output mirror unit matches the plan.** On SKY130 it is 578 um2 a unit, against about 600 um2 in the first sizing.

## Second simulation

`make sizing` holds three of the sizing's figures against ngspice on each kit, through `measure/sizing_check.py`.

- **Pair device.** One side of the OTA pair, as the netlist writer writes it, is biased at the predicted VGS and |VDS| = 1.65 V at tt with the nominal models. ID comes from the operating point, and gm from two more copies at VGS plus and minus 1 mV. Both must lie within 10 % of the prediction.
- **Output mirror.** Forty instances of the Mirror primitive's schematic of the output mirror run with the tt mismatch section, in four decks of ten with seeds 4017 to 4020. Each takes 1 uA at IN, with OUT held at the voltage of IN and the cascode gate 0.3 V below it. The sigma of the ratio must lie within 30 % of the prediction.

A factor of 2 either way fails all three, which the tests in `measure/test_sizing_check.py` show.

The check now holds three more figures. The discharge mirror runs forty mismatch instances in the same way as the output mirror, with its input current fed from VDD and seeds of its own from 4117. The load pole is one AC run of an OTA load node at the corner of `[load_pole]`, with the diode and its copy on the node, the copy's drain at half the rail and the branch current fed in with a unit AC current. The frequency at which the node falls 3 dB under its low-frequency level, interpolated in dB against log frequency, must lie within 30 % of gm / (2 pi C). The headroom point puts one side of the pair over the load diode on a 2.6 V rail, at the process and temperature of the hottest corner, with the gate at VREF and the branch current fed into the source. Its VSD must lie within 30 % of VREF + VSG - VGS, and the line also prints the simulated VSG and VGS. The mismatch samples of both mirrors are split into decks of about a thousand devices, the cheapest size for the SKY130 library, so the number of decks follows the size of the mirror. A factor of 2 either way fails each of the six figures.

| Kit | Figure | Predicted | ngspice | Difference | Limit |
|---|---|---|---|---|---|
| SKY130 | pair ID | 75.0 nA | 72.3 nA | -3.7 % | 10 % |
| SKY130 | pair gm | 1.47 uS | 1.35 uS | -8.4 % | 10 % |
| SKY130 | output mirror sigma | 1.00 % | 0.76 % | -23.7 % | 30 % |
| SG13G2 | pair ID | 75.0 nA | 74.3 nA | -0.9 % | 10 % |
| SG13G2 | pair gm | 1.75 uS | 1.75 uS | +0.0 % | 10 % |
| SG13G2 | output mirror sigma | 1.00 % | 0.91 % | -9.3 % | 30 % |

All six are met. The SKY130 predictions are high, in the way that the fit leads one to expect.

- The pair's gm reads 8.4 % below the prediction. It is measured at the predicted VGS, so it carries the 3.7 % of ID as well, and gm/ID alone reads 4.9 % low. A single slope factor overstates the SKY130 gm/ID in weak inversion, as noted under the ACM constants.
- The mirror unit of 578 um2 lies well above the largest area of the mismatch fit (100 um2), so its AVT is an extrapolation of the regression.

The predicted OTA offset is not compared here. It is held against the Monte Carlo of the offset bench once the OTA exists, and `sizing:offset_budget` stays in `signoff/pending` until then.
