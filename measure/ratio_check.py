import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROWS = ("output_mirror_systematic", "output_mirror_systematic_low_rail")
FIGURE = "ratio.ratio_err_pct"
TYPICAL = "tt"
UNIT = "%"
NETLIST = "layout"
CELLS = ("ota", "driver")
MIRROR_RATIO = 20
R1_OHM = 10e3
VREF = 0.7
SETTLED_V = 0.010
# The two decks agreed within 6e-5 % at all 24 points of a whole run. A swapped
# sign or a factor of 2 moves any figure above 0.002 % by more than the band.
TOLERANCE_PCT = 0.001
INJECTION_SHARE = 0.01
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z_]\w*)(?P<params>(?: [a-z_]\w*=\S+)*)$")
PARAM = re.compile(r"^\.param (\w+)=(\S+)\s*$")
TITLE = re.compile(r"^\* run at (?P<process>\S+),")
TEMP = re.compile(r"^\.temp (\S+)\s*$")
ITEM_TEXT = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \(")
PRINTED = re.compile(r"^(?P<name>v\(ce\)|v\(re\)|i\(vmeter\)) = (?P<value>\S+)\s*$")
FIGURE_LINE = re.compile(r"^ratio_err_pct = (?P<value>\S+)\s*$")
FAILED_RUN = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Transient op started|no such vector", re.I)

SEED = ".option seed=1"

# The op is bounded by iteration counts, and a fallback to a transient op is
# refused. These are ngspice's defaults written out: 1 selects the adaptive
# gmin and source stepping, as a fixed ladder of 10 steps fails on this loop.
STEP_LIMITS = ".option itl1=100 gminsteps=1 srcsteps=1"


class RatioError(Exception):
    pass


def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise RatioError(f"{where}: {name} reads '{text}', not a number")
    if not math.isfinite(value):
        raise RatioError(f"{where}: {name} is {value:g}, not a finite number")
    return value


def same(first, second):
    return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)


# LIMITS


def read_limits(path):
    try:
        with open(path, "rb") as file:
            limits = tomllib.load(file)
    except FileNotFoundError:
        raise RatioError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise RatioError(f"{path} is not valid TOML ({error})")

    corners = {corner.get("name"): corner for corner in limits.get("corner", []) if isinstance(corner, dict)}
    typical = corners.get(TYPICAL, {})
    process, vdd, temp = typical.get("process"), typical.get("vdd"), typical.get("temp")
    numbers = [value for value in (vdd, temp) if not isinstance(value, bool) and isinstance(value, (int, float))]
    if not isinstance(process, str) or len(numbers) != 2:
        raise RatioError(f"{path} has no corner {TYPICAL} with a process, vdd and temp")

    points = {}
    for row in ROWS:
        specs = [spec for spec in limits.get("spec", []) if isinstance(spec, dict) and spec.get("name") == row]
        if len(specs) != 1 or specs[0].get("figure") != FIGURE:
            raise RatioError(f"{path} has no single row {row} on {FIGURE}")
        at = specs[0].get("at")
        if not isinstance(at, dict) or "r2" not in at or "frac" not in at:
            raise RatioError(f"{path}: {row} gives no r2 and frac in its at")
        points[row] = expand(at, float(vdd), f"{path}: {row}")
    return {"process": process, "vdd": float(vdd), "temp": float(temp)}, points


def expand(at, vdd, where):
    axes = {}
    for name in ("vdd", "r2", "frac"):
        values = at.get(name, [vdd] if name == "vdd" else None)
        values = values if isinstance(values, list) else [values]
        if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise RatioError(f"{where} gives no numbers for {name}")
        axes[name] = [float(value) for value in values]
    return [
        {"vdd": supply, "r2": r2, "frac": frac} for supply in axes["vdd"] for r2 in axes["r2"] for frac in axes["frac"]
    ]


# VALUES


def parse_where(text, where):
    match = WHERE.match(text)
    if not match:
        raise RatioError(f"{where}: unparsed where '{text}'")
    params = {}
    for pair in match["params"].split():
        name, _, value = pair.partition("=")
        if name not in ("vdd", "r2", "frac") or name in params:
            raise RatioError(f"{where}: unparsed where '{text}'")
        params[name] = number(value, where, name)
    if "r2" not in params or "frac" not in params:
        raise RatioError(f"{where}: '{text}' gives no r2 and frac")
    return match["corner"], params


def read_values(path, kit):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise RatioError(f"{path} is missing, run signoff run signoff/potentiostat_{kit}.toml")
    except (UnicodeDecodeError, csv.Error) as error:
        raise RatioError(f"{path} is not a readable table ({error})")

    if not lines or lines[0] != HEADER:
        raise RatioError(f"{path} does not begin with the columns {','.join(HEADER)}")
    values = []
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path} line {index}"
        if len(line) != len(HEADER):
            raise RatioError(f"{where}: {len(line)} columns, not {len(HEADER)}")
        row, place, value, unit, netlist = line
        if row not in ROWS:
            continue
        corner, params = parse_where(place, where)
        figure = number(value, where, row)
        if unit != UNIT:
            raise RatioError(f"{where}: {row} is in {unit}, not in {UNIT}")
        if netlist != NETLIST:
            raise RatioError(f"{where}: {row} is read on the {netlist} netlist, not on the {NETLIST}")
        if any(other[:3] == (row, corner, params) for other in values):
            raise RatioError(f"{where}: {row} at {place} is given twice")
        values.append((row, corner, params, figure))
    return values


def typical_points(values, points, vdd_of_row, path):
    found = []
    for row in ROWS:
        for point in points[row]:
            matches = [
                figure
                for name, corner, params, figure in values
                if name == row
                and corner == TYPICAL
                and same(params["r2"], point["r2"])
                and same(params["frac"], point["frac"])
                and same(params.get("vdd", vdd_of_row), point["vdd"])
            ]
            if not matches:
                raise RatioError(
                    f"{path} has no {row} at {TYPICAL} r2={point['r2']:g} frac={point['frac']:g} vdd={point['vdd']:g}"
                )
            found.append((row, point, matches[0]))
    return found


# The first of equal magnitudes is kept, in the order of ROWS and of each
# row's points in the limits file.
def largest(points):
    chosen = None
    for row, point, figure in points:
        if chosen is None or abs(figure) > abs(chosen[2]):
            chosen = (row, point, figure)
    return chosen


# REPORT


def read_report(path, kit, values):
    try:
        with open(path) as file:
            report = json.load(file)
    except FileNotFoundError:
        raise RatioError(f"{path} is missing, run signoff run signoff/potentiostat_{kit}.toml")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RatioError(f"{path} is not valid JSON ({error})")

    if not isinstance(report, dict):
        raise RatioError(f"{path} holds no report")
    name = report.get("name")
    if not isinstance(name, str) or not (name == f"potentiostat_{kit}" or name.startswith(f"potentiostat_{kit}-")):
        raise RatioError(f"{path} is the report of {name}, not of potentiostat_{kit}")

    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise RatioError(f"{path} has no checks.spec.items, so the spec check did not run")
    texts = {item.get("name"): item.get("text") for item in items if isinstance(item, dict)}
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise RatioError(f"{path} has no figures")

    # The row's figure must stand in the table too, so that both files come from one run
    for row in ROWS:
        text = texts.get(row)
        if not isinstance(text, str):
            raise RatioError(f"{path} has no row {row}")
        match = ITEM_TEXT.match(text)
        if not match or match["unit"] != UNIT:
            raise RatioError(f"{path}: {row} reads '{text}', which holds no figure in {UNIT}")
        key = f"spec.{row}"
        if key not in figures:
            raise RatioError(f"{path} has no figure {key}")
        figure = figures[key]
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise RatioError(f"{path}: {key} is not a finite number")
        printed = number(match["value"], path, row)
        if not math.isclose(printed, figure, rel_tol=1e-5):
            raise RatioError(f"{path}: {key} is {figure:g}, but {row} reads {match['value']}")
        if not any(name == row and math.isclose(value, figure, rel_tol=1e-5) for name, _, _, value in values):
            raise RatioError(f"{path}: {key} is {figure:g}, which the values table does not hold, so they are of two runs")


# THE RUN'S DECK


def deck_params(lines):
    params = {}
    for line in lines:
        match = PARAM.match(line)
        if match:
            params[match[1]] = match[2]
    return params


# The model setup is the run's own header, every line before the cells
def find_header(run, corner, point):
    decks = sorted((Path(run) / "spec" / "ratio").glob("*/run.sp"))
    if not decks:
        raise RatioError(f"{Path(run) / 'spec' / 'ratio'} holds no run.sp, so the ratio bench was not run")
    found = []
    for deck in decks:
        lines = deck.read_text().splitlines()
        title = TITLE.match(lines[0]) if lines else None
        if not title or title["process"] != corner["process"] or ".include cells.spice" not in lines:
            continue
        header = lines[1 : lines.index(".include cells.spice")]
        params = deck_params(header)
        temps = [TEMP.match(line)[1] for line in header if TEMP.match(line)]
        try:
            values = {name: float(params[name]) for name in ("vdd", "r2", "frac")}
            temp = float(temps[0]) if len(temps) == 1 else None
        except (KeyError, ValueError):
            continue
        if temp is not None and same(temp, corner["temp"]) and all(same(values[name], point[name]) for name in values):
            found.append((deck, header))
    described = f"{TYPICAL} vdd={point['vdd']:g} r2={point['r2']:g} frac={point['frac']:g}"
    if not found:
        raise RatioError(f"{Path(run) / 'spec' / 'ratio'} holds no run.sp at {described} with its model setup")
    if len(found) > 1:
        raise RatioError(f"{Path(run) / 'spec' / 'ratio'} holds {len(found)} run.sp at {described}")
    return found[0]


def read_netlists(run):
    paths = []
    for cell in CELLS:
        path = Path(run) / "netlists" / f"{cell}.spice"
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise RatioError(f"{path} is missing, so the run extracted no {cell}")
        if not re.search(rf"^\.subckt {cell}\b", text, re.M | re.I):
            raise RatioError(f"{path} holds no .subckt {cell}")
        paths.append(path.resolve())
    return paths


def read_spiceinit(run):
    path = Path(run) / "spice" / ".spiceinit"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RatioError(f"{path} is missing, so the run's ngspice setup is unknown")
    kept = [line for line in lines if not line.strip().startswith("set num_threads")]
    return "\n".join(["set num_threads=1", *kept]) + "\n"


# DECKS


# ngspice warns of a second seed, so the run's own is kept where it has one
def setup(header, netlists):
    seeded = any(line.lower().startswith(".option seed") for line in header)
    return [*header, *([] if seeded else [SEED]), *[f".include {path}" for path in netlists], STEP_LIMITS]


# I(CE) comes from the drop across R1, and Imes from an ammeter of the deck's
# own in series with the source that holds CT in the charge phase.
def independent_deck(point, header, netlists):
    return "\n".join(
        [
            f"ratio_check independent deck at {TYPICAL}, {point['vdd']:g} V, frac {point['frac']:g}, r2 {point['r2']:g}",
            *setup(header, netlists),
            "Vdd VDD 0 {vdd}",
            "Ven EN 0 {vdd}",
            f"Vref VREF 0 {VREF}",
            "Vsource SUPPLY 0 {vdd}",
            "Iref SUPPLY IREF 100n",
            "Vcharge CHARGE 0 {vdd}",
            "Vcharge_b CHARGE_B 0 0",
            "Vhold CT 0 {frac*vdd}",
            "Vmeter CTOUT CT 0",
            "Vdump DUMP 0 {vdd/4}",
            "Xota VDD 0 EN VREF RE GATE IREF ota",
            "Xdriver VDD 0 EN GATE CE CTOUT DUMP CHARGE CHARGE_B IREF driver",
            f"R1 CE RE {R1_OHM:g}",
            "R2 RE 0 {r2}",
            f".nodeset v(re)={VREF}",
            ".control",
            "op",
            "set numdgt=15",
            "print v(ce) v(re) i(vmeter)",
            ".endc",
            ".end",
            "",
        ]
    )


def read_bench(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RatioError(f"{path} is missing")
    if ".control" not in [line.strip() for line in lines]:
        raise RatioError(f"{path} has no .control block")
    circuit = [line for line in lines[1:] if line.strip() and not line.startswith("*") and not line.startswith(".")]
    if not any("CT" in line.split()[1:] for line in circuit):
        raise RatioError(f"{path} has no node CT")
    return lines


# The injection sinks current from CT, which the bench's source holds, so
# only the current read into that source falls.
def bench_deck(lines, header, netlists, injection):
    control = [line.strip() for line in lines].index(".control")
    extra = [] if injection is None else [f"Iinject CT 0 {injection!r}"]
    return "\n".join([lines[0], *setup(header, netlists), *lines[1:control], *extra, *lines[control:], ""])


# NGSPICE


def run_ngspice(folder, stem, deck, spiceinit):
    (folder / ".spiceinit").write_text(spiceinit)
    path = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RatioError(f"{stem}: ngspice exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr, log


def check_log(text, where):
    for line in text.splitlines():
        if FAILED_RUN.search(line):
            raise RatioError(f"{where}: ngspice reports '{line.strip()}'")


def parse_independent(text, where):
    check_log(text, where)
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            if match["name"] in values:
                raise RatioError(f"{where}: {match['name']} is given twice")
            values[match["name"]] = number(match["value"], where, match["name"])
    missing = [name for name in ("v(ce)", "v(re)", "i(vmeter)") if name not in values]
    if missing:
        raise RatioError(f"{where}: no {', '.join(missing)}")
    if abs(values["v(re)"] - VREF) > SETTLED_V:
        raise RatioError(f"{where}: RE is at {values['v(re)']:.4f} V, so the loop did not hold it at {VREF} V")
    cell = (values["v(ce)"] - values["v(re)"]) / R1_OHM
    if cell <= 0 or values["i(vmeter)"] <= 0:
        raise RatioError(f"{where}: I(CE) {cell:g} A and I(CT) {values['i(vmeter)']:g} A do not both leave driver")
    return cell, values["i(vmeter)"]


def parse_figure(text, where):
    check_log(text, where)
    figures = []
    for line in text.splitlines():
        if line.startswith("ratio_err_pct"):
            match = FIGURE_LINE.match(line)
            if not match:
                raise RatioError(f"{where}: unparsed line '{line.strip()}'")
            figures.append(number(match["value"], where, "ratio_err_pct"))
    if not figures:
        raise RatioError(f"{where}: no ratio_err_pct")
    if len(figures) > 1:
        raise RatioError(f"{where}: ratio_err_pct is given twice")
    return figures[0]


# VERDICT


def error_pct(cell, imes):
    return 100 * (MIRROR_RATIO * imes / cell - 1)


def within(difference):
    return abs(difference) <= TOLERANCE_PCT * (1 + 1e-9)


def judge(kit, row, point, figure, independent, plain, injected, injection, cell):
    place = f"{TYPICAL}, {point['vdd']:g} V, CT at {point['frac']:g} VDD, r2 {point['r2'] / 1e3:g} kOhm"
    head = f"ratio_check {kit}: {row} at {place}"
    difference = independent - figure
    compared = f"the run reads {figure:.6f} %, the independent deck {independent:.6f} %, {difference:+.1e} % apart"
    if not within(difference):
        return f"{head}: {compared}, past {TOLERANCE_PCT:g} %", False

    predicted = -100 * MIRROR_RATIO * injection / cell
    moved = injected - plain
    shown = f"{1e9 * injection:.4g} nA drawn from CT moved the bench by {moved:+.6f} % against {predicted:+.6f} % predicted"
    if moved * predicted <= 0:
        return f"{head}: {shown}, the wrong way", False
    if not within(moved - predicted):
        return f"{head}: {shown}, {moved - predicted:+.1e} % apart, past {TOLERANCE_PCT:g} %", False
    return f"{head}: {compared}, and {shown}, both within {TOLERANCE_PCT:g} %", True


def check(kit, run, limits, bench, out):
    if shutil.which("ngspice") is None:
        raise RatioError("ngspice is not on PATH")
    corner, points = read_limits(limits)
    values = read_values(Path(run) / "spec" / "values.csv", kit)
    read_report(Path(run) / "report.json", kit, values)
    row, point, figure = largest(typical_points(values, points, corner["vdd"], Path(run) / "spec" / "values.csv"))
    _, header = find_header(run, corner, point)
    netlists = read_netlists(run)
    spiceinit = read_spiceinit(run)
    lines = read_bench(bench)

    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    text, log = run_ngspice(folder, "independent", independent_deck(point, header, netlists), spiceinit)
    cell, imes = parse_independent(text, log)
    text, log = run_ngspice(folder, "plain", bench_deck(lines, header, netlists, None), spiceinit)
    plain = parse_figure(text, log)
    injection = float(f"{INJECTION_SHARE * cell / MIRROR_RATIO:.4g}")
    text, log = run_ngspice(folder, "injected", bench_deck(lines, header, netlists, injection), spiceinit)
    injected = parse_figure(text, log)
    return judge(kit, row, point, figure, error_pct(cell, imes), plain, injected, injection, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The ratio bench's figure at the typical point of largest error in a whole signoff run, "
        "against an independent deck, and the bench's move under a known current drawn from CT."
    )
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", help="the whole run's folder, build/signoff/potentiostat_KIT by default")
    parser.add_argument("--limits", help="signoff/potentiostat_KIT.limits.toml by default")
    parser.add_argument("--bench", default=str(ROOT / "benches" / "ratio.sp"))
    parser.add_argument("--out", help="the folder for the decks and logs, build/ratio_check/KIT by default")
    args = parser.parse_args(argv)
    run = args.run or f"build/signoff/potentiostat_{args.kit}"
    limits = args.limits or f"signoff/potentiostat_{args.kit}.limits.toml"
    out = args.out or f"build/ratio_check/{args.kit}"

    try:
        line, passed = check(args.kit, run, limits, args.bench, out)
    except RatioError as error:
        print(f"ratio_check {args.kit}: {error}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
