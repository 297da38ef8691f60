# Primitives

Every primitive is a Rust type in `crates/pistil/src/primitives/` whose fields are its parameters. The guard ring is the exception, defined in `crates/pistil/src/ring.rs` below the primitives, because every cell encloses its stacks with it. One description gives the `.subckt`, the GDS cell and the LEF macro, so the netlist and the drawing cannot drift apart. Every size and spacing comes from `kits/KIT/rules.toml`, and a W or L under the kit's minimum is refused with the rule's name.

| Device | SKY130 | SG13G2 |
|---|---|---|
| NMOS | `sky130_fd_pr__nfet_g5v0d10v5` | `sg13_hv_nmos` |
| PMOS | `sky130_fd_pr__pfet_g5v0d10v5` | `sg13_hv_pmos` |
| Resistor | `sky130_fd_pr__res_xhigh_po` | `rhigh` |
| Capacitor | `sky130_fd_pr__cap_mim_m3_1` | `cap_cmim` |

## Kits

The generators draw layer roles, not layers, and no generator tests the kit's name. `kits/KIT/layers.toml` says which layer of the kit takes each role, and the roles are named after SKY130, where they were first drawn. SG13G2 has no local interconnect, so each metal role moves up one level there.

| Role | SKY130 | SG13G2 |
|---|---|---|
| diff, tap | diff, tap | Activ, both roles |
| poly | poly | GatPoly |
| licon | licon | Cont |
| li | li | Metal1 |
| mcon | mcon | Via1 |
| met1 | met1 | Metal2 |
| via | via | Via2 |
| met2 | met2 | Metal3 |
| via2 | via2 | Via3 |
| mid_metal, mid_via | none | Metal4, Via4 |
| met3, capm, via3, met4 | met3, capm, via3, met4 | Metal5, MIM, TopVia1, TopMetal1 |
| psdm | psdm | pSD |
| nsdm | nsdm | none, as n+ is the default |
| hvi | hvi | ThickGateOx |
| hvntm, npc, urpm | hvntm, npc, urpm | none |
| polyres | poly resistor marker (66/13) | PolyRes |
| resistor_implant, salblock, extblock | none | nSD, SalBlock, EXTBlock |

A role with no `gds` entry has no layer on that kit. Its shapes are still placed, so the spacings around them hold, but they are not written to the GDS. The rest of what differs between the kits is also data.

- A rule that only one kit has is 0 on the other, with the reason in its `rule` text, as `met4_capm_space` (MIM.e on SG13G2) and `resistor_contact_gap` (Rhi.d) are.
- The blocks reach the MIM's plates from a met2 wire through a stack of cuts. On SKY130 via2 lands on met3. On SG13G2 the stack has two more levels, as via2 (Via3) lands on Metal4 in the mid_metal role, and Via4 in the mid_via role joins that to Metal5. The rules of the stack are read by name, and each kit leaves out those it does not use. Metal4 goes into the LEF as an obstruction or a pin shape, though no pin is labelled on it.
- Each kit lists the layers drawn over a resistor as `[[resistor.cover]]` in `devices.toml`. On SKY130 they are URPM, NPC and the p+ implant that fills the ring, and on SG13G2 pSD, nSD and EXTBlock as one rectangle with the salicide block over the bodies.
- SG13G2's models take sizes in metres, so its devices carry `length_suffix = "u"`. SKY130's library sets `.option scale=1u` and takes bare numbers.
- SG13G2's PSP models are not binned. The shortest association unit is `association_length_min` in its `devices.toml` instead.
- A pin's label is written on the pin datatype, where Magic takes it for a port. On SG13G2 it is written again on the text datatype (25), where the kit's KLayout LVS reads net names.

Several SG13G2 rules are taken at their thick-oxide or wide-line values for every shape, which costs some area.

| Rule | Value, um | Instead of |
|---|---|---|
| Gat.b1, space between unrelated 3.3 V gates | 0.25 | Gat.b, 0.18 |
| pSD.i1, pSD around a thick-oxide PFET gate | 0.40 | pSD.c, 0.18 |
| TGO.c, ThickGateOx beyond a gate | 0.34 | TGO.a, 0.27 |
| Cnt.a + 2 Cnt.c, the narrowest W with a contact across it | 0.30 | Act.a, 0.15 |
| Gat.a3, the NFET's shortest L, also for the PFET | 0.45 | Gat.a4, 0.40 |

## Drawing

A primitive is drawn as one or two rows of gate fingers over a common diffusion.

- Each source or drain region has a column of diffusion contacts under a local-interconnect strip and a metal 1 stripe. On SG13G2 these are Metal1 and Metal2, and the tracks below are Metal3.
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

Each finger is a chain of `series` gates of one W and L, from the source to the middle terminal, so a unit of m gates a finger stands for a device of 2W by mL. Every gate is a device of its own in the netlist. The inner nodes of unit k are `Xk_1` to `Xk_2m-1`, counted from its left source and skipping the middle terminal. A finger of more than one gate is refused unless it meets the model-bin rule of an Association of one column of m units (see Association), so on SKY130 its gates are at least 8 um long, and on SG13G2 at least `association_length_min`.

| Parameter | Meaning |
|---|---|
| `kind` | `Nmos` or `Pmos` |
| `input_units`, `output_units` | the ratio, input to output, each at least one |
| `width`, `length` | W and L of one gate |
| `series` | gates in series in each finger, 1 for a single device |
| `dummies` | dummy fingers at each end of each row, at least one |
| `cascode` | `None`, or the W and L of a wide-swing cascode row above the mirror row, one gate for each mirror finger |

| Port | Function |
|---|---|
| IN | diode side. The mirror gates are on IN, and with a cascode IN is the drain of the input cascode |
| OUT | output drain |
| VCAS | cascode gate bias, only with `cascode` |
| S | source rail, also the dummies' rail |
| B | body, on the guard ring |

With a cascode, the middle node of each unit runs straight up in metal 1 to the source of its own cascode pair, so each unit and its cascodes form one series branch with a node of its own (`X0`, `X1` and so on in the netlist). When the cascode has the mirror's L over single-gate fingers, both rows have the same islands, one for each run of units of one device and one for each group of dummies.

A cascode of any other length cannot share those islands, so each unit becomes an island of its own, S to X to S, with its cascode pair D, X, D centred over it.

- The units stand at a common pitch, the longer of the two islands plus the diffusion spacing, and the X contacts of both rows line up.
- The end dummies of each row keep the gap that its units keep, or as much of it as the other row's length leaves.
- The cascode row's dummies have no source column below them, so a second S track runs between the rows for them.
- A cascode W other than the mirror's only changes the height of the upper row.

## DiffPair

Each side of the pair has `units` units, and a unit is two fingers that share their drain. Half of each side's units sit in each of two rows. The first row is interdigitated like a 1:1 mirror, ABBA for four units a side, and the second row is the first with the sides exchanged, BAAB. Both devices then share one centroid in x and in y. With two units a side the pair becomes a cross-coupled quad, AB over BA.

The two gates cannot share one strap, so each run of neighbouring fingers on one gate net gets a local poly strap above the row. The strap is contacted along its length and rises in metal 1 from its middle to a metal 2 track of its net in the channel above. Sources and drains go down to the channel below. Every row ends in `dummies` dummy fingers tied to S.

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

## Association

An association is `parallel` columns of `series` units of one W and L, so its W/L is (parallel/series)(W/L) (Deep Submicron EGFET Based on Transistor Association Technique for Chemical Sensing, section 2.2). Every unit is a device of its own in the netlist, since netgen merges parallel devices but not series ones.

The row is one diffusion. Each column is a chain S, X1 to Xm-1, D of gates on one strap, and every other column runs from D back to S, so that neighbouring columns share the terminal between them. The inner nodes are contacted in metal 1 but not routed, and each has its own net (`X0_1`, `X0_2` and so on). With an odd number of columns the chain ends on D, so both groups of dummies then stand on islands of their own, each dummy between two S terminals.

The reference holds the equivalence for units that share the technological parameters of the equivalent device. The SKY130 thick-oxide models are binned by W and L, and each bin is a model card of its own. So an association is refused unless the unit and the equivalent device (W = n W, L = m L) fall in one bin, both in W and in L. The bin edges are kit data, `width_bins` and `length_bins` in `kits/sky130/devices.toml`, and a kit whose models are not binned lists none. On SKY130 the shortest unit of a series pair is therefore 8 um. A parallel pair takes units of 1 to 1.5 um, 7 to 7.5 um, or 20 um and more, and for PMOS also 3 to 3.5 um.

One case is let through. A series chain of units in the last length bin whose equivalent L lies at or past that bin's end is allowed, since no card holds the equivalent device and so none can disagree with the units' card. The sizing's stacks of two 20 um units are such chains. Their ACM constants come from a fit of the stack itself (`series = 2` in `kits/K/fitted.toml`), not from a single device of 40 um.

The edges are those of the cards in `libs.tech/combined/continuous/models_fet.spice`, the library that signoff simulates, and no card there holds an L over 20.2 um. Until this step they were read from the older `tt.pm3.spice` cards, whose edges differ in W (0.7, 1.5, 10 and 100 um) and end in L at 100 um. The grid's points lie in the same cards either way, so no cell changed.

A long chain folds over `folds` rows, as an island's rows take it (see the block layout in `doc/ota_driver.md`). Each row then holds `series / folds` units of every column, and each column stands on a diffusion of its own at one x in every row. Even rows run from left to right and odd rows back, so the node where a chain leaves one row lies under the node where it enters the next, and a metal 1 stripe joins the two straight up. The inner nets keep the names of the straight chain, so a folded association has the same netlist apart from its dummies. Every row keeps its dummies, which go down to an S track below the row, and S runs on a spine through every channel. Folding two rows takes 72 % of the straight row's length at 2 by 8 units of W 1 and L 1, as each column's diffusion ends on its own.

SG13G2's PSP models are not binned, but short units still do not add up in series. There a series unit shorter than `association_length_min` in `kits/sg13g2/devices.toml` is refused, 0.6 um for NMOS and 3 um for PMOS. These are the shortest units of the minimum width, 0.3 um, whose series pair matched its equivalent within 5 % at every corner in the study under the association bench.

| Parameter | Meaning |
|---|---|
| `kind` | `Nmos` or `Pmos` |
| `parallel` | number of columns, at least one |
| `series` | units in each column, at least one |
| `width`, `length` | W and L of one unit |
| `dummies` | dummy gates at each end of each row, at least one |
| `folds` | rows that each chain folds over, a divisor of `series`; 1 draws one row |

| Port | Function |
|---|---|
| D | drain of every column, on the track above the top row |
| G | every unit gate, on the spine |
| S | source of every column and the dummies' rail, on the track below the row |
| B | body, on the guard ring |

## MimArray

A MimArray is a grid of equal MIM units. The roles below are SKY130's, and on SG13G2 the sheet is Metal5, the contacts TopVia1 and the tracks TopMetal1. The core holds `rows` by `columns` units, and one ring of dummy units surrounds it. All units stand on one met3 sheet, which is the shared bottom plate `BOT`. Because the sheet fills the space between the units, the 1.2 um spacing between separate bottom plates (capm.2b) never arises. Each top plate is contacted by a column of via3 along one edge and joined in met4.

The units are assigned so that every capacitor is point-symmetric about the centre of the array.

- Each unit in the lower half of the core is paired with its mirror through the centre, and the pairs are dealt in raster order to the capacitor that is furthest behind its share.
- A capacitor with an odd count takes the centre unit. Only a core with an odd number of units has one, so at most one count may be odd.
- The counts must fill the core exactly. A pattern that does not is refused, and so is one with more odd counts than the core can centre.

Two capacitors of one unit each cannot share a centroid, so the smallest legal array is a 1 by 3 core with counts 1 and 2.

`C1` is contacted at the left edge of its units and `C2` at the right edge. Each column has a met4 track for `C1` in the gap to its left, running up to a bar above the array, and a track for `C2` in the gap to its right, running down to a bar below it. The column gap is therefore 0.9 um, two met4 tracks and their spacing, rather than the 0.84 um of capm.2a. Rows keep 0.84 um.

On SG13G2 a TopMetal1 track keeps 0.6 um from any MIM plate that it does not cross (MIM.e), and the contact strips of two units in a column keep 1.64 um (TM1.b). The column gap there is 6.12 um and the row gap 1.76 um. The smallest unit that fits a contact beside the other capacitor's track and a dummy tie between both tracks is 4.54 um square. `MimArray::smallest_unit` works this out from the rules for each kit, and `mim_min` takes it, 1 um on SKY130. The assignment takes any number of capacitors, but the layout draws two and refuses more.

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

These are the SKY130 cells. The areas are those of the `signoff run signoff/primitives_sky130.toml --only drc,lvs,pex,lef` made for this step, in which both cells passed drc, lvs, pex and lef. Each capacitance is the one seen at that port by an ngspice AC run at 1 MHz and the tt corner, with every other port grounded. The first figure is from the schematic and the one in brackets from the pex netlist of that run, which adds the wiring. In mim_5x5_4by4 the wiring puts 6.4 fF between `C1` and `C2`, where the tracks of the two capacitors share a gap, and 15.6 fF from `C1` and 18.3 fF from `C2` to `BOT`, where the tracks pass over the sheet.

As a hand check of the schematic figures, the kit's tt model gives a unit 2.00 fF/um2 of area and 0.19 fF/um of perimeter. Six 5 by 5 um units of `C1` come to 6 x (50 + 3.8) = 322.8 fF against 319.7 fF from the AC run, and one 1 by 1 um unit to 2.76 fF against 2.64 fF.

## Resistor

A Resistor is a row of straight high-resistance poly segments of one width and one length, side by side at 0.48 um (poly.9). Each segment is a single poly rectangle with a contact head at each end. The heads of neighbouring segments are joined in local interconnect, at the top and the bottom in turn, so the poly is never bent and each segment is a device of its own. LVS merges the series chain.

- The resistor marker (66/13) covers the body from contact to contact, so the drawn length is the model's `l`, and Magic extracts the same value.
- Each head holds 0.19 um contact slots along its 2.0 um length (licon.1b, licon.1c), with 0.08 um of poly and local interconnect around them.
- URPM, NPC and the p+ implant cover the segments. The implant fills the whole ring, so that it merges with the ring's own implant.
- The row sits in a substrate guard ring on B, at least 0.48 um from the poly.

The SKY130 details above differ on SG13G2 in these ways.

- Each head holds square 0.16 um contacts (Cnt.a), 0.20 um beyond the body (Rhi.d).
- The salicide block covers the bodies exactly and reaches 0.20 um past the poly on each side (Sal.c).
- pSD, nSD and EXTBlock are one rectangle 0.18 um around the poly (Rhi.b, Rhi.c, Rhi.e), kept 0.31 um from the ring's pSD (pSD.b, EXTB.c).
- PolyRes marks each body, and the segments stand 0.22 um apart, so that the Metal1 heads of neighbouring nodes keep M1.e.
- `rhigh` takes any width from 0.50 um. The kit data offers 0.5, 1 and 2 um, and the shortest segment is 0.50 um (Rhi.f).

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

The grid takes the kit's narrowest width for `resistor_min` and `resistor_l40_s24`, and the narrowest that is at least four times that for `resistor_wide_l10_s3`. These SKY130 cells were judged by `signoff run signoff/primitives_sky130.toml --only drc,lvs,pex,lef` made for the Resistor step, in which each passed drc, lvs, pex and lef. The areas are from that run. The two larger cells were then named `resistor_w0p35_l40_s24` and `resistor_w1p41_l10_s3`.

| Cell | Parameters | Area, um2 |
|---|---|---|
| resistor_min | two segments, W 0.35, L 0.51 | 22.6 |
| resistor_l40_s24 | 24 segments, W 0.35, L 40 | 999.2 |
| resistor_wide_l10_s3 | three segments, W 1.41, L 10 | 119.5 |

At tt and 27 C the tt section of `sky130.lib.spice`, the kit's older ngspice library, gives each 0.35 um segment a body of 2000 ohm per square and 588 ohm of contact ends. An ngspice operating point of the extracted `resistor_l40_s24` (then `resistor_w0p35_l40_s24`) with that section and 0.1 V across gave 5.50 MOhm, in line with the hand figure of 24 x (114.3 squares x 2000 + 588) ohm. That was a plain ngspice run outside signoff, not a signoff bench.

The combined continuous library, which signoff simulates, reads higher. Its `sky130_fd_pr__res_xhigh_po` divides the same 2000 ohm per square by an effective width of 0.271 um at tt, the drawn 0.35 um less 0.056 um and a further 0.023 um for widths under 0.69 um. One 0.35/40 um segment then holds 2000 x 39.94 / 0.271 ohm of body and two heads of 112 ohm, 294.8 kOhm from the model's equations without its voltage terms. Plain ngspice operating points at tt, 27 C and 0.1 V, outside signoff, read these values for one segment, for the schematic cell of `pistil-gen build --kit sky130` and for the extracted cell of `signoff run signoff/primitives_sky130.toml --only lvs,pex`, on the tree of this note.

| Netlist | `sky130.lib.spice`, tt | Combined library, tt, as signoff includes it |
|---|---|---|
| One 0.35/40 um segment | 229.1 kOhm | 294.8 kOhm |
| `resistor_l40_s24`, schematic | 5.50 MOhm | 7.08 MOhm |
| `resistor_l40_s24`, extracted | 5.50 MOhm | 7.08 MOhm |

So the cell reads 29 % more under signoff than in the older library, and four such cells make about 28 MOhm there, not 22 MOhm. The oscillator's ladder follows the same ratio (doc/oscillator.md).

## GuardRing

| Parameter | Meaning |
|---|---|
| `kind` | `Substrate`, a p+ tap ring, or `Well`, an n+ tap ring on an n-well that covers the box |
| `inner` | the box that the ring closes around |
| `net` | the ring's net, labelled on its metal 1 |

The ring is one closed loop of tap, local interconnect and metal 1, with a contact row along each side. The thick-oxide marker covers the ring and everything inside it. On SG13G2 the loop is Activ, Metal1 and Metal2, a well ring is Activ without pSD in an n-well, and the n-well reaches 0.62 um past the tap (NW.e1).

An island ring (`IslandRing`) is the same loop with a tap strip between each pair of neighbouring rows, given by the lower edge of each strip in `strips`. A strip is as wide as a ring side, joins both vertical sides, and carries its own contact rows. `IslandRing::holes` gives the windows from the bottom.

### Cells for an island

Mos, Association and Mirror give `island_cell`, and Mirror `fold_island_cells` for its folded rows. Such a cell is the primitive's stack with its implants and the thick-oxide n marker, but with no ring, so its body B is no port and takes the island's net when a block places it. A stack that routes B on a track is refused there. `MimArray::island_cell` is the array without its ring and without B, for a place over an island. The primitives of the grids keep their rings, and a build of this tree gave GDS and SPICE identical to those of the tree before the islands for the 25 grid cells that the tree before the islands had on each kit (KLayout's `LayoutDiff`, SPICE byte for byte).

## SKY130 grid

`pistil-gen build --kit sky130` writes these cells, and `signoff/primitives_sky130.toml` judges each of them. The areas are those of the whole `signoff run signoff/primitives_sky130.toml` made for the step that added DiffPair, Association, MimArray and Resistor. That run ended in SIGNOFF PASS, with every cell through drc, lvs, pex and lef and both faults caught.

| Cell | Primitive | Parameters | Area, um2 |
|---|---|---|---|
| mos_n_min | Mos | NMOS, W 0.42, L 0.5, one finger | 17.0 |
| mos_p_min | Mos | PMOS, W 0.42, L 0.5, one finger | 19.4 |
| mos_n_w2_l1_f8 | Mos | NMOS, W 2, L 1, eight fingers | 80.5 |
| mos_p_w4_l1_f4 | Mos | PMOS, W 4, L 1, four fingers | 70.2 |
| mirror_n_1to1 | Mirror | NMOS, 2:2 units, W 2, L 2 | 179.6 |
| mirror_n_1to4 | Mirror | NMOS, 1:4 units, W 2, L 2 | 211.3 |
| mirror_p_1to2_cascode | Mirror | PMOS, 1:2 units, W 3, L 2, cascode | 305.2 |
| mirror_n_1to1_w1_l8_s4 | Mirror | NMOS, 2:2 units, W 1, four gates of L 8 a finger | 1,684.8 |
| mirror_p_1to4_s2_cascode_w4_l1 | Mirror | PMOS, 1:4 units, W 2, two gates of L 8 a finger, cascode W 4, L 1 | 2,538.5 |
| pair_n_min | DiffPair | NMOS, 2 units a side, W 0.42, L 0.5 | 103.9 |
| pair_p_min | DiffPair | PMOS, 2 units a side, W 0.42, L 0.5 | 110.5 |
| pair_p_w4_l2_u4 | DiffPair | PMOS, 4 units a side, W 4, L 2 | 512.4 |
| resistor_min | Resistor | 2 segments, W 0.35, L 0.51 | 22.6 |
| resistor_l40_s24 | Resistor | 24 segments, W 0.35, L 40 | 999.2 |
| resistor_wide_l10_s3 | Resistor | 3 segments, W 1.41, L 10 | 119.5 |
| mim_min | MimArray | 1 by 3 core, unit 1 by 1, pattern 1 and 2 | 83.7 |
| mim_5x5_4by4 | MimArray | 4 by 4 core, unit 5 by 5, pattern 6 and 10 | 1,366.2 |
| assoc_n_1x2 | Association | NMOS, 1 by 2 units, W 0.42, L 8 | 177.9 |
| assoc_n_1x2_equivalent | Mos | NMOS, W 0.42, L 16 | 85.4 |
| assoc_p_1x2 | Association | PMOS, 1 by 2 units, W 0.42, L 8 | 192.2 |
| assoc_p_1x2_equivalent | Mos | PMOS, W 0.42, L 16 | 92.8 |
| assoc_n_2x2 | Association | NMOS, 2 by 2 units, W 20, L 8 | 1,282.1 |
| assoc_n_2x2_equivalent | Mos | NMOS, W 40, L 16 | 851.3 |
| assoc_p_2x2 | Association | PMOS, 2 by 2 units, W 20, L 8 | 1,308.6 |
| assoc_p_2x2_equivalent | Mos | PMOS, W 40, L 16 | 868.6 |
| fold_n_2x4_l8 | Association | NMOS, 2 by 4 units folded over two rows, W 1, L 8 | 472.6 |

The folded association fold_n_2x4_l8 came with the blocks drawn in islands. Its area is from that step's whole `signoff run signoff/primitives_sky130.toml`, which ended in SIGNOFF PASS with the cell through drc, lvs, pex and lef.

The port to SG13G2 left every SKY130 cell as it was. The shapes of all 23 cells of a build from this tree, compared layer by layer with KLayout against a build of the tree before the port (commit aa90232), were identical. Only the two larger resistor cells were renamed. The whole `signoff run signoff/primitives_sky130.toml` of this step also ended in SIGNOFF PASS.

The two mirrors with series gates came with the step that gave Mirror its `series` field and a cascode size of its own. Their areas are from that step's whole `signoff run signoff/primitives_sky130.toml`, which ended in SIGNOFF PASS. The other 23 cells of that build were compared with a build of the tree before the step, SPICE and LEF byte for byte and GDS with KLayout's `LayoutDiff`, on both kits, and all were identical.

GuardRing has no cell of its own. A ring alone holds no device, and signoff's lvs refuses a schematic without one, so each ring kind is judged inside the device cells, around boxes from about 4 to 50 um on a side, and the rings check runs on every cell.

## SG13G2 grid

`pistil-gen build --kit sg13g2` writes the same cells from the same source, and `signoff/primitives_sg13g2.toml` judges each of them against the SG13G2 limits. The mirror and assoc benches are the same decks as on SKY130. Where a SKY130 point takes a kit minimum, the SG13G2 point takes SG13G2's. The areas are those of the whole `signoff run signoff/primitives_sg13g2.toml` made for this step, which ended in SIGNOFF PASS, with every cell through drc, lvs, pex and lef and both faults caught.

| Cell | Primitive | Parameters | Area, um2 |
|---|---|---|---|
| mos_n_min | Mos | NMOS, W 0.3, L 0.45, one finger | 22.6 |
| mos_p_min | Mos | PMOS, W 0.3, L 0.45, one finger | 26.9 |
| mos_n_w2_l1_f8 | Mos | NMOS, W 2, L 1, eight fingers | 96.8 |
| mos_p_w4_l1_f4 | Mos | PMOS, W 4, L 1, four fingers | 86.5 |
| mirror_n_1to1 | Mirror | NMOS, 2:2 units, W 2, L 2 | 201.6 |
| mirror_n_1to4 | Mirror | NMOS, 1:4 units, W 2, L 2 | 236.4 |
| mirror_p_1to2_cascode | Mirror | PMOS, 1:2 units, W 3, L 2, cascode | 329.6 |
| mirror_n_1to1_w1_l8_s4 | Mirror | NMOS, 2:2 units, W 1, four gates of L 8 a finger | 1,818.5 |
| mirror_p_1to4_s2_cascode_w4_l1 | Mirror | PMOS, 1:4 units, W 2, two gates of L 8 a finger, cascode W 4, L 1 | 2,671.7 |
| pair_n_min | DiffPair | NMOS, 2 units a side, W 0.3, L 0.45 | 124.4 |
| pair_p_min | DiffPair | PMOS, 2 units a side, W 0.3, L 0.45 | 134.4 |
| pair_p_w4_l2_u4 | DiffPair | PMOS, 4 units a side, W 4, L 2 | 563.5 |
| resistor_min | Resistor | 2 segments, W 0.5, L 0.5 | 20.0 |
| resistor_l40_s24 | Resistor | 24 segments, W 0.5, L 40 | 891.4 |
| resistor_wide_l10_s3 | Resistor | 3 segments, W 2, L 10 | 135.1 |
| mim_min | MimArray | 1 by 3 core, unit 4.54 by 4.54, pattern 1 and 2 | 1,524.3 |
| mim_5x5_4by4 | MimArray | 4 by 4 core, unit 5 by 5, pattern 6 and 10 | 3,179.5 |
| assoc_n_1x2 | Association | NMOS, 1 by 2 units, W 0.3, L 0.6 | 45.9 |
| assoc_n_1x2_equivalent | Mos | NMOS, W 0.3, L 1.2 | 26.3 |
| assoc_p_1x2 | Association | PMOS, 1 by 2 units, W 0.3, L 3 | 107.2 |
| assoc_p_1x2_equivalent | Mos | PMOS, W 0.3, L 6 | 56.8 |
| assoc_n_2x2 | Association | NMOS, 2 by 2 units, W 20, L 8 | 1,332.6 |
| assoc_n_2x2_equivalent | Mos | NMOS, W 40, L 16 | 894.7 |
| assoc_p_2x2 | Association | PMOS, 2 by 2 units, W 20, L 8 | 1,367.4 |
| assoc_p_2x2_equivalent | Mos | PMOS, W 40, L 16 | 923.3 |
| fold_n_2x4_l8 | Association | NMOS, 2 by 4 units folded over two rows, W 1, L 8 | 505.3 |

The area of fold_n_2x4_l8 is from the whole `signoff run signoff/primitives_sg13g2.toml` of the step that added it, which ended in SIGNOFF PASS.

The areas of the two series mirrors are from the whole `signoff run signoff/primitives_sg13g2.toml` of the step that added them, which also ended in SIGNOFF PASS.

The MIM arrays are two to three times larger than on SKY130, because TopMetal1 is 1.64 um wide and spaced, and keeps 0.6 um from the plates. Transistor cells with the same parameters on both kits are 4 to 23 % larger on SG13G2, mostly from the thick-oxide n-well and pSD values above.

## Mirror bench

`benches/mirror.sp` feeds each grid mirror from an ideal current and forces the output to the diode's voltage. It prints `ratio_err_pct`, the output against the drawn ratio, at 0.1, 1 and 10 uA for the five mirrors. The whole run named first under the SKY130 grid had only the first three. On its extracted netlists the worst error was 4.9e-8 % at tt, 2.9e-8 % at ss_cold and 2.4e-8 % at ff_hot, against a limit of 1%. With both drains held at one voltage, the bench sees only what the layout and extraction add to the drawn ratio, such as a unit missing from a row. The error that a real output voltage adds belongs to the block benches.

The two series mirrors joined the bench in the step that added them. In that step's whole `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/primitives_sg13g2.toml`, on the extracted netlists, the worst error over all five mirrors was as follows, in %.

| Kit | tt | ss_cold | ff_hot |
|---|---|---|---|
| SKY130 | 3.9e-8 | 1.3e-8 | 2.5e-8 |
| SG13G2 | 1.1e-7 | 1.6e-7 | 5.3e-8 |

Their sizes suit 0.1 to 1 uA, so at 10 uA both are well into strong inversion and the PMOS diode takes most of the supply. The bench still sees no error there, since both sides stand at the same voltages.

## Association bench

`benches/assoc.sp` holds each association and its equivalent device at one gate voltage, with both drains at VDD/2, and prints `match_pct`, 100 |I(association) / I(equivalent) - 1|, for each pair. A second operating point repeats the pairs in moderate inversion under names of their own (see Moderate inversion below). The gates stand about 0.65 V above threshold at tt, the NMOS gates at 1.45 V and the PMOS gates 1.65 V below VDD. That is the overdrive at which *Deep Submicron EGFET Based on Transistor Association Technique for Chemical Sensing* (sections 3 and 4) measured its associations within 5 % of the single device. The thresholds at VDS = VDD/2 are 0.80 V (NMOS) and 1.00 V (PMOS) at tt, 0.91 and 1.17 V at ss_cold, and 0.71 and 0.85 V at ff_hot, so the overdrive falls to about 0.5 V at ss_cold.

These figures, in %, are from the whole run named under the SKY130 grid, on the extracted netlists.

| Pair | tt | ss_cold | ff_hot |
|---|---|---|---|
| assoc_n_1x2 | 3.15 | 3.24 | 3.22 |
| assoc_p_1x2 | 2.98 | 3.62 | 2.63 |
| assoc_n_2x2 | 3.81 | 4.87 | 3.03 |
| assoc_p_2x2 | 3.20 | 3.78 | 2.81 |

The row association_match (at most 5 %) is met at every corner. The margin is smallest for assoc_n_2x2 at ss_cold, 0.13 %.

On SG13G2 these figures, in %, are from the whole run named under the SG13G2 grid, on the extracted netlists.

| Pair | tt | ss_cold | ff_hot |
|---|---|---|---|
| assoc_n_1x2 | 0.83 | 3.86 | 3.95 |
| assoc_p_1x2 | 3.44 | 3.07 | 3.77 |
| assoc_n_2x2 | 1.34 | 2.92 | 0.68 |
| assoc_p_2x2 | 1.92 | 1.90 | 1.99 |

The first SG13G2 run took the shortest units at the kit's minimum L of 0.45 um. Its 1x2 pairs missed the row, by 11.7 % (NMOS) and 10.9 % (PMOS) at tt and 18.5 % and 20.7 % at ff_hot, which led to `association_length_min`. The margin is now smallest for assoc_n_1x2 at ff_hot, 1.05 %. In the same run the mirror row's worst error was 8.5e-8 % at tt, 1.6e-8 % at ss_cold and 5.3e-8 % at ff_hot. As a second simulation, the same pairs were built from the kit's devices in plain ngspice runs on `sky130.lib.spice` (sections tt, ss and ff at the corners' supply and temperature, one thread, outside signoff). They gave the same figures to the second decimal, each association carrying less current than its equivalent.

### Where an association holds

The bin rule and the bias come from a study of plain ngspice runs of the same kind. Its scripts were scratch files and are not in the tree. The figures are signed errors in %, at tt, ss_cold and ff_hot.

| Pair | Bias | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| NMOS 1x2, W 0.42, L 8 | moderate | -7.7 | -6.4 | -6.8 |
| PMOS 1x2, W 0.42, L 8 | moderate | -6.4 | -3.4 | -6.8 |
| NMOS 2x2, W 20, L 8 | moderate | -9.1 | -8.9 | -7.3 |
| PMOS 2x2, W 20, L 8 | moderate | -2.6 | +5.8 | -7.8 |
| NMOS 4x4, W 5, L 2, across bins | moderate | -18.9 | -24.6 | -13.0 |
| NMOS 4x4, W 5, L 2, across bins | strong | -6.0 | -9.2 | -3.1 |
| PMOS 4x4, W 5, L 2, across bins | strong | +3.1 | +1.0 | +6.3 |
| NMOS 1x2, W 0.42, L 0.5, across bins | strong | +27.4 | +22.6 | +32.3 |

Moderate inversion is the NMOS gate at 0.9 V and the PMOS gate 1.1 V below VDD, and strong inversion is the bench's bias. The first four rows are the SKY130 grid's own pairs, which the bench now also runs at the moderate bias. Its figures agree with these in magnitude to the first decimal, and they are listed as misses in `signoff/pending` under `miss:assoc_moderate_sky130` and `miss:assoc_moderate_sg13g2` (see Moderate inversion below).

- Across the bins the error reaches tens of percent, and for PMOS units in parallel up to 230 % in moderate inversion. Neighbouring bins differ in threshold by millivolts to tens of millivolts, which a current at gm/ID near 13 per volt magnifies.
- Within one bin, in strong inversion, every pair tried held 5 %.
- Within one bin, in moderate inversion, an association still carries up to 9 % less than its equivalent. A block that biases an association in moderate inversion should therefore mirror it against an association of the same build, not against a single device of the equivalent size.

The first version of this bench ran in moderate inversion, with units that crossed the bins (NMOS 1x2 at L 3, NMOS 4x4 at W 5 and L 2, PMOS 1x2 at L 2). It missed the row by up to 24.8 % (NMOS 4x4 at ss_cold) in its `signoff run signoff/primitives_sky130.toml --only spec`, which led to the bin rule and to the reference's bias.

### Moderate inversion

After the figures that association_match reads, the bench alters the two gate sources to the moderate bias, the NMOS gate at 0.9 V and the PMOS gate 1.1 V below VDD, and runs a second operating point. It prints the match of each pair by the same formula under names of its own. The voltages are the same on both kits, so on SG13G2, whose thresholds are lower, the gates stand further above threshold than on SKY130.

| Figure | Pair |
|---|---|
| `match_moderate_n_1x2_pct` | assoc_n_1x2 |
| `match_moderate_p_1x2_pct` | assoc_p_1x2 |
| `match_moderate_n_2x2_pct` | assoc_n_2x2 |
| `match_moderate_p_2x2_pct` | assoc_p_2x2 |

No spec row reads these names. association_match reads `assoc.match_pct`, which still has its four values at each corner, and its figures in the tables above are unchanged.

These figures, in %, are from the whole `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/primitives_sg13g2.toml` of the step that added them, on the extracted netlists. Both runs ended in SIGNOFF PASS. `signoff sim signoff/primitives_KIT.toml assoc --corner C` at each corner of each kit gave the same figures.

| Kit | Pair | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SKY130 | assoc_n_1x2 | 7.67 | 6.39 | 6.82 |
| SKY130 | assoc_p_1x2 | 6.43 | 3.43 | 6.78 |
| SKY130 | assoc_n_2x2 | 9.06 | 8.88 | 7.32 |
| SKY130 | assoc_p_2x2 | 2.57 | 5.80 | 7.78 |
| SG13G2 | assoc_n_1x2 | 15.76 | 34.39 | 5.48 |
| SG13G2 | assoc_p_1x2 | 4.64 | 4.24 | 4.89 |
| SG13G2 | assoc_n_2x2 | 0.06 | 0.12 | 0.13 |
| SG13G2 | assoc_p_2x2 | 2.28 | 2.58 | 2.14 |

- On SKY130, 10 of the 12 figures miss 5 %, the worst being 9.06 % for assoc_n_2x2 at tt. This is the row `miss:assoc_moderate_sky130`.
- On SG13G2, only assoc_n_1x2 misses, at every corner, by up to 34.39 % at ss_cold. This is the row `miss:assoc_moderate_sg13g2`. Its units are W 0.3, L 0.6, the kit's `association_length_min`, which the study below found at the strong bias only. The other three pairs hold 5 % at every corner.

association_match is written for the reference's overdrive, and the bench keeps that bias for it. The block's mirrors and loads are sized at if of at most 100, and the SKY130 output mirror near weak inversion at if = 0.58 (doc/sizing.md), so they sit nearer the moderate bias than the reference's overdrive. The misses therefore stay listed, and an association biased there should be mirrored against one of the same build.

`measure/moderate_match.py` keeps each row true to the figures. report.json and `spec/values.csv` keep only the values that a row reads, so it reads `build/signoff/primitives_KIT/spec/assoc/CORNER/run.log`, the ngspice log that a whole run leaves for each corner of `signoff/primitives_KIT.limits.toml`. It takes the worst of the four figures over the corners, against the max of the row on `assoc.match_pct`, and judges the kit's row.

| Worst figure | Row `miss:assoc_moderate_KIT` | Result |
|---|---|---|
| above 5 % | stands and says `V % on CELL at CORNER` | pass |
| above 5 % | missing, or says another figure, pair or corner | fail |
| at most 5 % | missing | pass |
| at most 5 % | stands | fail, the row is stale |

A missing limits file, run folder, corner log or pending file fails, as does a log that lacks one of the four names, gives one twice, or holds a line under an unknown or garbled name. `make signoff`, and so `make test`, runs it for both kits after the whole runs.

    python3 measure/moderate_match.py --kit sky130

It prints one line, for example `moderate_match sky130: worst 9.06 % on assoc_n_2x2 at tt, against the 5 % of association_match, missed, listed in signoff/pending as miss:assoc_moderate_sky130`. Its cases are in `measure/test_moderate_match.py`, with inputs in `tests/cases/moderate_match/`.

## Rings check

`checks/rings.py` reads the GDS of each cell and proves two things about it.

- Every guarded shape lies inside a guard ring, or is a capacitor shielded by its own lower plate. Each ring is one rectangular tap polygon with one hole for each row of its island, the holes stacked between tap strips that span the ring's whole width. On SKY130 the ring stack is tap, li and met1, joined by licon and mcon. Each of the four sides and each strip carries at least one contact of each kind that is enclosed by both conductors it joins, and li and met1 cover the band and every strip without a gap.
- Every matched group ends in a dummy at each end, and each dummy's gate, source and drain are one net that carries a port label.

The guarded shapes are the MOS gates, poly over diffusion, and any shape on the layers that `kits/KIT/checks.toml` lists under `guarded`. That file gives the role of each layer, so another kit is described there without a change to the check. Each name in it must be a layer of `layers.toml`.

A ring is found as a tap polygon with holes, and each hole guards what lies inside it. A device that lies across a strip fails. Li and met1 count as closed when one of their polygons has holes that hold the same shapes. The devices and nets are extracted with KLayout's LayoutToNetlist, and a gate inside the thick-oxide marker is kept apart from one outside it. A row is the set of gates inside one hole that share one y span. It splits into groups wherever two neighbouring gates stand `member_space` (kits/KIT/rules.toml) or more apart, which is the space that a block keeps between the members of one row. A device is one gate net with one pair of source and drain nets, so a Mos of many fingers is one device and needs no dummies. A group whose active gates form two or more devices is matched, as in a mirror, a differential pair or a series-parallel association.

A MIM plate over an island needs no ring of its own when its lower plate, the layer named in `[capacitor]` of checks.toml, is on the ground net (VSS, or `--ground`). The check extracts that plate's net through the via stack down to the labelled met1 bus, so the nets of checks.toml reach up to met3 on SKY130 and to Metal5 on SG13G2.

### Running it

    python3 checks/rings.py --kit sky130 build/sky130/gds/*.gds

`make rings` runs it on every GDS of each kit in `KITS`, and `make test` runs it after the build. Its cases are in `checks/test_rings.py`. Each case is a short TOML description under `tests/cases/rings/` that the test draws into a GDS.

### Output

A cell that passes prints one line, and a cell that fails prints one line for each fault.

| Line | Meaning |
|---|---|
| `rings: CELL: ok (N rings, M matched rows)` | the cell passed, with M matched groups |
| `rings: CELL: ring NET BOX: gap in LAYER at BOX` | the loop is cut on that layer across the whole band |
| `rings: CELL: ring NET BOX: gap in LAYER, no LAYER loop holds the devices inside the ring` | the layer has no loop around the devices, and no single cut was found |
| `rings: CELL: ring NET BOX: no CONTACT joins LOWER to UPPER on the SIDE side BOX` | a side lacks that contact row |
| `rings: CELL: ring NET BOX: gap in LAYER at BOX in the strip between holes K and K+1` | a strip is cut on that layer |
| `rings: CELL: ring NET BOX: no CONTACT joins LOWER to UPPER on the strip between holes K and K+1 BOX` | a strip lacks that contact row |
| `rings: CELL: ring NET BOX: tap at BOX crosses the ring's inside from bottom to top ...` | the holes stand side by side, which the check does not take |
| `rings: CELL: device at BOX lies across the strip between holes K and K+1 of ring NET BOX` | a device straddles a strip |
| `rings: CELL: capacitor at BOX over an island has its lower plate on NET, not VSS` | the plate nearest the devices is not the ground |
| `rings: CELL: ring NET BOX: tap loop holds the gate at BOX, so the ring cannot be told from transistor diffusion` | the tap loop overlaps a gate where tap and diffusion share a layer |
| `rings: CELL: device at BOX lies in no guard ring` | a gate or guarded shape is outside every ring |
| `rings: CELL: row at y Y0 to Y1: left end gate at POINT is not a dummy ...` | a matched group has an active gate at its end, and the group is named by its x span where the row holds several |
| `rings: CELL: row at y Y0 to Y1: right end gate at POINT is a dummy tied to NET, which carries no port label` | the dummy's net is no rail |

Boxes and points are in um. A ring is named by the label of its net and by its outer box. The run exits 0 only when every cell passed. A missing or unreadable GDS, a cell with no shape on the first ring layer (or none apart from transistor diffusion), an unknown kit and a layer that `layers.toml` lacks each print one line and give a non-zero exit.

When the tap loop is open, the ring's inner box is taken from the tap that remains, also where the ring keeps other holes. A side that is missing altogether is assumed as wide as the opposite side, which holds for today's rings.

On SG13G2 the tap and diffusion roles are both Activ, so the layer alone cannot tell a ring from a transistor. The check takes a tap polygon that overlaps a gate for diffusion and looks for rings among the others. It also cuts the gates out of the tap before extraction, since the tap would otherwise join each source to its drain through the channel. A tap loop that overlaps a gate, as when a diffusion abuts the ring or fills a gap in it, fails, because the check cannot say which part is ring. On SKY130 a gate over a tap is reported as lying across a strip or in no guard ring.

In the `make rings` run on the grid of this tree, all 23 cells passed. The plain mirrors and the associations have one matched row each, and the cascode mirror and the pairs have two. `ota` and `driver` passed on both kits.

## Association lengths on SG13G2

`measure/association_study.py` sets two units of one W and unit L in series against one device of W and 2L, for NMOS and PMOS, biased as `benches/assoc.sp` biases them. It writes one ngspice deck for each corner of `signoff/primitives_KIT.limits.toml` into the run folder given by `--out`, runs each with one thread, and prints the signed error 100 (I(series) / I(2L) - 1) in % for every unit L and corner. The model library, its section for each process and the compiled models to load are kit data in `kits/KIT/simulation.toml`, and the model names come from `kits/KIT/devices.toml`. A missing kit file, tool or result line ends the run with one line and a non-zero exit.

For each kind the study reports two lengths.

- The first L at which every corner holds 5 %. The `association_length_min` of `devices.toml` is this figure at W 0.3 um, NMOS 0.6 um and PMOS 3.0 um.
- The L from which every longer L of the sweep holds at every corner, or none when the sweep ends on a miss.

### W 0.3 um

Made by `python3 measure/association_study.py --kit sg13g2 --width 0.3 --out build/association_study/sg13g2_w0.3`.

| Unit L, um | NMOS tt | NMOS ss_cold | NMOS ff_hot | PMOS tt | PMOS ss_cold | PMOS ff_hot |
|---|---|---|---|---|---|---|
| 0.45 | +11.67 | +1.44 | +18.51 | +10.85 | -0.76 | +20.74 |
| 0.5 | +5.69 | -1.98 | +10.80 | +9.71 | -0.25 | +17.84 |
| 0.6 | +0.83 | -3.86 | +3.95 | +9.18 | +1.65 | +14.96 |
| 0.8 | -1.75 | -4.10 | -0.18 | +8.29 | +3.72 | +11.62 |
| 1 | -1.19 | -2.67 | -0.19 | +7.39 | +4.39 | +9.55 |
| 1.5 | -0.10 | -0.74 | +0.35 | +5.66 | +4.29 | +6.67 |
| 2 | +0.38 | +0.02 | +0.65 | +4.59 | +3.81 | +5.21 |
| 3 | +13.02 | +27.22 | +7.73 | +3.44 | +3.07 | +3.77 |
| 4 | +20.81 | +44.11 | +12.07 | +2.84 | +2.62 | +3.07 |
| 6 | +14.80 | +28.03 | +9.03 | +2.24 | +2.12 | +2.39 |
| 8 | +11.07 | +19.96 | +6.95 | +1.94 | +1.86 | +2.05 |
| 10 | +9.08 | +15.98 | +5.80 | +1.76 | +1.70 | +1.86 |

NMOS first holds at 0.6 um and misses again from 3 um, so no L of the sweep holds onwards. PMOS holds from 3 um. The rows at 0.45 um and at the grid's units, 0.6 um (NMOS) and 3 um (PMOS), agree to the second decimal with signoff's assoc bench on the SG13G2 grid, in its first run and in the run named under the SG13G2 grid, although signoff simulates the extracted cells.

### W 20 um

Made by `python3 measure/association_study.py --kit sg13g2 --width 20 --out build/association_study/sg13g2_w20`.

| Unit L, um | NMOS tt | NMOS ss_cold | NMOS ff_hot | PMOS tt | PMOS ss_cold | PMOS ff_hot |
|---|---|---|---|---|---|---|
| 0.45 | +17.77 | +13.78 | +20.56 | +11.71 | +3.49 | +18.70 |
| 0.5 | +10.94 | +9.25 | +12.40 | +10.23 | +3.23 | +15.97 |
| 0.6 | +5.41 | +6.34 | +5.33 | +9.18 | +3.96 | +13.25 |
| 0.8 | +1.64 | +3.86 | +0.74 | +7.79 | +4.68 | +10.13 |
| 1 | +1.18 | +3.38 | +0.24 | +6.73 | +4.72 | +8.24 |
| 1.5 | +1.23 | +3.26 | +0.34 | +4.98 | +4.09 | +5.69 |
| 2 | +1.44 | +3.35 | +0.60 | +3.99 | +3.48 | +4.42 |
| 3 | +1.72 | +3.50 | +0.94 | +2.95 | +2.72 | +3.19 |
| 4 | +1.88 | +3.60 | +1.14 | +2.43 | +2.28 | +2.60 |
| 6 | +2.06 | +3.71 | +1.36 | +1.91 | +1.83 | +2.03 |
| 8 | +2.16 | +3.78 | +1.47 | +1.66 | +1.60 | +1.75 |
| 10 | +2.22 | +3.82 | +1.54 | +1.51 | +1.46 | +1.59 |

NMOS holds from 0.8 um and PMOS from 2 um.

### What the figures mean

- The 0.6 um NMOS minimum holds at W 0.3 for units of 0.6 to 2 um only. At W 0.3 a unit of 3 to 10 um passes the rule but misses by up to 44.1 % (L 4, ss_cold). At W 20 the 0.6 um unit itself misses by 6.34 % at ss_cold.
- Runs at W 1 and W 5 with the same command (`--width 1`, `--width 5`) put the NMOS first holding L at 0.6 and 3 um. At W 1 every L from 0.8 to 10 um misses, by up to 29.98 % (L 1, ss_cold). PMOS holds from 2 um at both widths.
- The NMOS misses follow the single device. In a scratch ngspice operating point outside the study, a W 0.3 NMOS at the bench's bias and tt carried I times L of 13.0 to 13.1 uA um from L 0.6 to 4 um, then 12.2 at 5 um and 11.5 at 6 um. Against a 6 um device the 3 um pair is 13 % stronger, as the table shows.
- The PMOS error falls with L from 1 um on at every corner and width tried, and stays under 4 % from 3 um.

On SKY130, `python3 measure/association_study.py --kit sky130 --width 0.42 --lengths 0.5 0.6 0.8 1 1.5 2 3 4 6 8 9 10 --out build/association_study/sky130_w0.42` gave NMOS first holding at 1 um and holding from 3 um, and PMOS at 1.5 and 6 um. The grid's 8 um units, within one model bin, gave -3.15, -3.25 and -3.22 % (NMOS) and -2.98, -3.61 and -2.62 % (PMOS). The combined library has no card above L 20.2 um, so a sweep stops at a unit of 10 um, and a longer unit ends the run on ngspice's error.
