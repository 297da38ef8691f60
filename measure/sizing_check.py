import argparse
import concurrent.futures
import math
import shutil
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import association_study as study
from association_study import StudyError

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 40
# The samples are split over decks of their own seeds, run two at a time.
# ngspice expands subckts in a time that grows about as the square of the
# device count, while each deck also spends about 3.6 s reading the SKY130
# library. Decks of about a thousand devices cost the least per sample.
DECK_DEVICES = 1000
WORKERS = 2
STEP_V = 1e-3
CASCODE_BIAS_V = 0.3
POLE_DECADES = 3
POLE_POINTS = 20
OPERATING_LIMIT = 0.10
SIGMA_LIMIT = 0.30
POLE_LIMIT = 0.30
HEADROOM_LIMIT = 0.30
DIODE_LIMIT = 0.10
UNIT_VSD_LIMIT = 0.30
KINDS = ["nmos", "pmos"]

TOP_KEYS = {"kit": str, "corner": str, "temp": float, "vdd": float}
PAIR_KEYS = {
    "cell": str,
    "kind": str,
    "width_um": float,
    "length_um": float,
    "fingers": int,
    "vds_v": float,
    "id_a": float,
    "vgs_v": float,
    "gm_s": float,
    "inversion": float,
}
MIRROR_KEYS = {
    "cell": str,
    "kind": str,
    "input_units": int,
    "output_units": int,
    "width_um": float,
    "length_um": float,
    "series": int,
    "cascode": bool,
    "input_current_a": float,
    "sigma_ratio_pct": float,
}
CASCODE_KEYS = {"cascode_width_um": float, "cascode_length_um": float}
LOAD_POLE_KEYS = {
    "cell": str,
    "kind": str,
    "width_um": float,
    "length_um": float,
    "series": int,
    "fingers": int,
    "corner": str,
    "temp": float,
    "vdd": float,
    "current_a": float,
    "devices": int,
    "gm_s": float,
    "gate_capacitance_f": float,
    "pole_hz": float,
}
HEADROOM_KEYS = {
    "figure": str,
    "corner": str,
    "temp": float,
    "vdd": float,
    "pair_cell": str,
    "load_cell": str,
    "vref_v": float,
    "current_a": float,
    "pair_vsg_v": float,
    "load_vgs_v": float,
    "vsd_v": float,
}
HEADROOM_FIGURE = "pair_vsd_v"
CASCODE_BIAS_KEYS = {
    "cell": str,
    "mirror_cell": str,
    "width_um": float,
    "length_um": float,
    "series": int,
    "current_a": float,
    "mirror_input_a": float,
    "body_factor": float,
    "diode_vsg_v": float,
    "unit_vsd_v": float,
}
CASCODE_BIAS_CELL = "size_cascode_bias"
OFFSET_KEYS = {
    "target_mv": float,
    "sized_for_mv": float,
    "worst_mv": float,
    "worst_corner": str,
    "predicted_mv": float,
    "target_met": bool,
}
OFFSET_TARGET = "offset_target"
AREA_KEYS = {"gate_um2": float, "drawn_um2": float, "plan_um2": float}
AREA_PARTS = ["ota", "output_mirror", "discharge_mirror"]
DEVICE_PORTS = ["D", "G", "S", "B"]
SIGNED = {"temp"}
TYPE_NAMES = {str: "a string", float: "a number", int: "a whole number", bool: "true or false"}


@dataclass
class MirrorCase:
    section: str
    title: str
    stem: str
    seed: int
    comparison: str


# Each deck takes the next seed from its mirror's first. A mirror runs at most
# one deck for each of its 40 samples, so the two ranges never meet.
MIRRORS = [
    MirrorCase("output_mirror", "output mirror", "mirror", 4017, "mirror_sigma"),
    MirrorCase("discharge_mirror", "discharge mirror", "discharge", 4117, "discharge_sigma"),
]


@dataclass
class Comparison:
    name: str
    predicted: float
    simulated: float
    limit: float
    unit: str
    note: str = ""
    label: str = ""
    side: "Comparison | None" = None


@dataclass
class Sizing:
    kit: str
    corner: str
    temp: float
    vdd: float
    pair: dict
    mirrors: dict
    load_pole: dict
    headroom: dict
    cascode_bias: dict
    offset: dict
    areas: dict
    folder: Path


@dataclass
class Headroom:
    vsd: float
    vsg: float
    vgs: float


@dataclass
class CascodeBias:
    vsg: float
    vsd: float


@dataclass
class Simulated:
    current: float
    gm: float
    currents: dict
    pole_hz: float
    headroom: Headroom
    cascode_bias: CascodeBias


# SIZING


def read_table(table, keys, where, path):
    if not isinstance(table, dict):
        raise StudyError(f"{path}: {where} is not a table")
    values = {}
    for key, kind in keys.items():
        name = f"{where}.{key}" if where else key
        if key not in table:
            raise StudyError(f"{path} has no {name}")
        value = table[key]
        if kind is bool:
            good = isinstance(value, bool)
        elif kind is int:
            good = isinstance(value, int) and not isinstance(value, bool)
        elif kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool)
        else:
            good = isinstance(value, str)
        if not good:
            raise StudyError(f"{path}: {name} is not {TYPE_NAMES[kind]}")
        if kind is float:
            value = float(value)
            if not math.isfinite(value):
                raise StudyError(f"{path}: {name} is {value:g}, not a finite number")
        if kind in (int, float) and key not in SIGNED and not value > 0:
            raise StudyError(f"{path}: {name} is {value:g}, not above zero")
        values[key] = value
    if "kind" in keys and values["kind"] not in KINDS:
        raise StudyError(f"{path}: {where}.kind is {values['kind']}, not nmos or pmos")
    return values


def section(sizing, name, keys, path):
    return read_table(study.entry(sizing, [name], path), keys, name, path)


def read_mirror(sizing, name, path):
    mirror = section(sizing, name, MIRROR_KEYS, path)
    if mirror["cascode"]:
        mirror.update(read_table(sizing[name], CASCODE_KEYS, name, path))
    return mirror


def read_sizing(folder):
    folder = Path(folder)
    path = folder / "sizing.toml"
    sizing = study.read_toml(path)
    top = read_table(sizing, TOP_KEYS, "", path)
    pair = section(sizing, "pair_device", PAIR_KEYS, path)
    mirrors = {case.section: read_mirror(sizing, case.section, path) for case in MIRRORS}
    load_pole = section(sizing, "load_pole", LOAD_POLE_KEYS, path)
    headroom = section(sizing, "headroom", HEADROOM_KEYS, path)
    if headroom["figure"] != HEADROOM_FIGURE:
        raise StudyError(f"{path}: headroom.figure is {headroom['figure']}, not {HEADROOM_FIGURE}")
    cascode_bias = section(sizing, "cascode_bias", CASCODE_BIAS_KEYS, path)
    offset = read_offset(sizing, path)
    areas = {part: read_table(study.entry(sizing, ["area", part], path), AREA_KEYS, f"area.{part}", path) for part in AREA_PARTS}
    return Sizing(
        **top,
        pair=pair,
        mirrors=mirrors,
        load_pole=load_pole,
        headroom=headroom,
        cascode_bias=cascode_bias,
        offset=offset,
        areas=areas,
        folder=folder,
    )


# The sizing meets its offset target, or says that it missed it and sized for
# a fallback at least as high, and the worst corner agrees with either.
def read_offset(sizing, path):
    offset = section(sizing, "offset", OFFSET_KEYS, path)
    bound = offset["target_mv"] if offset["target_met"] else offset["sized_for_mv"]
    if offset["sized_for_mv"] < offset["target_mv"] or offset["worst_mv"] > bound * (1 + 1e-6):
        raise StudyError(
            f"{path}: offset gives worst {offset['worst_mv']:g} mV, target {offset['target_mv']:g} mV, "
            f"sized for {offset['sized_for_mv']:g} mV and target_met = {str(offset['target_met']).lower()}, "
            "which do not agree"
        )
    return offset


# The headroom deck puts the cells of [pair_device] and [load_pole] in the
# OTA's branch, a PMOS pair over NMOS loads, and takes their kinds from there.
def check_headroom_cells(sizing):
    path = sizing.folder / "sizing.toml"
    headroom = sizing.headroom
    for key, table, name in [("pair_cell", sizing.pair, "pair_device"), ("load_cell", sizing.load_pole, "load_pole")]:
        if headroom[key] != table["cell"]:
            raise StudyError(f"{path}: headroom.{key} is {headroom[key]}, not the {name}.cell {table['cell']}")
    if (sizing.pair["kind"], sizing.load_pole["kind"]) != ("pmos", "nmos"):
        raise StudyError(
            f"{path}: the headroom point is drawn for a PMOS pair over NMOS loads, "
            f"not a {sizing.pair['kind']} pair over {sizing.load_pole['kind']} loads"
        )


# The diode sets VCAS of the output mirror, so that mirror must be a PMOS one
# with cascodes. Its body factor is the kit's, which ngspice does not need but
# the prediction does.
def check_cascode_bias(sizing, devices_path):
    path = sizing.folder / "sizing.toml"
    bias = sizing.cascode_bias
    mirror = sizing.mirrors["output_mirror"]
    if bias["cell"] != CASCODE_BIAS_CELL:
        raise StudyError(f"{path}: cascode_bias.cell is {bias['cell']}, not {CASCODE_BIAS_CELL}")
    if bias["mirror_cell"] != mirror["cell"]:
        raise StudyError(
            f"{path}: cascode_bias.mirror_cell is {bias['mirror_cell']}, not the output_mirror.cell {mirror['cell']}"
        )
    if mirror["kind"] != "pmos" or not mirror["cascode"]:
        raise StudyError(
            f"{path}: the cascode bias is drawn for a PMOS output mirror with cascodes, where output_mirror.kind "
            f"is {mirror['kind']} and output_mirror.cascode is {str(mirror['cascode']).lower()}"
        )
    body_factor = study.entry(study.read_toml(devices_path), ["pmos", "body_factor"], devices_path)
    if isinstance(body_factor, bool) or not isinstance(body_factor, (int, float)):
        raise StudyError(f"{devices_path}: pmos.body_factor is not a number")
    if abs(bias["body_factor"] - body_factor) > 1e-9:
        raise StudyError(
            f"{path} gives cascode_bias.body_factor {bias['body_factor']:g}, "
            f"where {devices_path} gives {body_factor:g}"
        )


def mirror_ports(mirror):
    return ["IN", "OUT", "VCAS", "S", "B"] if mirror["cascode"] else ["IN", "OUT", "S", "B"]


def find_subckt(folder, cell, ports):
    path = Path(folder) / "spice" / f"{cell}.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path} is missing")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found = [word.upper() for word in words[2:]]
            if found != ports:
                raise StudyError(f"{path}: subckt {cell} has ports {' '.join(found)}, not {' '.join(ports)}")
            return path
    raise StudyError(f"{path} has no subckt {cell}")


def subckt_elements(path, cell):
    inside = False
    elements = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) >= 2 and words[1].lower() == cell.lower():
            inside = True
        elif first.startswith(".ends"):
            if inside:
                break
        elif inside and first[0] in "xm":
            elements.append(words)
    if not elements:
        raise StudyError(f"{path}: subckt {cell} has no devices")
    return elements


def subckt_devices(path, cell):
    return len(subckt_elements(path, cell))


# The drain of an input unit is the inner net between a device gated by IN
# and a cascode gated by VCAS whose other side is IN. Source and drain are
# read either way round, as the Mirror primitive writes a cascode's unit side
# first.
def input_unit_net(path, cell):
    devices = []
    for words in subckt_elements(path, cell):
        if len(words) < 5:
            raise StudyError(f"{path}: subckt {cell} has a device line '{' '.join(words)}' without its four nets")
        drain, gate, source = (word.upper() for word in words[1:4])
        devices.append((gate, {drain, source}))
    units = set().union(*(sides for gate, sides in devices if gate == "IN"))
    for gate, sides in devices:
        if gate == "VCAS" and "IN" in sides and len(sides) == 2:
            [net] = sides - {"IN"}
            if net in units and net not in ("S", "B", "OUT"):
                return net
    raise StudyError(f"{path}: subckt {cell} has no input unit under a cascode to IN")


def split_samples(devices):
    per_deck = max(1, min(SAMPLES, DECK_DEVICES // devices))
    return [range(start, min(start + per_deck, SAMPLES)) for start in range(0, SAMPLES, per_deck)]


# The headroom point sets its own rail, so only its temperature is held to the
# limits there, and `vdd` is None.
def find_corner(sizing, signoff, where="", name=None, temp=None, vdd=None):
    if not where:
        name, temp, vdd = sizing.corner, sizing.temp, sizing.vdd
    sizing_path = sizing.folder / "sizing.toml"
    path = Path(signoff) / f"potentiostat_{sizing.kit}.limits.toml"
    for corner in study.read_corners(path):
        if corner.name != name:
            continue
        at = f"{where} {name}" if where else name
        if vdd is None:
            if abs(corner.temp - temp) > 1e-9:
                raise StudyError(f"{sizing_path} gives {temp:g} C at {at}, where {path} gives {corner.temp:g} C")
        elif abs(corner.temp - temp) > 1e-9 or abs(corner.vdd - vdd) > 1e-9:
            raise StudyError(
                f"{sizing_path} gives {temp:g} C and {vdd:g} V at {at}, "
                f"where {path} gives {corner.temp:g} C and {corner.vdd:g} V"
            )
        return corner
    label = f"{where}.corner" if where else "corner"
    raise StudyError(f"{label} {name} of {sizing_path} is not a [[corner]] of {path}")


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise StudyError(f"{path} is missing")
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


# DECKS


def rail(kind):
    return "vdd" if kind == "pmos" else "0"


def header(title, models, section, temp, vdd):
    return [
        title,
        f".lib {models.library} {section}",
        f".temp {temp:g}",
        f"Vdd vdd 0 {vdd:g}",
    ]


def write_pair_deck(sizing, models, section, subckt):
    pair = sizing.pair
    cell = pair["cell"]
    supply = rail(pair["kind"])
    lines = header(f"sizing_check pair device {sizing.kit} {sizing.corner}", models, section, sizing.temp, sizing.vdd)
    lines.append(f".include {subckt}")

    # Three copies of the device, at VGS and 1 mV either side, give gm by difference, because the gm of a
    # device inside a subckt is awkward to reach from the control block.
    points = [("mid", pair["vgs_v"]), ("up", pair["vgs_v"] + STEP_V), ("down", pair["vgs_v"] - STEP_V)]
    for name, vgs in points:
        if pair["kind"] == "pmos":
            lines += [f"Vg{name} vdd g{name} {vgs:.9g}", f"Vd{name} vdd d{name} {pair['vds_v']:.9g}"]
        else:
            lines += [f"Vg{name} g{name} 0 {vgs:.9g}", f"Vd{name} d{name} 0 {pair['vds_v']:.9g}"]
        lines.append(f"X{name} d{name} g{name} {supply} {supply} {cell}")
    lines += [
        "",
        ".control",
        "op",
        "let id = abs(i(vdmid))",
        f"let gm = (abs(i(vdup)) - abs(i(vddown))) / {2 * STEP_V:g}",
        'echo "pair 0 $&id $&gm"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_mirror_deck(sizing, case, models, section, subckt, deck_index, samples):
    mirror = sizing.mirrors[case.section]
    kind = mirror["kind"]
    supply = rail(kind)
    lines = header(f"sizing_check {case.title} {sizing.kit} {sizing.corner}", models, section, sizing.temp, sizing.vdd)
    # The first Newton iteration fails on an SG13G2 mirror of long stacks, and
    # spends most of the deck's time before ngspice falls back to gmin
    # stepping, so the deck starts there.
    lines += [f".option seed={case.seed + deck_index}", ".option noopiter", f".include {subckt}"]
    for index in samples:
        cascode = f"cas{index} " if mirror["cascode"] else ""
        lines.append("")
        if kind == "pmos":
            lines.append(f"Iin{index} in{index} 0 {mirror['input_current_a']:g}")
        else:
            lines.append(f"Iin{index} vdd in{index} {mirror['input_current_a']:g}")
        lines.append(f"X{index} in{index} out{index} {cascode}{supply} {supply} {mirror['cell']}")
        if mirror["cascode"]:
            sign = "-" if kind == "pmos" else "+"
            lines.append(f"Bcas{index} cas{index} 0 V = V(in{index}) {sign} {CASCODE_BIAS_V:g}")
        lines.append(f"Eout{index} force{index} 0 in{index} 0 1")
        if kind == "pmos":
            lines.append(f"Vsense{index} out{index} force{index} 0")
        else:
            lines.append(f"Vsense{index} force{index} out{index} 0")
    lines += ["", ".control", "op"]
    for number, index in enumerate(samples):
        lines += [f"let out{index} = i(vsense{index})", f'echo "{case.stem}_{deck_index} {number} $&out{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pole_sweep(load):
    return load["pole_hz"] / 10**POLE_DECADES, load["pole_hz"] * 10**POLE_DECADES


# The diode and its copies share the node. A copy's drain sits at half the
# rail, an AC ground, so the node sees its gate and not its drain.
def write_pole_deck(sizing, models, section, subckt):
    load = sizing.load_pole
    cell = load["cell"]
    supply = rail(load["kind"])
    lines = header(f"sizing_check load pole {sizing.kit} {load['corner']}", models, section, load["temp"], load["vdd"])
    lines += [f".include {subckt}", f"Vhalf half 0 {load['vdd'] / 2:g}"]
    if load["kind"] == "pmos":
        lines.append(f"Iload node 0 dc {load['current_a']:g} ac 1")
    else:
        lines.append(f"Iload vdd node dc {load['current_a']:g} ac 1")
    lines.append(f"Xdiode node node {supply} {supply} {cell}")
    for index in range(1, load["devices"]):
        lines.append(f"Xcopy{index} half node {supply} {supply} {cell}")
    start, stop = pole_sweep(load)
    lines += [
        "",
        ".control",
        f"ac dec {POLE_POINTS} {start:.9g} {stop:.9g}",
        "let magnitude = abs(v(node))",
        "let hertz = real(frequency)",
        "let points = length(magnitude)",
        'echo "points 0 $&points"',
        "let k = 0",
        "while k < points",
        "let f = hertz[k]",
        "let m = magnitude[k]",
        'echo "pole $&k $&f $&m"',
        "let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_headroom_deck(sizing, models, section, pair_subckt, load_subckt):
    headroom = sizing.headroom
    lines = header(
        f"sizing_check headroom {sizing.kit} {headroom['corner']}", models, section, headroom["temp"], headroom["vdd"]
    )
    lines += [f".include {pair_subckt}"]
    if load_subckt != pair_subckt:
        lines.append(f".include {load_subckt}")
    lines += [
        f"Vref g 0 {headroom['vref_v']:g}",
        f"Itail vdd s {headroom['current_a']:g}",
        f"Xpair d g s s {headroom['pair_cell']}",
        f"Xload d d 0 0 {headroom['load_cell']}",
        "",
        ".control",
        "op",
        "let vsd = v(s) - v(d)",
        "let vsg = v(s) - v(g)",
        "let vgs = v(d)",
        'echo "headroom 0 $&vsd $&vsg $&vgs"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The diode sets VCAS while IN sinks the cell current at the CE limit and OUT
# sits at half the rail.
def write_cascode_bias_deck(sizing, models, section, bias_subckt, mirror_subckt, unit_net):
    bias = sizing.cascode_bias
    lines = header(f"sizing_check cascode bias {sizing.kit} {sizing.corner}", models, section, sizing.temp, sizing.vdd)
    lines.append(f".include {bias_subckt}")
    if mirror_subckt != bias_subckt:
        lines.append(f".include {mirror_subckt}")
    lines += [
        f"Ibias vb 0 {bias['current_a']:g}",
        f"Xdiode vb vb vdd vdd {bias['cell']}",
        f"Iin in 0 {bias['mirror_input_a']:g}",
        f"Vout out 0 {sizing.vdd / 2:g}",
        f"Xmirror in out vb vdd vdd {bias['mirror_cell']}",
        "",
        ".control",
        "op",
        "let vsg = v(vdd) - v(vb)",
        f"let vsd = v(vdd) - v(xmirror.{unit_net.lower()})",
        'echo "cascode_bias 0 $&vsg $&vsd"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# COMPARISON


def difference(predicted, simulated):
    return simulated / predicted - 1


def met(predicted, simulated, limit):
    return abs(difference(predicted, simulated)) <= limit + 1e-12


def holds(comparison):
    parts = [comparison] if comparison.side is None else [comparison, comparison.side]
    return all(met(part.predicted, part.simulated, part.limit) for part in parts)


def mirror_sigma_pct(currents, mirror):
    drawn = mirror["output_units"] / mirror["input_units"]
    ratios = [current / (mirror["input_current_a"] * drawn) for current in currents]
    return 100 * statistics.stdev(ratios)


# The half-power point, found between the first two sweep points that straddle
# it, linear in dB against log frequency. The first point is the low-frequency
# value, so a sweep must begin well under the pole.
def pole_frequency(frequencies, magnitudes):
    if len(frequencies) < 2 or len(frequencies) != len(magnitudes):
        raise StudyError(f"an AC sweep of {len(frequencies)} frequencies and {len(magnitudes)} magnitudes")
    for frequency, magnitude in zip(frequencies, magnitudes):
        if not (frequency > 0 and magnitude > 0):
            raise StudyError(f"the AC sweep gives {magnitude:g} at {frequency:g} Hz")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise StudyError("the AC sweep's frequencies do not rise")
    target = 20 * math.log10(magnitudes[0]) - 10 * math.log10(2)
    levels = [20 * math.log10(magnitude) for magnitude in magnitudes]
    for index in range(1, len(levels)):
        if levels[index] <= target:
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            share = (levels[index - 1] - target) / (levels[index - 1] - levels[index])
            return 10 ** (low + share * (high - low))
    raise StudyError(
        f"the AC sweep never falls 3 dB under {magnitudes[0]:.3g} up to {frequencies[-1]:.3g} Hz "
        f"(least {min(magnitudes):.3g})"
    )


def compare(sizing, simulated):
    comparisons = [
        Comparison("pair_id", sizing.pair["id_a"], simulated.current, OPERATING_LIMIT, "A"),
        Comparison("pair_gm", sizing.pair["gm_s"], simulated.gm, OPERATING_LIMIT, "S"),
    ]
    for case in MIRRORS:
        mirror = sizing.mirrors[case.section]
        currents = simulated.currents[case.section]
        comparisons.append(
            Comparison(
                case.comparison,
                mirror["sigma_ratio_pct"],
                mirror_sigma_pct(currents, mirror),
                SIGMA_LIMIT,
                "%",
                f" over {len(currents)} samples",
            )
        )
    headroom = sizing.headroom
    point = simulated.headroom
    comparisons += [
        Comparison("load_pole", sizing.load_pole["pole_hz"], simulated.pole_hz, POLE_LIMIT, "Hz"),
        Comparison(
            "pair_vsd",
            headroom["vsd_v"],
            point.vsd,
            HEADROOM_LIMIT,
            "V",
            f" with pair VSG {point.vsg:.3f} V (predicted {headroom['pair_vsg_v']:.3f} V)"
            f" and load VGS {point.vgs:.3f} V (predicted {headroom['load_vgs_v']:.3f} V)",
        ),
    ]
    bias = sizing.cascode_bias
    comparisons.append(
        Comparison(
            "cascode_bias",
            bias["unit_vsd_v"],
            simulated.cascode_bias.vsd,
            UNIT_VSD_LIMIT,
            "V",
            label="unit VSD ",
            side=Comparison(
                "diode_vsg", bias["diode_vsg_v"], simulated.cascode_bias.vsg, DIODE_LIMIT, "V", label="diode VSG "
            ),
        )
    )
    return comparisons


def row(kit, name):
    return f"miss:sizing_{kit}_{name}"


def verdict(kit, comparison, pending, pending_path):
    listed = row(kit, comparison.name) in pending
    if holds(comparison):
        if listed:
            return f"met, but {pending_path} still lists {row(kit, comparison.name)}, remove the row", False
        return "met", True
    if listed:
        return f"missed, listed in {pending_path}", True
    return "missed", False


def quantity(value, unit):
    if unit == "%":
        return f"{value:.2f} %"
    if unit == "V":
        return f"{value:.3f} V"
    return f"{value:.2e} {unit}"


def share(comparison):
    return f"{100 * difference(comparison.predicted, comparison.simulated):+.1f} %"


# A side figure, held to its own limit, is printed with the main one's
# simulated value and judged with it.
def report_line(kit, comparison, text):
    note = comparison.note
    side = comparison.side
    if side is not None:
        note += (
            f" with {side.label}{quantity(side.simulated, side.unit)} "
            f"(predicted {quantity(side.predicted, side.unit)}, {share(side)}, limit {100 * side.limit:g} %)"
        )
    predicted = quantity(comparison.predicted, comparison.unit)
    return (
        f"sizing_check {kit} {comparison.name}: predicted {comparison.label}{predicted}, "
        f"ngspice {quantity(comparison.simulated, comparison.unit)}{note}, "
        f"{share(comparison)} (limit {100 * comparison.limit:g} %) {text}"
    )


def offset_verdict(kit, offset, pending, pending_path):
    name = row(kit, OFFSET_TARGET)
    listed = name in pending
    line = (
        f"sizing_check {kit} {OFFSET_TARGET}: predicted worst {offset['worst_mv']:.3f} mV at {offset['worst_corner']} "
        f"against the {offset['target_mv']:.2f} mV target"
    )
    if offset["target_met"]:
        if listed:
            return f"{line}, met, but {pending_path} still lists {name}, remove the row", False
        return f"{line}, met", True
    line = f"{line}, missed and sized for {offset['sized_for_mv']:.2f} mV"
    if listed:
        return f"{line}, listed in {pending_path}", True
    return line, False


# A part meets its line of the area plan with both its gate and its drawn area.
def area_verdict(kit, part, area, pending, pending_path):
    name = row(kit, f"{part}_area")
    listed = name in pending
    line = (
        f"sizing_check {kit} {part}_area: gate {area['gate_um2']:.0f} um2 and drawn {area['drawn_um2']:.0f} um2 "
        f"against the {area['plan_um2']:.0f} um2 line"
    )
    if area["gate_um2"] <= area["plan_um2"] and area["drawn_um2"] <= area["plan_um2"]:
        if listed:
            return f"{line}, met, but {pending_path} still lists {name}, remove the row", False
        return f"{line}, met", True
    if listed:
        return f"{line}, missed, listed in {pending_path}", True
    return f"{line}, missed", False


def judge(kit, comparisons, pending, pending_path, offset=None, areas=None):
    lines = []
    passed = True
    for comparison in comparisons:
        text, good = verdict(kit, comparison, pending, pending_path)
        lines.append(report_line(kit, comparison, text))
        passed = passed and good
    if offset is not None:
        text, good = offset_verdict(kit, offset, pending, pending_path)
        lines.append(text)
        passed = passed and good
    for part, area in (areas or {}).items():
        text, good = area_verdict(kit, part, area, pending, pending_path)
        lines.append(text)
        passed = passed and good
    return lines, passed


# RUN


# A sweep deck reports its own count of points, and gives None for `count`.
def simulate(folder, stem, deck, models, count, width):
    folder.mkdir()
    (folder / ".spiceinit").write_text(study.write_spiceinit(models.osdi))
    output, log = study.run_ngspice(folder, stem, deck)
    where = f"{stem} ({log})"
    if count is None:
        [(points,)] = study.parse_results(output, 1, where, name="points", width=1)
        if points != int(points) or points < 2:
            raise StudyError(f"{where}: the sweep gives {points:g} points")
        count = int(points)
    return study.parse_results(output, count, where, name=stem, width=width)


def check(args):
    kits = Path(args.kits)
    if not (kits / args.kit).is_dir():
        raise StudyError(f"no kit {args.kit} in {kits}")
    sizing = read_sizing(args.sizing)
    if sizing.kit != args.kit:
        raise StudyError(f"{sizing.folder / 'sizing.toml'} is for kit {sizing.kit}, not {args.kit}")
    check_headroom_cells(sizing)
    simulation_path = kits / args.kit / "simulation.toml"
    models = study.read_models(simulation_path)
    if models.mismatch_section is None:
        raise StudyError(f"{simulation_path} has no models.mismatch_section")
    corner = find_corner(sizing, args.signoff)
    load = sizing.load_pole
    headroom = sizing.headroom
    pole_corner = find_corner(sizing, args.signoff, "load_pole", load["corner"], load["temp"], load["vdd"])
    headroom_corner = find_corner(sizing, args.signoff, "headroom", headroom["corner"], headroom["temp"])
    pair_subckt = find_subckt(sizing.folder, sizing.pair["cell"], DEVICE_PORTS).resolve()
    load_subckt = find_subckt(sizing.folder, load["cell"], DEVICE_PORTS).resolve()
    mirror_subckts = {}
    splits = {}
    for case in MIRRORS:
        mirror = sizing.mirrors[case.section]
        path = find_subckt(sizing.folder, mirror["cell"], mirror_ports(mirror)).resolve()
        mirror_subckts[case.section] = path
        splits[case.section] = split_samples(subckt_devices(path, mirror["cell"]))
    check_cascode_bias(sizing, kits / args.kit / "devices.toml")
    bias = sizing.cascode_bias
    bias_subckt = find_subckt(sizing.folder, bias["cell"], DEVICE_PORTS).resolve()
    unit_net = input_unit_net(mirror_subckts["output_mirror"], bias["mirror_cell"])
    pending = read_pending(args.pending)
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")

    run = study.prepare_folder(args.run)
    nominal = models.section.format(process=corner.process)
    mismatch = models.mismatch_section.format(process=corner.process)

    def pair_run():
        return simulate(run / "pair", "pair", write_pair_deck(sizing, models, nominal, pair_subckt), models, 1, 2)[0]

    def pole_run():
        section = models.section.format(process=pole_corner.process)
        deck = write_pole_deck(sizing, models, section, load_subckt)
        return simulate(run / "pole", "pole", deck, models, None, 2)

    def headroom_run():
        section = models.section.format(process=headroom_corner.process)
        deck = write_headroom_deck(sizing, models, section, pair_subckt, load_subckt)
        return simulate(run / "headroom", "headroom", deck, models, 1, 3)[0]

    def cascode_bias_run():
        deck = write_cascode_bias_deck(sizing, models, nominal, bias_subckt, mirror_subckts["output_mirror"], unit_net)
        return simulate(run / "cascode_bias", "cascode_bias", deck, models, 1, 2)[0]

    def mirror_run(case, deck_index):
        samples = splits[case.section][deck_index]
        deck = write_mirror_deck(sizing, case, models, mismatch, mirror_subckts[case.section], deck_index, samples)
        stem = f"{case.stem}_{deck_index}"
        return [value for (value,) in simulate(run / stem, stem, deck, models, len(samples), 1)]

    # The long mirror decks go first, so that the short ones fill in at the
    # end. A failed run leaves the runs not yet started unrun.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        decks = {
            case.section: [pool.submit(mirror_run, case, index) for index in range(len(splits[case.section]))]
            for case in MIRRORS
        }
        pair = pool.submit(pair_run)
        pole = pool.submit(pole_run)
        point = pool.submit(headroom_run)
        cascode = pool.submit(cascode_bias_run)
        current, gm = pair.result()
        sweep = pole.result()
        vsd, vsg, vgs = point.result()
        diode_vsg, unit_vsd = cascode.result()
        currents = {name: [value for deck in runs for value in deck.result()] for name, runs in decks.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    for case in MIRRORS:
        for index, value in enumerate(currents[case.section]):
            if value <= 0:
                raise StudyError(f"{case.title} sample {index} gives {value:g} A at OUT, not a mirrored current")
    try:
        pole_hz = pole_frequency([frequency for frequency, _ in sweep], [magnitude for _, magnitude in sweep])
    except StudyError as error:
        raise StudyError(f"pole ({run / 'pole' / 'pole.log'}): {error}")

    simulated = Simulated(current, gm, currents, pole_hz, Headroom(vsd, vsg, vgs), CascodeBias(diode_vsg, unit_vsd))
    return judge(args.kit, compare(sizing, simulated), pending, args.pending, sizing.offset, sizing.areas)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The sizing's predictions against ngspice: the pair device's ID and gm at its operating point, "
        "the sigma of both mirrors' ratios over fixed-seed mismatch samples, the pole of an OTA load node, "
        "the pair's VSD above its load at the low rail, and the cascode bias diode's VSG with the VSD it leaves "
        "an output mirror unit at the CE limit."
    )
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizing", required=True, help="the folder written by pistil-gen size --out")
    parser.add_argument("--run", required=True, help="a fresh run folder, outside the source tree or under build/")
    parser.add_argument("--kits", default=str(ROOT / "kits"))
    parser.add_argument("--signoff", default=str(ROOT / "signoff"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)

    try:
        lines, passed = check(args)
    except StudyError as error:
        print(f"sizing_check: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
