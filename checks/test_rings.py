import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "rings.py"
CASES = ROOT / "tests" / "cases" / "rings"
KITS = ROOT / "kits"
KIT_NAMES = ["sky130", "sg13g2"]


def load(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def layer_numbers(kit):
    layers = load(KITS / kit / "layers.toml")
    drawn = {key: tuple(entry["gds"]) for key, entry in layers.items() if "gds" in entry}
    labels = {key: tuple(entry["label"]) for key, entry in layers.items() if "label" in entry}
    names = {key: tuple(entry.get("text", entry["label"])) for key, entry in layers.items() if "label" in entry}
    return layers, drawn, labels, names


def sources(case):
    for part in case.get("parts", []):
        if isinstance(part, str):
            yield load(CASES / "parts" / f"{part}.toml"), db.DVector()
        else:
            yield load(CASES / "parts" / f"{part['part']}.toml"), db.DVector(*part["at"])
    yield case, db.DVector()


def write_case(case, gds, kit):
    roles, drawn, label_layers, name_layers = layer_numbers(kit)
    shapes = {}
    labels = []
    for source, shift in sources(case):
        for shape in source.get("shape", []):
            for key in shape["layers"]:
                for box in shape["boxes"]:
                    moved = db.DBox(*box).moved(shift)
                    shapes.setdefault(key, db.Region()).insert(moved.to_itype(0.001))
        for label in source.get("label", []):
            x, y = label["at"]
            labels.append({**label, "at": [x + shift.x, y + shift.y]})
    for cut in case.get("cut", []):
        for key in cut["layers"]:
            shapes[key] = shapes.get(key, db.Region()) - db.Region(db.DBox(*cut["box"]).to_itype(0.001))
    labels = [label for label in labels if label["text"] not in case.get("drop_labels", [])]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])
    cell = top
    if "place" in case:
        cell = layout.create_cell(f"{case['cell']}_part")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*case["place"]))))
    for key, region in shapes.items():
        assert key in roles, f"{key} is no layer role of {kit}"
        # a role with no gds entry is not drawn on this kit
        if key in drawn:
            cell.shapes(layout.layer(*drawn[key])).insert(region)
    for label in labels:
        text = db.DText(label["text"], db.DTrans(db.DVector(*label["at"])))
        purposes = name_layers if label["text"] in case.get("names", []) else label_layers
        cell.shapes(layout.layer(*purposes[label["layer"]])).insert(text)
    layout.write(str(gds))


def run(*args):
    result = subprocess.run(
        [sys.executable, str(CHECK), *map(str, args)],
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result.returncode, result.stdout.splitlines()


# CASES

CASE_FILES = sorted(CASES.glob("*.toml"))


def verdict(case, kit):
    expected = {key: case[key] for key in ("exit", "expect", "match", "absent") if key in case}
    expected.update(case.get("kit", {}).get(kit, {}))
    return expected


def test_every_case_is_collected():
    names = {path.stem for path in CASE_FILES}
    required = {"clean", "ring_segment", "contact_row", "right_dummy", "no_ring", "unlabelled_dummy", "li_gap", "met1_gap"}
    required |= {"diffusion_apart", "diffusion_abutting", "diffusion_beside", "diffusion_beside_gap"}
    required |= {"diffusion_in_gap"}
    required |= {"island", "island_gap", "island_strip_short", "island_strip_licon", "island_strip_met1"}
    required |= {"island_across_strip", "island_groups", "island_groups_left", "island_groups_right"}
    required |= {"island_singles", "island_capacitor", "island_capacitor_net", "capacitor_outside"}
    assert required <= names


def test_every_kit_table_names_a_kit():
    for path in CASE_FILES:
        assert set(load(path).get("kit", {})) <= set(KIT_NAMES), path.name


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
@pytest.mark.parametrize("kit", KIT_NAMES)
def test_case(kit, path, tmp_path):
    case = load(path)
    expected = verdict(case, kit)
    gds = tmp_path / f"{case['cell']}.gds"
    write_case(case, gds, kit)
    code, lines = run("--kit", kit, gds)
    assert code == expected["exit"], lines
    for line in expected.get("expect", []):
        assert line in lines
    for pattern in expected.get("match", []):
        assert any(re.fullmatch(pattern, line) for line in lines), lines
    for text in expected.get("absent", []):
        assert not any(text in line for line in lines), lines
    if expected["exit"] == 0:
        assert len(lines) == 1


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_one_failing_cell_fails_the_run(kit, tmp_path):
    clean = tmp_path / "clean.gds"
    broken = tmp_path / "segment.gds"
    write_case(load(CASES / "clean.toml"), clean, kit)
    write_case(load(CASES / "ring_segment.toml"), broken, kit)
    for order in ([clean, broken], [broken, clean]):
        code, lines = run("--kit", kit, *order)
        assert code == 1
        assert "rings: rings_clean: ok (1 rings, 1 matched rows)" in lines
        assert any(line.startswith("rings: rings_segment: ") and "gap in tap" in line for line in lines)


# INPUTS


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_missing_gds(kit, tmp_path):
    code, lines = run("--kit", kit, tmp_path / "absent.gds")
    assert code != 0
    assert lines == [f"rings: {tmp_path / 'absent.gds'}: no such GDS"]


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_garbled_gds(kit, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, lines = run("--kit", kit, gds)
    assert code != 0
    assert len(lines) == 1
    assert lines[0].startswith(f"rings: {gds}: cannot read GDS")


def test_unknown_kit(tmp_path):
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, "sky130")
    code, lines = run("--kit", "nokit", gds)
    assert code != 0
    assert lines == [f"rings: no kit nokit in {KITS}"]


def kit_copy(tmp_path, kit, guarded):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / kit, kits / kit)
    roles = (kits / kit / "checks.toml").read_text()
    head, guarded_table = roles.split("[guarded]")
    guarded_table = re.sub(r"(?m)^layers = .*$", f"layers = {guarded!r}".replace("'", '"'), guarded_table)
    roles = head + "[guarded]" + guarded_table
    (kits / kit / "checks.toml").write_text(roles)
    return kits


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_guarded_layer_missing_from_the_kit(kit, tmp_path):
    kits = kit_copy(tmp_path, kit, ["nolayer"])
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)
    code, lines = run("--kit", kit, "--kits", kits, gds)
    assert code != 0
    layers = kits / kit / "layers.toml"
    assert lines == [f"rings: {layers} has no layer nolayer, named as guarded layer in checks.toml"]


def test_guarded_layer_not_drawn_on_the_kit(tmp_path):
    kits = kit_copy(tmp_path, "sg13g2", ["nsdm"])
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, "sg13g2")
    code, lines = run("--kit", "sg13g2", "--kits", kits, gds)
    assert code != 0
    layers = kits / "sg13g2" / "layers.toml"
    assert lines == [f"rings: {layers}: layer nsdm has no gds entry, needed as guarded layer"]


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_garbled_kit_file(kit, tmp_path):
    kits = kit_copy(tmp_path, kit, [])
    (kits / kit / "checks.toml").write_text("[ring\nconductors = tap\n")
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)
    code, lines = run("--kit", kit, "--kits", kits, gds)
    assert code != 0
    assert len(lines) == 1
    assert lines[0].startswith(f"rings: {kits / kit / 'checks.toml'} is not valid TOML")


@pytest.mark.parametrize("guarded", ["capm", "polyres"])
@pytest.mark.parametrize("where, passes", [((6, 6.5), True), ((13, 6.5), False)])
@pytest.mark.parametrize("kit", KIT_NAMES)
def test_guarded_layer_shape(tmp_path, kit, guarded, where, passes):
    kits = kit_copy(tmp_path, kit, [guarded])
    x, y = where
    gds = tmp_path / "guarded.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)

    _, drawn, _, _ = layer_numbers(kit)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*drawn[guarded])).insert(db.DBox(x, y, x + 0.5, y + 0.5))
    layout.write(str(gds))

    code, lines = run("--kit", kit, "--kits", kits, gds)
    if passes:
        assert (code, lines) == (0, ["rings: rings_clean: ok (1 rings, 1 matched rows)"])
    else:
        assert code == 1
        box = f"({x:.3f}, {y:.3f}) to ({x + 0.5:.3f}, {y + 0.5:.3f})"
        assert lines == [f"rings: rings_clean: device at {box} lies in no guard ring"]


def kit_edit(tmp_path, kit, name, old, new):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / kit, kits / kit)
    path = kits / kit / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return kits


def member_space_table(kit):
    text = (KITS / kit / "rules.toml").read_text()
    return re.search(r"(?ms)^\[member_space\]\n.*?(?=^\[|\Z)", text).group(0)


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_member_space_missing_from_the_kit(kit, tmp_path):
    kits = kit_edit(tmp_path, kit, "rules.toml", member_space_table(kit), "")
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)
    code, lines = run("--kit", kit, "--kits", kits, gds)
    assert code != 0
    assert lines == [f"rings: {kits / kit / 'rules.toml'} has no member_space.value"]


@pytest.mark.parametrize("value", ['"wide"', "0.0", "-2.0"])
@pytest.mark.parametrize("kit", KIT_NAMES)
def test_member_space_garbled(kit, value, tmp_path):
    kits = kit_edit(tmp_path, kit, "rules.toml", "[member_space]\nvalue = 2.0", f"[member_space]\nvalue = {value}")
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)
    code, lines = run("--kit", kit, "--kits", kits, gds)
    assert code != 0
    shown = repr(tomllib.loads(f"value = {value}")["value"])
    assert lines == [f"rings: {kits / kit / 'rules.toml'}: member_space.value is {shown}, not a positive length in um"]


CAPACITOR_LINES = [("layer", 'layer = "capm"\n'), ("plate", 'plate = "met3"\n'), ("ground", 'ground = "VSS"\n')]


@pytest.mark.parametrize("key, line", CAPACITOR_LINES)
@pytest.mark.parametrize("kit", KIT_NAMES)
def test_capacitor_entry_missing_from_the_kit(kit, key, line, tmp_path):
    kits = kit_edit(tmp_path, kit, "checks.toml", line, "")
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)
    code, lines = run("--kit", kit, "--kits", kits, gds)
    assert code != 0
    assert lines == [f"rings: {kits / kit / 'checks.toml'} has no capacitor.{key}"]


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_plate_outside_the_nets(kit, tmp_path):
    kits = kit_edit(tmp_path, kit, "checks.toml", 'plate = "met3"', 'plate = "met4"')
    gds = tmp_path / "clean.gds"
    write_case(load(CASES / "clean.toml"), gds, kit)
    code, lines = run("--kit", kit, "--kits", kits, gds)
    assert code != 0
    checks = kits / kit / "checks.toml"
    reason = "is not one of nets.conductors, so its net is not extracted"
    assert lines == [f"rings: {checks}: capacitor.plate met4 {reason}"]


@pytest.mark.parametrize("kit", KIT_NAMES)
def test_ground_given_on_the_command_line(kit, tmp_path):
    plate_on_out = tmp_path / "net.gds"
    plate_on_vss = tmp_path / "vss.gds"
    write_case(load(CASES / "island_capacitor_net.toml"), plate_on_out, kit)
    write_case(load(CASES / "island_capacitor.toml"), plate_on_vss, kit)
    code, lines = run("--kit", kit, "--ground", "OUT", plate_on_out, plate_on_vss)
    assert code == 1
    assert lines == [
        "rings: rings_island_capacitor_net: ok (1 rings, 1 matched rows)",
        "rings: rings_island_capacitor: capacitor at (3.000, 3.000) to (21.000, 20.000) over an island"
        " has its lower plate on VSS, not OUT",
    ]
