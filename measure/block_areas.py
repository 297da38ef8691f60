import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

COLUMNS = ["cell", "box", "box_um2", "gate_um2", "tap_um2", "capm_um2", "capacitor_box_um2"]


class AreaError(Exception):
    pass


# KIT


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise AreaError(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path} is not valid TOML ({error})")


def load_layers(kits, name):
    folder = Path(kits) / name
    if not folder.is_dir():
        raise AreaError(f"no kit {name} in {kits}")
    layers = read_toml(folder / "layers.toml")
    checks = read_toml(folder / "checks.toml")

    gate = checks.get("gate")
    if not isinstance(gate, dict) or not all(isinstance(gate.get(key), str) for key in ("poly", "diffusion")):
        raise AreaError(f"{folder / 'checks.toml'} has no gate.poly and gate.diffusion")
    roles = {"poly": gate["poly"], "diffusion": gate["diffusion"], "tap": "tap", "capm": "capm"}

    numbers = {}
    for use, key in roles.items():
        entry = layers.get(key)
        number = entry.get("gds") if isinstance(entry, dict) else None
        if number is None:
            raise AreaError(f"{folder / 'layers.toml'} has no gds layer for the role {key}")
        if not (isinstance(number, list) and len(number) == 2 and all(type(n) is int for n in number)):
            raise AreaError(f"{folder / 'layers.toml'}: role {key} has gds = {number!r}, not [layer, datatype]")
        numbers[use] = tuple(number)
    return numbers


# CELL


# Half a square micron rounds up, where round() would go to the even number.
def whole(area, dbu):
    unit = round(1 / dbu) ** 2
    return (2 * int(area) + unit) // (2 * unit)


def read_cell(path):
    if not Path(path).is_file():
        raise AreaError(f"{path}: no such GDS")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0]
        raise AreaError(f"{path}: cannot read GDS ({reason})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path}: holds {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise AreaError(f"{path}: cell {tops[0].name} has no shapes")
    return layout, tops[0]


def measure(path, numbers):
    layout, top = read_cell(path)
    dbu = layout.dbu

    def region(use):
        return db.Region(top.begin_shapes_rec(layout.layer(*numbers[use]))).merged()

    # On sg13g2 the tap is Activ, as the diffusion is, so a tap shape that holds a gate is transistor diffusion.
    gate = (region("poly") & region("diffusion")).merged()
    tap = region("tap").not_overlapping(gate)
    capm = region("capm")

    box = top.dbbox()
    capacitor_box = 0 if capm.is_empty() else capm.bbox().area()
    return [
        top.name,
        f"{box.width():.2f} x {box.height():.2f}",
        whole(top.bbox().area(), dbu),
        whole(gate.area(), dbu),
        whole(tap.area(), dbu),
        whole(capm.area(), dbu),
        whole(capacitor_box, dbu),
    ]


def table(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|---|---|" + "---:|" * (len(COLUMNS) - 2)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Box, gate, tap and MIM areas of each block as a Markdown table.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--kits", default=str(Path(__file__).resolve().parent.parent / "kits"))
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        numbers = load_layers(args.kits, args.kit)
    except AreaError as error:
        print(f"block_areas: {error}", file=sys.stderr)
        return 1

    # A failed cell leaves no table, so that a partial one is never taken for the block.
    rows = []
    failed = False
    for path in args.gds:
        try:
            rows.append(measure(path, numbers))
        except AreaError as error:
            print(f"block_areas: {error}", file=sys.stderr)
            failed = True
        except Exception as error:
            reason = str(error).splitlines()[0] if str(error) else ""
            print(f"block_areas: {path}: the measure stopped ({type(error).__name__}: {reason})", file=sys.stderr)
            failed = True
    if failed:
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
