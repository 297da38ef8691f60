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
    net_conductors: list
    joins: list
    guarded: list


@dataclass
class Ring:
    net: str
    outer: db.Box
    inner: db.Box
    closed: bool
    guarded: db.Region = field(default_factory=db.Region)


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


def load_kit(kits, name):
    folder = Path(kits) / name
    if not folder.is_dir():
        raise CheckError(f"no kit {name} in {kits}")
    layers = read_toml(folder / "layers.toml")
    roles = read_toml(folder / "checks.toml")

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
        net_conductors=list(role("nets", "conductors")),
        joins=[tuple(pair) for pair in role("nets", "joins")],
        guarded=list(role("guarded", "layers")),
    )
    if not kit.ring_conductors:
        raise CheckError(f"{folder / 'checks.toml'}: ring.conductors is empty")
    if len(kit.ring_contacts) != len(kit.ring_conductors) - 1:
        raise CheckError(f"{folder / 'checks.toml'}: ring.contacts needs one layer between each pair of conductors")
    if any(len(pair) != 2 for pair in kit.joins):
        raise CheckError(f"{folder / 'checks.toml'}: every entry of nets.joins is a pair of layers")

    named = [(key, "ring conductor") for key in kit.ring_conductors]
    named += [(key, "ring contact") for key in kit.ring_contacts]
    named += [(kit.poly, "gate poly"), (kit.diffusion, "gate diffusion"), (kit.marker, "gate marker")]
    named += [(key, "net conductor") for key in kit.net_conductors]
    named += [(key, "net join") for pair in kit.joins for key in pair]
    named += [(key, "guarded layer") for key in kit.guarded]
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


def hole_region(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def is_rectangular_loop(polygon):
    if polygon.holes() != 1 or polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
        return False
    hull = db.Polygon(list(polygon.each_point_hull()))
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    return hull.is_box() and hole.is_box()


def holds(polygon, shapes):
    return (shapes - hole_region(polygon)).is_empty()


def crossing_gaps(missing, outer, inner):
    inner_edge = frame(inner.enlarged(1, 1), inner)
    outer_edge = frame(outer, outer.enlarged(-1, -1))
    return [
        piece.bbox()
        for piece in missing.each_merged()
        if db.Region(piece).overlapping(inner_edge).count() and db.Region(piece).overlapping(outer_edge).count()
    ]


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

        # A tap shape that holds a gate is transistor diffusion drawn on the same layer.
        self.gate_region = self.region(self.kit.poly) & self.region(self.kit.diffusion)
        self.ring_tap = self.region(tap).not_overlapping(self.gate_region)
        looped = any(polygon.holes() for polygon in self.region(tap).each_merged())
        if self.ring_tap.is_empty() and not looped:
            raise CheckError(
                f"{self.path}: cell {self.name} has no shapes on the ring layer {tap} ({number})"
                " apart from transistor diffusion"
            )

        gates = self.extract()
        guarded = self.gate_region.dup()
        for key in self.kit.guarded:
            guarded += self.region(key)
        rings = self.find_rings(guarded)
        for ring in rings:
            self.check_stack(ring)
        rows = self.check_rows(gates, rings)
        closed = sum(1 for ring in rings if ring.closed)
        return closed, rows

    # RINGS

    def ring_net(self, polygon):
        piece = polygon.decompose_convex()[0]
        net = self.l2n.probe_net(self.layers[self.kit.ring_conductors[0]], piece.bbox().center())
        if net is None or not net.name:
            return "(no label)"
        return net.name

    def find_rings(self, guarded):
        layer = self.kit.ring_conductors[0]
        tap = self.ring_tap
        rings = []
        loose = guarded.dup()
        for polygon in self.region(layer).each_merged():
            if polygon.holes() == 0:
                continue
            outer = polygon.bbox()
            net = self.ring_net(polygon)
            held = self.gate_region.overlapping(db.Region(polygon))
            if not held.is_empty():
                gate = next(iter(held.each_merged())).bbox()
                self.fault(
                    f"ring {net} {place(outer, self.dbu)}: {layer} loop holds the gate at"
                    f" {place(gate, self.dbu)}, so the ring cannot be told from transistor diffusion"
                )
                loose = loose.outside(db.Region(db.Polygon(list(polygon.each_point_hull()))))
                continue
            if not is_rectangular_loop(polygon):
                self.fault(
                    f"ring {net} {place(outer, self.dbu)}: {layer} is not one rectangular loop"
                    f" ({polygon.holes()} holes, {polygon.num_points()} corners), and the check knows only"
                    " rectangular rings"
                )
                loose -= hole_region(polygon)
                continue
            inner = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            rings.append(Ring(net, outer, inner, True))
        rings.sort(key=lambda ring: ring.inner.area())

        # innermost ring guards what it holds
        for ring in rings:
            ring.guarded = loose.inside(db.Region(ring.inner))
            loose -= ring.guarded

        while not loose.is_empty():
            shape = next(iter(loose.each_merged())).bbox()
            ring = self.open_ring(tap, shape)
            if ring is None:
                self.fault(f"device at {place(shape, self.dbu)} lies in no guard ring")
                loose -= db.Region(shape)
                continue
            ring.guarded = loose.inside(db.Region(ring.inner)) + loose.interacting(db.Region(shape))
            loose -= ring.guarded
            rings.append(ring)
        return rings

    def open_ring(self, tap, shape):
        around = [
            polygon
            for polygon in tap.each_merged()
            if polygon.holes() == 0 and encloses(polygon.bbox(), shape)
        ]
        if not around:
            return None
        polygon = min(around, key=lambda p: p.bbox().area())
        outer = polygon.bbox()
        void = (db.Region(outer) - tap).merged().interacting(db.Region(shape))
        if void.is_empty():
            return None
        reach = void.bbox()
        widths = {
            "bottom": reach.bottom - outer.bottom,
            "top": outer.top - reach.top,
            "left": reach.left - outer.left,
            "right": outer.right - reach.right,
        }
        known = [width for width in widths.values() if width > 0]
        if not known:
            return None
        opposite = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}
        for side, width in list(widths.items()):
            if width <= 0:
                other = widths[opposite[side]]
                widths[side] = other if other > 0 else min(known)
        inner = db.Box(
            outer.left + widths["left"],
            outer.bottom + widths["bottom"],
            outer.right - widths["right"],
            outer.top - widths["top"],
        )
        return Ring(self.ring_net(polygon), outer, inner, False)

    def check_stack(self, ring):
        name = f"ring {ring.net} {place(ring.outer, self.dbu)}"
        band = frame(ring.outer, ring.inner)
        held = ring.guarded
        if held.is_empty():
            centre = ring.inner.center()
            held = db.Region(db.Box(centre, centre).enlarged(1, 1))

        conductors = {}
        for index, key in enumerate(self.kit.ring_conductors):
            region = self.ring_tap if index == 0 else self.region(key)
            conductors[key] = region
            if index == 0 and ring.closed:
                continue
            if any(holds(polygon, held) for polygon in region.each_merged() if polygon.holes()):
                continue
            gaps = crossing_gaps(band - region, ring.outer, ring.inner)
            for gap in gaps:
                self.fault(f"{name}: gap in {key} at {place(gap, self.dbu)}")
            if not gaps:
                self.fault(f"{name}: gap in {key}, no {key} loop holds the devices inside the ring")

        for index, key in enumerate(self.kit.ring_contacts):
            below = conductors[self.kit.ring_conductors[index]]
            above = conductors[self.kit.ring_conductors[index + 1]]
            joined = self.region(key).inside(below).inside(above)
            for side, box in side_boxes(ring.outer, ring.inner).items():
                if joined.inside(db.Region(box)).is_empty():
                    self.fault(
                        f"{name}: no {key} joins {self.kit.ring_conductors[index]} to"
                        f" {self.kit.ring_conductors[index + 1]} on the {side} side {place(box, self.dbu)}"
                    )

    # DEVICES

    def extract(self):
        kit = self.kit
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        l2n = self.l2n
        layers = {key: l2n.make_layer(self.index[key], key) for key in kit.drawn}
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

    def check_rows(self, gates, rings):
        rows = {}
        for gate in gates:
            inside = [index for index, ring in enumerate(rings) if encloses(ring.inner, gate.box)]
            owner = inside[0] if inside else None
            rows.setdefault((owner, gate.box.bottom, gate.box.top), []).append(gate)

        matched = 0
        for (_, bottom, top), row in sorted(rows.items(), key=lambda item: (item[0][1:], str(item[0][0]))):
            row.sort(key=lambda gate: gate.box.left)
            devices = {(g.kind, g.gate, frozenset((g.source, g.drain))) for g in row if not g.is_dummy()}
            if len(devices) < 2:
                continue
            matched += 1
            name = f"row at y {um(bottom * self.dbu)} to {um(top * self.dbu)}"
            for end, gate in (("left", row[0]), ("right", row[-1])):
                centre = gate.box.center()
                where = f"{name}: {end} end gate at {point(centre.x, centre.y, self.dbu)}"
                if not gate.is_dummy():
                    self.fault(
                        f"{where} is not a dummy (gate {gate.gate}, source {gate.source}, drain {gate.drain})"
                    )
                elif not gate.labelled:
                    self.fault(f"{where} is a dummy tied to {gate.gate}, which carries no port label")
        return matched


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard rings and dummy ends of every matched row.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--kits", default=str(Path(__file__).resolve().parent.parent / "kits"))
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kits, args.kit)
    except CheckError as error:
        print(f"rings: {error}")
        return 2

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
