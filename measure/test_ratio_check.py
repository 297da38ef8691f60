import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import ratio_check as check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ratio_check"
LIMITS = ROOT / "signoff" / "potentiostat_sky130.limits.toml"
BENCH = ROOT / "benches" / "ratio.sp"
POINT = "tt frac=0.25 r2=70000.0"
LOW_RAIL_POINT = "tt frac=0.25 r2=70000.0 vdd=2.6"
CELL_A = (0.8000041057866160 - 0.7000035925632890) / 10e3
INDEPENDENT = 100 * (20 * 5.003052298384325e-07 / CELL_A - 1)
PREDICTED = -100 * 20 * 5e-09 / CELL_A
PLAIN = 0.0605324
TOLERANCE = check.TOLERANCE_PCT
HEAD = "ratio_check sky130: output_mirror_systematic at tt, 3.3 V, CT at 0.25 VDD, r2 70 kOhm"


class Simulator:
    def __init__(self):
        self.logs = {stem: (CASES / f"{stem}.out").read_text() for stem in ("independent", "plain", "injected")}
        self.decks = {}
        self.spiceinit = None

    def __call__(self, folder, stem, deck, spiceinit):
        self.decks[stem] = deck
        self.spiceinit = spiceinit
        return self.logs[stem], folder / f"{stem}.log"

    def figure(self, stem, value):
        self.logs[stem] = self.logs[stem].replace(f"ratio_err_pct = {PLAIN if stem == 'plain' else -0.939462}", f"ratio_err_pct = {value!r}")

    def replace(self, stem, old, new):
        assert old in self.logs[stem]
        self.logs[stem] = self.logs[stem].replace(old, new)


@pytest.fixture
def simulator(monkeypatch):
    simulator = Simulator()
    monkeypatch.setattr(check, "run_ngspice", simulator)
    monkeypatch.setattr(check.shutil, "which", lambda name: f"/bin/{name}")
    return simulator


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def values_path(run):
    return run / "spec" / "values.csv"


def set_value(run, where, value, row="output_mirror_systematic"):
    path = values_path(run)
    lines = path.read_text().splitlines()
    prefix = f"{row},{where},"
    index = next(number for number, line in enumerate(lines) if line.startswith(prefix))
    lines[index] = f"{prefix}{value!r},%,layout"
    path.write_text("\n".join(lines) + "\n")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def main(capsys, run, tmp_path, limits=LIMITS, bench=BENCH):
    arguments = ["--kit", "sky130", "--run", str(run), "--limits", str(limits), "--bench", str(bench)]
    status = check.main(arguments + ["--out", str(tmp_path / "out")])
    return status, capsys.readouterr().out.strip().splitlines()


def failed(capsys, run, tmp_path, **files):
    status, lines = main(capsys, run, tmp_path, **files)
    assert status == 1
    assert len(lines) == 1
    return lines[0]


# AGREEMENT


def test_case_agrees(capsys, run, tmp_path, simulator):
    status, lines = main(capsys, run, tmp_path)
    assert status == 0
    assert lines == [
        f"{HEAD}: the run reads 0.060532 %, the independent deck 0.060532 %, +3.4e-08 % apart, and 5 nA drawn "
        "from CT moved the bench by -0.999994 % against -0.999995 % predicted, both within 0.001 %"
    ]


def test_independent_figure():
    cell, imes = check.parse_independent((CASES / "independent.out").read_text(), "independent.out")
    assert cell == pytest.approx(CELL_A, rel=1e-12)
    assert check.error_pct(cell, imes) == pytest.approx(INDEPENDENT, rel=1e-12)
    assert INDEPENDENT == pytest.approx(0.0605324, abs=1e-6)


def test_decks(capsys, run, tmp_path, simulator):
    main(capsys, run, tmp_path)
    independent = simulator.decks["independent"].splitlines()
    plain = simulator.decks["plain"].splitlines()
    injected = simulator.decks["injected"].splitlines()

    for deck in (independent, plain, injected):
        assert f".include {(run / 'netlists' / 'ota.spice').resolve()}" in deck
        assert f".include {(run / 'netlists' / 'driver.spice').resolve()}" in deck
        assert ".include cells.spice" not in deck
        assert check.STEP_LIMITS in deck
        assert [line for line in deck if line.startswith(".option seed")] == [".option seed=1 "]
        assert ".param vdd=3.3" in deck and ".param frac=0.25" in deck and ".param r2=70000.0" in deck

    assert "Vmeter CTOUT CT 0" in independent
    assert "Xdriver VDD 0 EN GATE CE CTOUT DUMP CHARGE CHARGE_B IREF driver" in independent
    for line in ("Vcharge CHARGE 0 {vdd}", "Vcharge_b CHARGE_B 0 0", "Vdump DUMP 0 {vdd/4}"):
        assert line in independent
        assert line in plain
    assert "Iinject CT 0 5e-09" in injected
    assert injected.index("Iinject CT 0 5e-09") < injected.index(".control")
    assert not any(line.startswith("Iinject") for line in plain)
    assert [line for line in injected if not line.startswith("Iinject")] == plain
    assert simulator.spiceinit.splitlines()[0] == "set num_threads=1"
    assert sum(line.startswith("set num_threads") for line in simulator.spiceinit.splitlines()) == 1


# THE TOLERANCE


@pytest.mark.parametrize("offset", [1.01 * TOLERANCE, -1.01 * TOLERANCE])
def test_figure_just_past_the_tolerance_fails(capsys, run, tmp_path, simulator, offset):
    set_value(run, POINT, round(INDEPENDENT + offset, 9))
    line = failed(capsys, run, tmp_path)
    assert line.startswith(f"{HEAD}: the run reads")
    assert line.endswith(f"{-offset:+.1e} % apart, past 0.001 %")


@pytest.mark.parametrize("offset", [0.99 * TOLERANCE, -0.99 * TOLERANCE])
def test_figure_just_inside_the_tolerance_passes(capsys, run, tmp_path, simulator, offset):
    set_value(run, POINT, round(INDEPENDENT + offset, 9))
    status, lines = main(capsys, run, tmp_path)
    assert status == 0
    assert f"{-offset:+.1e} % apart" in lines[0]


def test_swapped_sign_fails(capsys, run, tmp_path, simulator):
    set_value(run, POINT, -PLAIN)
    line = failed(capsys, run, tmp_path)
    assert "the run reads -0.060532 %, the independent deck 0.060532 %, +1.2e-01 % apart, past 0.001 %" in line


@pytest.mark.parametrize("factor, shown", [(2, "the run reads 0.121065 %"), (0.5, "the run reads 0.030266 %")])
def test_factor_of_two_fails(capsys, run, tmp_path, simulator, factor, shown):
    # The other typical points are zeroed, so that the halved figure is still the largest
    for where in ("tt frac=0.25 r2=700000.0", "tt frac=0.75 r2=70000.0", "tt frac=0.75 r2=700000.0"):
        set_value(run, where, 0.0)
    for where in ("tt frac=0.25 r2=70000.0", "tt frac=0.25 r2=700000.0", "tt frac=0.75 r2=70000.0", "tt frac=0.75 r2=700000.0"):
        set_value(run, f"{where} vdd=2.6", 0.0, row="output_mirror_systematic_low_rail")
    set_value(run, POINT, PLAIN * factor)
    line = failed(capsys, run, tmp_path)
    assert shown in line
    assert line.endswith("past 0.001 %")


# THE INJECTION


def test_injection_moving_the_wrong_way_fails(capsys, run, tmp_path, simulator):
    simulator.figure("injected", round(PLAIN - PREDICTED, 6))
    line = failed(capsys, run, tmp_path)
    assert line == (
        f"{HEAD}: 5 nA drawn from CT moved the bench by +0.999995 % against -0.999995 % predicted, the wrong way"
    )


def test_injection_that_does_not_move_fails(capsys, run, tmp_path, simulator):
    simulator.figure("injected", PLAIN)
    assert failed(capsys, run, tmp_path).endswith("moved the bench by +0.000000 % against -0.999995 % predicted, the wrong way")


def test_injection_moving_twice_as_far_fails(capsys, run, tmp_path, simulator):
    simulator.figure("injected", round(PLAIN + 2 * PREDICTED, 6))
    line = failed(capsys, run, tmp_path)
    assert line.endswith("moved the bench by -1.999989 % against -0.999995 % predicted, -1.0e+00 % apart, past 0.001 %")


@pytest.mark.parametrize("offset", [1.01 * TOLERANCE, -1.01 * TOLERANCE])
def test_injection_just_past_the_tolerance_fails(capsys, run, tmp_path, simulator, offset):
    simulator.figure("injected", round(PLAIN + PREDICTED + offset, 9))
    assert failed(capsys, run, tmp_path).endswith(f"{offset:+.1e} % apart, past 0.001 %")


@pytest.mark.parametrize("offset", [0.99 * TOLERANCE, -0.99 * TOLERANCE])
def test_injection_just_inside_the_tolerance_passes(capsys, run, tmp_path, simulator, offset):
    simulator.figure("injected", round(PLAIN + PREDICTED + offset, 9))
    status, lines = main(capsys, run, tmp_path)
    assert status == 0


def test_injection_is_read_against_the_plain_bench(capsys, run, tmp_path, simulator):
    simulator.figure("plain", 0.5)
    simulator.figure("injected", round(0.5 + PREDICTED, 6))
    status, lines = main(capsys, run, tmp_path)
    assert status == 0


# THE POINT OF LARGEST ERROR


def point(r2):
    return {"vdd": 3.3, "r2": r2, "frac": 0.25}


@pytest.mark.parametrize(
    "first, second, chosen",
    [(0.1, 0.2, 1), (0.2, 0.1, 0), (-0.3, 0.2, 0), (0.2, -0.3, 1), (0.1, -0.1, 0), (-0.1, 0.1, 0)],
)
def test_largest_magnitude_is_chosen(first, second, chosen):
    points = [("a", point(70e3), first), ("b", point(700e3), second)]
    assert check.largest(points) == points[chosen]


def test_low_rail_point_is_taken_when_it_is_largest(capsys, run, tmp_path, simulator):
    set_value(run, LOW_RAIL_POINT, -0.5, row="output_mirror_systematic_low_rail")
    line = failed(capsys, run, tmp_path)
    assert line.startswith(
        "ratio_check sky130: output_mirror_systematic_low_rail at tt, 2.6 V, CT at 0.25 VDD, r2 70 kOhm: "
        "the run reads -0.500000 %"
    )
    assert ".param vdd=2.6" in simulator.decks["independent"].splitlines()
    assert ".param vdd=3.3" not in simulator.decks["independent"].splitlines()


def test_other_corners_are_not_chosen(capsys, run, tmp_path, simulator):
    set_value(run, "ss_cold frac=0.25 r2=70000.0", 0.29)
    status, lines = main(capsys, run, tmp_path)
    assert status == 0
    assert lines[0].startswith(HEAD)


def test_chosen_point_without_its_deck_fails(capsys, run, tmp_path, simulator):
    set_value(run, "tt frac=0.75 r2=700000.0", 0.2)
    assert failed(capsys, run, tmp_path).endswith("holds no run.sp at tt vdd=3.3 r2=700000 frac=0.75 with its model setup")


# BROKEN VALUES


def test_missing_values_fail(capsys, run, tmp_path, simulator):
    values_path(run).unlink()
    assert failed(capsys, run, tmp_path) == (
        f"ratio_check sky130: {values_path(run)} is missing, run signoff run signoff/potentiostat_sky130.toml"
    )


def test_garbled_values_fail(capsys, run, tmp_path, simulator):
    shutil.copy(CASES / "garbled.csv", values_path(run))
    assert failed(capsys, run, tmp_path) == f"ratio_check sky130: {values_path(run)} line 2: 2 columns, not 5"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("row,where,value,unit,netlist", "row,where,value,unit", "does not begin with the columns"),
        (f"{POINT},0.0605324,", f"{POINT},0.06o5324,", "output_mirror_systematic reads '0.06o5324', not a number"),
        (f"{POINT},0.0605324,", f"{POINT},nan,", "output_mirror_systematic is nan, not a finite number"),
        (f"{POINT},0.0605324,%", f"{POINT},0.0605324,ppm", "output_mirror_systematic is in ppm, not in %"),
        ("0.0605324,%,layout", "0.0605324,%,schematic", "read on the schematic netlist, not on the layout"),
        (f"{POINT},", "tt frac=0.25,", "'tt frac=0.25' gives no r2 and frac"),
        (f"{POINT},", "tt frac=0.25 r2=70000.0 cdl=1e-7,", "unparsed where 'tt frac=0.25 r2=70000.0 cdl=1e-7'"),
        (f"{POINT},", '"tt, frac=0.25 r2=70000.0",', "unparsed where 'tt, frac=0.25 r2=70000.0'"),
        (f"{POINT},", "tt frac=0.25 r2=7e4x,", "r2 reads '7e4x', not a number"),
        (f"{POINT},", "tt frac=0.25 r2=700000.0,", "output_mirror_systematic at tt frac=0.25 r2=700000.0 is given twice"),
        (f"{POINT},", "ff_hot frac=0.25 r2=70000.0 vdd=3.0,", "has no output_mirror_systematic at tt r2=70000 frac=0.25 vdd=3.3"),
    ],
)
def test_bad_values_fail(capsys, run, tmp_path, simulator, old, new, message):
    edit(values_path(run), old, new)
    line = failed(capsys, run, tmp_path)
    assert line.startswith(f"ratio_check sky130: {values_path(run)}")
    assert message in line


def test_missing_low_rail_point_fails(capsys, run, tmp_path, simulator):
    edit(values_path(run), f"output_mirror_systematic_low_rail,{LOW_RAIL_POINT},0.041561,%,layout\n", "")
    assert failed(capsys, run, tmp_path).endswith("has no output_mirror_systematic_low_rail at tt r2=70000 frac=0.25 vdd=2.6")


# BROKEN REPORT


def report_path(run):
    return run / "report.json"


def change_report(run, change):
    report = json.loads(report_path(run).read_text())
    change(report)
    report_path(run).write_text(json.dumps(report))


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


def test_missing_report_fails(capsys, run, tmp_path, simulator):
    report_path(run).unlink()
    assert failed(capsys, run, tmp_path) == (
        f"ratio_check sky130: {report_path(run)} is missing, run signoff run signoff/potentiostat_sky130.toml"
    )


def test_garbled_report_fails(capsys, run, tmp_path, simulator):
    shutil.copy(CASES / "garbled.json", report_path(run))
    assert failed(capsys, run, tmp_path).startswith(f"ratio_check sky130: {report_path(run)} is not valid JSON")


def named(name):
    def change(report):
        report["name"] = name

    return change


def without_spec(report):
    report["checks"] = {}


def without_row(row):
    def change(report):
        report["checks"]["spec"]["items"] = [entry for entry in report["checks"]["spec"]["items"] if entry["name"] != row]

    return change


def without_figure(report):
    del report["figures"]["spec.output_mirror_systematic_low_rail"]


def figure_of(value):
    def change(report):
        report["figures"]["spec.output_mirror_systematic"] = value

    return change


def text_of(text):
    def change(report):
        item(report, "output_mirror_systematic")["text"] = text

    return change


def both_of(value):
    def change(report):
        report["figures"]["spec.output_mirror_systematic"] = value
        item(report, "output_mirror_systematic")["text"] = f"{value} % (at least -0.3, at most 0.3) at ff_hot"

    return change


@pytest.mark.parametrize(
    "change, message",
    [
        (named("primitives_sky130"), "is the report of primitives_sky130, not of potentiostat_sky130"),
        (named("potentiostat_nokit"), "is the report of potentiostat_nokit"),
        (without_spec, "has no checks.spec.items, so the spec check did not run"),
        (without_row("output_mirror_systematic"), "has no row output_mirror_systematic"),
        (without_row("output_mirror_systematic_low_rail"), "has no row output_mirror_systematic_low_rail"),
        (without_figure, "has no figure spec.output_mirror_systematic_low_rail"),
        (figure_of("0.0727185"), "spec.output_mirror_systematic is not a finite number"),
        (figure_of(None), "spec.output_mirror_systematic is not a finite number"),
        (figure_of(0.08), "spec.output_mirror_systematic is 0.08, but output_mirror_systematic reads 0.0727185"),
        (text_of("there is no [[bench]] named ratio yet"), "which holds no figure in %"),
        (text_of("0.0727185 ppm (at least -0.3, at most 0.3)"), "which holds no figure in %"),
        (both_of(0.0727), "spec.output_mirror_systematic is 0.0727, which the values table does not hold"),
    ],
)
def test_bad_report_fails(capsys, run, tmp_path, simulator, change, message):
    change_report(run, change)
    line = failed(capsys, run, tmp_path)
    assert line.startswith(f"ratio_check sky130: {report_path(run)}")
    assert message in line


def test_report_of_a_variant_is_read(capsys, run, tmp_path, simulator):
    change_report(run, named("potentiostat_sky130-dense"))
    assert main(capsys, run, tmp_path)[0] == 0


# BROKEN RUN FOLDER


def deck_path(run, name="tt_frac_0.25_r2_70000.0"):
    return run / "spec" / "ratio" / name / "run.sp"


def test_missing_run_deck_fails(capsys, run, tmp_path, simulator):
    shutil.rmtree(deck_path(run).parent)
    assert failed(capsys, run, tmp_path).endswith("holds no run.sp at tt vdd=3.3 r2=70000 frac=0.25 with its model setup")


def test_no_run_decks_fail(capsys, run, tmp_path, simulator):
    shutil.rmtree(run / "spec" / "ratio")
    assert failed(capsys, run, tmp_path).endswith("holds no run.sp, so the ratio bench was not run")


@pytest.mark.parametrize(
    "old, new",
    [
        (".include cells.spice\n", ".include other.spice\n"),
        ("* run at tt,", "* run at ss,"),
        (".temp 27\n", ".temp -40\n"),
        (".temp 27\n", ""),
        (".param r2=70000.0\n", ".param r2=7e4x\n"),
    ],
)
def test_run_deck_that_does_not_match_fails(capsys, run, tmp_path, simulator, old, new):
    edit(deck_path(run), old, new)
    assert failed(capsys, run, tmp_path).endswith("holds no run.sp at tt vdd=3.3 r2=70000 frac=0.25 with its model setup")


def test_two_run_decks_fail(capsys, run, tmp_path, simulator):
    shutil.copytree(deck_path(run).parent, deck_path(run, "copy").parent)
    assert failed(capsys, run, tmp_path).endswith("holds 2 run.sp at tt vdd=3.3 r2=70000 frac=0.25")


def test_missing_spiceinit_fails(capsys, run, tmp_path, simulator):
    (run / "spice" / ".spiceinit").unlink()
    assert failed(capsys, run, tmp_path).endswith(".spiceinit is missing, so the run's ngspice setup is unknown")


@pytest.mark.parametrize("cell", ["ota", "driver"])
def test_missing_netlist_fails(capsys, run, tmp_path, simulator, cell):
    (run / "netlists" / f"{cell}.spice").unlink()
    assert failed(capsys, run, tmp_path).endswith(f"{cell}.spice is missing, so the run extracted no {cell}")


def test_netlist_without_its_cell_fails(capsys, run, tmp_path, simulator):
    (run / "netlists" / "driver.spice").write_text("* driver\n")
    assert failed(capsys, run, tmp_path).endswith("driver.spice holds no .subckt driver")


# BROKEN BENCH AND LIMITS


def test_missing_bench_fails(capsys, run, tmp_path, simulator):
    assert failed(capsys, run, tmp_path, bench=tmp_path / "ratio.sp") == f"ratio_check sky130: {tmp_path / 'ratio.sp'} is missing"


@pytest.mark.parametrize("old, new, message", [(".control\n", "", "has no .control block"), ("CT", "COUT", "has no node CT")])
def test_bad_bench_fails(capsys, run, tmp_path, simulator, old, new, message):
    bench = tmp_path / "ratio.sp"
    text = BENCH.read_text()
    assert old in text
    bench.write_text(text.replace(old, new))
    assert failed(capsys, run, tmp_path, bench=bench) == f"ratio_check sky130: {bench} {message}"


def test_missing_limits_fail(capsys, run, tmp_path, simulator):
    assert failed(capsys, run, tmp_path, limits=tmp_path / "limits.toml") == f"ratio_check sky130: {tmp_path / 'limits.toml'} is missing"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('name = "output_mirror_systematic_low_rail"', 'name = "other"', "has no single row output_mirror_systematic_low_rail"),
        ('figure = "ratio.ratio_err_pct"', 'figure = "ratio.other"', "has no single row output_mirror_systematic on"),
        ("r2 = [70e3, 700e3], frac = [0.25, 0.75]}", "r2 = [70e3, 700e3]}", "gives no r2 and frac in its at"),
        ('name = "tt"', 'name = "typical"', "has no corner tt with a process, vdd and temp"),
        ("temp = 27\n", "", "has no corner tt with a process, vdd and temp"),
        ("[[corner]]", "[[corner", "is not valid TOML"),
    ],
)
def test_bad_limits_fail(capsys, run, tmp_path, simulator, old, new, message):
    limits = tmp_path / "limits.toml"
    shutil.copy(LIMITS, limits)
    edit(limits, old, new)
    line = failed(capsys, run, tmp_path, limits=limits)
    assert line.startswith(f"ratio_check sky130: {limits}")
    assert message in line


def test_limits_hold_the_rows():
    with open(LIMITS, "rb") as file:
        limits = tomllib.load(file)
    rows = {spec["name"]: spec for spec in limits["spec"] if spec["name"] in check.ROWS}
    assert sorted(rows) == sorted(check.ROWS)
    assert all(spec["figure"] == check.FIGURE and spec["unit"] == check.UNIT for spec in rows.values())
    assert rows["output_mirror_systematic_low_rail"]["at"]["vdd"] == 2.6


# FAILED SIMULATIONS


def test_missing_ngspice_fails(capsys, run, tmp_path, simulator, monkeypatch):
    monkeypatch.setattr(check.shutil, "which", lambda name: None)
    assert failed(capsys, run, tmp_path) == "ratio_check sky130: ngspice is not on PATH"


@pytest.mark.parametrize(
    "stem, old, new, message",
    [
        ("independent", "v(re) = 7.000035925632890e-01\n", "", "no v(re)"),
        ("independent", "v(re) = 7.000035925632890e-01", "v(re) = 7.00003592563289oe-01", "v(re) reads '7.00003592563289oe-01'"),
        ("independent", "v(ce) = 8.000041057866160e-01", "v(ce) = nan", "v(ce) is nan, not a finite number"),
        ("independent", "i(vmeter) = 5.003052298384325e-07\n", "i(vmeter) = 5.003052298384325e-07\n" * 2, "i(vmeter) is given twice"),
        ("independent", "v(re) = 7.000035925632890e-01", "v(re) = 1.631e-03", "RE is at 0.0016 V, so the loop did not hold it at 0.7 V"),
        ("independent", "i(vmeter) = 5.003052298384325e-07", "i(vmeter) = -5.003052298384325e-07", "do not both leave driver"),
        ("independent", "No. of Data Rows", "Error: no such vector v(ce)\nNo. of Data Rows", "ngspice reports 'Error: no such vector v(ce)'"),
        ("independent", "No. of Data Rows", "Note: Transient op started\nNo. of Data Rows", "ngspice reports 'Note: Transient op started'"),
        ("plain", "ratio_err_pct = 0.0605324\n", "", "no ratio_err_pct"),
        ("plain", "ratio_err_pct = 0.0605324", "ratio_err_pct = 0.0605324 %", "unparsed line 'ratio_err_pct = 0.0605324 %'"),
        ("injected", "ratio_err_pct = -0.939462\n", "ratio_err_pct = -0.939462\n" * 2, "ratio_err_pct is given twice"),
        ("injected", "ratio_err_pct = -0.939462", "ratio_err_pct = -0.93946z", "ratio_err_pct reads '-0.93946z', not a number"),
        ("injected", "No. of Data Rows", "doAnalyses: op simulation(s) aborted\nNo. of Data Rows", "op simulation(s) aborted"),
    ],
)
def test_bad_log_fails(capsys, run, tmp_path, simulator, stem, old, new, message):
    simulator.replace(stem, old, new)
    line = failed(capsys, run, tmp_path)
    assert line.startswith(f"ratio_check sky130: {tmp_path / 'out' / stem}.log: ")
    assert message in line


def test_failed_ngspice_run_fails(capsys, run, tmp_path, monkeypatch):
    monkeypatch.setattr(check.shutil, "which", lambda name: f"/bin/{name}")
    calls = []

    def fake(command, cwd, capture_output, text, env):
        calls.append((command, Path(cwd), env))
        return subprocess.CompletedProcess(command, 1, stdout="", stderr="Error: unknown subckt: xdriver\n")

    monkeypatch.setattr(check.subprocess, "run", fake)
    line = failed(capsys, run, tmp_path)
    assert line == f"ratio_check sky130: independent: ngspice exited with 1, see {tmp_path / 'out' / 'independent.log'}"
    command, folder, environment = calls[0]
    assert command == ["ngspice", "-b", "independent.sp"]
    assert environment["OMP_NUM_THREADS"] == "1"
    assert environment["SPICE_USERINIT_DIR"] == str(folder)
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1\n")
    assert "unknown subckt" in (folder / "independent.log").read_text()
