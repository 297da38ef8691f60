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
| ring_substrate | GuardRing | substrate ring around 4 by 3 um | 21.7 |
| ring_well | GuardRing | well ring around 4 by 3 um | 24.6 |

In that run every cell passed drc and lef, and every cell with devices passed lvs and pex. A guard ring alone holds no device, and signoff's lvs refuses a schematic without one. Those two items stay on `signoff/pending` as `tool:` rows, and the cargo test `guard_ring_conductors_close_around_the_box` shows that each ring's tap, local interconnect and metal 1 close around the box.

## Mirror bench

`benches/mirror.sp` feeds each grid mirror from an ideal current and forces the output to the diode's voltage. It prints `ratio_err_pct`, the output against the drawn ratio, at 0.1, 1 and 10 uA for the three mirrors. In the run above, on the extracted netlists, the worst error was 4.9e-8 % at tt, 2.9e-8 % at ss_cold and 2.4e-8 % at ff_hot, against a limit of 1%. With both drains held at one voltage, the bench sees only what the layout and extraction add to the drawn ratio, such as a unit missing from a row. The error that a real output voltage adds belongs to the block benches.
