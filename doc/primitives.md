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

## Association

An association is `parallel` columns of `series` units of one W and L, so its W/L is (parallel/series)(W/L) (Deep Submicron EGFET Based on Transistor Association Technique for Chemical Sensing, section 2.2). Every unit is a device of its own in the netlist, since netgen merges parallel devices but not series ones.

The row is one diffusion. Each column is a chain S, X1 to Xm-1, D of gates, and every other column runs from D back to S, so that neighbouring columns share the terminal between them. The inner nodes are contacted in metal 1 but not routed, and each has its own net (`X0_1`, `X0_2` and so on). With an odd number of columns the row ends on D, and the first dummy at that end then lies between D and the source rail, off, with its gate on S.

| Parameter | Meaning |
|---|---|
| `kind` | `Nmos` or `Pmos` |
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

