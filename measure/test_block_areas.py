import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import block_areas as areas

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "block_areas.py"
KITS = ROOT / "kits"
KIT_NAMES = ["sky130", "sg13g2"]
HEADER = [
    "| cell | box | box_um2 | gate_um2 | tap_um2 | capm_um2 | capacitor_box_um2 |",
    "|---|---|---:|---:|---:|---:|---:|",
]

# SHAPES

GATES = {
    "diff": [(0, 0, 3, 2), (5, 0, 9, 3)],
    "poly": [(1, -0.5, 2, 2.5), (6, -0.5, 8, 3.5)],
}
RING = {"outer": (-2, -2, 11, 6), "hole": (-1, -1, 10, 5)}
PLATES = [(14, -2, 19, 2), (21, -1, 24.5, 1)]


def numbers(kit):
    with open(KITS / kit / "layers.toml", "rb") as file:
        layers = tomllib.load(file)
    return {key: tuple(entry["gds"]) for key, entry in layers.items() if "gds" in entry}


def write_gds(path, kit, boxes=None, rings=(), cells=("block",)):
    drawn = numbers(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    tops = [layout.create_cell(name) for name in cells]
    for key, shapes in (boxes or {}).items():
        for box in shapes:
            tops[0].shapes(layout.layer(*drawn[key])).insert(db.DBox(*box))
    for ring in rings:
        polygon = db.DPolygon(db.DBox(*ring["outer"]))
        polygon.insert_hole(db.DBox(*ring["hole"]))
        tops[0].shapes(layout.layer(*drawn["tap"])).insert(polygon)
    layout.write(str(path))
    return path


def block(tmp_path, kit, name="block.gds"):
    return write_gds(tmp_path / name, kit, {**GATES, "capm": PLATES}, [RING])


def measure(tmp_path, kit, boxes=None, rings=()):
    gds = write_gds(tmp_path / "case.gds", kit, boxes, rings)
    return dict(zip(areas.COLUMNS, areas.measure(gds, areas.load_layers(KITS, kit))))


def run(capsys, *arguments):
    status = areas.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err.splitlines()


# TABLE


def test_table_of_one_block(tmp_path):
    gds = block(tmp_path, "sg13g2")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--kit", "sg13g2", str(gds)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == "\n".join(HEADER + ["| block | 26.50 x 8.00 | 212 | 8 | 38 | 27 | 42 |"]) + "\n"


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_one_row_for_each_gds(kit, tmp_path, capsys):
    first = block(tmp_path, kit)
    second = write_gds(tmp_path / "plates.gds", kit, {"capm": PLATES[:1]}, cells=("plates",))
    status, lines, errors = run(capsys, "--kit", kit, first, second)
    assert status == 0, errors
    assert lines[:2] == HEADER
    assert lines[2:] == [
        "| block | 26.50 x 8.00 | 212 | 8 | 38 | 27 | 42 |",
        "| plates | 5.00 x 4.00 | 20 | 0 | 0 | 20 | 20 |",
    ]


# AREAS


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_gates_of_two_sizes_are_summed(kit, tmp_path):
    row = measure(tmp_path, kit, GATES)
    assert row["gate_um2"] == 2 + 6
    assert row["box"] == "9.00 x 4.00"
    assert row["box_um2"] == 36


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_poly_drawn_twice_counts_once(kit, tmp_path):
    boxes = {"diff": GATES["diff"], "poly": GATES["poly"] + [(1, -0.5, 2, 1.5)]}
    assert measure(tmp_path, kit, boxes)["gate_um2"] == 8


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_ring_area_excludes_its_hole(kit, tmp_path):
    row = measure(tmp_path, kit, GATES, [RING])
    assert row["tap_um2"] == 13 * 8 - 11 * 6
    assert row["gate_um2"] == 8


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_ring_of_overlapping_sides_is_merged(kit, tmp_path):
    sides = [(-2, -2, 11, -1), (-2, 5, 11, 6), (-2, -2, -1, 6), (10, -2, 11, 6)]
    assert measure(tmp_path, kit, {"tap": sides})["tap_um2"] == 38


@pytest.mark.parametrize("kit, tap", [("sky130", 2), ("sg13g2", 0)])
def test_tap_holding_a_gate(kit, tap, tmp_path):
    boxes = {"diff": GATES["diff"][:1], "tap": [(3, 0, 4, 2)], "poly": GATES["poly"][:1]}
    row = measure(tmp_path, kit, boxes)
    assert row["tap_um2"] == tap
    assert row["gate_um2"] == 2


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_tap_strip_beside_a_transistor_counts(kit, tmp_path):
    boxes = {**GATES, "tap": [(0, 4, 9, 5)]}
    assert measure(tmp_path, kit, boxes)["tap_um2"] == 9


@pytest.mark.parametrize("kit", KIT_NAMES)
@pytest.mark.parametrize(
    "plates",
    [
        [(20, 0, 25, 4), (30, 1, 33, 6)],
        [(30, 1, 33, 6), (20, 0, 25, 4)],
        [(20, 1, 23, 6), (28, 0, 33, 4)],
        [(28, 0, 33, 4), (20, 1, 23, 6)],
    ],
    ids=["large_left", "large_left_second", "large_right", "large_right_first"],
)
def test_two_plates_apart(kit, plates, tmp_path):
    row = measure(tmp_path, kit, {"capm": plates})
    assert row["capm_um2"] == 20 + 15
    assert row["capacitor_box_um2"] == 13 * 6


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_no_plates(kit, tmp_path):
    row = measure(tmp_path, kit, GATES)
    assert row["capm_um2"] == 0
    assert row["capacitor_box_um2"] == 0


@pytest.mark.parametrize(
    "area, expected",
    [(499_999, 0), (500_000, 1), (1_499_999, 1), (1_500_000, 2), (2_500_000, 3)],
)
def test_half_a_square_micron_rounds_up(area, expected):
    assert areas.whole(area, 0.001) == expected


# FAILURES


def one_error(status, lines, errors):
    assert status != 0
    assert lines == []
    assert len(errors) == 1
    assert errors[0].startswith("block_areas: ")
    return errors[0]


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_missing_gds(kit, tmp_path, capsys):
    error = one_error(*run(capsys, "--kit", kit, tmp_path / "absent.gds"))
    assert error == f"block_areas: {tmp_path / 'absent.gds'}: no such GDS"


@pytest.mark.parametrize("kit", KIT_NAMES)
@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_unreadable_gds(kit, damage, tmp_path, capsys):
    gds = block(tmp_path, kit)
    data = gds.read_bytes()
    gds.write_bytes(b"not a stream\n" * 8 if damage == "garbled" else data[: len(data) // 2])
    error = one_error(*run(capsys, "--kit", kit, gds))
    assert error.startswith(f"block_areas: {gds}: cannot read GDS (")


@pytest.mark.parametrize("kit", KIT_NAMES)
@pytest.mark.parametrize("cells", [(), ("block", "spare")], ids=["none", "two"])
def test_top_cells_other_than_one(kit, cells, tmp_path, capsys):
    gds = write_gds(tmp_path / "tops.gds", kit, cells=cells)
    error = one_error(*run(capsys, "--kit", kit, gds))
    assert error == f"block_areas: {gds}: holds {len(cells)} top cells, not one"


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_cell_without_shapes(kit, tmp_path, capsys):
    gds = write_gds(tmp_path / "bare.gds", kit)
    error = one_error(*run(capsys, "--kit", kit, gds))
    assert error == f"block_areas: {gds}: cell block has no shapes"


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_one_failing_gds_leaves_no_table(kit, tmp_path, capsys):
    good = block(tmp_path, kit)
    missing = tmp_path / "absent.gds"
    for order in ([good, missing], [missing, good]):
        error = one_error(*run(capsys, "--kit", kit, *order))
        assert error == f"block_areas: {missing}: no such GDS"


def test_unknown_kit(tmp_path, capsys):
    gds = block(tmp_path, "sky130")
    error = one_error(*run(capsys, "--kit", "nokit", gds))
    assert error == f"block_areas: no kit nokit in {KITS}"


def kit_without(tmp_path, kit, role):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / kit, kits / kit)
    path = kits / kit / "layers.toml"
    tables = re.split(r"(?m)^(?=\[)", path.read_text())
    kept = [table for table in tables if not table.startswith(f"[{role}]\n")]
    assert len(kept) == len(tables) - 1
    path.write_text("".join(kept))
    return kits


@pytest.mark.parametrize("kit", KIT_NAMES)
@pytest.mark.parametrize("role", ["poly", "diff", "tap", "capm"])
def test_layers_without_a_role(kit, role, tmp_path, capsys):
    kits = kit_without(tmp_path, kit, role)
    gds = block(tmp_path, kit)
    error = one_error(*run(capsys, "--kit", kit, "--kits", kits, gds))
    assert error == f"block_areas: {kits / kit / 'layers.toml'} has no gds layer for the role {role}"


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_role_with_a_bad_layer_number(kit, tmp_path, capsys):
    kits = kit_without(tmp_path, kit, "capm")
    with open(kits / kit / "layers.toml", "a") as file:
        file.write("\n[capm]\ngds = [89]\n")
    gds = block(tmp_path, kit)
    error = one_error(*run(capsys, "--kit", kit, "--kits", kits, gds))
    assert error == f"block_areas: {kits / kit / 'layers.toml'}: role capm has gds = [89], not [layer, datatype]"


@pytest.mark.parametrize("kit", KIT_NAMES)
@pytest.mark.parametrize("name", ["layers.toml", "checks.toml"])
def test_garbled_kit_file(kit, name, tmp_path, capsys):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / kit, kits / kit)
    (kits / kit / name).write_text("[gate\npoly = poly\n")
    gds = block(tmp_path, kit)
    error = one_error(*run(capsys, "--kit", kit, "--kits", kits, gds))
    assert error.startswith(f"block_areas: {kits / kit / name} is not valid TOML (")


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_checks_without_gate_roles(kit, tmp_path, capsys):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / kit, kits / kit)
    (kits / kit / "checks.toml").write_text('[gate]\npoly = "poly"\n')
    gds = block(tmp_path, kit)
    error = one_error(*run(capsys, "--kit", kit, "--kits", kits, gds))
    assert error == f"block_areas: {kits / kit / 'checks.toml'} has no gate.poly and gate.diffusion"
