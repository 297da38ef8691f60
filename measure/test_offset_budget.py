import json
import tomllib
from pathlib import Path

import pytest

import offset_budget as check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "offset_budget"
SIGMA = 1.2500417
ROW_TEXT = "1.250042 mV (at most 3) at tt, sigma of 40 samples"


def load_report(name="report.json"):
    return json.loads((CASES / name).read_text())


def row_item(report, name="offset_sigma"):
    return next(item for item in report["checks"]["spec"]["items"] if item["name"] == name)


def set_sigma(report, value):
    report["figures"]["spec.offset_sigma"] = value
    report["checks"]["spec"]["figures"]["spec.offset_sigma"]["value"] = value
    row_item(report)["text"] = f"{value:.7g} mV (at most 3) at tt, sigma of 40 samples"


def write_report(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report, indent=1))
    return path


def write_sizing(tmp_path, old="predicted_mv = 1.3176\n", new="predicted_mv = 1.3176\n"):
    folder = tmp_path / "sizing"
    folder.mkdir(exist_ok=True)
    text = (CASES / "sizing.toml").read_text()
    assert old in text
    (folder / "sizing.toml").write_text(text.replace(old, new, 1))
    return folder


def with_predicted(tmp_path, value):
    return write_sizing(tmp_path, new=f"predicted_mv = {value!r}\n")


def run(capsys, sizing=CASES, report=CASES / "report.json", pending=CASES / "pending_empty"):
    arguments = ["--kit", "sky130", "--sizing", str(sizing), "--report", str(report), "--pending", str(pending)]
    status = check.main(arguments)
    return status, capsys.readouterr().out.strip().splitlines()


# AGREEMENT


def test_case_agrees(capsys):
    status, lines = run(capsys)
    assert status == 0
    assert lines == [
        "offset_budget sky130: predicted 1.318 mV at tt, Monte Carlo 1.250 mV "
        "(sigma of 40 samples at tt, layout), +5.40 %, within 30 %"
    ]


def test_case_figures():
    assert check.read_sizing(CASES, "sky130") == 1.3176
    assert check.read_report(CASES / "report.json", "sky130") == (SIGMA, "layout")


def test_schematic_row_is_taken_without_a_layout(capsys):
    status, lines = run(capsys, report=CASES / "report_schematic.json")
    assert status == 0
    assert lines[0].endswith("(sigma of 40 samples at tt, schematic), +5.40 %, within 30 %")


def test_layout_row_is_taken_before_the_schematic(tmp_path):
    report = load_report()
    set_sigma(report, 2.0)
    report["figures"]["spec.offset_sigma.schematic"] = SIGMA
    report["checks"]["spec"]["items"].append({"name": "offset_sigma/schematic", "status": "pass", "text": ROW_TEXT})
    assert check.read_report(write_report(tmp_path, report), "sky130") == (2.0, "layout")


# THE 30 % BAND


@pytest.mark.parametrize(
    "factor, shown",
    [(1.3001, "+30.01 %, past 30 %"), (0.6999, "-30.01 %, past 30 %"), (2.0, "+100.00 %, past 30 %"), (0.5, "-50.00 %, past 30 %")],
)
def test_prediction_past_the_band_fails(capsys, tmp_path, factor, shown):
    status, lines = run(capsys, sizing=with_predicted(tmp_path, SIGMA * factor))
    assert status == 1
    assert len(lines) == 1
    assert lines[0].endswith(shown)


@pytest.mark.parametrize(
    "factor, shown",
    [(1.2999, "+29.99 %, within 30 %"), (0.7001, "-29.99 %, within 30 %"), (1.3, "+30.00 %, within 30 %"), (0.7, "-30.00 %, within 30 %")],
)
def test_prediction_inside_the_band_passes(capsys, tmp_path, factor, shown):
    status, lines = run(capsys, sizing=with_predicted(tmp_path, SIGMA * factor))
    assert status == 0
    assert lines[0].endswith(shown)


# The band is a share of the Monte Carlo sigma, so the same two figures in
# the other order give another difference.
@pytest.mark.parametrize("predicted, sigma, passed", [(1.0, 1.35, True), (1.35, 1.0, False), (1.0, 1.45, False), (1.45, 1.0, False)])
def test_band_in_both_orders(capsys, tmp_path, predicted, sigma, passed):
    report = load_report()
    set_sigma(report, sigma)
    status, lines = run(capsys, sizing=with_predicted(tmp_path, predicted), report=write_report(tmp_path, report))
    assert status == (0 if passed else 1)
    assert f"predicted {predicted:.3f} mV at tt, Monte Carlo {sigma:.3f} mV" in lines[0]


def test_sigma_of_the_report_moves_the_verdict(capsys, tmp_path):
    report = load_report()
    set_sigma(report, 1.3176 / 1.3001)
    status, lines = run(capsys, report=write_report(tmp_path, report))
    assert status == 1
    assert lines[0].endswith("+30.01 %, past 30 %")


# BROKEN SIZING


def test_missing_sizing_fails(capsys, tmp_path):
    status, lines = run(capsys, sizing=tmp_path)
    assert status == 1
    assert lines == [f"offset_budget sky130: {tmp_path / 'sizing.toml'} is missing, run make sizing"]


def test_garbled_sizing_fails(capsys, tmp_path):
    folder = tmp_path / "sizing"
    folder.mkdir()
    (folder / "sizing.toml").write_text((CASES / "garbled.toml").read_text())
    status, lines = run(capsys, sizing=folder)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"offset_budget sky130: {folder / 'sizing.toml'} is not valid TOML")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("[offset]\n", "[offset_budget]\n", "has no \\[offset\\] table"),
        ("[offset]\n", "offset = 1.3\n[other]\n", "has no \\[offset\\] table"),
        ("predicted_mv = 1.3176\n", "", "has no offset.predicted_mv"),
        ("predicted_mv = 1.3176\n", "predicted_mv = 0.0\n", "offset.predicted_mv is 0, not a finite sigma above zero"),
        ("predicted_mv = 1.3176\n", "predicted_mv = -1.3176\n", "offset.predicted_mv is -1.3176, not a finite sigma"),
        ("predicted_mv = 1.3176\n", "predicted_mv = nan\n", "offset.predicted_mv is nan, not a finite sigma"),
        ("predicted_mv = 1.3176\n", "predicted_mv = inf\n", "offset.predicted_mv is inf, not a finite sigma"),
        ("predicted_mv = 1.3176\n", 'predicted_mv = "1.3176"\n', "offset.predicted_mv is not a number"),
        ("predicted_mv = 1.3176\n", "predicted_mv = true\n", "offset.predicted_mv is not a number"),
        ('kit = "sky130"\n', 'kit = "nokit"\n', "sizes kit nokit, not sky130"),
    ],
)
def test_bad_sizing_fails(capsys, tmp_path, old, new, message):
    folder = write_sizing(tmp_path, old, new)
    with pytest.raises(check.BudgetError, match=message):
        check.read_sizing(folder, "sky130")
    status, lines = run(capsys, sizing=folder)
    assert status == 1
    assert len(lines) == 1


# BROKEN REPORT


def test_missing_report_fails(capsys, tmp_path):
    status, lines = run(capsys, report=tmp_path / "report.json")
    assert status == 1
    assert lines == [
        f"offset_budget sky130: {tmp_path / 'report.json'} is missing, run signoff run signoff/potentiostat_sky130.toml"
    ]


def test_garbled_report_fails(capsys):
    status, lines = run(capsys, report=CASES / "garbled.json")
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(f"offset_budget sky130: {CASES / 'garbled.json'} is not valid JSON")


def report_without_row(report):
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "offset_sigma"]


def report_without_spec(report):
    report["checks"] = {}
    report["not_run"] = ["spec"]


def text_of(text):
    def change(report):
        row_item(report)["text"] = text

    return change


def figure_of(value):
    def change(report):
        report["figures"]["spec.offset_sigma"] = value

    return change


def name_of(name):
    def change(report):
        report["name"] = name

    return change


def without_figure(report):
    del report["figures"]["spec.offset_sigma"]


@pytest.mark.parametrize(
    "change, message",
    [
        (report_without_row, "has no row offset_sigma"),
        (report_without_spec, "has no checks.spec.items, so the spec check did not run"),
        (without_figure, "has no figure spec.offset_sigma"),
        (text_of("1.250042 mV (at most 3) at tt"), "offset_sigma gives no statistic or sample count"),
        (text_of("1.250042 mV (at most 3) at tt sample 15; 40 values from -3.1 to 4.3"), "gives no statistic"),
        (text_of("1.250042 mV (at most 3) at tt, 3sigma of 40 samples"), "is the 3sigma of its samples, not the sigma"),
        (text_of("1.250042 mV (at most 3) at tt, sigma/mean of 40 samples"), "is the sigma/mean of its samples"),
        (text_of("1.250042 mV (at most 3) at tt, sigma of 39 samples"), "is the sigma of 39 samples, not of 40"),
        (text_of("1.250042 mV (at most 3) at tt, sigma of 41 samples"), "is the sigma of 41 samples, not of 40"),
        (text_of("1.250042 mV (at most 3) at tt, sigma of 400 samples"), "is the sigma of 400 samples, not of 40"),
        (text_of("1.250042 mV (at most 3), sigma of 40 samples"), "offset_sigma gives no corner"),
        (text_of("1.250042 mV (at most 3) at ss_cold, sigma of 40 samples"), "is given at ss_cold, not at tt"),
        (text_of("1.250042 uV (at most 3) at tt, sigma of 40 samples"), "is in uV, not in mV"),
        (text_of("1.25004x mV (at most 3) at tt, sigma of 40 samples"), "reads '1.25004x mV .*', which holds no figure"),
        (text_of("1.350042 mV (at most 3) at tt, sigma of 40 samples"), "spec.offset_sigma is 1.25004, but offset_sigma reads 1.350042"),
        (
            text_of("2 of 40 runs gave no value: at tt sample 15, vos_mv has no value"),
            "offset_sigma reads '2 of 40 runs gave no value: .*', which holds no figure",
        ),
        (figure_of(0.0), "spec.offset_sigma is 0, not a finite sigma above zero"),
        (figure_of(-1.2500417), "spec.offset_sigma is -1.25004, not a finite sigma above zero"),
        (figure_of(float("nan")), "spec.offset_sigma is nan, not a finite sigma above zero"),
        (figure_of(float("inf")), "spec.offset_sigma is inf, not a finite sigma above zero"),
        (figure_of(None), "spec.offset_sigma is not a number"),
        (figure_of("1.2500417"), "spec.offset_sigma is not a number"),
        (name_of("primitives_sky130"), "is the report of primitives_sky130, not of potentiostat_sky130"),
        (name_of("potentiostat_nokit"), "is the report of potentiostat_nokit"),
    ],
)
def test_bad_report_fails(capsys, tmp_path, change, message):
    report = load_report()
    change(report)
    path = write_report(tmp_path, report)
    with pytest.raises(check.BudgetError, match=message):
        check.read_report(path, "sky130")
    status, lines = run(capsys, report=path)
    assert status == 1
    assert len(lines) == 1


@pytest.mark.parametrize("value", [0.0, -1.2500417])
def test_non_positive_sigma_with_its_text_fails(tmp_path, value):
    report = load_report()
    set_sigma(report, value)
    with pytest.raises(check.BudgetError, match="not a finite sigma above zero"):
        check.read_report(write_report(tmp_path, report), "sky130")


def test_nan_literal_in_the_report_fails(tmp_path):
    path = tmp_path / "report.json"
    text = (CASES / "report.json").read_text()
    path.write_text(text.replace('"spec.offset_sigma": 1.2500417', '"spec.offset_sigma": NaN', 1))
    with pytest.raises(check.BudgetError, match="spec.offset_sigma is nan"):
        check.read_report(path, "sky130")


@pytest.mark.parametrize("text", ["[]", "null", '{"name": "potentiostat_sky130", "checks": {"spec": {"items": [3]}}}'])
def test_report_of_another_shape_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(check.BudgetError):
        check.read_report(path, "sky130")


def test_report_of_a_variant_is_read(tmp_path):
    report = load_report()
    report["name"] = "potentiostat_sky130-dense"
    assert check.read_report(write_report(tmp_path, report), "sky130") == (SIGMA, "layout")


# THE KITS' FILES


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_kit_limits_hold_the_row(kit):
    with open(ROOT / "signoff" / f"potentiostat_{kit}.limits.toml", "rb") as file:
        limits = tomllib.load(file)
    rows = [spec for spec in limits["spec"] if spec["name"] == check.ROW]
    assert len(rows) == 1
    assert rows[0]["figure"] == "offset.vos_mv"
    assert (rows[0]["samples"], rows[0]["statistic"], rows[0]["unit"]) == (check.SAMPLES, check.STATISTIC, check.UNIT)
    assert {corner["name"]: corner["process"] for corner in limits["corner"]}[check.TYPICAL] == "tt"


# LISTED MISS


def test_miss_listed_in_pending_passes(tmp_path, capsys):
    status, lines = run(capsys, sizing=with_predicted(tmp_path, 1.8), pending=CASES / "pending_miss")
    assert status == 0
    assert lines[-1].endswith(f"missed, listed in {CASES / 'pending_miss'}")


def test_met_comparison_with_row_left_fails(capsys):
    status, lines = run(capsys, pending=CASES / "pending_miss")
    assert status == 1
    assert "still lists miss:offset_budget_sky130, remove the row" in lines[-1]


def test_miss_of_another_kit_does_not_excuse(tmp_path, capsys):
    status, lines = run(capsys, sizing=with_predicted(tmp_path, 1.8), pending=CASES / "pending_other_kit")
    assert status == 1
    assert lines[-1].endswith("past 30 %")


def test_missing_pending_fails(tmp_path, capsys):
    status, lines = run(capsys, pending=tmp_path / "pending")
    assert status == 1
    assert lines == [f"offset_budget sky130: {tmp_path / 'pending'} is missing"]
