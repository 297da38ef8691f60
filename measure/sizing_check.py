import argparse
import concurrent.futures
import shutil
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import association_study as study
from association_study import StudyError

ROOT = Path(__file__).resolve().parent.parent
SEED = 4017
SAMPLES = 40
# The samples are split over decks of their own seeds, run two at a time.
# ngspice expands subckts in a time that grows about as the square of the
# device count, and one deck of 40 SKY130 cascode mirrors took over 3 minutes.
DECKS = 4
WORKERS = 2
STEP_V = 1e-3
CASCODE_BIAS_V = 0.3
OPERATING_LIMIT = 0.10
SIGMA_LIMIT = 0.30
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
    "cascode": bool,
    "input_current_a": float,
    "sigma_ratio_pct": float,
}
PAIR_PORTS = ["D", "G", "S", "B"]
SIGNED = {"temp"}
TYPE_NAMES = {str: "a string", float: "a number", int: "a whole number", bool: "true or false"}


@dataclass
class Comparison:
    name: str
    predicted: float
    simulated: float
    limit: float
    unit: str
    note: str = ""


@dataclass
class Sizing:
    kit: str
    corner: str
    temp: float
    vdd: float
    pair: dict
    mirror: dict
    folder: Path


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
        if kind in (int, float) and key not in SIGNED and value <= 0:
            raise StudyError(f"{path}: {name} is {value:g}, not above zero")
        values[key] = value
    if "kind" in keys and values["kind"] not in KINDS:
        raise StudyError(f"{path}: {where}.kind is {values['kind']}, not nmos or pmos")
    return values


def read_sizing(folder):
    folder = Path(folder)
    path = folder / "sizing.toml"
    sizing = study.read_toml(path)
    top = read_table(sizing, TOP_KEYS, "", path)
    pair = read_table(study.entry(sizing, ["pair_device"], path), PAIR_KEYS, "pair_device", path)
    mirror = read_table(study.entry(sizing, ["output_mirror"], path), MIRROR_KEYS, "output_mirror", path)
    return Sizing(**top, pair=pair, mirror=mirror, folder=folder)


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


def find_corner(sizing, signoff):
    path = Path(signoff) / f"potentiostat_{sizing.kit}.limits.toml"
    for corner in study.read_corners(path):
        if corner.name == sizing.corner:
            if abs(corner.temp - sizing.temp) > 1e-9 or abs(corner.vdd - sizing.vdd) > 1e-9:
                raise StudyError(
                    f"{sizing.folder / 'sizing.toml'} gives {sizing.temp:g} C and {sizing.vdd:g} V at {sizing.corner}, "
                    f"where {path} gives {corner.temp:g} C and {corner.vdd:g} V"
                )
            return corner
    raise StudyError(f"corner {sizing.corner} of {sizing.folder / 'sizing.toml'} is not a [[corner]] of {path}")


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


def deck_samples(deck_index):
    per_deck = SAMPLES // DECKS
    return range(deck_index * per_deck, (deck_index + 1) * per_deck)


def write_mirror_deck(sizing, models, section, subckt, deck_index=0):
    mirror = sizing.mirror
    kind = mirror["kind"]
    supply = rail(kind)
    samples = deck_samples(deck_index)
    lines = header(f"sizing_check output mirror {sizing.kit} {sizing.corner}", models, section, sizing.temp, sizing.vdd)
    lines += [f".option seed={SEED + deck_index}", f".include {subckt}"]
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
        lines += [f"let out{index} = i(vsense{index})", f'echo "mirror_{deck_index} {number} $&out{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# COMPARISON


def difference(predicted, simulated):
    return simulated / predicted - 1


def met(predicted, simulated, limit):
    return abs(difference(predicted, simulated)) <= limit + 1e-12


def mirror_sigma_pct(currents, mirror):
    drawn = mirror["output_units"] / mirror["input_units"]
    ratios = [current / (mirror["input_current_a"] * drawn) for current in currents]
    return 100 * statistics.stdev(ratios)


def compare(sizing, current, gm, currents):
    return [
        Comparison("pair_id", sizing.pair["id_a"], current, OPERATING_LIMIT, "A"),
        Comparison("pair_gm", sizing.pair["gm_s"], gm, OPERATING_LIMIT, "S"),
        Comparison(
            "mirror_sigma",
            sizing.mirror["sigma_ratio_pct"],
            mirror_sigma_pct(currents, sizing.mirror),
            SIGMA_LIMIT,
            "%",
            f" over {len(currents)} samples",
        ),
    ]


def row(kit, name):
    return f"miss:sizing_{kit}_{name}"


def verdict(kit, comparison, pending, pending_path):
    listed = row(kit, comparison.name) in pending
    if met(comparison.predicted, comparison.simulated, comparison.limit):
        if listed:
            return f"met, but {pending_path} still lists {row(kit, comparison.name)}, remove the row", False
        return "met", True
    if listed:
        return f"missed, listed in {pending_path}", True
    return "missed", False


def quantity(value, unit):
    return f"{value:.2f} %" if unit == "%" else f"{value:.2e} {unit}"


def report_line(kit, comparison, text):
    return (
        f"sizing_check {kit} {comparison.name}: predicted {quantity(comparison.predicted, comparison.unit)}, "
        f"ngspice {quantity(comparison.simulated, comparison.unit)}{comparison.note}, "
        f"{100 * difference(comparison.predicted, comparison.simulated):+.1f} % "
        f"(limit {100 * comparison.limit:g} %) {text}"
    )


def judge(kit, comparisons, pending, pending_path):
    lines = []
    passed = True
    for comparison in comparisons:
        text, good = verdict(kit, comparison, pending, pending_path)
        lines.append(report_line(kit, comparison, text))
        passed = passed and good
    return lines, passed


# RUN


def simulate(folder, stem, deck, models, count, width):
    folder.mkdir()
    (folder / ".spiceinit").write_text(study.write_spiceinit(models.osdi))
    output, log = study.run_ngspice(folder, stem, deck)
    return study.parse_results(output, count, f"{stem} ({log})", name=stem, width=width)


def check(args):
    kits = Path(args.kits)
    if not (kits / args.kit).is_dir():
        raise StudyError(f"no kit {args.kit} in {kits}")
    sizing = read_sizing(args.sizing)
    if sizing.kit != args.kit:
        raise StudyError(f"{sizing.folder / 'sizing.toml'} is for kit {sizing.kit}, not {args.kit}")
    simulation_path = kits / args.kit / "simulation.toml"
    models = study.read_models(simulation_path)
    if models.mismatch_section is None:
        raise StudyError(f"{simulation_path} has no models.mismatch_section")
    corner = find_corner(sizing, args.signoff)
    pair_subckt = find_subckt(sizing.folder, sizing.pair["cell"], PAIR_PORTS)
    mirror_subckt = find_subckt(sizing.folder, sizing.mirror["cell"], mirror_ports(sizing.mirror))
    pending = read_pending(args.pending)
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")

    run = study.prepare_folder(args.run)
    section = models.section.format(process=corner.process)
    deck = write_pair_deck(sizing, models, section, pair_subckt.resolve())
    [(current, gm)] = simulate(run / "pair", "pair", deck, models, 1, 2)

    section = models.mismatch_section.format(process=corner.process)

    def mirror_run(deck_index):
        deck = write_mirror_deck(sizing, models, section, mirror_subckt.resolve(), deck_index)
        stem = f"mirror_{deck_index}"
        return [value for (value,) in simulate(run / stem, stem, deck, models, SAMPLES // DECKS, 1)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(mirror_run, range(DECKS)))
    currents = [value for result in results for value in result]
    for index, value in enumerate(currents):
        if value <= 0:
            raise StudyError(f"mirror sample {index} gives {value:g} A at OUT, not a mirrored current")

    comparisons = compare(sizing, current, gm, currents)
    return judge(args.kit, comparisons, pending, args.pending)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The sized pair device and output mirror against ngspice: ID and gm at the operating point, "
        "and the sigma of the mirror ratio over a fixed-seed mismatch sample."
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
