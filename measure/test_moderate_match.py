import re
import shutil
from pathlib import Path

import pytest

import moderate_match as check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "moderate_match"
CORNERS = ["tt", "ss_cold", "ff_hot"]
ROW = "miss:assoc_moderate_sky130"


def make_run(tmp_path, logs=None):
    logs = logs or {}
    run = tmp_path / "run"
    for corner in CORNERS:
        folder = run / "spec" / "assoc" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / logs.get(corner, f"{corner}.out"), folder / "run.log")
    return run


def set_figure(run, corner, cell, value):
    path = run / "spec" / "assoc" / corner / "run.log"
    name = check.figure_name(cell)
    text, count = re.subn(rf"^{name} = \S+$", f"{name} = {value}", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)


def flat_run(tmp_path, value):
    run = make_run(tmp_path)
    for corner in CORNERS:
        for cell in check.CELLS:
            set_figure(run, corner, cell, value)
    return run


def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("miss:*    a listed miss of the project's own checks or tests\n" + "".join(rows))
    return path


def run(capsys, run_folder, pending, limits=CASES / "limits.toml"):
    status = check.main(
        ["--kit", "sky130", "--run", str(run_folder), "--limits", str(limits), "--pending", str(pending)]
    )
    return status, capsys.readouterr().out.strip().splitlines()


# THE CASE RUN


def test_case_run_is_listed(capsys, tmp_path):
    status, lines = run(capsys, make_run(tmp_path), CASES / "pending")
    assert status == 0
    assert lines == [
        "moderate_match sky130: worst 9.06 % on assoc_n_2x2 at tt, against the 5 % of association_match, "
        f"missed, listed in {CASES / 'pending'} as {ROW}"
    ]


def test_case_run_figures(tmp_path):
    figures = check.read_run(make_run(tmp_path), CORNERS)
    assert figures["tt"] == {
        "assoc_n_1x2": 7.66659,
        "assoc_p_1x2": 6.42659,
        "assoc_n_2x2": 9.0581,
        "assoc_p_2x2": 2.56876,
    }
    assert figures["ss_cold"]["assoc_p_2x2"] == 5.80109
    assert figures["ff_hot"]["assoc_p_2x2"] == 7.78197


def test_missing_row_fails(capsys, tmp_path):
    status, lines = run(capsys, make_run(tmp_path), write_pending(tmp_path))
    assert status == 1
    assert lines[0].endswith(f"missed, and {tmp_path / 'pending'} has no row {ROW}")


def test_row_with_other_figures_fails(capsys, tmp_path):
    pending = write_pending(tmp_path, f"{ROW}   worst 9.05 % on assoc_n_2x2 at tt\n")
    status, lines = run(capsys, make_run(tmp_path), pending)
    assert status == 1
    assert lines[0].endswith(f"does not say '9.06 % on assoc_n_2x2 at tt'")


# JUST PAST AND JUST WITHIN


def test_just_past_the_limit_needs_the_row(capsys, tmp_path):
    folder = flat_run(tmp_path, 1.0)
    set_figure(folder, "ss_cold", "assoc_p_1x2", 5.01)
    status, lines = run(capsys, folder, write_pending(tmp_path))
    assert status == 1
    assert "worst 5.01 % on assoc_p_1x2 at ss_cold" in lines[0]

    pending = write_pending(tmp_path, f"{ROW}   worst 5.01 % on assoc_p_1x2 at ss_cold\n")
    status, lines = run(capsys, folder, pending)
    assert status == 0
    assert lines[0].endswith(f"missed, listed in {pending} as {ROW}")


@pytest.mark.parametrize("value", [4.99, 5.0])
def test_just_within_the_limit_needs_no_row(capsys, tmp_path, value):
    folder = flat_run(tmp_path, 1.0)
    set_figure(folder, "ff_hot", "assoc_n_2x2", value)
    status, lines = run(capsys, folder, write_pending(tmp_path))
    assert status == 0
    assert lines == [
        f"moderate_match sky130: worst {value:.2f} % on assoc_n_2x2 at ff_hot, "
        "against the 5 % of association_match, within"
    ]


def test_stale_row_fails(capsys, tmp_path):
    folder = flat_run(tmp_path, 4.99)
    pending = write_pending(tmp_path, f"{ROW}   worst 9.06 % on assoc_n_2x2 at tt\n")
    status, lines = run(capsys, folder, pending)
    assert status == 1
    assert lines[0].endswith(f"within, but {pending} still lists {ROW}, remove the row")


def test_limit_comes_from_the_limits_file(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "limits.toml").read_text().replace("max = 5\n", "max = 4\n", 1))
    folder = flat_run(tmp_path, 1.0)
    set_figure(folder, "tt", "assoc_n_1x2", 4.5)
    status, lines = run(capsys, folder, write_pending(tmp_path), limits)
    assert status == 1
    assert "against the 4 % of association_match, missed" in lines[0]


# UNEQUAL WORSTS


@pytest.mark.parametrize(
    "first, second",
    [(("assoc_n_1x2", 6.0), ("assoc_p_2x2", 7.0)), (("assoc_n_1x2", 7.0), ("assoc_p_2x2", 6.0))],
)
def test_worst_over_cells_in_both_orders(first, second):
    figures = {"tt": dict.fromkeys(check.CELLS, 1.0)}
    figures["tt"][first[0]] = first[1]
    figures["tt"][second[0]] = second[1]
    expected = first if first[1] > second[1] else second
    assert check.worst(figures) == (expected[1], expected[0], "tt")


@pytest.mark.parametrize("values", [(6.0, 7.0), (7.0, 6.0)])
def test_worst_over_corners_in_both_orders(capsys, tmp_path, values):
    folder = flat_run(tmp_path, 1.0)
    set_figure(folder, "tt", "assoc_p_1x2", values[0])
    set_figure(folder, "ff_hot", "assoc_p_1x2", values[1])
    corner = "tt" if values[0] > values[1] else "ff_hot"
    pending = write_pending(tmp_path, f"{ROW}   worst 7.00 % on assoc_p_1x2 at {corner}\n")
    status, lines = run(capsys, folder, pending)
    assert status == 0
    assert f"worst 7.00 % on assoc_p_1x2 at {corner}," in lines[0]


def test_equal_worsts_keep_the_first():
    figures = {corner: dict.fromkeys(check.CELLS, 6.0) for corner in CORNERS}
    assert check.worst(figures) == (6.0, "assoc_n_1x2", "tt")


# BROKEN INPUT


def test_garbled_line_fails(capsys, tmp_path):
    folder = make_run(tmp_path, {"tt": "garbled.out"})
    status, lines = run(capsys, folder, CASES / "pending")
    assert status == 1
    assert lines == [
        f"moderate_match sky130: {folder / 'spec/assoc/tt/run.log'}: "
        "unparsed line 'match_moderate_p_1x2_pct = 6.4x659'"
    ]


def test_missing_name_fails(capsys, tmp_path):
    folder = make_run(tmp_path, {"ff_hot": "short.out"})
    status, lines = run(capsys, folder, CASES / "pending")
    assert status == 1
    assert lines == [f"moderate_match sky130: {folder / 'spec/assoc/ff_hot/run.log'}: no match_moderate_p_2x2_pct"]


def test_missing_corner_fails(capsys, tmp_path):
    folder = make_run(tmp_path)
    (folder / "spec" / "assoc" / "ss_cold" / "run.log").unlink()
    status, lines = run(capsys, folder, CASES / "pending")
    assert status == 1
    assert lines == [
        f"moderate_match sky130: {folder / 'spec/assoc/ss_cold/run.log'} is missing, so corner ss_cold was not run"
    ]


def test_missing_run_fails(capsys, tmp_path):
    status, lines = run(capsys, tmp_path / "nothing", CASES / "pending")
    assert status == 1
    assert lines == [f"moderate_match sky130: {tmp_path / 'nothing'} is missing, give the folder of a whole signoff run"]


def test_missing_pending_fails(capsys, tmp_path):
    status, lines = run(capsys, make_run(tmp_path), tmp_path / "pending")
    assert status == 1
    assert lines == [f"moderate_match sky130: {tmp_path / 'pending'} is missing"]


def test_missing_limits_fails(capsys, tmp_path):
    status, lines = run(capsys, make_run(tmp_path), CASES / "pending", tmp_path / "limits.toml")
    assert status == 1
    assert lines == [f"moderate_match sky130: {tmp_path / 'limits.toml'} is missing"]


@pytest.mark.parametrize(
    "text, message",
    [
        ("[[corner]\n", "is not valid TOML"),
        ('[[spec]]\nfigure = "assoc.match_pct"\nmax = 5\n', "has no named \\[\\[corner\\]\\]"),
        ('[[corner]]\nname = "tt"\n', "has no single \\[\\[spec\\]\\] with a max on assoc.match_pct"),
        ('[[corner]]\nname = "tt"\n[[spec]]\nfigure = "assoc.match_pct"\nmin = 0\n', "has no single"),
    ],
)
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(check.MatchError, match=message):
        check.read_limits(path)


@pytest.mark.parametrize(
    "line, message",
    [
        ("match_moderate_n_1x2_pct = nan", "is not a finite match"),
        ("match_moderate_n_1x2_pct = -1.5", "is not a finite match"),
        ("match_moderate_n_1x2_pct 1.5", "unparsed line"),
        ("match_moderate_n_4x4_pct = 1.5", "unknown figure match_moderate_n_4x4_pct"),
    ],
)
def test_bad_line_fails(line, message):
    text = (CASES / "tt.out").read_text() + line + "\n"
    with pytest.raises(check.MatchError, match=message):
        check.parse_log(text, "tt")


def test_repeated_name_fails():
    text = (CASES / "tt.out").read_text() + "match_moderate_n_2x2_pct = 1.5\n"
    with pytest.raises(check.MatchError, match="match_moderate_n_2x2_pct is given twice"):
        check.parse_log(text, "tt")


# THE KITS' FILES


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_kit_limits_read(kit):
    corners, limit, spec = check.read_limits(ROOT / "signoff" / f"primitives_{kit}.limits.toml")
    assert corners == CORNERS
    assert (limit, spec) == (5.0, "association_match")


def test_bench_prints_every_name_apart_from_the_row():
    text = (ROOT / "benches" / "assoc.sp").read_text()
    for cell in check.CELLS:
        assert f'echo "{check.figure_name(cell)} = $&' in text
    assert text.count('echo "match_pct = ') == 4
