import shutil
from pathlib import Path

import pytest

import association_study as study
import sizing_check as check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing_check"
KITS = ROOT / "kits"
NAMES = ["pair_id", "pair_gm", "mirror_sigma"]


def run(capsys, tmp_path, kit, sizing=None, pending=None, *argv):
    if pending is None:
        pending = tmp_path / "pending"
        pending.write_text("miss:*    a listed miss of the project's own checks or tests\n")
    sizing = CASES / kit if sizing is None else sizing
    status = check.main(
        ["--kit", kit, "--sizing", str(sizing), "--run", str(tmp_path / "run"), "--pending", str(pending), *argv]
    )
    return status, capsys.readouterr().out.strip().splitlines()


def copy_case(tmp_path, kit):
    folder = tmp_path / "sizing"
    shutil.copytree(CASES / kit, folder)
    return folder


def edit(folder, old, new):
    path = folder / "sizing.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def fixture_sizing():
    return check.read_sizing(CASES / "sky130")


def simulated(scale):
    sizing = fixture_sizing()
    pair = sizing.pair
    mirror = sizing.mirror
    drawn = mirror["output_units"] / mirror["input_units"] * mirror["input_current_a"]
    spread = scale.get("mirror_sigma", 1.0) * mirror["sigma_ratio_pct"] / 100
    currents = [drawn * (1 + spread), drawn * (1 - spread)] * 20
    correction = (len(currents) - 1) / len(currents)
    currents = [drawn + (current - drawn) * correction**0.5 for current in currents]
    comparisons = check.compare(
        sizing, pair["id_a"] * scale.get("pair_id", 1.0), pair["gm_s"] * scale.get("pair_gm", 1.0), currents
    )
    return comparisons


# COMPARISON


def test_unscaled_values_meet_every_comparison():
    comparisons = simulated({})
    assert [comparison.name for comparison in comparisons] == NAMES
    for comparison in comparisons:
        assert comparison.simulated == pytest.approx(comparison.predicted, rel=1e-9)
    lines, passed = check.judge("sky130", comparisons, set(), "pending")
    assert passed


@pytest.mark.parametrize("name", ["pair_id", "pair_gm"])
@pytest.mark.parametrize("scale, expected", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)])
def test_operating_point_limit(name, scale, expected):
    comparisons = simulated({name: scale})
    assert [check.met(c.predicted, c.simulated, c.limit) for c in comparisons] == [
        expected if c.name == name else True for c in comparisons
    ]
    lines, passed = check.judge("sky130", comparisons, set(), "pending")
    assert passed == expected


@pytest.mark.parametrize("scale, expected", [(1.2999, True), (0.7001, True), (1.3001, False), (0.6999, False)])
def test_mirror_sigma_limit(scale, expected):
    comparisons = simulated({"mirror_sigma": scale})
    sigma = comparisons[2]
    assert sigma.simulated / sigma.predicted == pytest.approx(scale, rel=1e-9)
    assert check.met(sigma.predicted, sigma.simulated, sigma.limit) == expected
    assert check.judge("sky130", comparisons, set(), "pending")[1] == expected


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_misses_all_three(factor):
    comparisons = simulated({name: factor for name in NAMES})
    lines, passed = check.judge("sky130", comparisons, set(), "pending")
    assert not passed
    assert all(line.endswith(" missed") for line in lines)


def test_mirror_sigma_is_the_sample_deviation_in_percent():
    mirror = {"input_units": 20, "output_units": 1, "input_current_a": 1e-6}
    currents = [0.99 * 5e-8, 1.01 * 5e-8]
    assert check.mirror_sigma_pct(currents, mirror) == pytest.approx(100 * 0.02 / 2**0.5)


def test_report_line():
    comparison = check.Comparison("pair_gm", 2.01e-6, 1.95e-6, 0.10, "S")
    assert check.report_line("sky130", comparison, "met") == (
        "sizing_check sky130 pair_gm: predicted 2.01e-06 S, ngspice 1.95e-06 S, -3.0 % (limit 10 %) met"
    )
    comparison = check.Comparison("mirror_sigma", 1.1, 1.2, 0.30, "%", " over 40 samples")
    assert check.report_line("sg13g2", comparison, "met") == (
        "sizing_check sg13g2 mirror_sigma: predicted 1.10 %, ngspice 1.20 % over 40 samples, +9.1 % (limit 30 %) met"
    )


# PENDING


@pytest.mark.parametrize("name", NAMES)
def test_listed_miss_does_not_fail(name):
    comparisons = simulated({name: 2.0})
    lines, passed = check.judge("sky130", comparisons, {f"miss:sizing_sky130_{name}"}, "signoff/pending")
    assert passed
    position = NAMES.index(name)
    assert lines[position].endswith(" missed, listed in signoff/pending")


@pytest.mark.parametrize("row", ["miss:sizing_sg13g2_pair_gm", "miss:*", "miss:sizing_sky130"])
def test_other_rows_do_not_list_a_miss(row):
    comparisons = simulated({"pair_gm": 2.0})
    lines, passed = check.judge("sky130", comparisons, {row}, "signoff/pending")
    assert not passed
    assert lines[1].endswith(" missed")


@pytest.mark.parametrize("name", NAMES)
def test_stale_row_fails(name):
    comparisons = simulated({})
    lines, passed = check.judge("sky130", comparisons, {f"miss:sizing_sky130_{name}"}, "signoff/pending")
    assert not passed
    position = NAMES.index(name)
    assert lines[position].endswith(
        f" met, but signoff/pending still lists miss:sizing_sky130_{name}, remove the row"
    )


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nmiss:*     any miss\nmiss:sizing_sky130_pair_gm   gm 12 % low\n")
    assert check.read_pending(path) == {"miss:*", "miss:sizing_sky130_pair_gm"}


# DECKS


def test_pmos_decks():
    sizing = fixture_sizing()
    models = study.read_models(KITS / "sky130" / "simulation.toml")
    deck = check.write_pair_deck(sizing, models, "tt", Path("/cases/size_pair_unit.spice"))
    assert f".lib {models.library} tt\n" in deck
    assert "Vdd vdd 0 3.3\n" in deck
    assert "Vgmid vdd gmid 0.9\nVdmid vdd dmid 1.65\nXmid dmid gmid vdd vdd size_pair_unit\n" in deck
    assert "Vgup vdd gup 0.901\n" in deck and "Vgdown vdd gdown 0.899\n" in deck

    last = check.DECKS - 1
    deck = check.write_mirror_deck(sizing, models, "tt_mm", Path("/cases/size_output_mirror.spice"), last)
    assert f".lib {models.library} tt_mm\n" in deck
    assert f".option seed={check.SEED + last}\n" in deck
    assert deck.count(" size_output_mirror\n") == check.SAMPLES // check.DECKS
    assert f'echo "mirror_{last} 0 $&out30"' in deck
    assert "Iin39 in39 0 1e-06\nX39 in39 out39 cas39 vdd vdd size_output_mirror\n" in deck
    assert "Bcas39 cas39 0 V = V(in39) - 0.3\nEout39 force39 0 in39 0 1\nVsense39 out39 force39 0\n" in deck
    assert " m=" not in deck


def test_nmos_decks():
    sizing = fixture_sizing()
    sizing.pair["kind"] = "nmos"
    sizing.mirror["kind"] = "nmos"
    models = study.read_models(KITS / "sg13g2" / "simulation.toml")
    deck = check.write_pair_deck(sizing, models, "mos_tt", Path("/cases/size_pair_unit.spice"))
    assert "Vgmid gmid 0 0.9\nVdmid dmid 0 1.65\nXmid dmid gmid 0 0 size_pair_unit\n" in deck

    deck = check.write_mirror_deck(sizing, models, "mos_tt_mismatch", Path("/cases/size_output_mirror.spice"))
    assert "Iin0 vdd in0 1e-06\nX0 in0 out0 cas0 0 0 size_output_mirror\n" in deck
    assert "Bcas0 cas0 0 V = V(in0) + 0.3\nEout0 force0 0 in0 0 1\nVsense0 force0 out0 0\n" in deck

    sizing.mirror["cascode"] = False
    deck = check.write_mirror_deck(sizing, models, "mos_tt_mismatch", Path("/cases/size_output_mirror.spice"))
    assert "X0 in0 out0 0 0 size_output_mirror\n" in deck
    assert "Bcas" not in deck


# REFUSALS


def test_unknown_kit_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "nokit", CASES / "sky130")
    assert status == 1
    assert lines == [f"sizing_check: no kit nokit in {KITS}"]


def test_missing_sizing_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "sky130", tmp_path)
    assert status == 1
    assert lines == [f"sizing_check: {tmp_path / 'sizing.toml'} is missing"]


def test_garbled_sizing_fails(capsys, tmp_path):
    folder = copy_case(tmp_path, "sky130")
    edit(folder, "id_a = 1.95e-7", "id_a = 1.95e-7 A")
    status, lines = run(capsys, tmp_path, "sky130", folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"sizing_check: {folder / 'sizing.toml'} is not valid TOML")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("gm_s = 4.15e-6\n", "", "has no pair_device.gm_s"),
        ("sigma_ratio_pct = 4.8\n", "", "has no output_mirror.sigma_ratio_pct"),
        ("vdd = 3.3\n", "", "has no vdd"),
        ("[output_mirror]", "[mirror]", "has no output_mirror"),
        ("vdd = 3.3\n\n[pair_device]", "vdd = 3.3\npair_device = 3\n\n[pair_old]", ": pair_device is not a table"),
        ('kit = "sky130"', "kit = 130", ": kit is not a string"),
        ("vdd = 3.3", "vdd = -3.3", ": vdd is -3.3, not above zero"),
        ("cascode = true", 'cascode = "yes"', ": output_mirror.cascode is not true or false"),
        ("fingers = 4", "fingers = 4.5", ": pair_device.fingers is not a whole number"),
        ("id_a = 1.95e-7", 'id_a = "1.95e-7"', ": pair_device.id_a is not a number"),
        ("gm_s = 4.15e-6", "gm_s = 0.0", ": pair_device.gm_s is 0, not above zero"),
        ("input_units = 1", "input_units = 0", ": output_mirror.input_units is 0, not above zero"),
        ('kind = "pmos"', 'kind = "npn"', ": pair_device.kind is npn, not nmos or pmos"),
    ],
)
def test_bad_sizing_fails(capsys, tmp_path, old, new, message):
    folder = copy_case(tmp_path, "sky130")
    edit(folder, old, new)
    status, lines = run(capsys, tmp_path, "sky130", folder)
    assert status == 1
    assert lines == [f"sizing_check: {folder / 'sizing.toml'}{'' if message.startswith(':') else ' '}{message}"]


def test_cold_corner_reads(tmp_path):
    folder = copy_case(tmp_path, "sky130")
    edit(folder, 'corner = "tt"\ntemp = 27.0\nvdd = 3.3', 'corner = "ss_cold"\ntemp = -40\nvdd = 3.0')
    sizing = check.read_sizing(folder)
    assert (sizing.corner, sizing.temp) == ("ss_cold", -40.0)
    assert check.find_corner(sizing, ROOT / "signoff").process == "ss"


@pytest.mark.parametrize("old, new", [("temp = 27.0", "temp = 28.0"), ("vdd = 3.3", "vdd = 3.0")])
def test_corner_unlike_the_limits_fails(tmp_path, old, new):
    folder = copy_case(tmp_path, "sky130")
    edit(folder, old, new)
    with pytest.raises(check.StudyError, match="where .*potentiostat_sky130.limits.toml gives 27 C and 3.3 V"):
        check.find_corner(check.read_sizing(folder), ROOT / "signoff")


def test_sizing_of_another_kit_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "sg13g2", CASES / "sky130")
    assert status == 1
    assert lines == [f"sizing_check: {CASES / 'sky130' / 'sizing.toml'} is for kit sky130, not sg13g2"]


def unknown_corner(folder):
    edit(folder, 'corner = "tt"', 'corner = "sf_warm"')
    limits = ROOT / "signoff" / "potentiostat_sky130.limits.toml"
    return f"corner sf_warm of {folder / 'sizing.toml'} is not a [[corner]] of {limits}"


def no_mirror_file(folder):
    path = folder / "spice" / "size_output_mirror.spice"
    path.unlink()
    return f"{path} is missing"


def no_pair_subckt(folder):
    path = folder / "spice" / "size_pair_unit.spice"
    path.write_text(path.read_text().replace("size_pair_unit", "mos_p_w4_l1_f4"))
    return f"{path} has no subckt size_pair_unit"


def cascode_flag_against_ports(folder):
    edit(folder, "cascode = true", "cascode = false")
    path = folder / "spice" / "size_output_mirror.spice"
    return f"{path}: subckt size_output_mirror has ports IN OUT VCAS S B, not IN OUT S B"


@pytest.mark.parametrize("spoil", [unknown_corner, no_mirror_file, no_pair_subckt, cascode_flag_against_ports])
def test_spoiled_case_fails(capsys, tmp_path, spoil):
    folder = copy_case(tmp_path, "sky130")
    message = spoil(folder)
    status, lines = run(capsys, tmp_path, "sky130", folder)
    assert status == 1
    assert lines == [f"sizing_check: {message}"]


def test_missing_mismatch_section_fails(capsys, tmp_path):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / "sky130", kits / "sky130")
    path = kits / "sky130" / "simulation.toml"
    path.write_text(path.read_text().replace('mismatch_section = "{process}_mm"\n', ""))
    status, lines = run(capsys, tmp_path, "sky130", None, None, "--kits", str(kits))
    assert status == 1
    assert lines == [f"sizing_check: {path} has no models.mismatch_section"]


def test_missing_pending_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "sky130", None, tmp_path / "nothing")
    assert status == 1
    assert lines == [f"sizing_check: {tmp_path / 'nothing'} is missing"]


def test_missing_ngspice_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, lines = run(capsys, tmp_path, "sg13g2")
    assert status == 1
    assert lines == ["sizing_check: ngspice is not on PATH"]


def test_full_run_folder_fails(capsys, tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.log").write_text("")
    status, lines = run(capsys, tmp_path, "sg13g2")
    assert status == 1
    assert lines == [f"sizing_check: {tmp_path / 'run'} is not empty, give a fresh folder for each run"]


# NGSPICE


def test_failed_simulation_fails(capsys, tmp_path):
    folder = copy_case(tmp_path, "sg13g2")
    path = folder / "spice" / "size_pair_unit.spice"
    path.write_text(path.read_text().replace("sg13_hv_nmos", "sg13_nomodel"))
    status, lines = run(capsys, tmp_path, "sg13g2", folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith("sizing_check: pair: ngspice exited with")


def test_unparsed_result_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "SAMPLES", 2)
    monkeypatch.setattr(check, "DECKS", 1)
    real = study.run_ngspice

    def garble(folder, stem, deck):
        output, log = real(folder, stem, deck)
        return output.replace("mirror_0 1 ", "mirror_0 1 x"), log

    monkeypatch.setattr(study, "run_ngspice", garble)
    status, lines = run(capsys, tmp_path, "sg13g2")
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith("sizing_check: mirror_0 (") and "unparsed result line 'mirror_0 1 x" in lines[0]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sg13g2_fixture_off_by_a_factor_of_two(capsys, tmp_path, factor):
    folder = copy_case(tmp_path, "sg13g2")
    edit(folder, "id_a = 6.3e-7", f"id_a = {6.3e-7 * factor:g}")
    edit(folder, "gm_s = 1.55e-5", f"gm_s = {1.55e-5 * factor:g}")
    edit(folder, "sigma_ratio_pct = 4.0", f"sigma_ratio_pct = {4.0 * factor:g}")
    status, lines = run(capsys, tmp_path, "sg13g2", folder)
    assert status == 1
    assert len(lines) == 3
    assert all(line.endswith(" missed") for line in lines)


FIXTURE_LINES = {
    "sky130": [
        "sizing_check sky130 pair_id: predicted 1.95e-07 A, ngspice 2.03e-07 A, +4.0 % (limit 10 %) met",
        "sizing_check sky130 pair_gm: predicted 4.15e-06 S, ngspice 3.99e-06 S, -3.8 % (limit 10 %) met",
        "sizing_check sky130 mirror_sigma: predicted 4.80 %, ngspice 5.19 % over 40 samples, +8.2 % (limit 30 %) met",
    ],
    "sg13g2": [
        "sizing_check sg13g2 pair_id: predicted 6.30e-07 A, ngspice 6.00e-07 A, -4.7 % (limit 10 %) met",
        "sizing_check sg13g2 pair_gm: predicted 1.55e-05 S, ngspice 1.62e-05 S, +4.3 % (limit 10 %) met",
        "sizing_check sg13g2 mirror_sigma: predicted 4.00 %, ngspice 3.72 % over 40 samples, -7.0 % (limit 30 %) met",
    ],
}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_fixture(capsys, tmp_path, kit):
    status, lines = run(capsys, tmp_path, kit)
    assert lines == FIXTURE_LINES[kit]
    assert status == 0

    out = tmp_path / "run"
    assert sorted(str(path.relative_to(out)) for path in out.rglob("*")) == [
        *[f"mirror_{k}{suffix}" for k in range(check.DECKS) for suffix in
          ["", "/.spiceinit", f"/mirror_{k}.log", f"/mirror_{k}.sp"]],
        "pair", "pair/.spiceinit", "pair/pair.log", "pair/pair.sp",
    ]
    osdi = study.read_models(KITS / kit / "simulation.toml").osdi
    assert len(osdi) == (2 if kit == "sg13g2" else 0)
    for stem in ["pair", *[f"mirror_{k}" for k in range(check.DECKS)]]:
        assert (out / stem / ".spiceinit").read_text() == study.write_spiceinit(osdi)
