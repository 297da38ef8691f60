import shutil
from pathlib import Path

import pytest

import association_study as study
from association_study import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "association_study"
KITS = ROOT / "kits"
SIGNOFF = ROOT / "signoff"


def run(capsys, *argv):
    status = study.main(list(argv))
    return status, capsys.readouterr().out.strip().splitlines()


def copy_kit(tmp_path, name, drop=None):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / name, kits / name)
    if drop:
        (kits / name / drop).unlink()
    return kits


# PARSING


def test_good_output_parses():
    values = study.parse_results((CASES / "good.out").read_text(), 3, "tt")
    assert values == [(11.6688, 10.8511), (5.68596, 9.71189), (0.830171, -9.17601)]


def test_garbled_line_fails():
    with pytest.raises(StudyError, match="unparsed result line 'assoc 1 5.68596 9.7x189'"):
        study.parse_results((CASES / "garbled.out").read_text(), 3, "tt")


def test_missing_line_fails():
    with pytest.raises(StudyError, match="no result line for index 2"):
        study.parse_results((CASES / "missing.out").read_text(), 3, "tt")


@pytest.mark.parametrize(
    "line, message",
    [
        ("assoc 0 1.5", "unparsed"),
        ("assoc 0 1.5 2.5 3.5", "unparsed"),
        ("assoc 0 nan 2.5", "not a finite number"),
        ("assoc 0 1.5 -inf", "not a finite number"),
        ("assoc 3 1.5 2.5", "beyond"),
    ],
)
def test_bad_line_fails(line, message):
    with pytest.raises(StudyError, match=message):
        study.parse_results(f"{line}\n", 1, "tt")


def test_repeated_line_fails():
    with pytest.raises(StudyError, match="given twice"):
        study.parse_results("assoc 0 1 2\nassoc 0 1 2\n", 1, "tt")


def test_no_output_fails():
    with pytest.raises(StudyError, match="no result line for index 0, 1"):
        study.parse_results("Error: incomplete or empty netlist\n", 2, "tt")


# PICKING


@pytest.mark.parametrize("over", [5.01, -5.01])
def test_first_holding_just_over_then_just_under(over):
    assert study.first_holding([0.5, 0.6], [over, 4.99], 5) == 0.6
    assert study.holding_onwards([0.5, 0.6], [over, 4.99], 5) == 0.6


@pytest.mark.parametrize("over", [5.01, -5.01])
def test_first_holding_just_under_then_just_over(over):
    assert study.first_holding([0.5, 0.6], [-4.99, over], 5) == 0.5
    assert study.holding_onwards([0.5, 0.6], [-4.99, over], 5) is None


def test_limit_itself_holds():
    assert study.first_holding([1.0], [5.0], 5) == 1.0


def test_holding_onwards_skips_a_failing_middle():
    lengths = [0.6, 1.0, 2.0, 3.0, 4.0]
    worsts = [4.0, 4.5, 5.2, 3.0, 2.0]
    assert study.first_holding(lengths, worsts, 5) == 0.6
    assert study.holding_onwards(lengths, worsts, 5) == 3.0


@pytest.mark.parametrize("values", [[4.9, -5.1], [-5.1, 4.9]])
def test_worst_takes_the_larger_magnitude_below(values):
    assert study.worst(values) == -5.1


@pytest.mark.parametrize("values", [[-4.9, 5.1], [5.1, -4.9]])
def test_worst_takes_the_larger_magnitude_above(values):
    assert study.worst(values) == 5.1


# KIT DATA


def test_corners_from_limits_file():
    corners = study.read_corners(CASES / "limits.toml")
    assert corners == [study.Corner("cold", "ss", 2.9, -20.0), study.Corner("hot", "ff", 3.7, 110.0)]
    assert study.read_limit(CASES / "limits.toml") == 4.0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_corners_of_each_kit(kit):
    corners = study.read_corners(SIGNOFF / f"primitives_{kit}.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt", "tt", 3.3, 27.0),
        ("ss_cold", "ss", 3.0, -40.0),
        ("ff_hot", "ff", 3.6, 85.0),
    ]


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(StudyError, match="has no \\[\\[corner\\]\\]"):
        study.read_corners(path)


def test_unknown_kit_fails(capsys, tmp_path):
    status, lines = run(capsys, "--kit", "nokit", "--out", str(tmp_path / "run"))
    assert status != 0
    assert lines == [f"association_study: no kit nokit in {KITS}"]


@pytest.mark.parametrize("drop", ["simulation.toml", "devices.toml", "rules.toml"])
def test_missing_kit_file_fails(capsys, tmp_path, drop):
    kits = copy_kit(tmp_path, "sg13g2", drop)
    status, lines = run(capsys, "--kit", "sg13g2", "--kits", str(kits), "--out", str(tmp_path / "run"))
    assert status != 0
    assert lines == [f"association_study: {kits / 'sg13g2' / drop} is missing"]


def test_missing_osdi_fails(tmp_path):
    kits = copy_kit(tmp_path, "sg13g2")
    path = kits / "sg13g2" / "simulation.toml"
    path.write_text(path.read_text().replace("psp103.osdi", "nomodel.osdi"))
    with pytest.raises(StudyError, match="nomodel.osdi .* is missing"):
        study.load_kit("sg13g2", kits, SIGNOFF)


def test_unset_variable_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="variable is not set"):
        study.load_kit("sky130", KITS, SIGNOFF)


def test_bias_from_the_bench():
    assert study.read_bias(ROOT / "benches" / "assoc.sp") == [
        "Vdd vdd 0 {vdd}",
        "Ehalf half 0 vdd 0 0.5",
        "Vgn gn 0 1.45",
        "Vgp vdd gp 1.65",
    ]


def test_bench_without_gate_bias_fails(tmp_path):
    bench = tmp_path / "assoc.sp"
    bench.write_text("title\nVdd vdd 0 {vdd}\nEhalf half 0 vdd 0 0.5\nVgp vdd gp 1.65\n.end\n")
    with pytest.raises(StudyError, match="has no vgn source"):
        study.read_bias(bench)


# DECKS


def test_sky130_deck_writes_plain_um():
    kit = study.load_kit("sky130", KITS, SIGNOFF)
    bias = study.read_bias(ROOT / "benches" / "assoc.sp")
    deck = study.write_deck(kit, kit.corners[1], bias, 0.42, [8.0])
    assert f".lib {kit.library} ss" in deck
    assert "XNa0 ns0a gn ns0m 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8" in deck
    assert "XPe0 pe0 gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16" in deck
    assert study.write_spiceinit(kit.osdi) == "set num_threads=1\n"


def test_sg13g2_deck_writes_micrometres():
    kit = study.load_kit("sg13g2", KITS, SIGNOFF)
    bias = study.read_bias(ROOT / "benches" / "assoc.sp")
    deck = study.write_deck(kit, kit.corners[2], bias, 0.3, [0.6])
    assert f".lib {kit.library} mos_ff" in deck
    assert ".temp 85" in deck and ".param vdd=3.6" in deck
    assert "XNe0 ne0 gn 0 0 sg13_hv_nmos w=0.3u l=1.2u" in deck
    assert "XPb0 ps0m gp vdd vdd sg13_hv_pmos w=0.3u l=0.6u" in deck
    spiceinit = study.write_spiceinit(kit.osdi)
    assert spiceinit.startswith("set num_threads=1\n")
    assert spiceinit.count("osdi ") == 2


# REFUSALS


@pytest.mark.parametrize(
    "option, message",
    [
        (["--width", "0.29"], "W 0.29 um is under gate_width_min 0.3 um"),
        (["--lengths", "0.44", "1"], "unit L 0.44 um is under gate_length_min 0.45 um"),
    ],
)
def test_size_under_the_kit_minimum_fails(capsys, tmp_path, option, message):
    status, lines = run(capsys, "--kit", "sg13g2", "--out", str(tmp_path / "run"), *option)
    assert status != 0
    assert lines == [f"association_study: {message} of sg13g2"]


def test_full_folder_fails(capsys, tmp_path):
    (tmp_path / "old.log").write_text("")
    status, lines = run(capsys, "--kit", "sg13g2", "--out", str(tmp_path))
    assert status != 0
    assert lines == [f"association_study: {tmp_path} is not empty, give a fresh folder for each run"]


def test_source_tree_folder_fails(capsys):
    status, lines = run(capsys, "--kit", "sg13g2", "--out", str(ROOT / "measure" / "run"))
    assert status != 0
    folder = ROOT / "measure" / "run"
    assert lines == [f"association_study: {folder} is in the source tree, give a folder outside it or under build/"]
    assert not (ROOT / "measure" / "run").exists()


def test_missing_ngspice_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, lines = run(capsys, "--kit", "sg13g2", "--out", str(tmp_path / "run"))
    assert status != 0
    assert lines == ["association_study: ngspice is not on PATH"]


# NGSPICE


def test_failed_simulation_fails(capsys, tmp_path):
    kits = copy_kit(tmp_path, "sg13g2")
    path = kits / "sg13g2" / "simulation.toml"
    path.write_text(path.read_text().replace('"mos_{process}"', '"nosection_{process}"'))
    out = tmp_path / "run"
    status, lines = run(capsys, "--kit", "sg13g2", "--kits", str(kits), "--out", str(out), "--lengths", "1")
    assert status != 0
    assert len(lines) == 1
    assert lines[0].startswith("association_study: tt: ngspice exited with")


def test_sg13g2_at_one_length(capsys, tmp_path):
    out = tmp_path / "run"
    status, lines = run(capsys, "--kit", "sg13g2", "--width", "0.3", "--lengths", "0.6", "--out", str(out))
    assert status == 0
    assert "| NMOS | sg13_hv_nmos | 0.6 | 0.6 | 0.6 |" in lines
    assert "| PMOS | sg13_hv_pmos | none | none | 3 |" in lines
    assert sorted(path.name for path in out.iterdir()) == [
        ".spiceinit", "ff_hot.log", "ff_hot.sp", "ss_cold.log", "ss_cold.sp", "tt.log", "tt.sp",
    ]


def test_sky130_at_one_length(capsys, tmp_path):
    status, lines = run(capsys, "--kit", "sky130", "--width", "0.42", "--lengths", "8", "--out", str(tmp_path / "run"))
    assert status == 0
    assert "| NMOS | sky130_fd_pr__nfet_g5v0d10v5 | 8 | 8 | not set |" in lines
    assert "| PMOS | sky130_fd_pr__pfet_g5v0d10v5 | 8 | 8 | not set |" in lines
