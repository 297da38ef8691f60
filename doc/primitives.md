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
| ring_substrate | GuardRing | substrate ring around 4 by 3 um | 21.7 |
| ring_well | GuardRing | well ring around 4 by 3 um | 24.6 |

In that run every cell passed drc and lef, and every cell with devices passed lvs and pex. A guard ring alone holds no device, and signoff's lvs refuses a schematic without one. Those two items stay on `signoff/pending` as `tool:` rows, and the cargo test `guard_ring_conductors_close_around_the_box` shows that each ring's tap, local interconnect and metal 1 close around the box.

## Mirror bench

`benches/mirror.sp` feeds each grid mirror from an ideal current and forces the output to the diode's voltage. It prints `ratio_err_pct`, the output against the drawn ratio, at 0.1, 1 and 10 uA for the three mirrors. In the run above, on the extracted netlists, the worst error was 4.9e-8 % at tt, 2.9e-8 % at ss_cold and 2.4e-8 % at ff_hot, against a limit of 1%. With both drains held at one voltage, the bench sees only what the layout and extraction add to the drawn ratio, such as a unit missing from a row. The error that a real output voltage adds belongs to the block benches.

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
