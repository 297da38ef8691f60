import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROW = "offset_sigma"
STATISTIC = "sigma"
SAMPLES = 40
TYPICAL = "tt"
UNIT = "mV"
BAND = 0.30
TEXT = re.compile(
    r"^(?P<value>\S+) (?P<unit>\S+) \([^)]*\)"
    r"(?: at (?P<corner>[^,;]+))?"
    r"(?:, (?P<statistic>\S+) of (?P<samples>\S+) samples)?"
    r"(?:; .*)?$"
)


class BudgetError(Exception):
    pass


def positive(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{where}: {name} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{where}: {name} is {value:g}, not a finite sigma above zero")
    return float(value)


# SIZING


def read_sizing(folder, kit):
    path = Path(folder) / "sizing.toml"
    try:
        with open(path, "rb") as file:
            sizing = tomllib.load(file)
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing, run make sizing")
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is not valid TOML ({error})")

    if sizing.get("kit") != kit:
        raise BudgetError(f"{path} sizes kit {sizing.get('kit')}, not {kit}")
    offset = sizing.get("offset")
    if not isinstance(offset, dict):
        raise BudgetError(f"{path} has no [offset] table")
    if "predicted_mv" not in offset:
        raise BudgetError(f"{path} has no offset.predicted_mv")
    return positive(offset["predicted_mv"], "offset.predicted_mv", path)


# REPORT


def spec_items(report, path):
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise BudgetError(f"{path} has no checks.spec.items, so the spec check did not run")
    named = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("text"), str):
            raise BudgetError(f"{path}: checks.spec.items holds an item without a name and a text")
        named[item["name"]] = item
    return named


# A cell without a layout is judged on its schematic only, under the item
# ROW/schematic and the figure spec.ROW.schematic. That item is taken only
# where the row's own item holds no figure.
def find_row(items, path):
    row = items.get(ROW)
    schematic = items.get(f"{ROW}/schematic")
    if row is None and schematic is None:
        raise BudgetError(f"{path} has no row {ROW}")
    if row is not None and (schematic is None or TEXT.match(row["text"])):
        return row, f"spec.{ROW}", "layout"
    return schematic, f"spec.{ROW}.schematic", "schematic"


def read_report(path, kit):
    try:
        with open(path) as file:
            report = json.load(file)
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing, run signoff run signoff/potentiostat_{kit}.toml")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path} is not valid JSON ({error})")

    if not isinstance(report, dict):
        raise BudgetError(f"{path} holds no report")
    name = report.get("name")
    if not isinstance(name, str) or not (name == f"potentiostat_{kit}" or name.startswith(f"potentiostat_{kit}-")):
        raise BudgetError(f"{path} is the report of {name}, not of potentiostat_{kit}")

    item, key, netlist = find_row(spec_items(report, path), path)
    text = item["text"]
    match = TEXT.match(text)
    if not match:
        raise BudgetError(f"{path}: {item['name']} reads '{text}', which holds no figure")
    if match["statistic"] is None:
        raise BudgetError(f"{path}: {item['name']} gives no statistic or sample count in '{text}'")
    if match["statistic"] != STATISTIC:
        raise BudgetError(f"{path}: {item['name']} is the {match['statistic']} of its samples, not the {STATISTIC}")
    if match["samples"] != str(SAMPLES):
        raise BudgetError(f"{path}: {item['name']} is the {STATISTIC} of {match['samples']} samples, not of {SAMPLES}")
    if match["corner"] is None:
        raise BudgetError(f"{path}: {item['name']} gives no corner in '{text}'")
    if match["corner"] != TYPICAL:
        raise BudgetError(f"{path}: {item['name']} is given at {match['corner']}, not at {TYPICAL}")
    if match["unit"] != UNIT:
        raise BudgetError(f"{path}: {item['name']} is in {match['unit']}, not in {UNIT}")

    figures = report.get("figures")
    if not isinstance(figures, dict) or key not in figures:
        raise BudgetError(f"{path} has no figure {key}")
    sigma = positive(figures[key], key, path)

    # The item's text carries the figure to seven digits, and must agree with it
    try:
        printed = float(match["value"])
    except ValueError:
        raise BudgetError(f"{path}: {item['name']} reads '{text}', which holds no figure")
    if not math.isclose(printed, sigma, rel_tol=1e-5):
        raise BudgetError(f"{path}: {key} is {sigma:g}, but {item['name']} reads {match['value']}")
    return sigma, netlist


# VERDICT


def judge(kit, predicted, sigma, netlist):
    difference = (predicted - sigma) / sigma
    line = (
        f"offset_budget {kit}: predicted {predicted:.3f} mV at {TYPICAL}, Monte Carlo {sigma:.3f} mV "
        f"({STATISTIC} of {SAMPLES} samples at {TYPICAL}, {netlist}), {100 * difference:+.2f} %"
    )
    if abs(predicted - sigma) <= BAND * sigma * (1 + 1e-9):
        return f"{line}, within {100 * BAND:g} %", True
    return f"{line}, past {100 * BAND:g} %", False


def read_pending(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing")
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def listed_verdict(kit, line, passed, pending, pending_path):
    row = f"miss:offset_budget_{kit}"
    if passed and row in pending:
        return f"{line}, met, but {pending_path} still lists {row}, remove the row", False
    if not passed and row in pending:
        return f"{line}, missed, listed in {pending_path}", True
    return line, passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The sizing's predicted OTA offset sigma at tt against the Monte Carlo sigma of "
        f"the {ROW} row in a signoff report."
    )
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizing", help="the folder of sizing.toml, build/sizing/KIT by default")
    parser.add_argument("--report", help="build/signoff/potentiostat_KIT/report.json by default")
    parser.add_argument("--pending", default=str(Path(__file__).resolve().parent.parent / "signoff" / "pending"))
    args = parser.parse_args(argv)
    sizing = args.sizing or f"build/sizing/{args.kit}"
    report = args.report or f"build/signoff/potentiostat_{args.kit}/report.json"

    try:
        predicted = read_sizing(sizing, args.kit)
        sigma, netlist = read_report(report, args.kit)
        pending = read_pending(args.pending)
    except BudgetError as error:
        print(f"offset_budget {args.kit}: {error}")
        return 1

    line, passed = judge(args.kit, predicted, sigma, netlist)
    line, passed = listed_verdict(args.kit, line, passed, pending, args.pending)
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
