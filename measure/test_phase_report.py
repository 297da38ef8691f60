import importlib.util
import shutil
from pathlib import Path

import pytest

import phase_report as report

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "phase_report"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    return folder


def values_path(run):
    return run / "spec" / "values.csv"


def line_of(run, row, where):
    lines = values_path(run).read_text().splitlines()
    return next(index for index, line in enumerate(lines) if line.startswith(f"{row},{where},")), lines


def set_value(run, row, where, value):
    index, lines = line_of(run, row, where)
    unit, netlist = lines[index].split(",")[-2:]
    lines[index] = f"{row},{where},{value!r},{unit},{netlist}"
    values_path(run).write_text("\n".join(lines) + "\n")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def main(capsys, run):
    status = report.main(["--run", str(run)])
    return status, capsys.readouterr().out.strip().splitlines()


def misses(capsys, run):
    status, lines = main(capsys, run)
    assert status == 0
    return [line.removeprefix("phase_report: miss ") for line in lines if line.startswith("phase_report: miss ")], lines


def failed(capsys, run):
    status, lines = main(capsys, run)
    assert status == 1
    assert len(lines) == 1
    return lines[0]


# PLAN


def test_lines_are_the_plans():
    assert sum(report.SUPPLY_BUDGET_NA["tt"]) == 1180
    assert sum(report.SUPPLY_BUDGET_NA["ff_hot"]) == 1660
    assert report.supply_line_ua("ss_cold") == 1.18
    assert report.error_line_pct() == 0.6
    assert report.A * report.SUPPLY_IMES == pytest.approx(10e-6, rel=1e-12)


def test_values_are_the_generators(tmp_path):
    spec = importlib.util.spec_from_file_location("make_values", CASES / "make_values.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write(tmp_path / "values.csv")
    assert (tmp_path / "values.csv").read_bytes() == (CASES / "values.csv").read_bytes()


# CASE


def test_case_has_no_miss(capsys, run):
    found, lines = misses(capsys, run)
    assert found == []
    assert lines[-1] == "phase_report: no miss"
    headings = [line for line in lines if not line.startswith(" ")]
    assert headings[:-1] == [
        "phase_report: tt, 3.3 V",
        "phase_report: ss_cold, 3 V",
        "phase_report: ff_hot, 3.6 V",
        "phase_report: tt, 2.6 V",
        "phase_report: ss_cold, 2.6 V",
        "phase_report: ff_hot, 2.6 V",
    ]
    assert lines[1:9] == [
        "    Imes  Tch us  Tdis us  skew ns  error %  dump mV  supply uA  off nA",
        "   50 nA   332.4  166.549      4.3     0.21      5.1   0.833333    0.41",
        "  100 nA   166.2  166.399      4.4     0.12      5.1        0.9    0.41",
        "  250 nA   66.48  166.067      4.7    -0.08      5.1   0.985714    0.41",
        "  500 nA   33.24  165.917      5.2    -0.17      5.1    1.03333    0.41",
        "  supply at Imes 500 nA (10 uA in the cell): 1.03333 uA against 1.18 uA of the tt column, within",
        "  error, worst at Imes 50 nA: +0.21 % against 0.6 %, within",
        "  skew, worst at Imes 500 nA: +5.2 ns against 20 ns, within",
    ]
    assert "  supply at Imes 500 nA (10 uA in the cell): 1.34133 uA against 1.66 uA of the ff_hot column, within" in lines


# LINES


@pytest.mark.parametrize(
    "row, where, value, miss",
    [
        ("phase_supply", "tt imes=5e-07", 1.1801, "phase_supply at tt imes=5e-07: 1.1801 uA against 1.18 uA"),
        ("phase_supply", "ss_cold imes=5e-07", 1.1801, "phase_supply at ss_cold imes=5e-07: 1.1801 uA against 1.18 uA"),
        ("phase_supply", "ff_hot imes=5e-07", 1.6601, "phase_supply at ff_hot imes=5e-07: 1.6601 uA against 1.66 uA"),
        (
            "phase_supply_low_rail",
            "ss_cold imes=5e-07 vdd=2.6",
            1.1801,
            "phase_supply_low_rail at ss_cold imes=5e-07 vdd=2.6: 1.1801 uA against 1.18 uA",
        ),
        (
            "phase_supply_low_rail",
            "ff_hot imes=5e-07 vdd=2.6",
            1.6601,
            "phase_supply_low_rail at ff_hot imes=5e-07 vdd=2.6: 1.6601 uA against 1.66 uA",
        ),
        ("phase_ratio_error", "tt imes=5e-08", 0.6001, "phase_ratio_error at tt imes=5e-08: +0.6001 % against 0.6 %"),
        ("phase_ratio_error", "ff_hot imes=2.5e-07", -0.6001, "phase_ratio_error at ff_hot imes=2.5e-07: -0.6001 % against 0.6 %"),
        (
            "phase_ratio_error_low_rail",
            "ss_cold imes=1e-07 vdd=2.6",
            0.6001,
            "phase_ratio_error_low_rail at ss_cold imes=1e-07 vdd=2.6: +0.6001 % against 0.6 %",
        ),
        ("phase_skew", "ss_cold imes=1e-07", 20.001, "phase_skew at ss_cold imes=1e-07: +20.001 ns against 20 ns"),
        ("phase_skew", "tt imes=5e-07", -20.001, "phase_skew at tt imes=5e-07: -20.001 ns against 20 ns"),
        (
            "phase_skew_low_rail",
            "ff_hot imes=5e-08 vdd=2.6",
            -20.001,
            "phase_skew_low_rail at ff_hot imes=5e-08 vdd=2.6: -20.001 ns against 20 ns",
        ),
    ],
)
def test_just_past_a_line_is_a_miss(capsys, run, row, where, value, miss):
    set_value(run, row, where, value)
    found, lines = misses(capsys, run)
    assert found == [miss]
    assert lines[-1] == "phase_report: 1 miss, for signoff/pending"


@pytest.mark.parametrize(
    "row, where, value",
    [
        ("phase_supply", "tt imes=5e-07", 1.1799),
        ("phase_supply", "ss_cold imes=5e-07", 1.1799),
        ("phase_supply", "ff_hot imes=5e-07", 1.6599),
        ("phase_supply_low_rail", "ff_hot imes=5e-07 vdd=2.6", 1.6599),
        ("phase_supply", "tt imes=5e-07", 1.18),
        ("phase_ratio_error", "tt imes=5e-08", 0.5999),
        ("phase_ratio_error", "ff_hot imes=2.5e-07", -0.5999),
        ("phase_ratio_error", "ff_hot imes=2.5e-07", -0.6),
        ("phase_skew", "ss_cold imes=1e-07", 19.999),
        ("phase_skew_low_rail", "ff_hot imes=5e-08 vdd=2.6", -19.999),
        ("phase_skew", "tt imes=5e-07", 20.0),
    ],
)
def test_just_inside_a_line_is_no_miss(capsys, run, row, where, value):
    set_value(run, row, where, value)
    found, lines = misses(capsys, run)
    assert found == []
    assert lines[-1] == "phase_report: no miss"


@pytest.mark.parametrize(
    "row, where, value",
    [
        ("phase_supply", "tt imes=5e-08", 5.0),
        ("phase_supply", "tt imes=2.5e-07", 5.0),
        ("phase_dump", "tt imes=5e-07", 900.0),
        ("phase_supply_off", "ff_hot imes=5e-07", 1e6),
        ("phase_charge_time", "tt imes=1e-07", 1e6),
        ("phase_discharge_time_low_rail", "tt imes=1e-07 vdd=2.6", 1e-6),
    ],
)
def test_figures_without_a_line_are_only_printed(capsys, run, row, where, value):
    set_value(run, row, where, value)
    found, lines = misses(capsys, run)
    assert found == []
    assert any(f"{value:.6g}" in line for line in lines)


def test_ss_cold_is_held_to_the_tt_column(capsys, run):
    set_value(run, "phase_supply", "ss_cold imes=5e-07", 1.5)
    found, _ = misses(capsys, run)
    assert found == ["phase_supply at ss_cold imes=5e-07: 1.5 uA against 1.18 uA"]


def test_every_miss_is_listed(capsys, run):
    set_value(run, "phase_ratio_error", "tt imes=5e-08", 0.7)
    set_value(run, "phase_ratio_error", "tt imes=1e-07", -0.65)
    set_value(run, "phase_supply_low_rail", "ff_hot imes=5e-07 vdd=2.6", 1.9)
    found, lines = misses(capsys, run)
    assert found == [
        "phase_ratio_error at tt imes=5e-08: +0.7 % against 0.6 %",
        "phase_ratio_error at tt imes=1e-07: -0.65 % against 0.6 %",
        "phase_supply_low_rail at ff_hot imes=5e-07 vdd=2.6: 1.9 uA against 1.66 uA",
    ]
    assert "  error, worst at Imes 50 nA: +0.7 % against 0.6 %, a miss" in lines
    assert lines[-1] == "phase_report: 3 misses, for signoff/pending"


def test_negative_supply_fails(capsys, run):
    set_value(run, "phase_supply", "tt imes=5e-07", -1.0)
    assert failed(capsys, run) == "phase_report: phase_supply at tt imes=5e-07 is -1 uA, below zero"


# WORST OVER IMES


@pytest.mark.parametrize(
    "first, second, chosen",
    [(0.25, 0.5, 1), (0.5, 0.25, 0), (-0.5, 0.25, 0), (0.25, -0.5, 1), (0.5, -0.5, 0), (-0.5, 0.5, 0)],
)
def test_worst_is_the_largest_magnitude(first, second, chosen):
    figures = [(5e-08, first), (5e-07, second)]
    assert report.worst(figures) == figures[chosen]


@pytest.mark.parametrize(
    "row, first, second, line",
    [
        ("phase_ratio_error", 0.3, 0.4, "  error, worst at Imes 500 nA: +0.4 % against 0.6 %, within"),
        ("phase_ratio_error", 0.4, 0.3, "  error, worst at Imes 250 nA: +0.4 % against 0.6 %, within"),
        ("phase_skew", -12.0, 15.0, "  skew, worst at Imes 500 nA: +15 ns against 20 ns, within"),
        ("phase_skew", 15.0, -12.0, "  skew, worst at Imes 250 nA: +15 ns against 20 ns, within"),
    ],
)
def test_worst_line_names_the_imes(capsys, run, row, first, second, line):
    set_value(run, row, "ff_hot imes=2.5e-07", first)
    set_value(run, row, "ff_hot imes=5e-07", second)
    found, lines = misses(capsys, run)
    assert found == []
    block = lines[lines.index("phase_report: ff_hot, 3.6 V") :]
    assert line in block[: block.index("phase_report: tt, 2.6 V")]


# BROKEN VALUES


def test_missing_values_fail(capsys, run):
    values_path(run).unlink()
    assert failed(capsys, run) == f"phase_report: {values_path(run)} is missing, run signoff run signoff/potentiostat_sky130.toml"


def test_values_that_are_no_table_fail(capsys, run):
    values_path(run).write_bytes(b"\xff\xfe\x00row")
    assert failed(capsys, run).startswith(f"phase_report: {values_path(run)} is not a readable table")


def test_empty_values_fail(capsys, run):
    values_path(run).write_text("")
    assert failed(capsys, run) == f"phase_report: {values_path(run)} does not begin with the columns row,where,value,unit,netlist"


def test_missing_row_fails(capsys, run):
    text = values_path(run).read_text()
    kept = [line for line in text.splitlines() if not line.startswith("phase_dump_low_rail,")]
    values_path(run).write_text("\n".join(kept) + "\n")
    assert failed(capsys, run) == f"phase_report: {values_path(run)} has no phase_dump_low_rail at tt imes=5e-08 vdd=2.6"


@pytest.mark.parametrize(
    "row, where",
    [
        ("phase_supply", "ff_hot imes=5e-07"),
        ("phase_skew_low_rail", "ss_cold imes=2.5e-07 vdd=2.6"),
        ("phase_charge_time", "tt imes=5e-08"),
    ],
)
def test_missing_run_fails(capsys, run, row, where):
    index, lines = line_of(run, row, where)
    del lines[index]
    values_path(run).write_text("\n".join(lines) + "\n")
    assert failed(capsys, run) == f"phase_report: {values_path(run)} has no {row} at {where}"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("row,where,value,unit,netlist", "row,where,value,unit", "does not begin with the columns"),
        ("phase_skew,tt imes=5e-08,4.3,ns,layout", "phase_skew,tt imes=5e-08,4.3,ns", "line 29: 4 columns, not 5"),
        ("phase_skew,tt imes=5e-08,4.3,", "phase_skew,tt imes=5e-08,4.3.1,", "phase_skew reads '4.3.1', not a number"),
        ("phase_skew,tt imes=5e-08,4.3,", "phase_skew,tt imes=5e-08,,", "phase_skew reads '', not a number"),
        ("phase_dump,tt imes=5e-08,5.1,", "phase_dump,tt imes=5e-08,nan,", "phase_dump is nan, not a finite number"),
        ("phase_supply_off,tt imes=5e-08,0.41,", "phase_supply_off,tt imes=5e-08,-inf,", "is -inf, not a finite number"),
        ("phase_skew,tt imes=5e-08,4.3,ns", "phase_skew,tt imes=5e-08,4.3,us", "phase_skew is in us, not in ns"),
        ("phase_supply,tt imes=5e-08,0.833333,uA", "phase_supply,tt imes=5e-08,833.333,nA", "phase_supply is in nA, not in uA"),
        ("phase_dump,tt imes=5e-08,5.1,mV,layout", "phase_dump,tt imes=5e-08,5.1,mV,schematic", "read on the schematic netlist"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=5e-08 x,", "unparsed where 'tt imes=5e-08 x'"),
        ("phase_skew,tt imes=5e-08,", '"phase_skew","tt, imes=5e-08",', "unparsed where 'tt, imes=5e-08'"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=5e-08 r2=70000.0,", "unparsed where 'tt imes=5e-08 r2=70000.0'"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=5e-08 imes=5e-08,", "unparsed where 'tt imes=5e-08 imes=5e-08'"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=5e-08 sample 3,", "unparsed where 'tt imes=5e-08 sample 3'"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt,", "'tt' gives no imes"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=5e-8n,", "imes reads '5e-8n', not a number"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,typical imes=5e-08,", "is at typical, no corner of the plan"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=2e-07,", "is at imes 2e-07, no run of the plan"),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=5e-08 vdd=2.6,", "sets vdd, which a row on the corner's own rail must not"),
        (
            "phase_skew_low_rail,tt imes=5e-08 vdd=2.6,",
            "phase_skew_low_rail,tt imes=5e-08,",
            "'tt imes=5e-08' is not at vdd=2.6, as a _low_rail row must be",
        ),
        (
            "phase_skew_low_rail,tt imes=5e-08 vdd=2.6,",
            "phase_skew_low_rail,tt imes=5e-08 vdd=3.3,",
            "'tt imes=5e-08 vdd=3.3' is not at vdd=2.6",
        ),
        ("phase_skew,tt imes=5e-08,", "phase_skew,tt imes=1e-07,", "phase_skew at tt imes=1e-07 is given twice"),
    ],
)
def test_bad_values_fail(capsys, run, old, new, message):
    edit(values_path(run), old, new)
    line = failed(capsys, run)
    assert line.startswith(f"phase_report: {values_path(run)}")
    assert message in line


def test_other_rows_are_not_read(capsys, run):
    edit(values_path(run), "phase_margin,tt r2=70000.0,70.206,deg", "phase_margin,tt r2=70000.0,garbled,deg")
    assert misses(capsys, run)[0] == []
