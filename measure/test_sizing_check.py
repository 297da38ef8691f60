import shutil
from pathlib import Path

import pytest

import association_study as study
import sizing_check as check
from association_study import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing_check"
KITS = ROOT / "kits"
NAMES = ["pair_id", "pair_gm", "mirror_sigma", "discharge_sigma", "load_pole", "pair_vsd", "cascode_bias"]
SIGMAS = {"mirror_sigma": "output_mirror", "discharge_sigma": "discharge_mirror"}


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
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def fixture_sizing():
    return check.read_sizing(CASES / "sky130")


# Forty currents whose sample deviation is the predicted sigma times `scale`.
def mirror_currents(mirror, scale):
    drawn = mirror["output_units"] / mirror["input_units"] * mirror["input_current_a"]
    spread = scale * mirror["sigma_ratio_pct"] / 100
    currents = [drawn * (1 + spread), drawn * (1 - spread)] * 20
    correction = (len(currents) - 1) / len(currents)
    return [drawn + (current - drawn) * correction**0.5 for current in currents]


def simulated(scale):
    sizing = fixture_sizing()
    pair = sizing.pair
    headroom = sizing.headroom
    bias = sizing.cascode_bias
    currents = {
        section: mirror_currents(sizing.mirrors[section], scale.get(name, 1.0)) for name, section in SIGMAS.items()
    }
    result = check.Simulated(
        current=pair["id_a"] * scale.get("pair_id", 1.0),
        gm=pair["gm_s"] * scale.get("pair_gm", 1.0),
        currents=currents,
        pole_hz=sizing.load_pole["pole_hz"] * scale.get("load_pole", 1.0),
        headroom=check.Headroom(
            vsd=headroom["vsd_v"] * scale.get("pair_vsd", 1.0),
            vsg=headroom["pair_vsg_v"],
            vgs=headroom["load_vgs_v"],
        ),
        cascode_bias=check.CascodeBias(
            vsg=bias["diode_vsg_v"] * scale.get("diode_vsg", 1.0),
            vsd=bias["unit_vsd_v"] * scale.get("cascode_bias", 1.0),
        ),
    )
    return check.compare(sizing, result)


# COMPARISON


def test_unscaled_values_meet_every_comparison():
    comparisons = simulated({})
    assert [comparison.name for comparison in comparisons] == NAMES
    for comparison in comparisons + [comparisons[NAMES.index("cascode_bias")].side]:
        assert comparison.simulated == pytest.approx(comparison.predicted, rel=1e-9)
    lines, passed = check.judge("sky130", comparisons, set(), "pending")
    assert passed


def expect_only(comparisons, name, expected):
    assert [check.holds(c) for c in comparisons] == [
        expected if c.name == name else True for c in comparisons
    ]
    assert check.judge("sky130", comparisons, set(), "pending")[1] == expected


@pytest.mark.parametrize("name", ["pair_id", "pair_gm"])
@pytest.mark.parametrize("scale, expected", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)])
def test_operating_point_limit(name, scale, expected):
    expect_only(simulated({name: scale}), name, expected)


@pytest.mark.parametrize("name", ["mirror_sigma", "discharge_sigma"])
@pytest.mark.parametrize("scale, expected", [(1.2999, True), (0.7001, True), (1.3001, False), (0.6999, False)])
def test_mirror_sigma_limit(name, scale, expected):
    comparisons = simulated({name: scale})
    sigma = comparisons[NAMES.index(name)]
    assert sigma.simulated / sigma.predicted == pytest.approx(scale, rel=1e-9)
    expect_only(comparisons, name, expected)


@pytest.mark.parametrize("name", ["load_pole", "pair_vsd"])
@pytest.mark.parametrize("scale, expected", [(1.2999, True), (0.7001, True), (1.3001, False), (0.6999, False)])
def test_pole_and_headroom_limit(name, scale, expected):
    expect_only(simulated({name: scale}), name, expected)


@pytest.mark.parametrize("scale, expected", [(1.2999, True), (0.7001, True), (1.3001, False), (0.6999, False)])
def test_cascode_bias_unit_vsd_limit(scale, expected):
    expect_only(simulated({"cascode_bias": scale}), "cascode_bias", expected)


@pytest.mark.parametrize("scale, expected", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)])
def test_cascode_bias_diode_vsg_limit(scale, expected):
    comparisons = simulated({"diode_vsg": scale})
    bias = comparisons[NAMES.index("cascode_bias")]
    assert check.met(bias.predicted, bias.simulated, bias.limit)
    expect_only(comparisons, "cascode_bias", expected)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_diode_vsg_off_by_a_factor_of_two_misses(factor):
    expect_only(simulated({"diode_vsg": factor}), "cascode_bias", False)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_misses_every_comparison(factor):
    comparisons = simulated({name: factor for name in NAMES})
    lines, passed = check.judge("sky130", comparisons, set(), "pending")
    assert not passed
    assert len(lines) == len(NAMES)
    assert all(line.endswith(" missed") for line in lines)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_misses_each_comparison(name, factor):
    expect_only(simulated({name: factor}), name, False)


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
    comparison = check.Comparison("load_pole", 3.2e5, 2.4e5, 0.30, "Hz")
    assert check.report_line("sky130", comparison, "met") == (
        "sizing_check sky130 load_pole: predicted 3.20e+05 Hz, ngspice 2.40e+05 Hz, -25.0 % (limit 30 %) met"
    )


def test_cascode_bias_line_names_the_diode():
    comparison = simulated({"cascode_bias": 1.1, "diode_vsg": 0.95})[NAMES.index("cascode_bias")]
    [line] = check.judge("sky130", [comparison], set(), "pending")[0]
    assert line == (
        "sizing_check sky130 cascode_bias: predicted unit VSD 0.180 V, ngspice 0.198 V with diode VSG 1.347 V "
        "(predicted 1.418 V, -5.0 %, limit 10 %), +10.0 % (limit 30 %) met"
    )
    comparison = simulated({"diode_vsg": 1.2})[NAMES.index("cascode_bias")]
    [line] = check.judge("sky130", [comparison], set(), "pending")[0]
    assert line.endswith("with diode VSG 1.701 V (predicted 1.418 V, +20.0 %, limit 10 %), +0.0 % (limit 30 %) missed")


def test_headroom_line_names_both_sides():
    comparison = simulated({"pair_vsd": 1.1})[NAMES.index("pair_vsd")]
    [line] = check.judge("sky130", [comparison], set(), "pending")[0]
    assert line == (
        "sizing_check sky130 pair_vsd: predicted 0.458 V, ngspice 0.504 V with pair VSG 0.690 V (predicted 0.690 V) "
        "and load VGS 0.932 V (predicted 0.932 V), +10.0 % (limit 30 %) met"
    )


# POLE


def single_pole(pole_hz, start_hz, points=121, per_decade=20):
    frequencies = [start_hz * 10 ** (k / per_decade) for k in range(points)]
    return frequencies, [2.5e6 / (1 + (f / pole_hz) ** 2) ** 0.5 for f in frequencies]


@pytest.mark.parametrize("pole_hz", [3.2e5, 1.0e5, 7.7e3])
def test_pole_of_a_single_pole_response(pole_hz):
    frequencies, magnitudes = single_pole(pole_hz, 320.0)
    assert check.pole_frequency(frequencies, magnitudes) == pytest.approx(pole_hz, rel=1e-3)


def test_pole_between_two_points_by_hand():
    # 6 dB and 0 dB at 1 and 100 Hz cross 6 - 3.0103 dB at 10^(3.0103 / 3) Hz
    frequencies = [1.0, 100.0]
    magnitudes = [2.0, 1.0]
    assert check.pole_frequency(frequencies, magnitudes) == pytest.approx(10 ** (2 * 3.0103 / 6.0206), rel=1e-6)


def test_pole_takes_the_first_crossing():
    frequencies = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    early = check.pole_frequency(frequencies, [1.0, 0.5, 1.0, 0.2, 0.1])
    assert early == pytest.approx(check.pole_frequency([1.0, 10.0], [1.0, 0.5]))
    assert 1.0 < early < 10.0

    # -1.9382 dB at 100 Hz and -6.0206 dB at 1 kHz cross -3.0103 dB at 0.26262 of the decade
    late = check.pole_frequency(frequencies, [1.0, 0.9, 0.8, 0.5, 0.9])
    assert late == pytest.approx(10 ** (2 + 1.0721 / 4.0824), rel=1e-4)


def test_sweep_that_never_falls_3_db_fails():
    frequencies, magnitudes = single_pole(3.2e5, 320.0, points=60)
    with pytest.raises(check.StudyError, match="never falls 3 dB under 2.5e[+]06 up to 2.85e[+]05 Hz"):
        check.pole_frequency(frequencies, magnitudes)
    with pytest.raises(check.StudyError, match="never falls 3 dB"):
        check.pole_frequency([1.0, 2.0, 3.0], [1.0, 0.71, 0.9])


@pytest.mark.parametrize(
    "frequencies, magnitudes, message",
    [
        ([1.0], [1.0], "an AC sweep of 1 frequencies and 1 magnitudes"),
        ([1.0, 2.0], [1.0], "an AC sweep of 2 frequencies and 1 magnitudes"),
        ([1.0, 2.0], [1.0, 0.0], "gives 0 at 2 Hz"),
        ([1.0, 2.0], [1.0, float("nan")], "gives nan at 2 Hz"),
        ([0.0, 2.0], [1.0, 0.1], "gives 1 at 0 Hz"),
        ([1.0, 1.0], [1.0, 0.1], "frequencies do not rise"),
        ([2.0, 1.0], [1.0, 0.1], "frequencies do not rise"),
    ],
)
def test_garbled_sweep_fails(frequencies, magnitudes, message):
    with pytest.raises(check.StudyError, match=message):
        check.pole_frequency(frequencies, magnitudes)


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

    output = check.MIRRORS[0]
    subckt = Path("/cases/size_output_mirror.spice")
    deck = check.write_mirror_deck(sizing, output, models, "tt_mm", subckt, 3, range(30, 40))
    assert f".lib {models.library} tt_mm\n" in deck
    assert ".option seed=4020\n.option noopiter\n" in deck
    assert deck.count(" size_output_mirror\n") == 10
    assert 'echo "mirror_3 0 $&out30"' in deck and 'echo "mirror_3 9 $&out39"' in deck
    assert "Iin39 in39 0 1e-06\nX39 in39 out39 cas39 vdd vdd size_output_mirror\n" in deck
    assert "Bcas39 cas39 0 V = V(in39) - 0.3\nEout39 force39 0 in39 0 1\nVsense39 out39 force39 0\n" in deck
    assert " m=" not in deck


def test_nmos_decks():
    sizing = fixture_sizing()
    sizing.pair["kind"] = "nmos"
    sizing.mirrors["output_mirror"]["kind"] = "nmos"
    models = study.read_models(KITS / "sg13g2" / "simulation.toml")
    deck = check.write_pair_deck(sizing, models, "mos_tt", Path("/cases/size_pair_unit.spice"))
    assert "Vgmid gmid 0 0.9\nVdmid dmid 0 1.65\nXmid dmid gmid 0 0 size_pair_unit\n" in deck

    output, discharge = check.MIRRORS
    subckt = Path("/cases/size_output_mirror.spice")
    deck = check.write_mirror_deck(sizing, output, models, "mos_tt_mismatch", subckt, 0, range(10))
    assert "Iin0 vdd in0 1e-06\nX0 in0 out0 cas0 0 0 size_output_mirror\n" in deck
    assert "Bcas0 cas0 0 V = V(in0) + 0.3\nEout0 force0 0 in0 0 1\nVsense0 force0 out0 0\n" in deck

    sizing.mirrors["output_mirror"]["cascode"] = False
    deck = check.write_mirror_deck(sizing, output, models, "mos_tt_mismatch", subckt, 0, range(10))
    assert "X0 in0 out0 0 0 size_output_mirror\n" in deck
    assert "Bcas" not in deck

    subckt = Path("/cases/size_discharge_mirror.spice")
    deck = check.write_mirror_deck(sizing, discharge, models, "mos_tt_mismatch", subckt, 1, range(35, 40))
    assert deck.startswith("sizing_check discharge mirror sky130 tt\n")
    assert ".option seed=4118\n" in deck
    assert deck.count(" size_discharge_mirror\n") == 5
    assert "Iin35 vdd in35 1e-07\nX35 in35 out35 cas35 0 0 size_discharge_mirror\n" in deck
    assert "Bcas35 cas35 0 V = V(in35) + 0.3\nEout35 force35 0 in35 0 1\nVsense35 force35 out35 0\n" in deck
    assert 'echo "discharge_1 0 $&out35"' in deck and 'echo "discharge_1 4 $&out39"' in deck
    assert " m=" not in deck


@pytest.mark.parametrize(
    "devices, sizes",
    [
        (22, [40]),
        (30, [33, 7]),
        (212, [4] * 10),
        (500, [2] * 20),
        (501, [1] * 40),
        (1000, [1] * 40),
        (1001, [1] * 40),
    ],
)
def test_split_samples(devices, sizes):
    split = check.split_samples(devices)
    assert [len(samples) for samples in split] == sizes
    assert [index for samples in split for index in samples] == list(range(check.SAMPLES))


def test_seed_ranges_never_meet():
    output, discharge = check.MIRRORS
    assert output.seed + len(check.split_samples(10**6)) <= discharge.seed
    assert output.seed == 4017 and discharge.seed not in range(4017, 4021)


def test_subckt_devices(tmp_path):
    spice = CASES / "sky130" / "spice"
    assert check.subckt_devices(spice / "size_output_mirror.spice", "size_output_mirror") == 22
    assert check.subckt_devices(spice / "size_discharge_mirror.spice", "size_discharge_mirror") == 28

    path = tmp_path / "cells.spice"
    path.write_text(
        ".subckt other A B\nXM0 A A B B nfet\nXM1 A A B B nfet\n.ends other\n\n"
        ".SUBCKT wanted IN OUT S B\n* units\nXM0 S IN IN B nfet\n+ w=2 l=20\nxm1 s in out b nfet\n.ENDS wanted\n"
        "XM9 a b c d nfet\n"
    )
    assert check.subckt_devices(path, "wanted") == 2
    path.write_text(".subckt wanted IN OUT S B\n.ends wanted\nXM0 S IN IN B nfet\n")
    with pytest.raises(check.StudyError, match="subckt wanted has no devices"):
        check.subckt_devices(path, "wanted")


def test_pole_decks():
    sizing = fixture_sizing()
    models = study.read_models(KITS / "sky130" / "simulation.toml")
    deck = check.write_pole_deck(sizing, models, "ff", Path("/cases/size_load.spice"))
    assert deck.startswith(f"sizing_check load pole sky130 ff_hot\n.lib {models.library} ff\n.temp 85\nVdd vdd 0 3.6\n")
    assert (
        ".include /cases/size_load.spice\nVhalf half 0 1.8\nIload vdd node dc 7.5e-08 ac 1\n"
        "Xdiode node node 0 0 size_load\nXcopy1 half node 0 0 size_load\n\n"
    ) in deck
    assert "ac dec 20 376 376000000\n" in deck
    assert deck.count("size_load\n") == 2

    sizing.load_pole["kind"] = "pmos"
    sizing.load_pole["devices"] = 3
    deck = check.write_pole_deck(sizing, models, "ff", Path("/cases/size_load.spice"))
    assert (
        "Iload node 0 dc 7.5e-08 ac 1\nXdiode node node vdd vdd size_load\n"
        "Xcopy1 half node vdd vdd size_load\nXcopy2 half node vdd vdd size_load\n\n"
    ) in deck


def test_headroom_deck():
    sizing = fixture_sizing()
    models = study.read_models(KITS / "sky130" / "simulation.toml")
    pair = Path("/cases/size_pair_unit.spice")
    load = Path("/cases/size_load.spice")
    deck = check.write_headroom_deck(sizing, models, "ff", pair, load)
    assert deck.startswith(f"sizing_check headroom sky130 ff_hot\n.lib {models.library} ff\n.temp 85\nVdd vdd 0 2.6\n")
    assert (
        ".include /cases/size_pair_unit.spice\n.include /cases/size_load.spice\nVref g 0 0.7\nItail vdd s 7.5e-08\n"
        "Xpair d g s s size_pair_unit\nXload d d 0 0 size_load\n"
    ) in deck
    assert 'let vsd = v(s) - v(d)\nlet vsg = v(s) - v(g)\nlet vgs = v(d)\necho "headroom 0 $&vsd $&vsg $&vgs"\n' in deck


def test_cascode_bias_deck():
    sizing = fixture_sizing()
    models = study.read_models(KITS / "sky130" / "simulation.toml")
    bias = Path("/cases/size_cascode_bias.spice")
    mirror = Path("/cases/size_output_mirror.spice")
    deck = check.write_cascode_bias_deck(sizing, models, "tt", bias, mirror, "X1")
    assert deck.startswith(f"sizing_check cascode bias sky130 tt\n.lib {models.library} tt\n.temp 27\nVdd vdd 0 3.3\n")
    assert (
        ".include /cases/size_cascode_bias.spice\n.include /cases/size_output_mirror.spice\n"
        "Ibias vb 0 5e-08\nXdiode vb vb vdd vdd size_cascode_bias\n"
        "Iin in 0 2e-05\nVout out 0 1.65\nXmirror in out vb vdd vdd size_output_mirror\n\n"
    ) in deck
    assert 'let vsg = v(vdd) - v(vb)\nlet vsd = v(vdd) - v(xmirror.x1)\necho "cascode_bias 0 $&vsg $&vsd"\n' in deck


# Both fixtures' cascodes, one written with IN first and one with the unit first.
@pytest.mark.parametrize("kit, net", [("sky130", "X1"), ("sg13g2", "X2")])
def test_input_unit_net_of_the_fixtures(kit, net):
    path = CASES / kit / "spice" / "size_output_mirror.spice"
    assert check.input_unit_net(path, "size_output_mirror") == net


@pytest.mark.parametrize(
    "body, net",
    [
        ("XM1 X0 IN S B p\nXM2 X1 IN S B p\nXMC1 OUT VCAS X0 B p\nXMC2 X1 VCAS IN B p\n", "X1"),
        ("XM1 X0 IN S B p\nXM2 X1 IN S B p\nxmc1 x0 vcas in b p\nXMC2 X1 VCAS OUT B p\n", "X0"),
        ("XM1 X0_1 IN S B p\nXM2 X0 IN X0_1 B p\nXMC1 IN VCAS X0 B p\n", "X0"),
    ],
)
def test_input_unit_net(tmp_path, body, net):
    path = tmp_path / "mirror.spice"
    path.write_text(f".subckt mirror IN OUT VCAS S B\n{body}.ends mirror\n")
    assert check.input_unit_net(path, "mirror") == net


@pytest.mark.parametrize(
    "body, message",
    [
        ("XM1 X0 IN S B p\nXMC1 X0 VCAS OUT B p\n", "has no input unit under a cascode to IN"),
        ("XM1 X0 IN S B p\nXMC1 X1 VCAS IN B p\n", "has no input unit under a cascode to IN"),
        ("XM1 X0 IN S B p\nXMC1 IN VCAS IN B p\n", "has no input unit under a cascode to IN"),
        ("XM1 X0 IN S B p\nXMC1 X0 VCAS\n", "has a device line 'XMC1 X0 VCAS' without its four nets"),
        ("", "has no devices"),
    ],
)
def test_mirror_without_an_input_unit_fails(tmp_path, body, message):
    path = tmp_path / "mirror.spice"
    path.write_text(f".subckt mirror IN OUT VCAS S B\n{body}.ends mirror\n")
    with pytest.raises(check.StudyError) as error:
        check.input_unit_net(path, "mirror")
    assert str(error.value) == f"{path}: subckt mirror {message}"


# REFUSALS


def test_unknown_kit_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "nokit", CASES / "sky130")
    assert status == 1
    assert lines == [f"sizing_check: no kit nokit in {KITS}"]


def test_missing_sizing_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "sky130", tmp_path)
    assert status == 1
    assert lines == [f"sizing_check: {tmp_path / 'sizing.toml'} is missing"]


@pytest.mark.parametrize(
    "old, new", [("id_a = 1.95e-7", "id_a = 1.95e-7 A"), ("diode_vsg_v = 1.4177", "diode_vsg_v = 1.4177 V")]
)
def test_garbled_sizing_fails(capsys, tmp_path, old, new):
    folder = copy_case(tmp_path, "sky130")
    edit(folder, old, new)
    status, lines = run(capsys, tmp_path, "sky130", folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"sizing_check: {folder / 'sizing.toml'} is not valid TOML")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("gm_s = 4.15e-6\n", "", "has no pair_device.gm_s"),
        ("sigma_ratio_pct = 0.319\n", "", "has no output_mirror.sigma_ratio_pct"),
        ("series = 2\ncascode = true\ncascode_width_um = 10.0", "cascode = true\ncascode_width_um = 10.0",
         "has no output_mirror.series"),
        ("cascode_length_um = 1.0\n", "", "has no output_mirror.cascode_length_um"),
        ("sigma_ratio_pct = 0.808\n", "", "has no discharge_mirror.sigma_ratio_pct"),
        ("cascode_width_um = 2.0\n", "", "has no discharge_mirror.cascode_width_um"),
        ("pole_hz = 3.76e+5\n", "", "has no load_pole.pole_hz"),
        ('corner = "ff_hot"\ntemp = 85.0\nvdd = 3.6\n', "", "has no load_pole.corner"),
        ("vsd_v = 0.458\n", "", "has no headroom.vsd_v"),
        ('figure = "pair_vsd_v"\n', "", "has no headroom.figure"),
        ("vdd = 3.3\n", "", "has no vdd"),
        ("[output_mirror]", "[mirror]", "has no output_mirror"),
        ("[discharge_mirror]", "[discharge]", "has no discharge_mirror"),
        ("[load_pole]", "[pole]", "has no load_pole"),
        ("[headroom]", "[head_room]", "has no headroom"),
        ("vdd = 3.3\n\n[pair_device]", "vdd = 3.3\npair_device = 3\n\n[pair_old]", ": pair_device is not a table"),
        ('kit = "sky130"', "kit = 130", ": kit is not a string"),
        ("vdd = 3.3", "vdd = -3.3", ": vdd is -3.3, not above zero"),
        ("cascode = true\ncascode_width_um = 10.0", 'cascode = "yes"\ncascode_width_um = 10.0',
         ": output_mirror.cascode is not true or false"),
        ("fingers = 4", "fingers = 4.5", ": pair_device.fingers is not a whole number"),
        ("series = 2\nfingers = 1", "series = 2.0\nfingers = 1", ": load_pole.series is not a whole number"),
        ("id_a = 1.95e-7", 'id_a = "1.95e-7"', ": pair_device.id_a is not a number"),
        ("gm_s = 4.15e-6", "gm_s = 0.0", ": pair_device.gm_s is 0, not above zero"),
        ("input_units = 1", "input_units = 0", ": output_mirror.input_units is 0, not above zero"),
        ("devices = 2", "devices = 0", ": load_pole.devices is 0, not above zero"),
        ("vsd_v = 0.458", "vsd_v = -0.1", ": headroom.vsd_v is -0.1, not above zero"),
        ("pole_hz = 3.76e+5", "pole_hz = nan", ": load_pole.pole_hz is nan, not a finite number"),
        ("temp = 85.0\nvdd = 2.6", "temp = inf\nvdd = 2.6", ": headroom.temp is inf, not a finite number"),
        ('kind = "pmos"\nwidth_um = 4.0', 'kind = "npn"\nwidth_um = 4.0',
         ": pair_device.kind is npn, not nmos or pmos"),
        ('figure = "pair_vsd_v"', 'figure = "pair_vds_v"', ": headroom.figure is pair_vds_v, not pair_vsd_v"),
        ('load_cell = "size_load"', 'load_cell = "size_copy"',
         ": headroom.load_cell is size_copy, not the load_pole.cell size_load"),
        ('pair_cell = "size_pair_unit"', 'pair_cell = "size_pair_side"',
         ": headroom.pair_cell is size_pair_side, not the pair_device.cell size_pair_unit"),
        ('kind = "nmos"\nwidth_um = 1.45', 'kind = "pmos"\nwidth_um = 1.45',
         ": the headroom point is drawn for a PMOS pair over NMOS loads, not a pmos pair over pmos loads"),
        ("unit_vsd_v = 0.18\n", "", "has no cascode_bias.unit_vsd_v"),
        ("diode_vsg_v = 1.4177\n", "", "has no cascode_bias.diode_vsg_v"),
        ("mirror_input_a = 2.0e-5\n", "", "has no cascode_bias.mirror_input_a"),
        ("body_factor = 0.3\n", "", "has no cascode_bias.body_factor"),
        ('mirror_cell = "size_output_mirror"\n', "", "has no cascode_bias.mirror_cell"),
        ("[cascode_bias]", "[bias]", "has no cascode_bias"),
        ("diode_vsg_v = 1.4177", 'diode_vsg_v = "1.4177"', ": cascode_bias.diode_vsg_v is not a number"),
        ("series = 2\ncurrent_a = 5.0e-8", "series = 2.0\ncurrent_a = 5.0e-8",
         ": cascode_bias.series is not a whole number"),
        ('cell = "size_cascode_bias"', "cell = 1", ": cascode_bias.cell is not a string"),
        ("unit_vsd_v = 0.18", "unit_vsd_v = -0.18", ": cascode_bias.unit_vsd_v is -0.18, not above zero"),
        ("mirror_input_a = 2.0e-5", "mirror_input_a = nan",
         ": cascode_bias.mirror_input_a is nan, not a finite number"),
        ('cell = "size_cascode_bias"', 'cell = "size_load"', ": cascode_bias.cell is size_load, not size_cascode_bias"),
        ('mirror_cell = "size_output_mirror"', 'mirror_cell = "size_discharge_mirror"',
         ": cascode_bias.mirror_cell is size_discharge_mirror, not the output_mirror.cell size_output_mirror"),
        ('kind = "pmos"\ninput_units = 1', 'kind = "nmos"\ninput_units = 1',
         ": the cascode bias is drawn for a PMOS output mirror with cascodes, "
         "where output_mirror.kind is nmos and output_mirror.cascode is true"),
        ("body_factor = 0.3", "body_factor = 0.45",
         f"gives cascode_bias.body_factor 0.45, where {KITS / 'sky130' / 'devices.toml'} gives 0.3"),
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


def test_headroom_corner_takes_its_own_rail():
    sizing = fixture_sizing()
    headroom = sizing.headroom
    assert headroom["vdd"] == 2.6
    corner = check.find_corner(sizing, ROOT / "signoff", "headroom", headroom["corner"], headroom["temp"])
    assert (corner.name, corner.process, corner.vdd) == ("ff_hot", "ff", 3.6)


LIMITS = ROOT / "signoff" / "potentiostat_sky130.limits.toml"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("temp = 27.0", "temp = 28.0", "{sizing} gives 28 C and 3.3 V at tt, where {limits} gives 27 C and 3.3 V"),
        ("vdd = 3.3", "vdd = 3.0", "{sizing} gives 27 C and 3 V at tt, where {limits} gives 27 C and 3.3 V"),
        ("temp = 85.0\nvdd = 3.6", "temp = 80.0\nvdd = 3.6",
         "{sizing} gives 80 C and 3.6 V at load_pole ff_hot, where {limits} gives 85 C and 3.6 V"),
        ("temp = 85.0\nvdd = 3.6", "temp = 85.0\nvdd = 3.3",
         "{sizing} gives 85 C and 3.3 V at load_pole ff_hot, where {limits} gives 85 C and 3.6 V"),
        ("temp = 85.0\nvdd = 2.6", "temp = 27.0\nvdd = 2.6",
         "{sizing} gives 27 C at headroom ff_hot, where {limits} gives 85 C"),
        ('corner = "tt"', 'corner = "sf_warm"', "corner sf_warm of {sizing} is not a [[corner]] of {limits}"),
        ('corner = "ff_hot"\ntemp = 85.0\nvdd = 3.6', 'corner = "sf_warm"\ntemp = 85.0\nvdd = 3.6',
         "load_pole.corner sf_warm of {sizing} is not a [[corner]] of {limits}"),
        ('corner = "ff_hot"\ntemp = 85.0\nvdd = 2.6', 'corner = "sf_warm"\ntemp = 85.0\nvdd = 2.6',
         "headroom.corner sf_warm of {sizing} is not a [[corner]] of {limits}"),
    ],
)
def test_corner_unlike_the_limits_fails(capsys, tmp_path, old, new, message):
    folder = copy_case(tmp_path, "sky130")
    edit(folder, old, new)
    status, lines = run(capsys, tmp_path, "sky130", folder)
    assert status == 1
    assert lines == [f"sizing_check: {message.format(sizing=folder / 'sizing.toml', limits=LIMITS)}"]


def test_sizing_of_another_kit_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path, "sg13g2", CASES / "sky130")
    assert status == 1
    assert lines == [f"sizing_check: {CASES / 'sky130' / 'sizing.toml'} is for kit sky130, not sg13g2"]


def no_mirror_file(folder):
    path = folder / "spice" / "size_output_mirror.spice"
    path.unlink()
    return f"{path} is missing"


def no_load_file(folder):
    path = folder / "spice" / "size_load.spice"
    path.unlink()
    return f"{path} is missing"


def no_pair_subckt(folder):
    path = folder / "spice" / "size_pair_unit.spice"
    path.write_text(path.read_text().replace("size_pair_unit", "mos_p_w4_l1_f4"))
    return f"{path} has no subckt size_pair_unit"


def cascode_flag_against_ports(folder):
    edit(folder, "cascode = true\ncascode_width_um = 10.0\ncascode_length_um = 1.0\n", "cascode = false\n")
    path = folder / "spice" / "size_output_mirror.spice"
    return f"{path}: subckt size_output_mirror has ports IN OUT VCAS S B, not IN OUT S B"


def discharge_without_cascode_ports(folder):
    path = folder / "spice" / "size_discharge_mirror.spice"
    path.write_text(path.read_text().replace("IN OUT VCAS S B", "IN OUT S B"))
    return f"{path}: subckt size_discharge_mirror has ports IN OUT S B, not IN OUT VCAS S B"


def load_with_mirror_ports(folder):
    path = folder / "spice" / "size_load.spice"
    path.write_text(path.read_text().replace("size_load D G S B", "size_load IN OUT S B"))
    return f"{path}: subckt size_load has ports IN OUT S B, not D G S B"


def no_cascode_bias_file(folder):
    path = folder / "spice" / "size_cascode_bias.spice"
    path.unlink()
    return f"{path} is missing"


def cascode_bias_with_mirror_ports(folder):
    path = folder / "spice" / "size_cascode_bias.spice"
    path.write_text(path.read_text().replace("size_cascode_bias D G S B", "size_cascode_bias IN OUT S B"))
    return f"{path}: subckt size_cascode_bias has ports IN OUT S B, not D G S B"


def output_mirror_without_cascodes(folder):
    edit(folder, "cascode = true\ncascode_width_um = 10.0\ncascode_length_um = 1.0\n", "cascode = false\n")
    path = folder / "spice" / "size_output_mirror.spice"
    path.write_text(path.read_text().replace("IN OUT VCAS S B", "IN OUT S B"))
    return (
        f"{folder / 'sizing.toml'}: the cascode bias is drawn for a PMOS output mirror with cascodes, "
        "where output_mirror.kind is pmos and output_mirror.cascode is false"
    )


def output_mirror_without_an_input_unit(folder):
    path = folder / "spice" / "size_output_mirror.spice"
    text = path.read_text()
    assert text.count("IN VCAS X1 B") == 2
    path.write_text(text.replace("IN VCAS X1 B", "OUT VCAS X1 B"))
    return f"{path.resolve()}: subckt size_output_mirror has no input unit under a cascode to IN"


def empty_discharge_subckt(folder):
    path = folder / "spice" / "size_discharge_mirror.spice"
    lines = path.read_text().splitlines()
    path.write_text(f"{lines[0]}\n{lines[-1]}\n")
    return f"{path.resolve()}: subckt size_discharge_mirror has no devices"


@pytest.mark.parametrize(
    "spoil",
    [
        no_mirror_file,
        no_load_file,
        no_pair_subckt,
        cascode_flag_against_ports,
        discharge_without_cascode_ports,
        load_with_mirror_ports,
        empty_discharge_subckt,
        no_cascode_bias_file,
        cascode_bias_with_mirror_ports,
        output_mirror_without_cascodes,
        output_mirror_without_an_input_unit,
    ],
)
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


def test_kit_without_a_body_factor_fails(capsys, tmp_path):
    kits = tmp_path / "kits"
    shutil.copytree(KITS / "sky130", kits / "sky130")
    path = kits / "sky130" / "devices.toml"
    text = path.read_text()
    assert text.count("body_factor = 0.30\n") == 1
    path.write_text(text.replace("body_factor = 0.30\n", ""))
    status, lines = run(capsys, tmp_path, "sky130", None, None, "--kits", str(kits))
    assert status == 1
    assert lines == [f"sizing_check: {path} has no pmos.body_factor"]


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
    path.write_text(path.read_text().replace("sg13_hv_pmos", "sg13_nomodel"))
    status, lines = run(capsys, tmp_path, "sg13g2", folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith("sizing_check: pair: ngspice exited with")


def test_failed_cascode_bias_run_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "SAMPLES", 2)
    folder = copy_case(tmp_path, "sg13g2")
    path = folder / "spice" / "size_cascode_bias.spice"
    path.write_text(path.read_text().replace("sg13_hv_pmos", "sg13_nomodel"))
    status, lines = run(capsys, tmp_path, "sg13g2", folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith("sizing_check: cascode_bias: ngspice exited with")


def garbled(monkeypatch, stem, old, new):
    real = study.run_ngspice

    def garble(folder, name, deck):
        output, log = real(folder, name, deck)
        if name == stem:
            assert old in output
            output = output.replace(old, new)
        return output, log

    monkeypatch.setattr(study, "run_ngspice", garble)


@pytest.mark.parametrize(
    "stem, old, new, message",
    [
        ("mirror_0", "mirror_0 1 ", "mirror_0 1 x", "unparsed result line 'mirror_0 1 x"),
        ("discharge_0", "discharge_0 1 ", "discharge_0 1 1e-7 ", "unparsed result line 'discharge_0 1 1e-7"),
        ("pole", "pole 5 ", "pole 5 x", "unparsed result line 'pole 5 x"),
        ("pole", "points 0 ", "point 0 ", "no result line for index 0"),
        ("pole", "pole 7 ", "pole 8 ", "result 8 is given twice"),
        ("headroom", "headroom 0 ", "headroom 0 nan ", "unparsed result line 'headroom 0 nan"),
        ("cascode_bias", "cascode_bias 0 ", "cascode_bias 0 nan ", "unparsed result line 'cascode_bias 0 nan"),
        ("cascode_bias", "cascode_bias 0 ", "cascode_bias 1 ", "has an index beyond 0"),
        ("cascode_bias", "cascode_bias 0 ", "cascode_bias_0 ", "no result line for index 0"),
    ],
)
def test_unparsed_result_fails(capsys, tmp_path, monkeypatch, stem, old, new, message):
    monkeypatch.setattr(check, "SAMPLES", 2)
    garbled(monkeypatch, stem, old, new)
    status, lines = run(capsys, tmp_path, "sg13g2")
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"sizing_check: {stem} (") and message in lines[0]


def test_reversed_mirror_current_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "SAMPLES", 2)
    garbled(monkeypatch, "discharge_0", "discharge_0 1 ", "discharge_0 1 -")
    status, lines = run(capsys, tmp_path, "sg13g2")
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith("sizing_check: discharge mirror sample 1 gives -")
    assert lines[0].endswith(" A at OUT, not a mirrored current")


def test_pole_that_never_falls_3_db_fails(capsys, tmp_path):
    folder = copy_case(tmp_path, "sg13g2")
    edit(folder, "pole_hz = 1.46e+5", "pole_hz = 14.6")
    status, lines = run(capsys, tmp_path, "sg13g2", folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"sizing_check: pole ({tmp_path / 'run' / 'pole' / 'pole.log'}): ")
    assert "the AC sweep never falls 3 dB under" in lines[0] and "up to 1.46e+04 Hz" in lines[0]


PREDICTIONS = {
    "pair_id": "id_a = 7.5e-8",
    "pair_gm": "gm_s = 1.75e-6",
    "mirror_sigma": "sigma_ratio_pct = 0.112",
    "discharge_sigma": "sigma_ratio_pct = 0.781",
    "load_pole": "pole_hz = 1.46e+5",
    "pair_vsd": "vsd_v = 0.566",
    "cascode_bias": "unit_vsd_v = 0.145",
}


def scale_prediction(folder, name, factor):
    key, value = PREDICTIONS[name].split(" = ")
    edit(folder, PREDICTIONS[name], f"{key} = {float(value) * factor:g}")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sg13g2_fixture_off_by_a_factor_of_two(capsys, tmp_path, factor):
    folder = copy_case(tmp_path, "sg13g2")
    for name in NAMES:
        scale_prediction(folder, name, factor)
    status, lines = run(capsys, tmp_path, "sg13g2", folder)
    assert status == 1
    verdicts = ["offset_target", "ota_area", "output_mirror_area", "discharge_mirror_area"]
    expected = [f"sizing_check sg13g2 {name}" for name in NAMES + verdicts]
    assert [line.split(":")[0] for line in lines] == expected
    assert all(line.endswith(" missed") for line in lines[: len(NAMES)])
    assert all(line.endswith(" met") for line in lines[len(NAMES) :])


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sg13g2_listed_misses_pass_and_stale_rows_fail(capsys, tmp_path, factor):
    folder = copy_case(tmp_path, "sg13g2")
    for name in ["load_pole", "pair_vsd"]:
        scale_prediction(folder, name, factor)
    pending = tmp_path / "pending"
    pending.write_text(
        "miss:sizing_sg13g2_load_pole   pole off\nmiss:sizing_sg13g2_pair_vsd   VSD off\n"
        "miss:sizing_sg13g2_discharge_sigma   no longer missed\n"
    )
    status, lines = run(capsys, tmp_path, "sg13g2", folder, pending)
    assert status == 1
    assert lines[3].endswith(f"met, but {pending} still lists miss:sizing_sg13g2_discharge_sigma, remove the row")
    assert lines[4].endswith(f"missed, listed in {pending}") and lines[5].endswith(f"missed, listed in {pending}")


FIXTURE_LINES = {
    "sky130": [
        "sizing_check sky130 pair_id: predicted 1.95e-07 A, ngspice 2.03e-07 A, +4.0 % (limit 10 %) met",
        "sizing_check sky130 pair_gm: predicted 4.15e-06 S, ngspice 3.99e-06 S, -3.8 % (limit 10 %) met",
        "sizing_check sky130 mirror_sigma: predicted 0.32 %, ngspice 0.37 % over 40 samples, +15.4 % (limit 30 %) met",
        "sizing_check sky130 discharge_sigma: predicted 0.81 %, ngspice 1.06 % over 40 samples, "
        "+31.4 % (limit 30 %) missed",
        "sizing_check sky130 load_pole: predicted 3.76e+05 Hz, ngspice 4.01e+05 Hz, +6.6 % (limit 30 %) met",
        "sizing_check sky130 pair_vsd: predicted 0.458 V, ngspice 0.438 V with pair VSG "
        "0.679 V (predicted 0.690 V) and load VGS 0.941 V (predicted 0.932 V), -4.4 % (limit 30 %) met",
        "sizing_check sky130 cascode_bias: predicted unit VSD 0.180 V, ngspice 0.172 V with diode VSG 1.355 V "
        "(predicted 1.418 V, -4.4 %, limit 10 %), -4.5 % (limit 30 %) met",
        "sizing_check sky130 offset_target: predicted worst 1.150 mV at ff_hot against the 1.20 mV target, met",
        "sizing_check sky130 ota_area: gate 400 um2 and drawn 3000 um2 against the 6000 um2 line, met",
        "sizing_check sky130 output_mirror_area: gate 2000 um2 and drawn 11000 um2 against the 16000 um2 line, met",
        "sizing_check sky130 discharge_mirror_area: gate 1500 um2 and drawn 1900 um2 against the 2000 um2 line, met",
    ],
    "sg13g2": [
        "sizing_check sg13g2 pair_id: predicted 7.50e-08 A, ngspice 7.45e-08 A, -0.6 % (limit 10 %) met",
        "sizing_check sg13g2 pair_gm: predicted 1.75e-06 S, ngspice 1.76e-06 S, +0.4 % (limit 10 %) met",
        "sizing_check sg13g2 mirror_sigma: predicted 0.11 %, ngspice 0.11 % over 40 samples, -5.3 % (limit 30 %) met",
        "sizing_check sg13g2 discharge_sigma: predicted 0.78 %, ngspice 0.72 % over 40 samples, "
        "-7.5 % (limit 30 %) met",
        "sizing_check sg13g2 load_pole: predicted 1.46e+05 Hz, ngspice 1.64e+05 Hz, +12.6 % (limit 30 %) met",
        "sizing_check sg13g2 pair_vsd: predicted 0.566 V, ngspice 0.563 V with pair VSG "
        "0.435 V (predicted 0.435 V) and load VGS 0.573 V (predicted 0.569 V), -0.6 % (limit 30 %) met",
        "sizing_check sg13g2 cascode_bias: predicted unit VSD 0.145 V, ngspice 0.138 V with diode VSG 0.994 V "
        "(predicted 0.997 V, -0.3 %, limit 10 %), -4.6 % (limit 30 %) met",
        "sizing_check sg13g2 offset_target: predicted worst 1.150 mV at ff_hot against the 1.20 mV target, met",
        "sizing_check sg13g2 ota_area: gate 400 um2 and drawn 3000 um2 against the 6000 um2 line, met",
        "sizing_check sg13g2 output_mirror_area: gate 2000 um2 and drawn 11000 um2 against the 16000 um2 line, met",
        "sizing_check sg13g2 discharge_mirror_area: gate 1500 um2 and drawn 1900 um2 against the 2000 um2 line, met",
    ],
}
# The SKY130 discharge mirror of the hand fixture reads 31 % over its prediction, a miss that stays in.
FIXTURE_STATUS = {"sky130": 1, "sg13g2": 0}
FIXTURE_RUNS = {
    "sky130": ["cascode_bias", "discharge_0", "discharge_1", "headroom", "mirror_0", "pair", "pole"],
    "sg13g2": ["cascode_bias", "discharge_0", "discharge_1", "headroom", "mirror_0", "mirror_1", "pair", "pole"],
}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_fixture(capsys, tmp_path, kit):
    status, lines = run(capsys, tmp_path, kit)
    assert lines == FIXTURE_LINES[kit]
    assert status == FIXTURE_STATUS[kit]

    out = tmp_path / "run"
    runs = FIXTURE_RUNS[kit]
    assert sorted(str(path.relative_to(out)) for path in out.rglob("*")) == sorted(
        f"{stem}{suffix}" for stem in runs for suffix in ["", "/.spiceinit", f"/{stem}.log", f"/{stem}.sp"]
    )
    osdi = study.read_models(KITS / kit / "simulation.toml").osdi
    assert len(osdi) == (2 if kit == "sg13g2" else 0)
    for stem in runs:
        assert (out / stem / ".spiceinit").read_text() == study.write_spiceinit(osdi)


# OFFSET TARGET


def offset(**values):
    table = {
        "target_mv": 1.2,
        "sized_for_mv": 1.2,
        "worst_mv": 1.19,
        "worst_corner": "ff_hot",
        "predicted_mv": 1.1,
        "target_met": True,
    }
    table.update(values)
    return table


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def test_offset_target_met_and_missed_with_and_without_its_row():
    missed = offset(sized_for_mv=1.35, worst_mv=1.35, target_met=False)
    row = {"miss:sizing_sky130_offset_target"}
    assert check.offset_verdict("sky130", offset(), set(), "pending")[1]
    text, good = check.offset_verdict("sky130", offset(), row, "pending")
    assert not good and "remove the row" in text
    text, good = check.offset_verdict("sky130", missed, set(), "pending")
    assert not good and "missed and sized for 1.35 mV" in text
    text, good = check.offset_verdict("sky130", missed, row, "pending")
    assert good and "listed in pending" in text


@pytest.mark.parametrize(
    "values",
    [
        {"worst_mv": 1.21},
        {"sized_for_mv": 1.1},
        {"target_met": False, "sized_for_mv": 1.35, "worst_mv": 1.36},
    ],
)
def test_offset_figures_that_disagree_fail(tmp_path, values):
    folder = copy_case(tmp_path, "sky130")
    text = (folder / "sizing.toml").read_text()
    start = text.index("[offset]")
    end = text.index("[output_mirror]")
    lines = ["[offset]"] + [f"{key} = {toml_value(value)}" for key, value in offset(**values).items()]
    (folder / "sizing.toml").write_text(text[:start] + "\n".join(lines) + "\n\n" + text[end:])
    with pytest.raises(StudyError, match="do not agree"):
        check.read_sizing(folder)


def test_a_sizing_without_its_offset_section_fails(tmp_path):
    folder = copy_case(tmp_path, "sky130")
    text = (folder / "sizing.toml").read_text()
    start = text.index("[offset]")
    end = text.index("[output_mirror]")
    (folder / "sizing.toml").write_text(text[:start] + text[end:])
    with pytest.raises(StudyError, match="offset"):
        check.read_sizing(folder)


# AREA


@pytest.mark.parametrize(
    "area, met",
    [
        ({"gate_um2": 2000.0, "drawn_um2": 2000.0, "plan_um2": 2000.0}, True),
        ({"gate_um2": 2000.1, "drawn_um2": 1000.0, "plan_um2": 2000.0}, False),
        ({"gate_um2": 1000.0, "drawn_um2": 2000.1, "plan_um2": 2000.0}, False),
    ],
)
def test_an_area_just_past_its_line_is_missed_and_needs_its_row(area, met):
    row = {"miss:sizing_sky130_discharge_mirror_area"}
    text, good = check.area_verdict("sky130", "discharge_mirror", area, set(), "pending")
    assert good == met and text.endswith(" met" if met else " missed")
    text, good = check.area_verdict("sky130", "discharge_mirror", area, row, "pending")
    assert good != met
    assert ("remove the row" in text) == met


def test_a_sizing_without_an_area_part_fails(tmp_path):
    folder = copy_case(tmp_path, "sky130")
    text = (folder / "sizing.toml").read_text()
    start = text.index("[area.output_mirror]")
    end = text.index("[area.discharge_mirror]")
    (folder / "sizing.toml").write_text(text[:start] + text[end:])
    with pytest.raises(StudyError, match="area.output_mirror"):
        check.read_sizing(folder)
