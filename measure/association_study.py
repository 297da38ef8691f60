import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWEEP = [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0]
BIAS_SOURCES = {"vdd": ("vdd", "0"), "ehalf": ("half", "0"), "vgn": ("gn", "0"), "vgp": ("vdd", "gp")}
KINDS = ["nmos", "pmos"]


class StudyError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Device:
    model: str
    element: str
    length_unit: float
    length_suffix: str
    association_length_min: float | None = None

    def size(self, um):
        return f"{round(um * 1e-6 / self.length_unit, 9):g}{self.length_suffix}"


@dataclass
class Models:
    library: Path
    section: str
    mismatch_section: str | None
    osdi: list


@dataclass
class Kit:
    name: str
    corners: list
    limit: float
    devices: dict
    library: Path
    section: str
    osdi: list
    length_min: float
    width_min: float


# KIT


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise StudyError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is not valid TOML ({error})")


def entry(table, keys, path):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise StudyError(f"{path} has no {'.'.join(keys)}")
        value = value[key]
    return value


def expand(text, path):
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise StudyError(f"{path} names {text}, and its variable is not set")
    return Path(expanded)


def read_corners(path):
    limits = read_toml(path)
    corners = []
    for table in limits.get("corner", []):
        try:
            corners.append(Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"])))
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path} has a corner without name, process, vdd and temp")
    if not corners:
        raise StudyError(f"{path} has no [[corner]]")
    return corners


def read_limit(path, spec="association_match"):
    limits = read_toml(path)
    for table in limits.get("spec", []):
        if table.get("name") == spec:
            if not isinstance(table.get("max"), (int, float)):
                raise StudyError(f"{path}: spec {spec} has no max")
            return float(table["max"])
    raise StudyError(f"{path} has no spec {spec}")


def read_device(devices, kind, path):
    table = entry(devices, [kind], path)
    return Device(
        model=entry(table, ["model"], path),
        element=table.get("element", "M"),
        length_unit=float(entry(table, ["length_unit"], path)),
        length_suffix=table.get("length_suffix", ""),
        association_length_min=table.get("association_length_min"),
    )


def read_models(path):
    simulation = read_toml(path)
    library = expand(entry(simulation, ["models", "library"], path), path)
    if not library.is_file():
        raise StudyError(f"model library {library} from {path} is missing")
    osdi = [expand(text, path) for text in entry(simulation, ["models", "osdi"], path)]
    for file in osdi:
        if not file.is_file():
            raise StudyError(f"osdi file {file} from {path} is missing")
    return Models(
        library=library,
        section=entry(simulation, ["models", "section"], path),
        mismatch_section=simulation["models"].get("mismatch_section"),
        osdi=osdi,
    )


def load_kit(name, kits=ROOT / "kits", signoff=ROOT / "signoff"):
    folder = Path(kits) / name
    if not folder.is_dir():
        raise StudyError(f"no kit {name} in {kits}")
    limits_path = Path(signoff) / f"primitives_{name}.limits.toml"
    devices_path = folder / "devices.toml"
    rules_path = folder / "rules.toml"

    devices = read_toml(devices_path)
    rules = read_toml(rules_path)
    models = read_models(folder / "simulation.toml")

    return Kit(
        name=name,
        corners=read_corners(limits_path),
        limit=read_limit(limits_path),
        devices={kind: read_device(devices, kind, devices_path) for kind in KINDS},
        library=models.library,
        section=models.section,
        osdi=models.osdi,
        length_min=float(entry(rules, ["gate_length_min", "value"], rules_path)),
        width_min=float(entry(rules, ["gate_width_min", "value"], rules_path)),
    )


def read_bias(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise StudyError(f"{path} is missing")
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() in BIAS_SOURCES:
            name = words[0].lower()
            if len(words) < 4 or tuple(word.lower() for word in words[1:3]) != BIAS_SOURCES[name]:
                raise StudyError(f"{path}: {words[0]} is not between {' and '.join(BIAS_SOURCES[name])}")
            found[name] = line.strip()
    missing = [name for name in BIAS_SOURCES if name not in found]
    if missing:
        raise StudyError(f"{path} has no {', '.join(missing)} source")
    return [found[name] for name in BIAS_SOURCES]


# DECK


def write_deck(kit, corner, bias, width, lengths):
    nmos = kit.devices["nmos"]
    pmos = kit.devices["pmos"]
    section = kit.section.format(process=corner.process)
    lines = [
        f"association study {kit.name} {corner.name}",
        f".lib {kit.library} {section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *bias,
    ]
    for index, length in enumerate(lengths):
        w = f"w={nmos.size(width)}"
        unit = f"l={nmos.size(length)}"
        double = f"l={nmos.size(2 * length)}"
        lines += [
            "",
            f"* unit L {length:g} um",
            f"Vns{index} half ns{index}a 0",
            f"{nmos.element}Na{index} ns{index}a gn ns{index}m 0 {nmos.model} {w} {unit}",
            f"{nmos.element}Nb{index} ns{index}m gn 0 0 {nmos.model} {w} {unit}",
            f"Vne{index} half ne{index} 0",
            f"{nmos.element}Ne{index} ne{index} gn 0 0 {nmos.model} {w} {double}",
        ]
        w = f"w={pmos.size(width)}"
        unit = f"l={pmos.size(length)}"
        double = f"l={pmos.size(2 * length)}"
        lines += [
            f"Vps{index} ps{index}a half 0",
            f"{pmos.element}Pa{index} ps{index}a gp ps{index}m vdd {pmos.model} {w} {unit}",
            f"{pmos.element}Pb{index} ps{index}m gp vdd vdd {pmos.model} {w} {unit}",
            f"Vpe{index} pe{index} half 0",
            f"{pmos.element}Pe{index} pe{index} gp vdd vdd {pmos.model} {w} {double}",
        ]
    lines += ["", ".control", "op"]
    for index in range(len(lengths)):
        lines += [
            f"let n{index} = 100 * (i(vns{index}) / i(vne{index}) - 1)",
            f"let p{index} = 100 * (i(vps{index}) / i(vpe{index}) - 1)",
            f'echo "assoc {index} $&n{index} $&p{index}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_spiceinit(osdi):
    return "".join(["set num_threads=1\n"] + [f"osdi {path}\n" for path in osdi])


# RESULTS


def parse_results(text, count, where, name="assoc", width=2):
    start = re.compile(rf"^{name}\b")
    layout = re.compile(rf"^{name} (\d+)" + r" (\S+)" * width + r"\s*$")
    values = {}
    for line in text.splitlines():
        if not start.match(line):
            continue
        match = layout.match(line)
        if not match:
            raise StudyError(f"{where}: unparsed result line '{line.strip()}'")
        index = int(match[1])
        try:
            row = tuple(float(match[2 + position]) for position in range(width))
        except ValueError:
            raise StudyError(f"{where}: unparsed result line '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise StudyError(f"{where}: result line '{line.strip()}' is not a finite number")
        if index >= count:
            raise StudyError(f"{where}: result line '{line.strip()}' has an index beyond {count - 1}")
        if index in values:
            raise StudyError(f"{where}: result {index} is given twice")
        values[index] = row
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise StudyError(f"{where}: no result line for index {', '.join(map(str, missing))}")
    return [values[index] for index in range(count)]


def worst(values):
    return max(values, key=abs)


def first_holding(lengths, worsts, limit):
    for length, value in zip(lengths, worsts):
        if abs(value) <= limit:
            return length
    return None


def holding_onwards(lengths, worsts, limit):
    shortest = None
    for length, value in reversed(list(zip(lengths, worsts))):
        if abs(value) > limit:
            break
        shortest = length
    return shortest


# RUN


def run_ngspice(folder, stem, deck):
    path = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{stem}: ngspice exited with {result.returncode}, see {log}")
    return result.stdout, log


def run_corner(kit, corner, bias, width, lengths, folder):
    output, log = run_ngspice(folder, corner.name, write_deck(kit, corner, bias, width, lengths))
    return parse_results(output, len(lengths), f"{corner.name} ({log})")


def prepare_folder(out):
    folder = Path(out).resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and not (ROOT / "build" in folder.parents or folder == ROOT / "build"):
        raise StudyError(f"{folder} is in the source tree, give a folder outside it or under build/")
    if folder.exists() and any(folder.iterdir()):
        raise StudyError(f"{folder} is not empty, give a fresh folder for each run")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def format_length(length):
    return "none" if length is None else f"{length:g}"


def report(kit, width, lengths, results):
    names = [corner.name for corner in kit.corners]
    header = ["Unit L, um"] + [f"{kind.upper()} {name}" for kind in KINDS for name in names]
    lines = [
        f"Association study on {kit.name}, W {width:g} um, two units of L in series against one of 2L.",
        f"Error 100 (I(series) / I(2L) - 1) in %, held to {kit.limit:g} % at every corner.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    for index, length in enumerate(lengths):
        cells = [f"{length:g}"]
        for position in range(len(KINDS)):
            cells += [f"{results[name][index][position]:+.2f}" for name in names]
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        "| Kind | Model | First L holding at every corner, um | L from which every longer L holds, um | association_length_min, um |",
        "|---|---|---|---|---|",
    ]
    for position, kind in enumerate(KINDS):
        device = kit.devices[kind]
        worsts = [worst([results[name][index][position] for name in names]) for index in range(len(lengths))]
        stored = device.association_length_min
        lines.append(
            f"| {kind.upper()} | {device.model} | {format_length(first_holding(lengths, worsts, kit.limit))} "
            f"| {format_length(holding_onwards(lengths, worsts, kit.limit))} "
            f"| {'not set' if stored is None else f'{stored:g}'} |"
        )
    return "\n".join(lines)


def study(args):
    kit = load_kit(args.kit, args.kits, args.signoff)
    bias = read_bias(args.bench)
    width = kit.width_min if args.width is None else args.width
    if width < kit.width_min:
        raise StudyError(f"W {width:g} um is under gate_width_min {kit.width_min:g} um of {kit.name}")
    if args.lengths:
        lengths = sorted(set(args.lengths))
    else:
        lengths = [kit.length_min] + [length for length in SWEEP if length > kit.length_min]
    if lengths[0] < kit.length_min:
        raise StudyError(f"unit L {lengths[0]:g} um is under gate_length_min {kit.length_min:g} um of {kit.name}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")

    folder = prepare_folder(args.out)
    (folder / ".spiceinit").write_text(write_spiceinit(kit.osdi))
    results = {corner.name: run_corner(kit, corner, bias, width, lengths, folder) for corner in kit.corners}
    return report(kit, width, lengths, results)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Two series units of unit L against one device of 2L, for NMOS and PMOS at every corner."
    )
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, help="a fresh run folder, outside the source tree or under build/")
    parser.add_argument("--width", type=float, help="unit W in um, the kit's gate_width_min by default")
    parser.add_argument("--lengths", type=float, nargs="+", help="unit lengths in um")
    parser.add_argument("--kits", default=str(ROOT / "kits"))
    parser.add_argument("--signoff", default=str(ROOT / "signoff"))
    parser.add_argument("--bench", default=str(ROOT / "benches" / "assoc.sp"))
    args = parser.parse_args(argv)

    try:
        print(study(args))
    except StudyError as error:
        print(f"association_study: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
