import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "layout"
FIGURES = {
    "phase_charge_time": ("Tch", "us"),
    "phase_discharge_time": ("Tdis", "us"),
    "phase_skew": ("skew", "ns"),
    "phase_ratio_error": ("error", "%"),
    "phase_dump": ("dump", "mV"),
    "phase_supply": ("supply", "uA"),
    "phase_supply_off": ("off", "nA"),
}
LOW_RAIL = "_low_rail"
LOW_RAIL_VDD = 2.6
CORNERS = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
IMES = (5e-08, 1e-07, 2.5e-07, 5e-07)
A = 20
SUPPLY_IMES = 5e-07

# The oscillator's share of the supply budget in nA: comparators, ladder,
# dump followers, latch and drivers, and PHASE into 20 pF
SUPPLY_BUDGET_NA = {"tt": (300, 150, 300, 100, 330), "ff_hot": (400, 200, 330, 400, 330)}
SUPPLY_COLUMN = {"tt": "tt", "ss_cold": "tt", "ff_hot": "ff_hot"}

# Read-out error budget in %: charge injection and sharing, leakage at 85 C,
# unequal capacitance on CT, and PHASE delays
ERROR_BUDGET_PCT = (0.3, 0.1, 0.1, 0.1)
SKEW_LINE_NS = 20.0

WHERE = re.compile(r"^(?P<corner>[A-Za-z_]\w*)(?P<params>(?: [a-z_]\w*=\S+)*)$")


class ReportError(Exception):
    pass


def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {name} reads '{text}', not a number")
    if not math.isfinite(value):
        raise ReportError(f"{where}: {name} is {value:g}, not a finite number")
    return value


def supply_line_ua(corner):
    return sum(SUPPLY_BUDGET_NA[SUPPLY_COLUMN[corner]]) / 1000


def error_line_pct():
    return round(sum(ERROR_BUDGET_PCT), 9)


def place(corner, low_rail, imes):
    return f"{corner} imes={imes!r}" + f" vdd={LOW_RAIL_VDD!r}" * low_rail


def heading(corner, low_rail):
    return f"{corner}, {LOW_RAIL_VDD if low_rail else CORNERS[corner]:g} V"


def nanoamperes(imes):
    return f"{1e9 * imes:g} nA"


# VALUES


def parse_where(text, where, low_rail):
    match = WHERE.match(text)
    if not match:
        raise ReportError(f"{where}: unparsed where '{text}'")
    params = {}
    for pair in match["params"].split():
        name, _, value = pair.partition("=")
        if name not in ("imes", "vdd") or name in params:
            raise ReportError(f"{where}: unparsed where '{text}'")
        params[name] = number(value, where, name)
    if "imes" not in params:
        raise ReportError(f"{where}: '{text}' gives no imes")

    corner = match["corner"]
    if corner not in CORNERS:
        raise ReportError(f"{where}: '{text}' is at {corner}, no corner of the plan")
    imes = [planned for planned in IMES if math.isclose(params["imes"], planned, rel_tol=1e-9)]
    if not imes:
        raise ReportError(f"{where}: '{text}' is at imes {params['imes']:g}, no run of the plan")
    if low_rail and ("vdd" not in params or not math.isclose(params["vdd"], LOW_RAIL_VDD, rel_tol=1e-9)):
        raise ReportError(f"{where}: '{text}' is not at vdd={LOW_RAIL_VDD:g}, as a {LOW_RAIL} row must be")
    if not low_rail and "vdd" in params:
        raise ReportError(f"{where}: '{text}' sets vdd, which a row on the corner's own rail must not")
    return corner, imes[0]


def read_values(path):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise ReportError(f"{path} is missing, run signoff run signoff/potentiostat_sky130.toml")
    except (UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path} is not a readable table ({error})")

    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path} does not begin with the columns {','.join(HEADER)}")
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path} line {index}"
        if len(line) != len(HEADER):
            raise ReportError(f"{where}: {len(line)} columns, not {len(HEADER)}")
        row, text, value, unit, netlist = line
        low_rail = row.endswith(LOW_RAIL)
        base = row.removesuffix(LOW_RAIL)
        if base not in FIGURES:
            continue
        corner, imes = parse_where(text, where, low_rail)
        figure = number(value, where, row)
        if unit != FIGURES[base][1]:
            raise ReportError(f"{where}: {row} is in {unit}, not in {FIGURES[base][1]}")
        if netlist != NETLIST:
            raise ReportError(f"{where}: {row} is read on the {netlist} netlist, not on the {NETLIST}")
        key = (corner, low_rail, imes, base)
        if key in values:
            raise ReportError(f"{where}: {row} at {text} is given twice")
        values[key] = figure

    for corner in CORNERS:
        for low_rail in (False, True):
            for imes in IMES:
                for base in FIGURES:
                    if (corner, low_rail, imes, base) not in values:
                        row = base + LOW_RAIL * low_rail
                        raise ReportError(f"{path} has no {row} at {place(corner, low_rail, imes)}")
    return values


# LINES


# The first of equal magnitudes is kept, in the order of IMES
def worst(figures):
    chosen = None
    for imes, value in figures:
        if chosen is None or abs(value) > abs(chosen[1]):
            chosen = (imes, value)
    return chosen


def past(value, line):
    return value > line * (1 + 1e-9)


def judge(values, corner, low_rail):
    def figure(imes, base):
        return values[(corner, low_rail, imes, base)]

    suffix = LOW_RAIL * low_rail
    held, misses = [], []

    # A negative supply would meet any line, so it is taken as a misread sign
    supply = figure(SUPPLY_IMES, "phase_supply")
    if supply < 0:
        raise ReportError(f"phase_supply{suffix} at {place(corner, low_rail, SUPPLY_IMES)} is {supply:g} uA, below zero")
    line = supply_line_ua(corner)
    verdict = "a miss" if past(supply, line) else "within"
    held.append(
        f"  supply at Imes {nanoamperes(SUPPLY_IMES)} ({1e6 * A * SUPPLY_IMES:g} uA in the cell): "
        f"{supply:.6g} uA against {line:g} uA of the {SUPPLY_COLUMN[corner]} column, {verdict}"
    )
    if past(supply, line):
        misses.append(f"phase_supply{suffix} at {place(corner, low_rail, SUPPLY_IMES)}: {supply:.6g} uA against {line:g} uA")

    for base, name, unit, limit in (
        ("phase_ratio_error", "error", "%", error_line_pct()),
        ("phase_skew", "skew", "ns", SKEW_LINE_NS),
    ):
        figures = [(imes, figure(imes, base)) for imes in IMES]
        imes, value = worst(figures)
        verdict = "a miss" if past(abs(value), limit) else "within"
        held.append(f"  {name}, worst at Imes {nanoamperes(imes)}: {value:+.6g} {unit} against {limit:g} {unit}, {verdict}")
        for imes, value in figures:
            if past(abs(value), limit):
                misses.append(f"{base}{suffix} at {place(corner, low_rail, imes)}: {value:+.6g} {unit} against {limit:g} {unit}")
    return held, misses


def table(values, corner, low_rail):
    heads = ["Imes"] + [f"{name} {unit}" for name, unit in FIGURES.values()]
    rows = [[nanoamperes(imes)] + [f"{values[(corner, low_rail, imes, base)]:.6g}" for base in FIGURES] for imes in IMES]
    widths = [max(len(cells[column]) for cells in [heads, *rows]) for column in range(len(heads))]
    return ["  " + "  ".join(cell.rjust(width) for cell, width in zip(cells, widths)) for cells in [heads, *rows]]


def report(run):
    values = read_values(Path(run) / "spec" / "values.csv")
    lines, misses = [], []
    for low_rail in (False, True):
        for corner in CORNERS:
            held, missed = judge(values, corner, low_rail)
            lines += [f"phase_report: {heading(corner, low_rail)}", *table(values, corner, low_rail), *held]
            misses += missed
    lines += [f"phase_report: miss {miss}" for miss in misses]
    count = f"{len(misses)} miss" + "es" * (len(misses) != 1)
    lines.append(f"phase_report: {count}, for signoff/pending" if misses else "phase_report: no miss")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Every phase bench figure of a whole signoff run at each corner, on its own rail and at 2.6 V, "
        "held against the plan's supply, error and skew lines."
    )
    parser.add_argument("--run", default="build/signoff/potentiostat_sky130", help="the whole run's folder")
    args = parser.parse_args(argv)

    try:
        lines = report(args.run)
    except ReportError as error:
        print(f"phase_report: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
