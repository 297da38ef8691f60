import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

BENCH = "assoc"
ROW_FIGURE = "assoc.match_pct"
CELLS = ["assoc_n_1x2", "assoc_p_1x2", "assoc_n_2x2", "assoc_p_2x2"]
PREFIX = "match_moderate_"
LINE = re.compile(r"^(match_moderate_\w+) = (\S+)\s*$")


class MatchError(Exception):
    pass


def figure_name(cell):
    return f"{PREFIX}{cell.removeprefix('assoc_')}_pct"


def pending_row(kit):
    return f"miss:assoc_moderate_{kit}"


# LIMITS


def read_limits(path):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except FileNotFoundError:
        raise MatchError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise MatchError(f"{path} is not valid TOML ({error})")

    corners = [corner.get("name") for corner in table.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise MatchError(f"{path} has no named [[corner]]")

    rows = [spec for spec in table.get("spec", []) if spec.get("figure") == ROW_FIGURE]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise MatchError(f"{path} has no single [[spec]] with a max on {ROW_FIGURE}")
    return corners, float(rows[0]["max"]), rows[0].get("name", ROW_FIGURE)


# RUN LOGS


def parse_log(text, where):
    names = {figure_name(cell): cell for cell in CELLS}
    values = {}
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        match = LINE.match(line)
        if not match:
            raise MatchError(f"{where}: unparsed line '{line.strip()}'")
        name = match[1]
        if name not in names:
            raise MatchError(f"{where}: unknown figure {name}")
        try:
            value = float(match[2])
        except ValueError:
            raise MatchError(f"{where}: unparsed line '{line.strip()}'")
        if not math.isfinite(value) or value < 0:
            raise MatchError(f"{where}: {name} = {match[2]} is not a finite match in %")
        if names[name] in values:
            raise MatchError(f"{where}: {name} is given twice")
        values[names[name]] = value
    missing = [figure_name(cell) for cell in CELLS if cell not in values]
    if missing:
        raise MatchError(f"{where}: no {', '.join(missing)}")
    return values


def read_run(run, corners):
    if not Path(run).is_dir():
        raise MatchError(f"{run} is missing, give the folder of a whole signoff run")
    figures = {}
    for corner in corners:
        path = Path(run) / "spec" / BENCH / corner / "run.log"
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise MatchError(f"{path} is missing, so corner {corner} was not run")
        figures[corner] = parse_log(text, path)
    return figures


# The first of equal figures is kept, in the order of the limits file's
# corners and then of CELLS.
def worst(figures):
    found = None
    for corner, values in figures.items():
        for cell in CELLS:
            if found is None or values[cell] > found[0]:
                found = (values[cell], cell, corner)
    return found


# PENDING


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MatchError(f"{path} is missing")
    rows = {}
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, text = line.strip().partition(" ")
            rows[key] = text.strip()
    return rows


def quote(value, cell, corner):
    return f"{value:.2f} % on {cell} at {corner}"


def judge(kit, figures, limit, spec, rows, pending_path):
    value, cell, corner = worst(figures)
    row = pending_row(kit)
    line = f"moderate_match {kit}: worst {quote(value, cell, corner)}, against the {limit:g} % of {spec}"
    if value <= limit:
        if row in rows:
            return f"{line}, within, but {pending_path} still lists {row}, remove the row", False
        return f"{line}, within", True
    if row not in rows:
        return f"{line}, missed, and {pending_path} has no row {row}", False
    if quote(value, cell, corner) not in rows[row]:
        return f"{line}, missed, but {row} in {pending_path} does not say '{quote(value, cell, corner)}'", False
    return f"{line}, missed, listed in {pending_path} as {row}", True


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The worst moderate-inversion match of the assoc bench over cells and corners, "
        "from a whole signoff run, held against its miss row in signoff/pending."
    )
    parser.add_argument("--kit", required=True)
    parser.add_argument("--run", help="the whole run's folder, build/signoff/primitives_KIT by default")
    parser.add_argument("--limits", help="signoff/primitives_KIT.limits.toml by default")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    run = args.run or f"build/signoff/primitives_{args.kit}"
    limits = args.limits or f"signoff/primitives_{args.kit}.limits.toml"

    try:
        corners, limit, spec = read_limits(limits)
        figures = read_run(run, corners)
        rows = read_pending(args.pending)
    except MatchError as error:
        print(f"moderate_match {args.kit}: {error}")
        return 1

    line, passed = judge(args.kit, figures, limit, spec, rows, args.pending)
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
