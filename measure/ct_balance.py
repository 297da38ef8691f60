import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "layout"
ROW = "ct_balance"
UNIT = "fF"
LOW_RAIL = "_low_rail"
LOW_RAIL_VDD = 2.6
CORNERS = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
FRACS = (0.3, 0.5, 0.7)

# |C_D - C_M| on CT, from R3.2
LIMIT_FF = 10.0
PENDING_ROW = "miss:ct_balance_sky130 "

WHERE = re.compile(r"^(?P<corner>[A-Za-z_]\w*)(?P<params>(?: [a-z_]\w*=\S+)*)$")


class BalanceError(Exception):
    pass


def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise BalanceError(f"{where}: {name} reads '{text}', not a number")
    if not math.isfinite(value):
        raise BalanceError(f"{where}: {name} is {value:g}, not a finite number")
    return value


def place(corner, low_rail, frac):
    return f"{corner} frac={frac!r}" + f" vdd={LOW_RAIL_VDD!r}" * low_rail


def rail(corner, low_rail):
    return LOW_RAIL_VDD if low_rail else CORNERS[corner]


# VALUES


def parse_where(text, where, low_rail):
    match = WHERE.match(text)
    if not match:
        raise BalanceError(f"{where}: unparsed where '{text}'")
    params = {}
    for pair in match["params"].split():
        name, _, value = pair.partition("=")
        if name not in ("frac", "vdd") or name in params:
            raise BalanceError(f"{where}: unparsed where '{text}'")
        params[name] = number(value, where, name)
    if "frac" not in params:
        raise BalanceError(f"{where}: '{text}' gives no frac")

    corner = match["corner"]
    if corner not in CORNERS:
        raise BalanceError(f"{where}: '{text}' is at {corner}, no corner of the plan")
    fracs = [planned for planned in FRACS if math.isclose(params["frac"], planned, rel_tol=1e-9)]
    if not fracs:
        raise BalanceError(f"{where}: '{text}' is at frac {params['frac']:g}, no run of the plan")
    if low_rail and ("vdd" not in params or not math.isclose(params["vdd"], LOW_RAIL_VDD, rel_tol=1e-9)):
        raise BalanceError(f"{where}: '{text}' is not at vdd={LOW_RAIL_VDD:g}, as a {LOW_RAIL} row must be")
    if not low_rail and "vdd" in params:
        raise BalanceError(f"{where}: '{text}' sets vdd, which a row on the corner's own rail must not")
    return corner, fracs[0]


def read_values(path):
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise BalanceError(f"{path} is missing, run signoff run signoff/potentiostat_sky130.toml")
    except (UnicodeDecodeError, csv.Error) as error:
        raise BalanceError(f"{path} is not a readable table ({error})")

    if not lines or lines[0] != HEADER:
        raise BalanceError(f"{path} does not begin with the columns {','.join(HEADER)}")
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path} line {index}"
        if len(line) != len(HEADER):
            raise BalanceError(f"{where}: {len(line)} columns, not {len(HEADER)}")
        row, text, value, unit, netlist = line
        if row not in (ROW, ROW + LOW_RAIL):
            continue
        low_rail = row.endswith(LOW_RAIL)
        corner, frac = parse_where(text, where, low_rail)
        figure = number(value, where, row)
        if unit != UNIT:
            raise BalanceError(f"{where}: {row} is in {unit}, not in {UNIT}")
        if netlist != NETLIST:
            raise BalanceError(f"{where}: {row} is read on the {netlist} netlist, not on the {NETLIST}")
        key = (corner, low_rail, frac)
        if key in values:
            raise BalanceError(f"{where}: {row} at {text} is given twice")
        values[key] = figure

    for low_rail in (False, True):
        for corner in CORNERS:
            for frac in FRACS:
                if (corner, low_rail, frac) not in values:
                    raise BalanceError(f"{path} has no {ROW + LOW_RAIL * low_rail} at {place(corner, low_rail, frac)}")
    return values


def pending_holds_row(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BalanceError(f"{path} is missing")
    except UnicodeDecodeError as error:
        raise BalanceError(f"{path} is not readable text ({error})")
    return any(line.startswith(PENDING_ROW) for line in text.splitlines())


# LINES


def past(value):
    return abs(value) > LIMIT_FF * (1 + 1e-9)


# The first of equal magnitudes is kept, in the order of the points
def worst(points):
    chosen = None
    for key, value in points:
        if chosen is None or abs(value) > abs(chosen[1]):
            chosen = (key, value)
    return chosen


def describe(key, value):
    corner, low_rail, frac = key
    verdict = "a miss" if past(value) else "within"
    return f"{corner}, {rail(corner, low_rail):g} V, frac {frac:g}: {value:+.6g} fF against {LIMIT_FF:g} fF, {verdict}"


def report(run, pending):
    values = read_values(Path(run) / "spec" / "values.csv")
    held_open = pending_holds_row(pending)
    points = [
        ((corner, low_rail, frac), values[(corner, low_rail, frac)])
        for low_rail in (False, True)
        for corner in CORNERS
        for frac in FRACS
    ]
    lines = [f"ct_balance: {describe(key, value)}" for key, value in points]
    lines.append(f"ct_balance: worst {describe(*worst(points))}")

    misses = sum(past(value) for _, value in points)
    if not misses:
        lines.append("ct_balance: no miss")
        return lines, 0
    count = f"{misses} miss" + "es" * (misses != 1)
    if held_open:
        lines.append(f"ct_balance: {count}, held open by {PENDING_ROW.strip()} in {pending}")
        return lines, 0
    lines.append(f"ct_balance: {count}, and {pending} holds no {PENDING_ROW.strip()} row")
    return lines, 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The capacitance on CT in the discharge phase less in the charge phase, from the ct_balance "
        "bench of a whole signoff run, held to 10 fF at each corner, frac and rail."
    )
    parser.add_argument("--run", default="build/signoff/potentiostat_sky130", help="the whole run's folder")
    parser.add_argument("--pending", default="signoff/pending", help="the open items")
    args = parser.parse_args(argv)

    try:
        lines, status = report(args.run, args.pending)
    except BalanceError as error:
        print(f"ct_balance: {error}")
        return 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
