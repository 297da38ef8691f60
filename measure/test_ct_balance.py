import importlib.util
import shutil
from pathlib import Path

import pytest

import ct_balance as balance

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ct_balance"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    return folder


def values_path(run):
    return run / "spec" / "values.csv"


def set_value(run, row, where, value):
    lines = values_path(run).read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(f"{row},{where},"))
    lines[index] = f"{row},{where},{value!r},fF,layout"
    values_path(run).write_text("\n".join(lines) + "\n")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def main(capsys, run, pending="pending_closed"):
    status = balance.main(["--run", str(run), "--pending", str(CASES / pending)])
    return status, capsys.readouterr().out.strip().splitlines()


def failed(capsys, run, pending="pending_closed"):
    status, lines = main(capsys, run, pending)
    assert status == 1
    assert len(lines) == 1
    return lines[0]


def test_values_are_the_generators(tmp_path):
    spec = importlib.util.spec_from_file_location("make_values", CASES / "make_values.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write(tmp_path / "values.csv")
    assert (tmp_path / "values.csv").read_bytes() == (CASES / "values.csv").read_bytes()


# CASE


def test_case_has_no_miss(capsys, run):
    status, lines = main(capsys, run)
    assert status == 0
    assert len(lines) == 20
    assert lines[0] == "ct_balance: tt, 3.3 V, frac 0.3: +4.2 fF against 10 fF, within"
    assert lines[5] == "ct_balance: ss_cold, 3 V, frac 0.7: -5.7 fF against 10 fF, within"
    assert lines[17] == "ct_balance: ff_hot, 2.6 V, frac 0.7: -7.1 fF against 10 fF, within"
    assert lines[18] == "ct_balance: worst ff_hot, 3.6 V, frac 0.7: -7.7 fF against 10 fF, within"
    assert lines[19] == "ct_balance: no miss"


# LIMIT


@pytest.mark.parametrize(
    "row, where, value",
    [
        ("ct_balance", "tt frac=0.5", 10.001),
        ("ct_balance", "ff_hot frac=0.3", -10.001),
        ("ct_balance_low_rail", "ss_cold frac=0.7 vdd=2.6", 10.001),
        ("ct_balance_low_rail", "tt frac=0.3 vdd=2.6", -10.001),
    ],
)
def test_just_past_the_limit_fails(capsys, run, row, where, value):
    set_value(run, row, where, value)
    status, lines = main(capsys, run)
    assert status == 1
    assert f"{value:+.6g} fF against 10 fF, a miss" in lines[-2]
    assert lines[-1] == f"ct_balance: 1 miss, and {CASES / 'pending_closed'} holds no miss:ct_balance_sky130 row"


@pytest.mark.parametrize(
    "row, where, value",
    [
        ("ct_balance", "tt frac=0.5", 9.999),
        ("ct_balance", "ff_hot frac=0.3", -9.999),
        ("ct_balance_low_rail", "ss_cold frac=0.7 vdd=2.6", 10.0),
        ("ct_balance_low_rail", "tt frac=0.3 vdd=2.6", -10.0),
    ],
)
def test_just_inside_the_limit_passes(capsys, run, row, where, value):
    set_value(run, row, where, value)
    status, lines = main(capsys, run)
    assert status == 0
    assert lines[-1] == "ct_balance: no miss"


def test_every_miss_is_counted(capsys, run):
    set_value(run, "ct_balance", "tt frac=0.3", 110.0)
    set_value(run, "ct_balance_low_rail", "ff_hot frac=0.7 vdd=2.6", -62.0)
    status, lines = main(capsys, run)
    assert status == 1
    assert "ct_balance: tt, 3.3 V, frac 0.3: +110 fF against 10 fF, a miss" in lines
    assert "ct_balance: ff_hot, 2.6 V, frac 0.7: -62 fF against 10 fF, a miss" in lines
    assert lines[-1].startswith("ct_balance: 2 misses, and ")


# PENDING ROW


def test_pending_row_holds_a_miss_open(capsys, run):
    set_value(run, "ct_balance", "ss_cold frac=0.5", -10.001)
    status, lines = main(capsys, run, "pending_open")
    assert status == 0
    assert "ct_balance: ss_cold, 3 V, frac 0.5: -10.001 fF against 10 fF, a miss" in lines
    assert lines[-1] == f"ct_balance: 1 miss, held open by miss:ct_balance_sky130 in {CASES / 'pending_open'}"


def test_pending_row_absent_fails_a_miss(capsys, run):
    set_value(run, "ct_balance", "ss_cold frac=0.5", -10.001)
    status, lines = main(capsys, run, "pending_closed")
    assert status == 1


def test_pending_row_present_without_a_miss(capsys, run):
    status, lines = main(capsys, run, "pending_open")
    assert status == 0
    assert lines[-1] == "ct_balance: no miss"


def test_missing_pending_fails(capsys, run):
    line = failed(capsys, run, "no_such_pending")
    assert line == f"ct_balance: {CASES / 'no_such_pending'} is missing"


# WORST


@pytest.mark.parametrize(
    "first, second, chosen",
    [(4.0, 6.0, 1), (6.0, 4.0, 0), (-6.0, 4.0, 0), (4.0, -6.0, 1), (6.0, -6.0, 0), (-6.0, 6.0, 0)],
)
def test_worst_is_the_largest_magnitude(first, second, chosen):
    points = [("first", first), ("second", second)]
    assert balance.worst(points) == points[chosen]


@pytest.mark.parametrize(
    "first, second, line",
    [
        (8.0, 9.0, "ct_balance: worst tt, 2.6 V, frac 0.5: +9 fF against 10 fF, within"),
        (9.0, 8.0, "ct_balance: worst tt, 3.3 V, frac 0.5: +9 fF against 10 fF, within"),
        (-9.5, 9.0, "ct_balance: worst tt, 3.3 V, frac 0.5: -9.5 fF against 10 fF, within"),
        (9.0, -9.5, "ct_balance: worst tt, 2.6 V, frac 0.5: -9.5 fF against 10 fF, within"),
    ],
)
def test_worst_line_names_the_point(capsys, run, first, second, line):
    set_value(run, "ct_balance", "tt frac=0.5", first)
    set_value(run, "ct_balance_low_rail", "tt frac=0.5 vdd=2.6", second)
    status, lines = main(capsys, run)
    assert status == 0
    assert lines[-2] == line


# BROKEN VALUES


def test_missing_values_fail(capsys, run):
    values_path(run).unlink()
    assert failed(capsys, run) == f"ct_balance: {values_path(run)} is missing, run signoff run signoff/potentiostat_sky130.toml"


def test_values_that_are_no_table_fail(capsys, run):
    values_path(run).write_bytes(b"\xff\xfe\x00row")
    assert failed(capsys, run).startswith(f"ct_balance: {values_path(run)} is not a readable table")


def test_empty_values_fail(capsys, run):
    values_path(run).write_text("")
    assert failed(capsys, run) == f"ct_balance: {values_path(run)} does not begin with the columns row,where,value,unit,netlist"


@pytest.mark.parametrize("row, where", [("ct_balance", "ff_hot frac=0.7"), ("ct_balance_low_rail", "tt frac=0.3 vdd=2.6")])
def test_missing_point_fails(capsys, run, row, where):
    lines = values_path(run).read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{row},{where},")]
    values_path(run).write_text("\n".join(kept) + "\n")
    assert failed(capsys, run) == f"ct_balance: {values_path(run)} has no {row} at {where}"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("row,where,value,unit,netlist", "row,where,value,unit", "does not begin with the columns"),
        ("ct_balance,tt frac=0.5,-1.5,fF,layout", "ct_balance,tt frac=0.5,-1.5,fF", "line 5: 4 columns, not 5"),
        ("ct_balance,tt frac=0.5,-1.5,", "ct_balance,tt frac=0.5,-1.5.2,", "ct_balance reads '-1.5.2', not a number"),
        ("ct_balance,tt frac=0.5,-1.5,", "ct_balance,tt frac=0.5,,", "ct_balance reads '', not a number"),
        ("ct_balance,tt frac=0.5,-1.5,", "ct_balance,tt frac=0.5,nan,", "ct_balance is nan, not a finite number"),
        ("ct_balance,tt frac=0.5,-1.5,", "ct_balance,tt frac=0.5,-inf,", "ct_balance is -inf, not a finite number"),
        ("ct_balance,tt frac=0.5,-1.5,fF", "ct_balance,tt frac=0.5,-1.5e-15,F", "ct_balance is in F, not in fF"),
        ("ct_balance,tt frac=0.5,-1.5,fF,layout", "ct_balance,tt frac=0.5,-1.5,fF,schematic", "read on the schematic netlist"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.5 x,", "unparsed where 'tt frac=0.5 x'"),
        ("ct_balance,tt frac=0.5,", '"ct_balance","tt, frac=0.5",', "unparsed where 'tt, frac=0.5'"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.5 r2=70000.0,", "unparsed where 'tt frac=0.5 r2=70000.0'"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.5 frac=0.5,", "unparsed where 'tt frac=0.5 frac=0.5'"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt,", "'tt' gives no frac"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.5x,", "frac reads '0.5x', not a number"),
        ("ct_balance,tt frac=0.5,", "ct_balance,typical frac=0.5,", "is at typical, no corner of the plan"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.25,", "is at frac 0.25, no run of the plan"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.5 vdd=2.6,", "sets vdd, which a row on the corner's own rail must not"),
        ("ct_balance_low_rail,tt frac=0.5 vdd=2.6,", "ct_balance_low_rail,tt frac=0.5,", "is not at vdd=2.6"),
        ("ct_balance_low_rail,tt frac=0.5 vdd=2.6,", "ct_balance_low_rail,tt frac=0.5 vdd=3.3,", "is not at vdd=2.6"),
        ("ct_balance,tt frac=0.5,", "ct_balance,tt frac=0.3,", "ct_balance at tt frac=0.3 is given twice"),
    ],
)
def test_garbled_values_fail(capsys, run, old, new, message):
    edit(values_path(run), old, new)
    line = failed(capsys, run)
    assert line.startswith(f"ct_balance: {values_path(run)}")
    assert message in line


def test_other_rows_are_not_read(capsys, run):
    edit(values_path(run), "phase_margin,tt r2=70000.0,70.206,deg", "phase_margin,tt r2=70000.0,garbled,deg")
    status, _ = main(capsys, run)
    assert status == 0
