# Primitives

Every primitive is a Rust type in `crates/pistil/src/primitives/` whose fields are its parameters. One description gives the `.subckt`, the GDS cell and the LEF macro, so the netlist and the drawing cannot drift apart. All devices are thick-oxide, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` on SKY130. Every size and spacing comes from `kits/sky130/rules.toml`, and a W or L under the kit's minimum is refused with the rule's name.

## Drawing

A primitive is drawn as one or two rows of gate fingers over a common diffusion.

- Each source or drain region has a column of diffusion contacts under a local-interconnect strip and a metal 1 stripe.
- Gates of one row meet on a poly strap above the row, contacted in local interconnect. The strap reaches a metal 1 spine at the right edge of the cell.
- Each stripe runs up or down to a metal 2 track of its net, above or below the row. Ports are labelled on their track, or on the spine where a net has no track.
- A dummy gate is contacted below the row and tied in local interconnect to its outer neighbour, which is on the source rail. Dummies are off and carry no current.
- The cell is closed by a guard ring, which also ties the body. An NMOS cell sits in a substrate ring and a PMOS cell in a well ring.

## Mos

| Parameter | Meaning |
|---|---|
| `kind` | `Nmos` or `Pmos` |
| `width`, `length` | W and L of one finger |
| `fingers` | number of gate fingers, at least one |

| Port | Function |
|---|---|
| D | drain, on the track above the row |
| G | gate, on the spine |
| S | source, on the track below the row |
| B | body, on the guard ring |

## Mirror

A unit is two fingers that share their middle terminal, so each unit is a device of width 2W. The input and output units are spread along the row so that the device with fewer units sits at evenly mirrored places about the middle, as in BBABB for 1:4. With two units a side, a 1:1 mirror is drawn ABBA. Every row ends in `dummies` dummy fingers at each end.

| Parameter | Meaning |
|---|---|
| `kind` | `Nmos` or `Pmos` |
| `input_units`, `output_units` | the ratio, input to output, each at least one |
| `width`, `length` | W and L of one finger |
| `dummies` | dummy fingers at each end of each row, at least one |
| `cascode` | adds a wide-swing cascode row above the mirror row |

| Port | Function |
|---|---|
| IN | diode side. The mirror gates are on IN, and with a cascode IN is the drain of the input cascode |
| OUT | output drain |
| VCAS | cascode gate bias, only with `cascode` |
| S | source rail, also the dummies' rail |
| B | body, on the guard ring |

With a cascode, both rows have the same islands, one for each run of units of one device and one for each group of dummies. The middle node of each unit runs straight up in metal 1 to the source of its own cascode, so each unit and its cascode form one series branch with a node of its own (`X0`, `X1` and so on in the netlist).

## DiffPair

Each side of the pair has `units` units, and a unit is two fingers that share their drain. Half of each side's units sit in each of two rows. The first row is interdigitated like a 1:1 mirror, ABBA for four units a side, and the second row is the first with the sides exchanged, BAAB. Both devices then share one centroid in x and in y. With two units a side the pair becomes a cross-coupled quad, AB over BA.

The two gates cannot share one strap, so each run of neighbouring fingers on one gate net gets a local poly strap above the row. The strap is contacted along its length and rises in metal 1 from its middle to a metal 2 track of its net in the channel above. Sources and drains go down to the channel below. Every row ends in `dummies` dummy fingers tied to S.

## Association

An association is `parallel` columns of `series` units of one W and L, so its W/L is (parallel/series)(W/L) (Deep Submicron EGFET Based on Transistor Association Technique for Chemical Sensing, section 2.2). Every unit is a device of its own in the netlist, since netgen merges parallel devices but not series ones.

The row is one diffusion. Each column is a chain S, X1 to Xm-1, D of gates, and every other column runs from D back to S, so that neighbouring columns share the terminal between them. The inner nodes are contacted in metal 1 but not routed, and each has its own net (`X0_1`, `X0_2` and so on). With an odd number of columns the row ends on D, and the first dummy at that end then lies between D and the source rail, off, with its gate on S.

| Parameter | Meaning |
|---|---|
| `kind` | `Nmos` or `Pmos` |
| `width`, `length` | W and L of one finger |
| `units` | units per side, even and at least 2 |
| `dummies` | dummy fingers at each end of each row, at least one |

| Port | Function |
|---|---|
| G1, G2 | gates of sides 1 and 2 |
| D1, D2 | drains of sides 1 and 2 |
| S | common source, also the dummies' rail |
| B | body, on the substrate ring (NMOS only) |

A PMOS pair sits in a well ring of its own, whose net is S. Each S track runs left onto the ring and drops a via there, so the well is tied to the common source inside the cell and the pair has no B port.

| `parallel` | number of columns, at least one |
| `series` | units in each column, at least one |
| `width`, `length` | W and L of one unit |
| `dummies` | dummy gates at each end of the row, at least one |

| Port | Function |
|---|---|
| D | drain of every column, on the track above the row |
| G | every unit gate, on the spine |
| S | source of every column and the dummies' rail, on the track below the row |
| B | body, on the guard ring |

## GuardRing

| Parameter | Meaning |
|---|---|
| `kind` | `Substrate`, a p+ tap ring, or `Well`, an n+ tap ring on an n-well that covers the box |
| `inner` | the box that the ring closes around |
| `net` | the ring's net, labelled on its metal 1 |

The ring is one closed loop of tap, local interconnect and metal 1, with a contact row along each side. The thick-oxide marker covers the ring and everything inside it.

## MimArray

A MimArray is a grid of equal `sky130_fd_pr__cap_mim_m3_1` units. The core holds `rows` by `columns` units, and one ring of dummy units surrounds it. All units stand on one met3 sheet, which is the shared bottom plate `BOT`. Because the sheet fills the space between the units, the 1.2 um spacing between separate bottom plates (capm.2b) never arises. Each top plate is contacted by a column of via3 along one edge and joined in met4.

The units are assigned so that every capacitor is point-symmetric about the centre of the array.

- Each unit in the lower half of the core is paired with its mirror through the centre, and the pairs are dealt in raster order to the capacitor that is furthest behind its share.
- A capacitor with an odd count takes the centre unit. Only a core with an odd number of units has one, so at most one count may be odd.
- The counts must fill the core exactly. A pattern that does not is refused, and so is one with more odd counts than the core can centre.

Two capacitors of one unit each cannot share a centroid, so the smallest legal array is a 1 by 3 core with counts 1 and 2.

`C1` is contacted at the left edge of its units and `C2` at the right edge. Each column has a met4 track for `C1` in the gap to its left, running up to a bar above the array, and a track for `C2` in the gap to its right, running down to a bar below it. The column gap is therefore 0.9 um, two met4 tracks and their spacing, rather than the 0.84 um of capm.2a. Rows keep 0.84 um. The assignment takes any number of capacitors, but the layout draws two and refuses more.

A dummy's top plate is tied to `BOT` through a via3 at its outer edge and a short met4 tie to a via3 on the sheet beyond the array, so no tie crosses a track. The array sits in a substrate guard ring on `B`, which no device in the schematic touches.

| Parameter | Meaning |
|---|---|
| `width`, `length` | size of one unit plate in x and in y, each at least 1 um (capm.1), with a length to width ratio of at most 20 (capm.6) |
| `rows`, `columns` | size of the core in units, without the dummy ring |
| `pattern` | units of each capacitor, `C1` first, at least two capacitors |

| Port | Function |
|---|---|
| C1, C2 | top plates, on the met4 bars above and below the array |
| BOT | shared bottom plate, on the met3 sheet at its lower left corner |
| B | body, on the guard ring |

Each unit is a device of its own in the schematic, with the top plate first, as Magic extracts it. Magic gives `w` along x and `l` along y, as the schematic does. Signoff's lvs merges parallel units into one device per capacitor and compares their total area, and it drops a dummy whose plates are both on `BOT` from both netlists. A schematic without the dummies therefore also matches. A dummy tie that lands on another net still fails, because that unit then counts as a device. In the checks made for this step, a schematic with the dummies on `B`, or with one dummy on `C1`, failed lvs.

### Grid points

| Cell | Core | Unit, um | Pattern | Area, um2 | C1, fF | C2, fF |
|---|---|---|---|---|---|---|
| mim_min | 1 by 3 | 1 by 1 | 1, 2 | 83.7 | 2.64 (4.58) | 5.28 (7.94) |
| mim_5x5_4by4 | 4 by 4 | 5 by 5 | 6, 10 | 1,366.2 | 319.7 (344.1) | 532.8 (560.4) |

The areas are those of the `signoff run signoff/primitives_sky130.toml --only drc,lvs,pex,lef` made for this step, in which both cells passed drc, lvs, pex and lef. Each capacitance is the one seen at that port by an ngspice AC run at 1 MHz and the tt corner, with every other port grounded. The first figure is from the schematic and the one in brackets from the pex netlist of that run, which adds the wiring. In mim_5x5_4by4 the wiring puts 6.4 fF between `C1` and `C2`, where the tracks of the two capacitors share a gap, and 15.6 fF from `C1` and 18.3 fF from `C2` to `BOT`, where the tracks pass over the sheet.

## SKY130 grid

`pistil-gen build --kit sky130` writes these cells, and `signoff/primitives_sky130.toml` judges each of them. The areas are those of the `signoff run signoff/primitives_sky130.toml` made for the SKY130 foundation step.

| Cell | Primitive | Parameters | Area, um2 |
|---|---|---|---|
| mos_n_min | Mos | NMOS, W 0.42, L 0.5, one finger | 17.0 |
| mos_p_min | Mos | PMOS, W 0.42, L 0.5, one finger | 19.4 |
| mos_n_w2_l1_f8 | Mos | NMOS, W 2, L 1, eight fingers | 80.5 |
| mos_p_w4_l1_f4 | Mos | PMOS, W 4, L 1, four fingers | 70.2 |
| mirror_n_1to1 | Mirror | NMOS, 2:2 units, W 2, L 2 | 179.6 |
| mirror_n_1to4 | Mirror | NMOS, 1:4 units, W 2, L 2 | 211.3 |
| mirror_p_1to2_cascode | Mirror | PMOS, 1:2 units, W 3, L 2, cascode | 305.2 |
| assoc_n_1x2 | Association | NMOS, one column of two units, W 0.42, L 3 | 77.1 |
| assoc_n_1x2_equivalent | Mos | NMOS, W 0.42, L 6, one finger | 41.3 |
| assoc_n_4x4 | Association | NMOS, four columns of four units, W 5, L 2 | 410.3 |
| assoc_n_4x4_equivalent | Mos | NMOS, W 20, L 8, one finger | 272.3 |
| assoc_p_1x2 | Association | PMOS, one column of two units, W 0.42, L 2 | 63.6 |
| assoc_p_1x2_equivalent | Mos | PMOS, W 0.42, L 4, one finger | 36.0 |
| ring_substrate | GuardRing | substrate ring around 4 by 3 um | 21.7 |
| ring_well | GuardRing | well ring around 4 by 3 um | 24.6 |

The association rows and their equivalents were added later, and their areas come from the `signoff run signoff/primitives_sky130.toml --only drc,lvs,pex,lef` of the association step, in which all thirteen cells of the configuration passed drc, lvs, pex and lef.

In the foundation run every cell passed drc and lef, and every cell with devices passed lvs and pex. A guard ring alone holds no device, and signoff's lvs refuses a schematic without one. Those two items stay on `signoff/pending` as `tool:` rows, and the cargo test `guard_ring_conductors_close_around_the_box` shows that each ring's tap, local interconnect and metal 1 close around the box.

## Mirror bench

`benches/mirror.sp` feeds each grid mirror from an ideal current and forces the output to the diode's voltage. It prints `ratio_err_pct`, the output against the drawn ratio, at 0.1, 1 and 10 uA for the three mirrors. In the run above, on the extracted netlists, the worst error was 4.9e-8 % at tt, 2.9e-8 % at ss_cold and 2.4e-8 % at ff_hot, against a limit of 1%. With both drains held at one voltage, the bench sees only what the layout and extraction add to the drawn ratio, such as a unit missing from a row. The error that a real output voltage adds belongs to the block benches.

## Resistor

A Resistor is a row of straight `sky130_fd_pr__res_xhigh_po` segments of one width and one length, side by side at 0.48 um (poly.9). Each segment is a single poly rectangle with a contact head at each end. The heads of neighbouring segments are joined in local interconnect, at the top and the bottom in turn, so the poly is never bent and each segment is a device of its own. LVS merges the series chain.

- The resistor marker (66/13) covers the body from contact to contact, so the drawn length is the model's `l`, and Magic extracts the same value.
- Each head holds 0.19 um contact slots along its 2.0 um length (licon.1b, licon.1c), with 0.08 um of poly and local interconnect around them.
- URPM, NPC and the p+ implant cover the segments. The implant fills the whole ring, so that it merges with the ring's own implant.
- The row sits in a substrate guard ring on B, at least 0.48 um from the poly.

Magic extracts each kit width as a model of its own, such as `sky130_fd_pr__res_xhigh_po_0p35`, written with `l` alone and with the terminals in the order r0, r1, body. The schematic uses the same models and order, with B as the body, from `width_models` in `kits/sky130/devices.toml`.

A width other than 0.35, 0.69, 1.41, 2.85 or 5.73 um is refused, and so is a length under 0.51 um. Magic measures the body 0.08 um inside each contact and holds it to the 0.35 um width rule in both directions, so the 0.50 um minimum of the kit's own generator fails Magic's check.

| Parameter | Meaning |
|---|---|
| `segments` | number of segments, at least one |
| `width` | width of each segment, one of the kit's widths |
| `length` | length of each segment between its contacts |

| Port | Function |
|---|---|
| P | first end, on the metal 1 head of the first segment |
| N | last end, on the metal 1 head of the last segment |
| B | body, on the guard ring |

These grid cells were judged by `signoff run signoff/primitives_sky130.toml --only drc,lvs,pex,lef` made for the Resistor step, in which each passed drc, lvs, pex and lef. The areas are from that run.

| Cell | Parameters | Area, um2 |
|---|---|---|
| resistor_min | two segments, W 0.35, L 0.51 | 22.6 |
| resistor_w0p35_l40_s24 | 24 segments, W 0.35, L 40 | 999.2 |
| resistor_w1p41_l10_s3 | three segments, W 1.41, L 10 | 119.5 |

At tt and 27 C the model gives each 0.35 um segment a body of 2000 ohm per square and 588 ohm of contact ends. An ngspice operating point of the extracted `resistor_w0p35_l40_s24` with the kit's tt models and 0.1 V across gave 5.50 MOhm, in line with the hand figure of 24 x (114.3 squares x 2000 + 588) ohm. That run was made by hand and is not a signoff bench. A ladder of about 22 MOhm therefore takes four such cells.

## Rings check

`checks/rings.py` reads the GDS of each cell and proves two things about it.

- Every guarded shape lies inside a guard ring, and each ring is one closed rectangular loop on every conductor of the ring stack. On SKY130 that stack is tap, li and met1, joined by licon and mcon. Each of the four sides carries at least one contact of each kind that is enclosed by both conductors it joins.
- Every matched row ends in a dummy at each end, and each dummy's gate, source and drain are one net that carries a port label.

The guarded shapes are the MOS gates, poly over diffusion, and any shape on the layers that `kits/KIT/checks.toml` lists under `guarded`. That file gives the role of each layer, so another kit is described there without a change to the check. Each name in it must be a layer of `layers.toml`.

A ring is found as a tap polygon with a hole, and it guards what lies inside its hole. Li and met1 count as closed when one of their polygons has a hole that holds the same shapes. The devices and nets are extracted with KLayout's LayoutToNetlist, and a gate inside the thick-oxide marker is kept apart from one outside it. A row is the set of gates inside one ring that share one y span. A device is one gate net with one pair of source and drain nets, so a Mos of many fingers is one device and needs no dummies. A row whose active gates form two or more devices is matched, as in a mirror, a differential pair or a series-parallel association.

### Running it

    python3 checks/rings.py --kit sky130 build/sky130/gds/*.gds

`make rings` runs it on every GDS of each kit in `KITS`, and `make test` runs it after the build. Its cases are in `checks/test_rings.py`. Each case is a short TOML description under `tests/cases/rings/` that the test draws into a GDS.

### Output

A cell that passes prints one line, and a cell that fails prints one line for each fault.

| Line | Meaning |
|---|---|
| `rings: CELL: ok (N rings, M matched rows)` | the cell passed |
| `rings: CELL: ring NET BOX: gap in LAYER at BOX` | the loop is cut on that layer across the whole band |
| `rings: CELL: ring NET BOX: gap in LAYER, no LAYER loop holds the devices inside the ring` | the layer has no loop around the devices, and no single cut was found |
| `rings: CELL: ring NET BOX: no CONTACT joins LOWER to UPPER on the SIDE side BOX` | a side lacks that contact row |
| `rings: CELL: ring NET BOX: tap is not one rectangular loop ...` | the check knows only rectangular rings |
| `rings: CELL: device at BOX lies in no guard ring` | a gate or guarded shape is outside every ring |
| `rings: CELL: row at y Y0 to Y1: left end gate at POINT is not a dummy ...` | a matched row has an active gate at its end |
| `rings: CELL: row at y Y0 to Y1: right end gate at POINT is a dummy tied to NET, which carries no port label` | the dummy's net is no rail |

Boxes and points are in um. A ring is named by the label of its net and by its outer box. The run exits 0 only when every cell passed. A missing or unreadable GDS, a cell with no shape on the first ring layer, an unknown kit and a layer that `layers.toml` lacks each print one line and give a non-zero exit.

When the tap loop is open, the ring's inner box is taken from the tap that remains. A side that is missing altogether is assumed as wide as the opposite side, which holds for today's rings.

In the `make rings` run on the grid of this tree, all seven cells passed. The plain mirrors have one matched row each and the cascode mirror has two.

## Association bench

`benches/assoc.sp` holds each association and its equivalent device at the same gate voltage, with both drains at VDD/2. The NMOS gates are at 0.9 V and the PMOS gates 1.1 V below VDD, which is moderate inversion at tt (gm/ID near 13 per volt). The bench prints `match_pct`, 100 |I(association) / I(equivalent) - 1|, for each pair. The figures below are from `signoff run signoff/primitives_sky130.toml --only spec -v` of the association step, on the extracted netlists. The schematic figures of `signoff sim ... assoc --schematic` agree with them to the digits shown.

| Pair | tt, % | ss_cold, % | ff_hot, % |
|---|---|---|---|
| assoc_n_1x2 | 3.67 | 0.01 | 3.11 |
| assoc_n_4x4 | 18.9 | 24.8 | 12.9 |
| assoc_p_1x2 | 0.49 | 11.7 | 5.48 |

The row association_match (at most 5 %) is met by assoc_n_1x2 only, so it stays on `signoff/pending`.

### Unit length study

We swept the unit L of each pair in plain ngspice runs on the kit's model library at tt, with the same bias as the bench. The table gives the signed error, association against equivalent.

| Pair | L 0.5 | L 0.8 | L 1 | L 1.5 | L 2 | L 3 | L 4 |
|---|---|---|---|---|---|---|---|
| NMOS 1x2, W 0.42 | +45.4 | +1.9 | +0.3 | +4.5 | +7.8 | -3.7 | -8.8 |
| NMOS 4x4, W 2 | -3.3 | -25.7 | -25.5 | -24.8 | -24.4 | -26.0 | -26.7 |
| NMOS 4x4, W 5 | +6.1 | -23.1 | -19.6 | -19.1 | -18.9 | -20.1 | -20.6 |
| PMOS 1x2, W 0.42 | +54.8 | +21.0 | +13.7 | +6.1 | -0.4 | -2.1 | -1.5 |
| PMOS 4x4, W 2 | +250 | +122 | +102 | +96.0 | +92.8 | +76.9 | +67.8 |

Short units explain only part of the miss. The PMOS column improves steadily up to L 2, but the large NMOS point stays near -20 % from L 0.8 to L 4, and the small NMOS point moves both ways from one L to the next. Further runs of the same kind show two other causes.

- The model of each thick-oxide device is binned by W and L, and neighbouring bins differ in threshold by tens of millivolts. At gm/ID near 13 per volt, 4 mV is already 5 %. Four parallel units of W 2 against one device of W 8 at L 2 and no series units differ by -6.9 % (NMOS) and +60 % (PMOS).
- The lower units of a column work in the linear region with their source above the body, and the model does not add series units up to one long device in moderate inversion. One column of four NMOS units of W 10 and L 5 against W 10 and L 20 is -15.9 % at a gate voltage of 0.9 V, -10.4 % at 1.2 V, -5.8 % at 1.5 V and -2.8 % at 2 V.

The unit sizes of the grid were taken from the study. For assoc_n_1x2 we took L 3, the only L tried that held the row at all three corners in the study (-3.7, -0.1 and -1.2 %). For assoc_p_1x2 we took L 2, the best at tt. No size of the 4x4 NMOS point met the row, and we took W 5 and L 2, which had the smallest worst corner of those tried at corners.

The study's own corner runs do not reproduce the bench's ss_cold and ff_hot figures for the 4x4 point (-13.8 and -17.7 % against 24.8 and 12.9 %), and we have not found why. In the same study runs the 4x4 point comes to -5.2, -5.6 and -4.7 % (tt, ss_cold, ff_hot) with its gates at 1.5 V, in strong inversion. The bench bias has not been changed to that.

