# OTA and output driver

The potentiostat core's control loop is split into two cells at the net from the OTA output to the gate of the follower M5, which every feedback path crosses (design review R2.1). `ota` compares RE with VREF and drives that net. `driver` holds M5 and the output mirror, which sources the cell current into CE and copies 1/A of it to IMES for the oscillator. Both cells are drawn by `crates/pistil/src/blocks/` from the sizes of `pistil-gen size`, for SKY130 and SG13G2. The SKY130 cells are signed off in `signoff/potentiostat_sky130.toml`.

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
- The output mirror is the Mirror primitive as `pistil-gen size` sizes it, with 20 input units and 1 output unit of two fingers of 14.45/20 and a wide-swing cascode of 3.55/1 over each unit. Its output is IMES. It is drawn in three rows of seven units, and the output unit sits in the middle of the middle row.
- The cascode gate VB is one PMOS diode of 0.42/20 at 50 nA from NBIAS. That leaves the mirror units 0.18 to 0.27 V of VSD at 10 uA over the corners, in a scratch ngspice run of the same devices outside the project.
- The CE current limit compares a copy of the cell current with a share of IREF. A PMOS stack of two 3/20 gates on the mirror's gate carries about 1/390 of the cell current, and an NMOS copy of 6 fingers sinks 60 nA. Above that, the excess flows into a one-finger NMOS diode, and its copy of 20 fingers pulls the gate of M5 down. The loop settles where the clamp takes the 150 nA that the saturated OTA sources, near 20 uA.

We chose the current comparison over a limit set by the cascode's saturation. A cascode of the sizing's 3.55/1 sits near if = 0.8 at 10 uA, and a limit within 30 uA would leave the mirror units in triode at the read currents.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | rail |
| VSS | ground | ground |
| EN | input | high enables the driver |
| GATE | input | gate of M5, from OUT of `ota` |
| CE | output | counter electrode |
| IMES | output | Icell / 20 |
| NBIAS | input | NMOS bias gate, joined to IREF of `ota` |

## Enable

While EN is low, every bias is off and CE is open.

- In `ota`, an inverter gives ENB. IREF is pulled to VSS, which turns off every NMOS copy, the tail's PMOS diode is pulled to VDD and OUT is pulled to VSS.
- In `driver`, a second inverter pulls GATE to VSS, and the mirror's gate and VB are pulled to VDD, so M5 and the mirror are off.

No bench of the configuration drives EN low yet, and the startup bench of the whole core will (step 7). A scratch deck outside the project, run with `signoff sim` on the extracted cells at each corner with EN low and 0.5 V forced on CE, read 0.09 to 0.59 nA from VDD, 2.0 to 3.8 pA into CE, 3.0 to 3.8 pA out of IMES and GATE within 0.2 uV of VSS.

## Layout

A block stacks its primitive cells in two columns, each cell in its own guard ring, and joins their pins to vertical met1 buses in a channel on the outer side of each column. Every pin reaches its bus on one straight met2 wire, which crosses only the met1 buses of other nets. A net used in both columns has a met2 bridge under the cells. The rails stand nearest the cells. Inner nets carry a text label on their bus, on the text purpose where the kit has one, so that the rings check sees the pair's dummies tied to a named net.

- The pair's fingers are halved until the far edge of its diffusion lies within the kit's latch-up distance of the ring's tap (LU.3, 15 um on SKY130), which makes 40 fingers of 8.975 um a side.
- The MIM's plates reach the buses through a via stack. On SKY130 that is via3 and via2. On SG13G2 the tracks are on Metal3 and the plates on Metal5, so the stack adds Via3, Metal4 and Via4.
- The output mirror is folded into three rows of seven units, each under its cascode row and in a ring of its own (`Mirror::fold_cells`). Only the outer rows of one stack would face its ring's tap within the latch-up distance, so each row is a cell. The small devices of `driver` stand in the other column.

## Results on SKY130

From `signoff run signoff/potentiostat_sky130.toml`, run whole on the extracted cells at each corner. The offset row takes 40 fixed-seed mismatch samples at tt.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Offset sigma, mV | 1.259 | | | at most 3 |
| Phase margin, deg, 70 / 700 kOhm | 71.0 / 60.1 | 72.2 / 62.5 | 69.1 / 56.4 | at least 50 |
| Crossover, kHz, 70 / 700 kOhm | 34.2 / 37.4 | 37.1 / 40.9 | 35.2 / 38.1 | none |
| Phase margin with the Randles strip, deg, 70 / 700 kOhm | 3.17 / 2.50 | 3.18 / 2.42 | 3.08 / 2.60 | at least 45, stretch |
| CE current with RE on WE, uA | 22.2 | 20.5 | 23.0 | 12 to 30 |
| Noise at RE, 0.1 Hz to 1 kHz, uVrms | 7.93 | 6.80 | 8.71 | none, stretch |

- The lowest margin is at 700 kOhm (1 uA), where M5's transconductance is least and the pole at CE lowest.
- The Randles margin of about 3 degrees is what review case DR7 expects without the inner path from CE to INN, which the stability study adds (step 8).
- The noise sits on the cell potential. `benches/noise.sp` reads `onoise_total` at RE, which in this band is the noise referred to VREF, as RE follows VREF with unity gain. The enable inverter's NMOS is the only fully-on nfet_g5v0d10v5, and it only drives gates of switches that are off.

### Low rail

From `signoff sim signoff/potentiostat_sky130.toml BENCH --corner ss_cold --at vdd=2.6` on the extracted cells:

| Figure | ss_cold, 2.6 V |
|---|---|
| Offset sigma, mV, 40 samples | 1.221 |
| Phase margin, deg, 70 / 700 kOhm | 72.5 / 63.0 |
| CE current with RE on WE, uA | 20.5 |

### The probe and an inner path

Two scratch copies of `benches/loop.sp`, outside the project, were run with `signoff sim` on the extracted cells at every corner.

- With 5 pF from CE to INN alone, INN is still RE, so the capacitor only bridges R1 and adds a zero near 3 MHz. The margins moved by 0.1 degrees or less.
- With 5 pF from CE to INN and 10 MOhm from RE to INN, the inner path of review case DR7 is in place. The margin moved from 71.0 to 72.3 degrees at tt and 70 kOhm, and from 56.4 to 60.8 degrees at ff_hot and 700 kOhm. With the Randles strip it rose from about 3 degrees to 32 to 94 degrees.

So the probe on the net from OUT to GATE sees a path that closes inside the core (R2.1). Sizing that path is the stability study's (step 8).

### Offset against the budget

`pistil-gen size --kit sky130` predicts 1.318 mV at tt. `measure/offset_budget.py` holds it against the 40-sample sigma of the `offset_sigma` row, 1.259 mV in the whole run, which puts the prediction 4.6 % high, within the 30 % band. A 300-sample run of the same bench (`signoff sim signoff/potentiostat_sky130.toml offset --samples 300`) read 1.223 mV, 7.8 % under the prediction.

The 40-sample figure moves with the layout. With the output mirror in one row, the same bench and seeds read 0.955 mV, and 1.099 mV over 300 samples, as the extracted netlist's device order sets which draw each device takes. The prediction then lay 38 % above the row. A 40-sample sigma spreads about 11 %, so the band can reject a sound prediction now and then.

### Area

| Cell | SKY130, um2 | SG13G2, um2 | Plan line, um2 |
|---|---|---|---|
| ota | 21,442 | 27,634 | 6,000 and 3,500 for the compensation capacitor |
| driver | 39,305 | 26,580 | 16,000 |

The SKY130 figures are signoff's `CELL.area_um2`. The SG13G2 figures are from a scratch `signoff run --only drc,lvs,lef` of the SG13G2 cells outside the project, which passed all three, as SG13G2 has no sign-off configuration for the core yet. Both cells miss their lines, and `signoff/pending` lists the SKY130 misses. Each device stands in a ring of its own, and the OTA's loads are 85 um long stacks of 40 um gates.

The output mirror first stood in one row 910 um long, which made `driver` 91,235 um2. We then folded it into three rows under one ring, which passed LVS, but Magic reported 111 LU.3 errors because the middle row's diffusion lay more than 15 um from the ring's tap. A ring for each row is what `driver` now draws. Well taps between the rows of one stack would save the two inner rings.

### Supply and the output ratio

A scratch deck outside the project, run with `signoff sim` on the extracted cells, read the VDD current of both cells less the cell current and IMES at each r2.

| Corner | VDD current, nA, 70 / 700 kOhm | Plan line, nA | IMES at 10 uA, nA |
|---|---|---|---|
| tt | 457 / 428 | 400 | 500.1 |
| ss_cold | 449 / 418 | | 499.9 |
| ff_hot | 485 / 457 | 440 | 500.4 |

The plan's lines for the OTA's branches and for the OTA and cascode bias come to 400 nA at tt and 440 nA at ff_hot, and both cells miss them by 17 to 57 nA. The limit's sense copy adds about Icell / 390, which is 26 nA at 10 uA, and the copies of IREF carry somewhat more than their finger ratios. `signoff/pending` lists the miss. IMES holds Icell / 20 within 0.1 % at every corner, with the mirror's own mismatch left out.

### Noise against the sizing's operating point

A scratch copy of `benches/noise.sp`, outside the project, printed the noise density at RE at tt on the extracted cells: 684 nV/rtHz at 10 Hz, 279 at 100 Hz and 165 at 1 kHz. A white floor and a 1/f part fitted to the last two give a floor of 147 nV/rtHz.

From the sizing's operating point, each side of the pair carries 75 nA in weak inversion with gm = 1.61 uS, so its shot noise 2qI referred through gm is 96 nV/rtHz, and the pair gives 136 nV/rtHz. The four NMOS loads and copies at 0.51 uS and the PMOS mirror at 0.45 uS, with thermal noise of 4kT n (2/3) gm each, add enough to make 207 nV/rtHz at most. The simulated floor lies between the two, and over 1 kHz it alone gives about 4.6 uVrms of the 7.93 uVrms that the row reads.

### Second calculation of the probe

`measure/test_loop_probe.py` runs the `.control` block of `benches/loop.sp` on a two-pole loop whose gain is known in closed form (`tests/cases/loop/probe_circuit.sp`). The probe's crossover lies within 1 % and its margins within 0.5 degrees of the closed form, with and without the added 100 nF. A Ti of the wrong sign fails the test.
