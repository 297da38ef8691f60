# OTA and output driver

The potentiostat core's control loop is split into two cells at the net from the OTA output to the gate of the follower M5, which every feedback path crosses (design review R2.1). `ota` compares RE with VREF and drives that net. `driver` holds M5 and the output mirror, which sources the cell current into CE and copies 1/A of it, Imes, which a steering pair passes to the oscillator's CT or DUMP. Both cells are drawn by `crates/pistil/src/blocks/` from the sizes of `pistil-gen size`, for SKY130 and SG13G2. The SKY130 cells are signed off in `signoff/potentiostat_sky130.toml`.

## OTA

The OTA is the current-mirror OTA of *A low-power integrated potentiostat for Chagas disease detection*, section 2.1, with one high-impedance node at its output.

- The PMOS pair M1 M2 sits in weak inversion in an n-well of its own, tied to the common source. M1's gate is the inverting input INN and M2's is VREF.
- The NMOS diodes M3 and M4 load the pair, and M7 and M8 copy them. M7 feeds the PMOS diode M9, whose copy M10 sources into OUT against M8.
- The tail is a PMOS copy of IREF. IREF flows into an NMOS diode of ten fingers, a copy of five fingers feeds 50 nA into a PMOS diode of two fingers, and the tail of six fingers carries 150 nA.
- About 5 pF of MIM from OUT to VSS sets the dominant pole.

| Device | SKY130 W/L in um | Source |
|---|---|---|
| Pair M1 M2 | 17.95/2, 20 fingers a side, drawn as 40 fingers of 8.975/2 | `pistil-gen size` |
| Loads M3 M4 and copies M7 M8 | 0.8/(2 x 20) | `pistil-gen size` |
| Mirror M9 M10 | 1.55/(2 x 20) | `pistil-gen size` |
| IREF diode, tail copy, tail diode, tail | 1/4 with 10, 5, 2 and 6 fingers | fixed in `blocks/ota.rs` |
| Enable inverter and switches | least width, L 0.5 and 1 | fixed in `blocks/ota.rs` |
| Compensation | 36 MIM units of 8.2 x 8.2 with a ring of dummies | fixed in `blocks/ota.rs` |

The bias devices carry no matching, so the block fixes them instead of the sizing. Every current is a share of IREF by finger count.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | rail |
| VSS | ground | ground |
| EN | input | high enables the OTA |
| VREF | input | non-inverting input, 0.7 V |
| INN | input | inverting input, joined to RE outside the cell |
| OUT | output | to the gate of M5 in `driver` |
| IREF | input | 100 nA sunk into the cell, and the NMOS bias gate that `driver` shares |

## Driver

- M5 is an NMOS follower of 4 fingers of 5/1. Its drain is the diode side IN of the output mirror and its source is CE.
- The output mirror is the Mirror primitive as `pistil-gen size` sizes it, with 20 input units and 1 output unit of two fingers and a wide-swing cascode over each unit. Its output is the inner node IMES, between the output cascode and the steering pair. The block draws it folded into each row count that its units allow (1, 3, 7 and 21 rows) and keeps the smallest box, with the output unit in the middle of the middle row.
- The cascode gate VB is one PMOS diode at 50 nA from NBIAS, which the sizing chooses so that the units keep their VDSAT at 20 uA and 0.1 V more at every corner (R4.2).
- The Imes steering pair is two PMOS switches of the least width and L 1 um at IMES. `steer_charge` passes Imes into CT while CHARGE_B is low, in the charge phase, and `steer_dump` passes it into DUMP, which the oscillator holds at VDD/4, while CHARGE is low. As the pair sits in `driver` at the output cascode, the route from `driver` to `oscillator` is part of CT in both phases (R3.2).
- The IMES trim is a MimArray of four plates on IMES, two capacitors of two units each with their bottom plates on VSS, which stands over the left of the islands. It is drawn for 53 fF from the kit's plate density (`IMES_TRIM_FARADS`), and its edges and route bring the extracted addition on IMES to about 70 fF at tt, which `benches/ct_balance.sp` asks for (R3.2, `doc/oscillator.md`). The SKY130 units are 2.545 by 2.54 um and the SG13G2 units 4.92 by 1.8 um, widened for the top-plate contacts. The cell's box did not change on either kit.
- The CE current limit compares a copy of the cell current with a share of IREF. The sense is a PMOS stack of the unit's length and series count on the mirror's gate, 1/390 of the diode side's width, under a cascode on VB of 1/390 of the input cascodes' width, so that it is a replica of the diode side at about the same VSD (R4.1). An NMOS copy of 6 fingers sinks 60 nA. Above that, the excess flows into a one-finger NMOS diode, and its copy of 20 fingers pulls the gate of M5 down. The loop settles where the clamp takes what the saturated OTA sources.

The parts that follow the unit on each kit, from `pistil-gen size --kit K`:

| Part | SKY130 | SG13G2 |
|---|---|---|
| Output unit, two fingers | 14.45/20 | 14.55/5 |
| Output cascode, two fingers | 3.55/1 | 12.25/1 |
| Cascode bias diode | 0.76/(2 x 20) | 2.495/(4 x 20) |
| Sense | 1.48/20 | 1.49/5 |
| Sense cascode | 0.42/1 | 1.255/1 |
| Mirror rows drawn | 3 | 1 |

We chose the current comparison over a limit set by the cascode's saturation. A cascode of the sizing's 3.55/1 sits near if = 0.8 at 10 uA, and a limit within 30 uA would leave the mirror units in triode at the read currents.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | rail |
| VSS | ground | ground |
| EN | input | high enables the driver |
| GATE | input | gate of M5, from OUT of `ota` |
| CE | output | counter electrode, its voltage range and load under Cell model and pin loads |
| CT | output | Icell / 20 in the charge phase, to the timing capacitor |
| DUMP | output | Icell / 20 in the discharge phase, to the dump node at VDD/4 |
| CHARGE | input | high in the charge phase, gate of `steer_dump` |
| CHARGE_B | input | complement of CHARGE, gate of `steer_charge` |
| NBIAS | input | NMOS bias gate, joined to IREF of `ota` |

## Enable

While EN is low, every bias is off and CE is open.

- In `ota`, an inverter gives ENB. IREF is pulled to VSS, which turns off every NMOS copy, the tail's PMOS diode is pulled to VDD and OUT is pulled to VSS.
- In `driver`, a second inverter pulls GATE to VSS, and the mirror's gate and VB are pulled to VDD, so M5 and the mirror are off.

No bench of the configuration drives EN low yet, and the startup bench of the whole core will (step 7). A scratch deck outside the project, run with `signoff sim` on the extracted cells at each corner with EN low and 0.5 V forced on CE, read 0.09 to 0.59 nA from VDD, 2.0 to 3.8 pA into CE, 3.0 to 3.8 pA out of IMES, then a port, and GATE within 0.2 uV of VSS.

## Layout

A block draws its devices in islands, stacked from the bottom up, with a bus channel on each outer side (`crates/pistil/src/blocks/mod.rs`). An island is one guard ring around several rows of devices of one kind whose bodies share one potential, NMOS rows on the substrate at VSS and PMOS rows in one n-well at VDD. A tap strip joined to both sides of the ring runs between neighbouring rows, so every diffusion lies within the kit's latch-up distance of a tap (`tap_distance_max`, LU.3 15 um on SKY130, LU.b 20 um on SG13G2). The block refuses a row whose diffusion lies farther away.

- Each member of a row stands against the left or the right side of the island and joins the bus channel on that side. Members on one side keep `member_space` (2 um) between them.
- Every pin reaches its bus on one straight met2 wire, which crosses the ring and the members between it and its side. A member is stepped up in its row until none of its wires passes within the met2 spacing of another net's met2 in those members. The `driver`'s small NMOS devices share one row this way.
- A matched group keeps its own unit order and a dummy at each end, as its primitive draws it.
- The rails stand nearest the islands in each channel. A net used on both sides has a met2 bridge under the islands. Inner nets carry a text label on their bus.
- The steering pair stands at the left end of the top PMOS row, on the mirror's side, so that IMES keeps to the left bus without a bridge and the row keeps its height. At the right end, beside the other switches, the SKY130 box was 350.16 x 108.35 um (37,938 um2) with the pair innermost and 350.16 x 106.18 um (37,180 um2) with it outermost, against 349.56 x 102.44 um (35,807 um2) on the left.
- The pair keeps a ring of its own, since its well is its common source. It stands in the first row of the NMOS island, with 0.765 um more around it on SKY130 (0.625 um on SG13G2), so that its well tap keeps the kit's spacing to the island's p tap and its well keeps the spacing to the island's n diffusion.
- The pair's fingers are halved until its diffusion lies within the latch-up distance of its own ring, which makes 40 fingers of 8.975 um a side on SKY130.
- The output mirror's rows stand in one PMOS island (`Mirror::fold_island_cells`), with a tap strip between each pair of rows. That is three rows of seven units on SKY130 and one row of 21 on SG13G2, the smaller box of each kit's block.

| Cell | Island | Rows from the bottom |
|---|---|---|
| ota | NMOS, VSS | pair in its own ring; m3 with enable_n; m7 with off_reference; m4 with off_output; m8; reference with tail_copy |
| ota | PMOS, VDD | m9 with enable_p; m10 with off_tail; tail_diode with tail |
| driver | NMOS, VSS | clamp, sink, excess and cascode_copy on the left, m5, off_gate and enable_n on the right |
| driver | PMOS, VDD | mirror0; mirror1; mirror2 (SKY130) or mirror0 (SG13G2); steer_charge, steer_dump, sense and sense_cascode on the left, cascode_diode, enable_p, off_mirror and off_cascode on the right; imes_trim over the left of both islands |

### The compensation capacitor over the islands

The compensation array stands over both islands of `ota`, drawn without a ring of its own (`MimArray::island_cell`).

| Plate | SKY130 | SG13G2 | Net |
|---|---|---|---|
| Lower plate, nearest the devices | met3 sheet | Metal5 sheet | VSS |
| Upper plates, C1 and C2 | capm, contacted on met4 | cap_cmim, contacted on TopMetal1 | OUT |

The lower plate is the shared sheet of the array and lies between the devices and the upper plates. We put it on VSS so that it shields the wiring beneath. OUT then couples to VSS alone, and not to INN, NA, NB or the bias nets that run under the array, where a few fF would add a feed-forward path around the pair or load the high-impedance nodes. Under the array the islands use only li, met1 and met2 on SKY130 and Metal1 to Metal3 on SG13G2, all below the lower plate. The plates reach their buses through via stacks in the right channel, each at a height where no other net's met2 crosses that bus. The block refuses a plate that stands over no island ring, and the top row of the last island grows where the array is taller than the islands, as on SG13G2.

The array's core of 36 units is drawn as 6 by 6, 4 by 9 and 9 by 4 units, and `ota` keeps the shape that gives the smallest box. That is 4 by 9 on SKY130 and 6 by 6 on SG13G2.

## Results on SKY130

From `signoff run signoff/potentiostat_sky130.toml`, run whole on the extracted cells at each corner, with the plan's cell model and 10 pF on each of CE and RE (see Cell model and pin loads below). The first figure of each entry is from the cells drawn in islands before the re-sizing of the output mirror's driver parts (commit `d17f40a`), and the second from this tree, with the sense, its cascode and VB following the unit. The offset row takes 40 fixed-seed mismatch samples at tt.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Offset sigma, mV | 1.156 / 1.156 | | | at most 3 |
| Phase margin, deg, 70 kOhm | 70.2 / 70.2 | 71.4 / 71.4 | 68.3 / 68.3 | at least 50 |
| Phase margin, deg, 700 kOhm | 59.3 / 59.3 | 61.7 / 61.7 | 55.7 / 55.7 | at least 50 |
| Crossover, kHz, 70 / 700 kOhm, before | 33.6 / 36.7 | 36.6 / 40.2 | 34.5 / 37.3 | none |
| Phase margin with the Randles strip, deg, 70 / 700 kOhm, now | 3.12 / 2.46 | 3.13 / 2.39 | 3.08 / 2.57 | at least 45, stretch |
| CE current with RE on WE, uA | 22.2 / 17.5 | 20.5 / 15.7 | 23.0 / 18.5 | 12 to 30 |
| Noise at RE, 0.1 Hz to 1 kHz, uVrms | 7.93 / 7.93 | 6.80 / 6.80 | 8.71 / 8.71 | none, stretch |
| Output mirror ratio error, worst, % | | | | -0.3 to 0.3 |
| on the corner's rail, now | +0.050 | -0.033 | +0.075 | |
| on 2.6 V, now | -0.028 | -0.043 | +0.040 | |

Every row of the configuration that has its bench is met. The margins, the offset and the noise did not move with the new sense and VB. The limit fell by 4.7 to 4.8 uA, as explained under Limit below. The ratio rows are from the tree with the Imes steering pair. The pair moved the margins by 0.005 degrees or less and the offset by 0.0001 mV, and left the limit and the noise as they were.

Before the cells were drawn in islands, on the cells of one ring per device, the offset read 1.259 mV and the margins at 70 and 700 kOhm 71.0 and 60.1 degrees at tt, 72.2 and 62.5 at ss_cold and 69.1 and 56.4 at ff_hot. The margins fell by 0.7 to 0.8 degrees with the islands, which the capacitance of the wiring under the array and the longer buses account for.

The offset sample moved with the device order of the extracted netlist when the cells were first drawn in islands, as it did when the output mirror was first folded (see Offset against the budget).

- The lowest margin is at 700 kOhm (1 uA), where M5's transconductance is least and the pole at CE lowest.
- The Randles margin of 2.4 to 3.1 degrees is what review case DR7 expects without the inner path from CE to INN, which the stability study adds (step 8).
- The noise sits on the cell potential. `benches/noise.sp` reads `onoise_total` at RE, which in this band is the noise referred to VREF, as RE follows VREF with unity gain. The enable inverter's NMOS is the only fully-on nfet_g5v0d10v5, and it only drives gates of switches that are off.

### Cell model and pin loads

Every figure is with R1 = 10 kOhm from CE to RE, which puts CE at 0.8 V at 10 uA. A strip with a larger R1 raises CE, and on the 2.6 V rail the loop then runs out of headroom. Scratch copies of the ratio bench's decks at 10 uA (R2 = 70 kOhm), outside the project, with R1 changed, read RE less VREF in mV on the extracted cells of `signoff sim signoff/potentiostat_sky130.toml ratio` on the tree of this note.

| R1, kOhm | CE that 10 uA needs, V | tt, 2.6 V | ss_cold, 2.6 V | ff_hot, 2.6 V | ss_cold, 3.0 V |
|---|---|---|---|---|---|
| 10 | 0.8 | -0.38 | -0.46 | -0.32 | -0.24 |
| 40 | 1.1 | -1.29 | -3.22 | -0.78 | -0.44 |
| 60 | 1.3 | -25.0 | -43.1 | -14.1 | -0.66 |
| 70 | 1.4 | -50.6 | -77.7 | -33.9 | -1.88 |
| 80 | 1.5 | -81.0 | -114.0 | -59.4 | -10.8 |

With R1 = R2 = 70 kOhm (CE at 1.4 V at 10 uA) on 2.6 V the loop saturates, with GATE within 0.13 V of VDD and CE at 1.24 to 1.33 V, and RE stands 34 to 78 mV under VREF, beyond the 10 mV of the `cell_potential_low_rail` row at every corner. The core holds RE within that row up to CE of about 1.1 V at 10 uA on 2.6 V. On the corners' own rails, 3.3 V at tt and 3.6 V at ff_hot, RE stayed within 0.5 mV of VREF up to R1 = 80 kOhm, and at ss_cold on 3.0 V it reached -10.8 mV there. The row itself waits for the readout bench (step 7).

Scratch copies of the loop bench's decks, outside the project, with other pin loads than the 10 pF on each of CE and RE, read these margins in degrees at 700 kOhm, where the margin is least, on the extracted cells of `signoff sim signoff/potentiostat_sky130.toml loop` on the tree of this note.

| Pin loads | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 pF on each, as the bench | 59.3 | 61.7 | 55.7 |
| 12 pF on each | 57.4 | 60.0 | 53.6 |
| 20 pF on CE, 10 pF on RE | 55.2 | 58.0 | 51.0 |
| 50 pF on CE, 10 pF on RE | 45.4 | 48.8 | 40.6 |
| 110 pF on CE, 10 pF on RE | 34.1 | 37.4 | 29.8 |

With 100 pF more on CE the margin at ff_hot and 700 kOhm fails the 50-degree row. At 70 kOhm the same loads kept at least 61.9 degrees. So the core holds the row with up to 20 pF on CE, by 1 degree at ff_hot. More capacitance at CE is outside the figures of this note.

### Limit

The sizing predicts where the limit trips from the sense's share of the diode side's width, 390.5 on SKY130, which gives 23.43 uA with the 60 nA sink at every corner on its own rail and on 2.6 V. The limit bench reads lower. The figures on 2.6 V are from `signoff sim signoff/potentiostat_sky130.toml limit --corner CORNER --at vdd=2.6` on the extracted cells of this tree.

| Corner | Predicted, uA | Corner's rail, uA | 2.6 V, uA | Row |
|---|---|---|---|---|
| tt | 23.43 | 17.53 | 17.44 | 12 to 30 at the corners |
| ss_cold | 23.43 | 15.74 | 15.68 | |
| ff_hot | 23.43 | 18.47 | 18.30 | |

Every figure holds the row, and the 2.6 V figures stay above the 12 uA on which the start-up with a Randles strip is planned. The prediction reads 25 to 33 % high. Scratch operating points of the limit deck on the schematic at each corner show why:

- The sense carries 68 nA at tt, the sink's 60 nA and the excess.
- At equal VSG, and a VSD of 0.32 V against the units' 0.26 V, the 1.48 um sense carries 1.51, 1.68 and 1.43 times its width share of a 14.45 um unit's current at tt, ss_cold and ff_hot.
- The two widths fall in different width bins of the kit's PMOS cards, and the fit, made at W = 10 um, does not see the difference.

The earlier sense of two 3/20 gates in series gave 22.2, 20.5 and 23.0 uA, nearer its share. We have not run a deck that separates why. A whole run of commit `d65c384`, with the new sense but no cascode under it, read 16.3, 14.6 and 17.2 uA, so the cascode raised the limit by about 1.2 uA. `signoff/pending` lists the prediction's error as `miss:limit_trip_prediction_sky130`.

On the cells of one ring per device, from `signoff sim signoff/potentiostat_sky130.toml BENCH --corner ss_cold --at vdd=2.6`, the offset sigma read 1.221 mV over 40 samples and the margins 72.5 and 63.0 degrees at 70 and 700 kOhm. These were not run again on the cells drawn in islands.

### The probe and an inner path

Two scratch copies of `benches/loop.sp`, outside the project, were run with `signoff sim` on the extracted cells at every corner.

- With 5 pF from CE to INN alone, INN is still RE, so the capacitor only bridges R1 and adds a zero near 3 MHz. The margins moved by 0.1 degrees or less.
- With 5 pF from CE to INN and 10 MOhm from RE to INN, the inner path of review case DR7 is in place. The margin moved from 71.0 to 72.3 degrees at tt and 70 kOhm, and from 56.4 to 60.8 degrees at ff_hot and 700 kOhm. With the Randles strip it rose from about 3 degrees to 32 to 94 degrees.

So the probe on the net from OUT to GATE sees a path that closes inside the core (R2.1). Sizing that path is the stability study's (step 8).

### Offset against the budget

`pistil-gen size --kit sky130` predicts 1.318 mV at tt. `measure/offset_budget.py` holds it against the 40-sample sigma of the `offset_sigma` row. On the cells drawn in islands the row reads 1.156 mV, which puts the prediction 14.0 % high, within the 30 % band. On the cells of one ring per device it read 1.259 mV, 4.6 % under the prediction, and a 300-sample run of that bench (`signoff sim signoff/potentiostat_sky130.toml offset --samples 300`) read 1.223 mV.

The 40-sample figure moves with the layout. With the output mirror in one row, the same bench and seeds read 0.955 mV, and 1.099 mV over 300 samples, as the extracted netlist's device order sets which draw each device takes. The prediction then lay 38 % above the row. A 40-sample sigma spreads about 11 %, so the band can reject a sound prediction now and then.

### Area

`measure/block_areas.py` reads each cell's GDS. The gate area is poly over diffusion with the dummies, the tap is every tap shape that holds no gate, which is the rings and strips, and the capacitor columns give the MIM plates and the box around them. Before is a build of commit `a09dfd4`, with a ring for each device in two columns, after is commit `d17f40a`, drawn in islands, re-sized is commit `ff81612`, with the sense, its cascode and VB following the unit and the mirror's fold chosen by the block, steered is commit `8714874`, with the Imes steering pair, and trimmed is this tree, with the IMES trim over the islands.

| Cell | Kit | Box, um | Box, um2 | Gate, um2 | Ring and tap, um2 | MIM plates, um2 | Capacitor box, um2 | Line, um2 |
|---|---|---|---|---|---|---|---|---|
| ota, before | SKY130 | 191.25 x 112.12 | 21,442 | 2,105 | 795 | 4,303 | 5,139 | 9,500 |
| ota, after | SKY130 | 119.68 x 76.26 | 9,127 | 2,105 | 626 | 4,438 | 5,297 | 9,500 |
| driver, before | SKY130 | 436.05 x 90.14 | 39,305 | 14,440 | 1,148 | 0 | 0 | 16,000 |
| driver, after | SKY130 | 346.56 x 101.72 | 35,252 | 14,440 | 1,030 | 0 | 0 | 16,000 |
| driver, re-sized | SKY130 | 347.16 x 102.44 | 35,561 | 14,342 | 1,031 | 0 | 0 | 16,000 |
| driver, steered | SKY130 | 349.56 x 102.44 | 35,807 | 14,343 | 1,031 | 0 | 0 | 16,000 |
| driver, trimmed | SKY130 | 349.56 x 102.44 | 35,807 | 14,343 | 1,031 | 103 | 163 | 16,000 |
| ota, before | SG13G2 | 215.99 x 127.94 | 27,634 | 660 | 546 | 4,303 | 8,450 | SKY130's figure |
| ota, after | SG13G2 | 128.46 x 92.64 | 11,901 | 660 | 442 | 4,303 | 8,450 | SKY130's figure |
| driver, before | SG13G2 | 281.22 x 94.52 | 26,580 | 2,519 | 533 | 0 | 0 | SKY130's figure |
| driver, after | SG13G2 | 189.50 x 98.23 | 18,614 | 2,519 | 418 | 0 | 0 | SKY130's figure |
| driver, re-sized | SG13G2 | 267.99 x 65.58 | 17,573 | 4,212 | 411 | 0 | 0 | SKY130's figure |
| driver, steered | SG13G2 | 270.82 x 65.58 | 17,759 | 4,213 | 411 | 0 | 0 | SKY130's figure |
| driver, trimmed | SG13G2 | 270.82 x 65.58 | 17,759 | 4,213 | 411 | 142 | 475 | SKY130's figure |

The SKY130 boxes agree with signoff's `CELL.area_um2` of the whole runs (9,126.8 and 35,252 um2 after, 35,561 um2 re-sized and 35,807 um2 steered). The steering pair widened `driver` by the buses of its four new ports and left its height as it was, and the trim left the box as it was. The `ota` rows did not change with the re-sizing. As a second count of the gate column, the W times L of the MOS devices in the SKY130 `ota` netlist sum to 1,781.5 um2 for the active devices and 323.8 um2 for the dummies, 2,105.3 um2 in all. On SKY130 the 4 by 9 core has 66 plates with its dummy ring against 64 for 6 by 6. The SG13G2 cells passed a scratch `signoff run --only drc,lvs,lef` of both cells outside CI, once after the islands, once on the re-sized `driver`, once on the steered `driver` and once on the trimmed `driver` of this tree, as SG13G2 has no sign-off configuration for the core yet.

- `ota` on SKY130 meets its line.
- `driver` on SG13G2 lies under the SKY130 figure.
- `driver` on SKY130 misses its line. The re-sizing keeps the 14.45/20 um unit (doc/sizing.md, Output mirror), whose least island fold alone is 22,397 um2, so no arrangement meets 16,000 um2.
- `driver` on SG13G2 grew in gate area with its new 14.55/5 um unit, whose single-row fold has the least footprint, and its box shrank.
- `ota` on SG13G2 misses the SKY130 figure. SG13G2's TopMetal1 tracks keep 0.6 um from plates that they do not cross and 1.64 um from each other, so its units stand at a pitch of about 14 um and the array with its dummy ring is 110 by 86 um. That box alone exceeds 9,127 um2.

We recorded these attempts on the missed targets. Each figure is the box of a `pistil-gen build`.

The block now draws the output mirror in each row count that its 21 units allow and keeps the smallest box. These boxes are from a scratch unit test, not kept in the tree, that called `driver_drawn_with` for each row count on both kits, with the small NMOS devices in one row, before the steering pair.

| Mirror rows | SKY130 box, um | SKY130, um2 | SG13G2 box, um | SG13G2, um2 |
|---|---|---|---|---|
| 1 | 923.26 x 54.95 | 50,738 | 267.99 x 65.58 | 17,573 (drawn) |
| 3 | 347.16 x 102.44 | 35,561 (drawn) | 187.69 x 130.72 | 24,535 |
| 7 | 182.56 x 197.40 | 36,036 | 187.69 x 261.00 | 48,987 |
| 21 | 181.28 x 529.26 | 95,948 | 187.69 x 716.47 | 134,477 |

Before the re-sizing we recorded these arrangements of the SKY130 driver, each the box of a `pistil-gen build`: the mirror in three rows with the small NMOS devices in one row (35,252 um2, drawn then) or in two (36,569), and in seven rows with them in one row (35,788) or in two (36,479).

| Attempt on `ota`, SG13G2 | Box, um2 |
|---|---|
| Array of 6 by 6 units over the islands (drawn now) | 11,901 |
| Array of 4 by 9 units | 13,371 |
| Array of 9 by 4 units | 13,211 |
| Array of 3 by 12 units, with the pair in a level of its own | 16,590 |

`signoff/pending` keeps both misses with the best figure.

The output mirror first stood in one row 910 um long, which made `driver` 91,235 um2. Three rows under one ring without strips passed LVS, but Magic reported 111 LU.3 errors, as the middle row's diffusion lay more than 15 um from the ring's tap. The tap strips of the island now stand between the rows.

### Supply and the output ratio

On the cells of one ring per device, a scratch deck outside the project, run with `signoff sim` on the extracted cells, read the VDD current of both cells less the cell current and IMES at each r2.

| Corner | VDD current, nA, 70 / 700 kOhm | Plan line, nA | IMES at 10 uA, nA |
|---|---|---|---|
| tt | 457 / 428 | 400 | 500.1 |
| ss_cold | 449 / 418 | | 499.9 |
| ff_hot | 485 / 457 | 440 | 500.4 |

The plan's lines for the OTA's branches and for the OTA and cascode bias come to 400 nA at tt and 440 nA at ff_hot, and both cells miss them by 17 to 57 nA. The limit's sense copy adds about Icell / 390, which is 26 nA at 10 uA, and the copies of IREF carry somewhat more than their finger ratios. `signoff/pending` lists the miss. IMES holds Icell / 20 within 0.1 % at every corner, with the mirror's own mismatch left out.

### Output mirror ratio

`benches/ratio.sp` holds the core in the loop as `benches/offset.sp` does, with R1 of 10 kOhm from CE to RE and R2 = r2 from RE to ground. CHARGE is high and CHARGE_B low, as in the charge phase, DUMP is held at VDD/4 and CT at frac times VDD, each by a voltage source. A 0 V source in series with CE reads I(CE), and the source on CT reads I(CT), which is Imes read through `steer_charge`. Both read positive for current that leaves `driver`. The bench prints

    ratio_err_pct = 100 (A I(CT) / I(CE) - 1)

with A written as its design value 20 (`MIRROR_RATIO`), so a positive figure means that CT takes more than I(CE) / A. The loop also settles with M5 off and no current, and a Newton start from zero can land there, so the deck sets a nodeset of 0.7 V on RE. The rows `output_mirror_systematic` and `output_mirror_systematic_low_rail` read it at r2 of 70 and 700 kOhm (10 and 1 uA) and frac of 0.25 and 0.75, at each corner's rail and on 2.6 V, within 0.3 %.

These figures are from two runs of `signoff run signoff/potentiostat_sky130.toml`, on 14.45/20 um units under a 3.55/1 cascode with VB from the 0.76/(2 x 20) diode. The first figure of each entry is from the tree before the steering pair (commit `ff81612`), with IMES a port held at frac times VDD, and the second from this tree. Both runs ended SIGNOFF OPEN with both rows met. Each figure is in %.

| Corner | CT at | 70 kOhm | 700 kOhm | 70 kOhm, 2.6 V | 700 kOhm, 2.6 V |
|---|---|---|---|---|---|
| tt | VDD/4 | +0.0363 / +0.0197 | +0.0566 / +0.0504 | +0.0246 / +0.0013 | +0.0395 / +0.0247 |
| tt | 3VDD/4 | -0.0143 / -0.0152 | -0.0092 / -0.0045 | -0.0254 / -0.0278 | -0.0221 / -0.0186 |
| ss_cold | VDD/4 | +0.0358 / +0.0040 | +0.0446 / +0.0264 | +0.0264 / -0.0124 | +0.0337 / +0.0095 |
| ss_cold | 3VDD/4 | -0.0308 / -0.0326 | -0.0229 / -0.0186 | -0.0396 / -0.0427 | -0.0304 / -0.0268 |
| ff_hot | VDD/4 | +0.0405 / +0.0306 | +0.0724 / +0.0746 | +0.0263 / +0.0099 | +0.0482 / +0.0397 |
| ff_hot | 3VDD/4 | -0.0049 / -0.0054 | +0.0051 / +0.0103 | -0.0187 / -0.0209 | -0.0149 / -0.0114 |

The error falls by 0.03 to 0.06 % as CT rises from VDD/4 to 3VDD/4, which the output unit's finite output resistance under its cascode accounts for. The worst figure is now +0.075 %, at ff_hot and 700 kOhm on 3.6 V, about a quarter of the line, and -0.043 % on 2.6 V. The new VB of the re-sizing had roughly halved the spread at 10 uA, where the units sit nearest their VDSAT, against the earlier 0.42/20 diode of commit `d17f40a`.

With CT at VDD/4 the pair lowered the figures by up to 0.039 %, and with CT at 3VDD/4 it moved them by -0.003 to +0.005 %. The gate of `steer_charge` is at VSS, so its VSG is the voltage of IMES itself, and at VDD/4 the switch passes Imes only with IMES well above CT. Operating points of scratch copies of the run's ratio decks, outside the project, printed V(xdriver.imes) less V(CT):

| CT at | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD/4, corner's rail, 10 / 1 uA | 0.741 / 0.581 V | 0.894 / 0.752 V | 0.593 / 0.423 V |
| VDD/4, 2.6 V, 10 / 1 uA | 0.790 / 0.634 V | 0.919 / 0.780 V | 0.669 / 0.503 V |
| 3VDD/4, corner's rail, 10 / 1 uA | 26.1 / 2.6 mV | 28.4 / 2.9 mV | 23.9 / 2.4 mV |
| 3VDD/4, 2.6 V, 10 / 1 uA | 37.3 / 3.8 mV | 37.7 / 3.9 mV | 35.9 / 3.7 mV |

IMES thus rises by 0.4 to 0.9 V at the low end of CT, where the output unit has room to spare, and by at most 38 mV at the top, where it has least. The sizing's Imes output test, against CT at 3VDD/4, does not count that drop. As DUMP sits at VDD/4, where the charge phase begins, and the two switches are alike, IMES should stand near the same voltage on both sides of that change of phase. No bench has tried the change yet.

`measure/ratio_check.py` checks the bench after each whole run (`make signoff`). It takes the typical point of largest |ratio_err_pct| from `spec/values.csv`, and runs ngspice itself on the run's extracted netlists with the run's model setup and `.spiceinit`, on one thread and with ngspice's iteration limits.

- An independent deck, in the charge phase as the bench is, takes I(CE) from the drop across R1 and I(CT) from an ammeter of its own in series with the source on CT, and the error is computed in Python. It must agree with the run's figure within 0.001 %. On the run of this tree the point is 700 kOhm with CT at VDD/4, and the deck read 0.050370 % against the run's 0.050370 %, 1.3e-7 % apart. Before the steering pair it read 0.056590 % at the same point, 9.4e-8 % from the run, and on an earlier run, over all 24 points, the two agreed within 5.5e-5 %.
- The bench itself is run twice, once as it stands and once with 1 % of I(CE) / A drawn from CT by a current source, 5 nA at this point. The figure must fall by 100 A Iinject / I(CE), within the same 0.001 %. On this tree 0.5001 nA moved it by -1.000015 % against -1.000015 % predicted.

A swapped sign or a factor of 2 in the figure fails the comparison wherever the error exceeds 0.002 %, and the injection catches both even where the error is near zero. A scratch copy of the bench with the sign of the error swapped moved by +1.0 % under the injection, and one with 200 in place of 100 moved by -2.0 %, and the check failed on both.

### Noise against the sizing's operating point

A scratch copy of `benches/noise.sp`, outside the project, printed the noise density at RE at tt on the extracted cells: 684 nV/rtHz at 10 Hz, 279 at 100 Hz and 165 at 1 kHz. A white floor and a 1/f part fitted to the last two give a floor of 147 nV/rtHz.

From the sizing's operating point, each side of the pair carries 75 nA in weak inversion with gm = 1.61 uS, so its shot noise 2qI referred through gm is 96 nV/rtHz, and the pair gives 136 nV/rtHz. The four NMOS loads and copies at 0.51 uS and the PMOS mirror at 0.45 uS, with thermal noise of 4kT n (2/3) gm each, add enough to make 207 nV/rtHz at most. The simulated floor lies between the two, and over 1 kHz it alone gives about 4.6 uVrms of the 7.93 uVrms that the row reads.

### Second calculation of the probe

`measure/test_loop_probe.py` runs the `.control` block of `benches/loop.sp` on a two-pole loop whose gain is known in closed form (`tests/cases/loop/probe_circuit.sp`). The probe's crossover lies within 1 % and its margins within 0.5 degrees of the closed form, with and without the added 100 nF. A Ti of the wrong sign fails the test.
