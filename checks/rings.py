import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


@dataclass
class Kit:
    drawn: dict
    labels: list
    ring_conductors: list
    ring_contacts: list
    poly: str
    diffusion: str
    marker: str
    resistor: str
    net_conductors: list
    joins: list
    guarded: list
    capacitor: str
    plate: str
    ground: str
    member_space: float


@dataclass
class Ring:
    net: str
    outer: db.Box
    inner: db.Box
    holes: list
    closed: bool
    guarded: db.Region = field(default_factory=db.Region)

    def strips(self):
        return [
            db.Box(self.inner.left, lower.top, self.inner.right, upper.bottom)
            for lower, upper in zip(self.holes, self.holes[1:])
        ]

    def hole_region(self):
        region = db.Region()
        for hole in self.holes:
            region.insert(hole)
        return region


@dataclass
class Gate:
    box: db.Box
    kind: str
    gate: str
    source: str
    drain: str
    labelled: bool

    def is_dummy(self):
        return self.gate == self.source == self.drain


# KIT


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise CheckError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path} is not valid TOML ({error})")


def rule(rules, path, key):
    try:
        value = rules[key]["value"]
    except (KeyError, TypeError):
        raise CheckError(f"{path} has no {key}.value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CheckError(f"{path}: {key}.value is {value!r}, not a positive length in um")
    return float(value)


def load_kit(kits, name):
    folder = Path(kits) / name
    if not folder.is_dir():
        raise CheckError(f"no kit {name} in {kits}")
    layers = read_toml(folder / "layers.toml")
    roles = read_toml(folder / "checks.toml")
    rules = read_toml(folder / "rules.toml")

    def role(section, key):
        try:
            return roles[section][key]
        except (KeyError, TypeError):
            raise CheckError(f"{folder / 'checks.toml'} has no {section}.{key}")

    def drawn(key, why):
        entry = layers.get(key)
        if not isinstance(entry, dict):
            raise CheckError(f"{folder / 'layers.toml'} has no layer {key}, named as {why} in checks.toml")
        number = entry.get("gds")
        if number is None:
            raise CheckError(f"{folder / 'layers.toml'}: layer {key} has no gds entry, needed as {why}")
        if not (isinstance(number, list) and len(number) == 2 and all(isinstance(n, int) for n in number)):
            raise CheckError(f"{folder / 'layers.toml'}: layer {key} has gds = {number!r}, not [layer, datatype]")
        return tuple(number)

    kit = Kit(
        drawn={},
        labels=[],
        ring_conductors=list(role("ring", "conductors")),
        ring_contacts=list(role("ring", "contacts")),
        poly=role("gate", "poly"),
        diffusion=role("gate", "diffusion"),
        marker=role("gate", "marker"),
        resistor=role("gate", "resistor"),
        net_conductors=list(role("nets", "conductors")),
        joins=[tuple(pair) for pair in role("nets", "joins")],
        guarded=list(role("guarded", "layers")),
        capacitor=role("capacitor", "layer"),
        plate=role("capacitor", "plate"),
        ground=role("capacitor", "ground"),
        member_space=rule(rules, folder / "rules.toml", "member_space"),
    )
    if not kit.ring_conductors:
        raise CheckError(f"{folder / 'checks.toml'}: ring.conductors is empty")
    if len(kit.ring_contacts) != len(kit.ring_conductors) - 1:
        raise CheckError(f"{folder / 'checks.toml'}: ring.contacts needs one layer between each pair of conductors")
    if any(len(pair) != 2 for pair in kit.joins):
        raise CheckError(f"{folder / 'checks.toml'}: every entry of nets.joins is a pair of layers")
    if kit.plate not in kit.net_conductors:
        raise CheckError(
            f"{folder / 'checks.toml'}: capacitor.plate {kit.plate} is not one of nets.conductors, so its net is not"
            " extracted"
        )

    named = [(key, "ring conductor") for key in kit.ring_conductors]
    named += [(key, "ring contact") for key in kit.ring_contacts]
    named += [(kit.poly, "gate poly"), (kit.diffusion, "gate diffusion"), (kit.marker, "gate marker")]
    named += [(kit.resistor, "resistor marker")]
    named += [(key, "net conductor") for key in kit.net_conductors]
    named += [(key, "net join") for pair in kit.joins for key in pair]
    named += [(key, "guarded layer") for key in kit.guarded]
    named += [(kit.capacitor, "capacitor"), (kit.plate, "capacitor plate")]
    for key, why in named:
        kit.drawn[key] = drawn(key, why)
    for key in kit.net_conductors:
        for purpose in ("label", "text"):
            number = layers[key].get(purpose)
            if number is not None and (key, tuple(number)) not in kit.labels:
                kit.labels.append((key, tuple(number)))
    return kit


# GEOMETRY


def um(value):
    return f"{value:.3f}"


def place(box, dbu):
    d = box.to_dtype(dbu)
    return f"({um(d.left)}, {um(d.bottom)}) to ({um(d.right)}, {um(d.top)})"


def point(x, y, dbu):
    return f"({um(x * dbu)}, {um(y * dbu)})"


def side_boxes(outer, inner):
    return {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def encloses(outer, box):
    return outer.contains(box.p1) and outer.contains(box.p2)


def frame(outer, inner):
    return db.Region(outer) - db.Region(inner)


def edge(box):
    return frame(box.enlarged(1, 1), box)


def hole_region(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def hull_is_box(polygon):
    return polygon.num_points_hull() == 4 and db.Polygon(list(polygon.each_point_hull())).is_box()


def holds(polygon, shapes):
    return (shapes - hole_region(polygon)).is_empty()


def crossing_gaps(missing, outer, inner):
    inner_edge = edge(inner)
    outer_edge = frame(outer, outer.enlarged(-1, -1))
    return [
        piece.bbox()
        for piece in missing.each_merged()
        if db.Region(piece).overlapping(inner_edge).count() and db.Region(piece).overlapping(outer_edge).count()
    ]


def joining_gaps(missing, below, above):
    return [
        piece.bbox()
        for piece in missing.each_merged()
        if db.Region(piece).overlapping(edge(below)).count() and db.Region(piece).overlapping(edge(above)).count()
    ]


def band_widths(outer, rows):
    lowest = min(rows, key=lambda box: box.bottom)
    highest = max(rows, key=lambda box: box.top)
    widths = {
        "bottom": lowest.bottom - outer.bottom,
        "top": outer.top - highest.top,
        "left": min((box.left - outer.left for box in rows if box.left > outer.left), default=0),
        "right": min((outer.right - box.right for box in rows if box.right < outer.right), default=0),
    }
    known = [width for width in widths.values() if width > 0]
    if not known:
        return None
    opposite = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}
    for side, width in list(widths.items()):
        if width <= 0:
            other = widths[opposite[side]]
            widths[side] = other if other > 0 else min(known)
    return widths


def split_groups(row, space):
    groups = [[row[0]]]
    for gate in row[1:]:
        if gate.box.left - groups[-1][-1].box.right >= space:
            groups.append([])
        groups[-1].append(gate)
    return groups


# CELL


class Cell:
    def __init__(self, kit, path):
        self.kit = kit
        self.path = path
        self.layout = db.Layout()
        options = db.LoadLayoutOptions()
        options.warn_level = 0
        try:
            self.layout.read(str(path), options)
        except RuntimeError as error:
            reason = str(error).splitlines()[0].split(", in file:")[0]
            raise CheckError(f"{path}: cannot read GDS ({reason})")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: holds {len(tops)} top cells, the check needs one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.index = {key: self.layout.layer(*number) for key, number in kit.drawn.items()}
        self.faults = []
        self.regions = {}

    def region(self, key):
        if key not in self.regions:
            self.regions[key] = db.Region(self.top.begin_shapes_rec(self.index[key])).merged()
        return self.regions[key]

    def fault(self, text):
        self.faults.append(f"rings: {self.name}: {text}")

    def run(self):
        tap = self.kit.ring_conductors[0]
        number = "/".join(str(n) for n in self.kit.drawn[tap])
        if self.region(tap).is_empty():
            raise CheckError(f"{self.path}: cell {self.name} has no shapes on the ring layer {tap} ({number})")

        # Where tap and diffusion share a layer, a tap shape that holds a gate is transistor diffusion.
        self.gate_region = self.region(self.kit.poly) & self.region(self.kit.diffusion)
        self.shared = self.kit.drawn[tap] == self.kit.drawn[self.kit.diffusion]
        self.ring_tap = self.region(tap)
        if self.shared:
            self.ring_tap = self.ring_tap.not_overlapping(self.gate_region)
        looped = any(polygon.holes() for polygon in self.region(tap).each_merged())
        if self.ring_tap.is_empty() and not looped:
            raise CheckError(
                f"{self.path}: cell {self.name} has no shapes on the ring layer {tap} ({number})"
                " apart from transistor diffusion"
            )

        gates = self.extract()

        # A capacitor over the devices would merge with their gates and hide them, so it is kept apart.
        devices = self.gate_region.dup()
        capacitors = db.Region()
        for key in self.kit.guarded:
            if key == self.kit.capacitor:
                capacitors += self.region(key)
            else:
                devices += self.region(key)
        rings = self.find_rings(devices, capacitors)
        for ring in rings:
            self.check_stack(ring)
        groups = self.check_rows(gates, rings)
        closed = sum(1 for ring in rings if ring.closed)
        return closed, groups

    # RINGS

    def ring_net(self, polygon):
        piece = polygon.decompose_convex()[0]
        net = self.l2n.probe_net(self.layers[self.kit.ring_conductors[0]], piece.bbox().center())
        if net is None or not net.name:
            return "(no label)"
        return net.name

    def ring_name(self, net, outer):
        return f"ring {net} {place(outer, self.dbu)}"

    def find_rings(self, devices, capacitors):
        layer = self.kit.ring_conductors[0]
        rings = []
        loose = devices.dup()
        for polygon in self.region(layer).each_merged():
            if polygon.holes() == 0:
                continue
            outer = polygon.bbox()
            net = self.ring_net(polygon)
            held = self.gate_region.overlapping(db.Region(polygon))
            if self.shared and not held.is_empty():
                gate = next(iter(held.each_merged())).bbox()
                self.fault(
                    f"{self.ring_name(net, outer)}: {layer} loop holds the gate at"
                    f" {place(gate, self.dbu)}, so the ring cannot be told from transistor diffusion"
                )
                loose = loose.outside(db.Region(db.Polygon(list(polygon.each_point_hull()))))
                continue

            # a loop cut open on its outside is left to the open rings below
            if not hull_is_box(polygon):
                continue
            inner = hole_region(polygon).bbox()
            holes = self.island(polygon, net, inner)
            if holes is None:
                loose -= hole_region(polygon)
                continue
            ring = Ring(net, outer, inner, holes, False)
            ring.closed = ((db.Region(outer) - ring.hole_region()) - db.Region(polygon)).is_empty()
            rings.append(ring)
        rings.sort(key=lambda ring: ring.inner.area())

        # innermost ring guards what it holds
        for ring in rings:
            loose, capacitors = self.take(ring, loose, capacitors)

        self.candidates = [
            polygon for polygon in self.ring_tap.each_merged() if polygon.holes() == 0 or not hull_is_box(polygon)
        ]
        while not loose.is_empty():
            shape = next(iter(loose.each_merged())).bbox()
            found = self.open_ring(shape, loose)
            if found is None:
                self.fault(f"device at {place(shape, self.dbu)} lies in no guard ring")
                loose -= db.Region(shape)
                continue
            polygon, ring = found
            self.candidates.remove(polygon)

            # an inside that is no island has been reported
            if ring is None:
                loose -= loose.inside(db.Region(polygon.bbox())) + loose.interacting(db.Region(shape))
                continue
            reached = loose.interacting(db.Region(shape))
            loose, capacitors = self.take(ring, loose - reached, capacitors)
            ring.guarded += reached
            rings.append(ring)

        for capacitor in capacitors.each_merged():
            if any(not db.Region(capacitor).overlapping(db.Region(ring.outer)).is_empty() for ring in rings):
                self.check_plate(capacitor)
            else:
                self.fault(f"device at {place(capacitor.bbox(), self.dbu)} lies in no guard ring")
        return rings

    def take(self, ring, loose, capacitors):
        inside = ring.hole_region()
        ring.guarded = loose.inside(inside) + capacitors.inside(inside)
        loose -= ring.guarded
        capacitors -= ring.guarded
        for number, strip in enumerate(ring.strips(), start=1):
            across = loose.overlapping(db.Region(strip))
            for shape in across.each_merged():
                self.fault(
                    f"device at {place(shape.bbox(), self.dbu)} lies across the strip between holes {number} and"
                    f" {number + 1} of {self.ring_name(ring.net, ring.outer)}"
                )
            loose -= across
        return loose, capacitors

    def island(self, polygon, net, inner):
        name = self.ring_name(net, polygon.bbox())
        layer = self.kit.ring_conductors[0]
        strips = db.Region()
        for stub in (db.Region(polygon) & db.Region(inner)).each_merged():
            box = stub.bbox()
            if box.bottom <= inner.bottom and box.top >= inner.top:
                self.fault(
                    f"{name}: {layer} at {place(box, self.dbu)} crosses the ring's inside from bottom to top, so its"
                    " holes stand side by side, and the check knows only holes stacked between full-width strips"
                )
                return None
            attached = box.left == inner.left or box.right == inner.right
            if not (stub.is_box() and attached and box.bottom > inner.bottom and box.top < inner.top):
                self.fault(
                    f"{name}: {layer} at {place(box, self.dbu)} inside the ring is neither a side nor a strip,"
                    " and the check knows only holes stacked between full-width strips"
                )
                return None
            strips.insert(db.Box(inner.left, box.bottom, inner.right, box.top))
        holes = (db.Region(inner) - strips).merged()
        return sorted((hole.bbox() for hole in holes.each_merged()), key=lambda box: box.bottom)

    def open_ring(self, shape, loose):
        around = [polygon for polygon in self.candidates if encloses(polygon.bbox(), shape)]
        if not around:
            return None
        polygon = min(around, key=lambda p: p.bbox().area())
        outer = polygon.bbox()
        void = (db.Region(outer) - db.Region(polygon)).merged()
        if void.interacting(db.Region(shape)).is_empty():
            return None

        # The holes left closed are rows, and so is each opening that holds a device.
        border = frame(outer, outer.enlarged(-1, -1))
        rows = void.not_interacting(border) + void.interacting(border).interacting(loose)
        widths = band_widths(outer, [piece.bbox() for piece in rows.each_merged()])
        if widths is None:
            return None
        inner = db.Box(
            outer.left + widths["left"],
            outer.bottom + widths["bottom"],
            outer.right - widths["right"],
            outer.top - widths["top"],
        )
        net = self.ring_net(polygon)
        holes = self.island(polygon, net, inner)
        if holes is None:
            return polygon, None
        return polygon, Ring(net, outer, inner, holes, False)

    def check_stack(self, ring):
        name = self.ring_name(ring.net, ring.outer)
        band = frame(ring.outer, ring.inner)
        strips = ring.strips()

        # an empty hole is held by a point at its centre
        held = ring.guarded.dup()
        for hole in ring.holes:
            if ring.guarded.overlapping(db.Region(hole)).is_empty():
                centre = hole.center()
                held.insert(db.Box(centre, centre).enlarged(1, 1))

        conductors = {}
        for index, key in enumerate(self.kit.ring_conductors):
            region = self.ring_tap if index == 0 else self.region(key)
            conductors[key] = region
            if not (index == 0 and ring.closed):
                self.check_band(name, ring, key, region, band, held)
            for number, strip in enumerate(strips, start=1):
                below, above = ring.holes[number - 1], ring.holes[number]
                for gap in joining_gaps(db.Region(strip) - region, below, above):
                    self.fault(
                        f"{name}: gap in {key} at {place(gap, self.dbu)} in the strip between holes {number}"
                        f" and {number + 1}"
                    )

        places = [(f"the {side} side", box) for side, box in side_boxes(ring.outer, ring.inner).items()]
        places += [
            (f"the strip between holes {number} and {number + 1}", strip)
            for number, strip in enumerate(strips, start=1)
        ]
        for index, key in enumerate(self.kit.ring_contacts):
            lower = self.kit.ring_conductors[index]
            upper = self.kit.ring_conductors[index + 1]
            joined = self.region(key).inside(conductors[lower]).inside(conductors[upper])
            for where, box in places:
                if joined.inside(db.Region(box)).is_empty():
                    self.fault(f"{name}: no {key} joins {lower} to {upper} on {where} {place(box, self.dbu)}")

    def check_band(self, name, ring, key, region, band, held):
        if any(holds(polygon, held) for polygon in region.each_merged() if polygon.holes()):
            return
        gaps = crossing_gaps(band - region, ring.outer, ring.inner)
        for gap in gaps:
            self.fault(f"{name}: gap in {key} at {place(gap, self.dbu)}")
        if not gaps:
            self.fault(f"{name}: gap in {key}, no {key} loop holds the devices inside the ring")

    # CAPACITORS

    def check_plate(self, capacitor):
        plate = self.kit.plate
        ground = self.kit.ground
        where = f"capacitor at {place(capacitor.bbox(), self.dbu)} over an island"
        under = self.region(plate) & db.Region(capacitor)
        if under.is_empty():
            self.fault(f"{where} has no {plate} under it for a lower plate")
            return
        nets = []
        for piece in under.each_merged():
            centre = piece.decompose_convex()[0].bbox().center()
            net = self.l2n.probe_net(self.layers[plate], centre)
            name = net.name if net is not None and net.name else None
            if name != ground and name not in nets:
                nets.append(name)
        for name in nets:
            if name is None:
                self.fault(f"{where} has its lower plate on no labelled net, not {ground}")
            else:
                self.fault(f"{where} has its lower plate on {name}, not {ground}")

    # DEVICES

    def extract(self):
        kit = self.kit
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        l2n = self.l2n
        layers = {key: l2n.make_layer(self.index[key], key) for key in kit.drawn}
        layers[kit.poly] = layers[kit.poly] - layers[kit.resistor]
        gate = layers[kit.poly] & layers[kit.diffusion]
        thick = gate & layers[kit.marker]
        thin = gate - layers[kit.marker]

        # Tap drawn on the diffusion's layer would join source to drain through the channel.
        for key, number in kit.drawn.items():
            if number == kit.drawn[kit.diffusion]:
                layers[key] = layers[key] - gate

        l2n.register(thick, "thick_gate")
        l2n.register(thin, "thin_gate")
        l2n.register(layers[kit.diffusion], "source_drain")
        self.layers = layers

        for kind, region in (("thick", thick), ("thin", thin)):
            extractor = db.DeviceExtractorMOS3Transistor(kind)
            l2n.extract_devices(extractor, {"SD": layers[kit.diffusion], "G": region, "P": layers[kit.poly]})

        for key in kit.net_conductors:
            l2n.connect(layers[key])
        for lower, upper in kit.joins:
            l2n.connect(layers[lower], layers[upper])
        for index, (key, number) in enumerate(kit.labels):
            text = l2n.make_text_layer(self.layout.layer(*number), f"{key}_label_{index}")
            l2n.connect(layers[key], text)
        l2n.include_floating_subcircuits = True
        l2n.extract_netlist()

        netlist = l2n.netlist().dup()
        netlist.flatten()
        circuit = netlist.circuit_by_name(self.name)
        boxes = [polygon.bbox() for polygon in self.gate_region.each_merged()]
        gates = []
        if circuit is None:
            return gates
        for device in circuit.each_device():
            centre = db.DPoint(device.trans.disp.x, device.trans.disp.y).to_itype(self.dbu)
            found = [box for box in boxes if box.contains(centre)]
            if len(found) != 1:
                where = point(centre.x, centre.y, self.dbu)
                raise CheckError(f"{self.path}: device {device.expanded_name()} at {where} matches no single gate")

            def net(terminal):
                found_net = device.net_for_terminal(terminal)
                return found_net.expanded_name() if found_net else "(open)"

            gate_net = device.net_for_terminal("G")
            gates.append(
                Gate(
                    box=found[0],
                    kind=device.device_class().name,
                    gate=net("G"),
                    source=net("S"),
                    drain=net("D"),
                    labelled=gate_net is not None and bool(gate_net.name),
                )
            )
        return gates

    # ROWS

    def owner(self, gate, rings):
        for index, ring in enumerate(rings):
            for number, hole in enumerate(ring.holes):
                if encloses(hole, gate.box):
                    return index, number
        return None

    def check_rows(self, gates, rings):
        rows = {}
        for gate in gates:
            rows.setdefault((self.owner(gate, rings), gate.box.bottom, gate.box.top), []).append(gate)

        space = round(self.kit.member_space / self.dbu)
        matched = 0
        for (_, bottom, top), row in sorted(rows.items(), key=lambda item: (item[0][1:], str(item[0][0]))):
            row.sort(key=lambda gate: gate.box.left)
            groups = split_groups(row, space)
            for group in groups:
                devices = {(g.kind, g.gate, frozenset((g.source, g.drain))) for g in group if not g.is_dummy()}
                if len(devices) < 2:
                    continue
                matched += 1
                name = f"row at y {um(bottom * self.dbu)} to {um(top * self.dbu)}"
                if len(groups) > 1:
                    left = group[0].box.left * self.dbu
                    right = group[-1].box.right * self.dbu
                    name += f", group at x {um(left)} to {um(right)}"
                self.check_ends(name, group)
        return matched

    def check_ends(self, name, group):
        for end, gate in (("left", group[0]), ("right", group[-1])):
            centre = gate.box.center()
            where = f"{name}: {end} end gate at {point(centre.x, centre.y, self.dbu)}"
            if not gate.is_dummy():
                self.fault(f"{where} is not a dummy (gate {gate.gate}, source {gate.source}, drain {gate.drain})")
            elif not gate.labelled:
                self.fault(f"{where} is a dummy tied to {gate.gate}, which carries no port label")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Guard rings and islands, the capacitors over them, and the dummy ends of every matched group."
    )
    parser.add_argument("--kit", required=True)
    parser.add_argument("--kits", default=str(Path(__file__).resolve().parent.parent / "kits"))
    parser.add_argument("--ground", help="net of a capacitor's lower plate over an island (the kit's capacitor.ground)")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kits, args.kit)
    except CheckError as error:
        print(f"rings: {error}")
        return 2
    if args.ground:
        kit.ground = args.ground

    failed = False
    for path in args.gds:
        if not Path(path).is_file():
            print(f"rings: {path}: no such GDS")
            failed = True
            continue
        try:
            cell = Cell(kit, path)
            rings, rows = cell.run()
        except CheckError as error:
            print(f"rings: {error}")
            failed = True
            continue
        except Exception as error:
            print(f"rings: {path}: the check stopped ({type(error).__name__}: {error})")
            failed = True
            continue
        if cell.faults:
            print("\n".join(cell.faults))
            failed = True
        else:
            print(f"rings: {cell.name}: ok ({rings} rings, {rows} matched rows)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
