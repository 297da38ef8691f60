# Relaxation oscillator

The cell `oscillator` turns Imes and IREF into the two phase times of PHASE. CT charges from Imes until it crosses 3VDD/4, and a copy of IREF then discharges it until it crosses VDD/4. PHASE is high while CT charges, so the reader takes Icell = A x IREF x Tdis / Tch. The block is drawn by `crates/pistil/src/blocks/oscillator.rs` for both kits, and the SKY130 cell is signed off in `signoff/potentiostat_sky130.toml` beside `ota` and `driver`.

## Circuit

- **Timing capacitor.** CT is one MimArray of 36 units in two halves joined together, sized from the kit's `farads_per_um2` for 10 pF (11.645 um units on SKY130).
- **Ladder.** Four equal Resistor quarters of 25 segments of 0.35/40 um run from VDD, through a PMOS enable switch, to VSS. TAPH is 3VDD/4 and TAPL is VDD/4. The segment count is odd, so each quarter's ends lie at opposite edges. On SKY130 the ladder is about 29.5 MOhm at tt in the combined library that signoff simulates, and about 22.9 MOhm in the tt section of `sky130.lib.spice` (doc/primitives.md, Resistor). The generator counts the segments from the kit's `square_ohms` of 2000 ohm a drawn square, which holds for the older library only.
- **Bias.** IREF flows into the discharge mirror's diode side. One chain of the discharge unit on the same gate takes 25 nA into a PMOS diode PB, and a PMOS copy feeds the NMOS diode NB. Every bias is a finger of the 1/4 bias device on PB or NB at 25 nA.
- **Comparators.** The high comparator has an NMOS pair on CT and TAPH with a 50 nA tail and a PMOS mirror load of short 1/1 devices. The low comparator is its mirror image, with a PMOS pair on CT and TAPL. Each has a second stage of 100 nA and a current-starved inverter limited to 100 nA (DR5).
  - A diode clamp on the first stage's output holds it near the level at which the second stage turns, while CT is far from the threshold. With a bare mirror load the output rested near the tail and took 2 to 4 us to slew back at 100 nA.
  - The second stage's gain device has 16 times the clamp's W/L in fingers of 2 um, which keep it in the clamp's width bin of the model cards. A wider finger takes another card, and at ss_cold its ratio to the clamp fell below one, which held the high comparator tripped.
  - Each comparator therefore turns about 17 mV before its threshold, less its delay. The shift is the same in every period and cancels in Tdis/Tch.
- **Taps.** Each tap carries about 1 pF of MOS gate in inversion, since the ladder's quarters are several MOhm and the comparator and follower inputs kicked a bare tap by 130 mV at a change-over.
- **Latch.** A NOR latch with reset priority. SET is high while CT is under TAPL and EN is high, and Q falls when CT passes TAPH or EN is low. Q drives CHARGE_B and CHARGE through two inverters.
- **Steering.** The discharge mirror's output DIS goes to CT through `steer_discharge` while CHARGE_B is high, and idles into DUMPH through `steer_idle`. The Imes pair is in `driver` (R3.2), on CHARGE_B and CHARGE.
- **Followers.** DUMP is held at TAPL by a PMOS-input stage whose NMOS output device, a copy of 24 fingers of a diode, sinks the idle Imes up to about 1.2 uA. With 12 fingers DUMP rose to 1.12 to 1.38 V at ss_cold and 500 nA. DUMPH is held at TAPH by the NMOS-input mirror image, whose PMOS output sources the idle IREF copy. Each follower draws 150 nA, and 2 pF of MIM on each dump node sets its dominant pole (DR2).
- **PHASE driver.** Three inverters from CHARGE_B, tapered by four to an NMOS of 20 um and a PMOS of 56 um, drive the 20 pF pin load (R2.3, R3.4).
- **EN low.** PB is pulled to VDD and NB, NCAS and IREF to VSS, the ladder's switch opens, the latch is held reset and the reset device of 0.42/10 clears CT (R3.5). The first charge phase after EN starts from CT at 0 V, so the first PHASE period after EN is no reading and the reader discards it (DR13).

| Port | Direction | Function |
|---|---|---|
| VDD | supply | rail |
| VSS | ground | ground |
| EN | input | high enables the cell |
| IREF | input | 100 nA sunk into the discharge mirror's diode side |
| CT | inout | timing capacitor, joined to the Imes steering pair in `driver` |
| DUMP | output | Imes dump node at VDD/4, joined to `driver` |
| CHARGE, CHARGE_B | output | steering gates, CHARGE high while CT charges |
| PHASE | output | read-out pin, up to 20 pF |

## Floorplan and area

One NMOS island holds the ladder in its first row, clear of CT, with the comparators' NMOS devices beside it, then the rows of the followers, the four rows of the discharge mirror and the rows of the bias, steering and logic. The PMOS island stands above it. CT stands over the left of both islands and the dump capacitors over the right. The high comparator, its follower, the latch and the drivers stand on the left, and the low comparator, its follower and the bias on the right, so that few nets cross the block. A row holds about six small devices a side past its outer members, as the wires of more find no height to pass them.

| Part | Drawn | Plan line, um2 |
|---|---|---|
| Timing capacitor, 36 units of 11.645 um with dummies | over the islands | 5,000 |
| Ladder, four quarters of 25 segments | 4 rings of about 21 by 46 um | 8,000 |
| Comparators, latch and followers | rows across the block | 6,000 |
| Discharge mirror, 2:2 units of 3.6/(8 x 20) um | 4 rows of about 350 um | 2,000 |
| Whole cell on SKY130 | 408.84 by 237.01 um, 96,899 um2 | |
| Whole cell on SG13G2 | built by `pistil-gen build --kit sg13g2`, not signed off | |

On SKY130 the three blocks alone take 141,833 um2 (`ota` 9,127, `driver` 35,807 and `oscillator` 96,899 um2), so the core misses the specification's 0.1 mm2 before the top cell is drawn (`potentiostat_sky130:spec:core_area`).

The cell misses the plan by far (`miss:oscillator_area_sky130`). The discharge mirror's rows of 16 series gates set its width, since the Mirror does not fold its series fingers (`miss:island_series_fold`), and most rows of small devices stand nearly empty across that width.

## Phase bench

`benches/phase.sp` runs a transient of the extracted cell with ideal Imes and IREF on nodes of their own, 20 pF on PHASE, and two switches for the driver's steering pair with 72 fF on IMES, the average over the ramp at tt of what `benches/ct_balance.sp` reads for the driver's Imes side with its trim. CT starts 60 mV above VDD/4 with the latch reset, and the first full period is measured. The figures have no limit of the specification, so stretch rows without a bound make signoff run the bench at Imes of 50, 100, 250 and 500 nA, at each corner and on 2.6 V. `measure/phase_report.py` holds them against the plan's lines after each whole run, and `measure/phase_model.py` holds them against the phase-time model.

- The run integrates with Gear, chgtol of 0.1 fC and trtol of 1, in steps of at most 0.2 us. With the trapezoidal rule and the default tolerances the latch settled on its other state within one step at some change-overs. At ff_hot and 100 nA, on a revision of the cell with second stages of 200 nA, these settings read Tch and Tdis within 0.02 us of a run in steps of at most 10 ns.
- Each comparator delay is CT's distance past its threshold at the change-over over the ramp's slope, so a comparator that turns early reads a negative delay.

The figures below are from `signoff run signoff/potentiostat_sky130.toml` on the tree of this note, at Imes = 500 nA (10 uA in the cell).

| Corner | Rail, V | Tch, us | Tdis, us | Ratio error, % | Skew, ns | Dump, mV | Supply, uA | EN low, nA |
|---|---|---|---|---|---|---|---|---|
| tt | 3.3 | 38.42 | 193.30 | +0.63 | -1.6 | 173 | 1.28 | 0.21 |
| tt | 2.6 | 30.39 | 152.96 | +0.68 | -0.9 | 151 | 1.13 | 0.17 |
| ss_cold | 3.0 | 38.76 | 194.67 | +0.46 | -1.0 | 135 | 1.12 | 0.16 |
| ss_cold | 2.6 | 33.62 | 168.93 | +0.49 | -0.6 | 124 | 1.06 | 0.14 |
| ff_hot | 3.6 | 37.04 | 186.53 | +0.72 | -2.2 | 206 | 1.60 | 1.70 |
| ff_hot | 2.6 | 27.25 | 137.47 | +0.90 | -1.6 | 176 | 1.27 | 1.21 |

Against the plan's lines, over all four Imes:

- The supply at 10 uA is within the oscillator's share of 1.18 uA at tt and 1.66 uA at ff_hot except 1.280 uA at tt on 3.3 V (`miss:phase_supply_sky130`). Each comparator's clamp draws its 50 nA tail at rest.
- The ratio error is +0.23 to +0.90 %, within the 0.6 % of the four oscillator lines except at 500 nA at tt and ff_hot and at 250 nA at ff_hot on 2.6 V (`miss:phase_ratio_error_sky130`). It is least at ss_cold, where CT is largest, and most at ff_hot, as the unequal capacitance of the two mirror sides makes it.
- The skew is -2.28 to -0.51 ns, within 20 ns everywhere.
- The dump distance is 20 to 206 mV, mostly CT's overshoot and undershoot at the change-over.
- The comparator delays are 0.24 to 3.93 us at the high threshold and 4.11 to 5.49 us at the low one, over the 1 us that the sizing takes for the overshoot of CT (`miss:comparator_delay_sky130`).
- With EN low the cell draws 0.14 to 1.70 nA.

## Capacitance on CT in each phase

`benches/ct_balance.sp` holds CT of the extracted `driver` and `oscillator` at 0.3, 0.5 and 0.7 of VDD in an AC run at 10 kHz, in each phase, and reads C_M, what the driver adds to CT in the charge phase, and C_D, what the oscillator adds in the discharge phase. `measure/ct_balance.py` holds C_D - C_M to 10 fF (R3.2).

| CT | C_D - C_M over the corners and rails, fF |
|---|---|
| 0.3 VDD | +114.1 to +117.5 |
| 0.5 VDD | +5.5 to +51.6 |
| 0.7 VDD | -119.7 to -144.0 |

Each steering switch runs out of gate drive at one end of the ramp, the NMOS `steer_discharge` near 3VDD/4 and the PMOS `steer_charge` near VDD/4, and the node behind it then stops following CT. So the two sides cannot agree at every point, and a trim on IMES can only match them on average over the ramp. `driver` carries a MIM trim of about 70 fF on IMES (doc/ota_driver.md), which a sweep of the bench in steps of 0.025 VDD, run outside signoff on the tree before the comparators' last change, put within -2.4 to +3.1 fF of C_D on average over the ramp at every corner and rail. The table is from the whole run of this note, with the trim. The pointwise bound is still missed (`miss:ct_balance_sky130`). Switches that follow CT over the whole ramp, such as a transmission gate for each, would meet it and change the steering.

## Phase-time model

The model takes CT at the run's corner, as the sum over the extracted MIM devices on CT of the kit's sw_cap_mim_ca x (w + dw) x (l + dw), with the corner's parameters read from the parameters_cap file that the run includes. This gives 10.017 pF at tt, 11.349 pF at ss_cold (cap high) and 8.772 pF at ff_hot (cap low), and a deck of one unit in ngspice agrees at tt and cap high (`tests/cases/phase_model/README`). On the run of the table above it predicts Tch within +4.32 % and Tdis within +4.82 % at every corner and point, and Tdis/Tch within 0.72 %, against 10, 10 and 2 %. The remainder of Tch and Tdis is close to the 0.32 pF of wiring on CT in the extraction, which the model leaves out. Its planted cases of 2A, 2CT and 2IREF fail at every point, and a swap of Imes and IREF fails at the points where the two differ, since at 100 nA they are equal.
