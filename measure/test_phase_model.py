import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import phase_model as model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "phase_model"
LIMITS = ROOT / "signoff" / "potentiostat_sky130.limits.toml"
POINTS = [1e-07, 5e-08, 2.5e-07, 5e-07]
CORNERS = ["tt", "ss_cold", "ff_hot"]
CELL_CURRENTS = {1e-07: 2e-6, 5e-08: 1e-6, 2.5e-07: 5e-6, 5e-07: 10e-6}
CELL = {1e-07: "2 uA", 5e-08: "1 uA", 2.5e-07: "5 uA", 5e-07: "10 uA"}
WITHIN = "within 10, 10 and 2 %"

# 36 units of 11.645 um on CT, each sw_cap_mim_ca x (w + dw)^2 at the corner
UNIT = {"tt": 2.0e-15 * (11.645 + 0.15) ** 2, "ss_cold": 2.23e-15 * (11.645 + 0.245) ** 2, "ff_hot": 1.78e-15 * (11.645 + 0.055) ** 2}
CT = {corner: 36 * unit for corner, unit in UNIT.items()}
CT_TEXT = {"tt": "10.017 pF", "ss_cold": "11.349 pF", "ff_hot": "8.772 pF"}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def folder(run, corner="tt", imes=1e-07):
    return run / "spec" / "phase" / f"{corner}_imes_{imes!r}"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def set_figure(run, corner, imes, name, value):
    path = folder(run, corner, imes) / "run.log"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{name} = "))
    lines[index] = f"{name} = {value!r}"
    path.write_text("\n".join(lines) + "\n")


def get_figure(run, corner, imes, name):
    lines = (folder(run, corner, imes) / "run.log").read_text().splitlines()
    return float(next(line for line in lines if line.startswith(f"{name} = ")).split("=")[1])


def predicted(run, corner, imes):
    _, vdd, _ = model.CORNERS[corner]
    high = 1e-6 * get_figure(run, corner, imes, "td_high_us")
    low = 1e-6 * get_figure(run, corner, imes, "td_low_us")
    return model.predict(CELL_CURRENTS[imes], 20, 100e-9, CT[corner], vdd, 0.25, 0.75, high, low)


# Sets one run's bench output to the prediction scaled by these factors
def set_times(run, corner, imes, charge_factor, discharge_factor):
    phases = predicted(run, corner, imes)
    set_figure(run, corner, imes, "tch_us", 1e6 * phases.charge * charge_factor)
    set_figure(run, corner, imes, "tdis_us", 1e6 * phases.discharge * discharge_factor)


# The output's line of one run, 100 nA first, corners in the order of the limits
def line_of(lines, corner, imes):
    line = lines[3 * POINTS.index(imes) + CORNERS.index(corner)]
    assert line.startswith(f"phase_model: {corner}, ")
    assert f" V, {CELL[imes]} in the cell, CT {CT_TEXT[corner]}: " in line
    return line


def main(capsys, run):
    status = model.main(["--run", str(run)])
    return status, capsys.readouterr().out.strip().splitlines()


def failed(capsys, run):
    status, lines = main(capsys, run)
    assert status == 1
    assert len(lines) == 1
    return lines[0]


# MODEL


def test_design_runs_at_the_bench_points(run):
    assert (model.A, model.IREF) == (20, 100e-9)
    assert [imes for imes, _ in model.POINTS] == POINTS
    for imes, cell_current in model.POINTS:
        assert cell_current / model.A == pytest.approx(imes, rel=1e-12)
    inputs = model.run_inputs(model.read_runs(run))
    assert list(inputs) == [(imes, corner) for imes in POINTS for corner in CORNERS]
    for (imes, corner), point in inputs.items():
        assert point[:3] == (CELL_CURRENTS[imes], 20, 100e-9)
        assert point.ct == pytest.approx(CT[corner], rel=1e-12)


def test_hand_check():
    # Icell 10 uA and A = 20 give Imes 500 nA. C_M 15 fF and C_D 48 fF give
    # C_ch 10.015 pF and C_dis 10.048 pF. At 3.3 V the swing is 1.65 V, the
    # overshoot 500 nA x 0.5 us / 10.015 pF = 0.0249626 V and the undershoot
    # 100 nA x 1 us / 10.048 pF = 0.0099522 V, so the span is 1.6849148 V.
    # Tch = 10.015 pF / 500 nA x 1.6849148 V = 33.748844 us, and
    # Tdis = 10.048 pF / 100 nA x 1.6849148 V = 169.300242 us.
    # With a skew of 50 ns the pin reads 33.698844 us and 169.350242 us,
    # and the read-out 2 uA x 169.350242 / 33.698844 = 10.05079 uA.
    phases = model.predict(10e-6, 20, 100e-9, 10e-12, 3.3, 0.25, 0.75, 0.5e-6, 1e-6, 15e-15, 48e-15)
    assert phases.charge == pytest.approx(33.748844e-6, rel=1e-3)
    assert phases.discharge == pytest.approx(169.300242e-6, rel=1e-3)

    skewed = model.predict(10e-6, 20, 100e-9, 10e-12, 3.3, 0.25, 0.75, 0.5e-6, 1e-6, 15e-15, 48e-15, 50e-9)
    assert skewed.charge == pytest.approx(33.698844e-6, rel=1e-3)
    assert skewed.discharge == pytest.approx(169.350242e-6, rel=1e-3)
    assert skewed.current == pytest.approx(10.05079e-6, rel=1e-3)


def test_read_out_is_the_cell_current_without_skew_and_load():
    phases = model.predict(7e-6, 20, 100e-9, 10e-12, 2.6, 0.25, 0.75, 0.8e-6, 0.3e-6)
    assert phases.current == pytest.approx(7e-6, rel=1e-12)


def test_unequal_load_moves_the_ratio_as_review_r32_says():
    plain = model.predict(10e-6, 20, 100e-9, 10e-12, 3.3, 0.25, 0.75, 0, 0)
    loaded = model.predict(10e-6, 20, 100e-9, 10e-12, 3.3, 0.25, 0.75, 0, 0, 15e-15, 48e-15)
    assert loaded.current / plain.current == pytest.approx(10.048 / 10.015, rel=1e-12)


# AGREEMENT


def test_case_agrees(capsys, run):
    status, lines = main(capsys, run)
    assert status == 0
    assert len(lines) == 13
    assert lines[:3] == [
        "phase_model: tt, 3.3 V, 2 uA in the cell, CT 10.017 pF: Tch 166.28 us predicted, 167.20 us simulated, +0.56 %, "
        "Tdis 166.28 us, 166.10 us, -0.11 %, Tdis/Tch 1.0000, 0.9934, -0.66 %, read-out 2.0000 uA, 1.9868 uA: "
        "within 10, 10 and 2 %",
        "phase_model: ss_cold, 3 V, 2 uA in the cell, CT 11.349 pF: Tch 171.84 us predicted, 172.70 us simulated, +0.50 %, "
        "Tdis 171.84 us, 171.00 us, -0.49 %, Tdis/Tch 1.0000, 0.9902, -0.98 %, read-out 2.0000 uA, 1.9803 uA: "
        "within 10, 10 and 2 %",
        "phase_model: ff_hot, 3.6 V, 2 uA in the cell, CT 8.772 pF: Tch 158.69 us predicted, 159.30 us simulated, +0.38 %, "
        "Tdis 158.69 us, 158.20 us, -0.31 %, Tdis/Tch 1.0000, 0.9931, -0.69 %, read-out 2.0000 uA, 1.9862 uA: "
        "within 10, 10 and 2 %",
    ]
    assert lines[9] == (
        "phase_model: tt, 3.3 V, 10 uA in the cell, CT 10.017 pF: Tch 33.48 us predicted, 33.69 us simulated, +0.64 %, "
        "Tdis 167.39 us, 167.20 us, -0.11 %, Tdis/Tch 5.0000, 4.9629, -0.74 %, read-out 10.0000 uA, 9.9258 uA: "
        "within 10, 10 and 2 %"
    )
    for imes in POINTS:
        for corner in CORNERS:
            assert line_of(lines, corner, imes).endswith(WITHIN)
    assert lines[-1] == (
        "phase_model: worst Tch +0.71 % at ss_cold and 10 uA, Tdis -0.49 % at ss_cold and 2 uA, "
        "Tdis/Tch -1.06 % at ss_cold and 10 uA, against 10, 10 and 2 %"
    )


def test_low_rail_run_is_not_read(capsys, run):
    shutil.rmtree(folder(run))
    assert folder(run).with_name("tt_imes_1e-07_vdd_2.6").is_dir()
    assert failed(capsys, run).endswith("tt_imes_1e-07 is missing, so the phase bench did not run at tt with imes 1e-07")


# CT AT THE CORNER


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
def test_ct_is_the_sum_of_the_mim_units_at_the_corner(run, corner, imes):
    assert model.timing_capacitance(folder(run, corner, imes)) == pytest.approx(CT[corner], rel=1e-12)


def test_mim_devices_off_ct_are_not_counted(run):
    path = folder(run) / "cells.spice"
    assert "X5 DUMP VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045" in path.read_text()
    assert " dumph VSS sky130_fd_pr__cap_mim_m3_1 " in path.read_text()
    assert " VSS VSS sky130_fd_pr__cap_mim_m3_1 " in path.read_text()
    edit(path, "X5 DUMP VSS", "X5 CT VSS")
    assert model.timing_capacitance(folder(run)) == pytest.approx(CT["tt"] + 2.0e-15 * (11.045 + 0.15) ** 2, rel=1e-12)


@pytest.mark.parametrize(
    "old, new",
    [
        ("X0 CT VSS", "X0 VSS CT"),
        ("X0 CT VSS", "X0 ct VSS"),
        ("X0 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645", "X0 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645\n+ w=11.645"),
        ("X0 CT VSS sky130_fd_pr__cap_mim_m3_1", "X0 CT VSS SKY130_FD_PR__CAP_MIM_M3_1"),
        (".subckt oscillator", "* sky130_fd_pr__cap_mim_m3_1 on CT\n.subckt oscillator"),
    ],
    ids=["reversed", "lower case net", "continued", "upper case device", "comment"],
)
def test_mim_line_forms_of_the_same_ct(run, old, new):
    edit(folder(run) / "cells.spice", old, new)
    assert model.timing_capacitance(folder(run)) == pytest.approx(CT["tt"], rel=1e-12)


def test_ct_follows_the_corner_factor(run):
    edit(folder(run, "ss_cold") / "run.sp", ".param corner_factor=1", ".param corner_factor=0")
    assert model.timing_capacitance(folder(run, "ss_cold")) == pytest.approx(CT["tt"], rel=1e-12)


def test_ct_of_one_run_is_its_own(capsys, run):
    edit(folder(run, "ff_hot", 2.5e-07) / "run.sp", "parameters_cap_low.spice", "parameters_cap_high.spice")
    status, lines = main(capsys, run)
    assert status == 1
    assert " in the cell, CT 11.349 pF: " in lines[3 * POINTS.index(2.5e-07) + CORNERS.index("ff_hot")]
    assert sum(" CT 11.349 pF: " in line for line in lines) == 5


# The planted miss of CT: the corner's kit file moved to the typical one
def test_typical_ct_at_ss_cold_fails(capsys, run):
    for imes in POINTS:
        edit(folder(run, "ss_cold", imes) / "run.sp", "parameters_cap_high.spice", "parameters_cap_nom.spice")
    status, lines = main(capsys, run)
    assert status == 1
    for imes in POINTS:
        line = lines[3 * POINTS.index(imes) + CORNERS.index("ss_cold")]
        assert line.startswith(f"phase_model: ss_cold, 3 V, {CELL[imes]} in the cell, CT 10.017 pF: ")
        assert line.endswith(": Tch past 10 % and Tdis past 10 %")


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("old, new", [(" CT VSS sky130_fd", " DUMP VSS sky130_fd"), ("\nX", "\n*X")], ids=["moved", "commented"])
def test_no_mim_on_ct_fails(capsys, run, corner, imes, old, new):
    path = folder(run, corner, imes) / "cells.spice"
    path.write_text(path.read_text().replace(old, new))
    assert failed(capsys, run) == f"phase_model: {path}: no sky130_fd_pr__cap_mim_m3_1 on CT in the oscillator"


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt oscillator", ".subckt oscillator_core", "no .subckt oscillator"),
        (".ends oscillator", "", ".subckt oscillator has no .ends"),
        ("l=11.645 w=11.645\n", "l=11.645 w=11.645 m=2\n", "unparsed MIM line 'X0 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645 m=2'"),
        ("l=11.645 w=11.645\n", "w=11.645 l=11.645\n", "unparsed MIM line 'X0 CT VSS sky130_fd_pr__cap_mim_m3_1 w=11.645 l=11.645'"),
        ("l=11.645 w=11.645\n", "l=11.645\n", "unparsed MIM line 'X0 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645'"),
        ("X0 CT VSS sky130_fd_pr__cap_mim_m3_1", "X0 CT VSS sky130_fd_pr__cap_mim_m3_2", "unparsed MIM line 'X0 CT VSS sky130_fd_pr__cap_mim_m3_2 "),
        ("X0 CT VSS sky130_fd_pr__cap_mim_m3_1", "X0 CT sky130_fd_pr__cap_mim_m3_1", "unparsed MIM line 'X0 CT sky130_fd_pr__cap_mim_m3_1 "),
        ("l=11.645 w=11.645\n", "l=11.645u w=11.645\n", "a MIM length reads '11.645u', not a number"),
        ("l=11.645 w=11.645\n", "l=11.645 w=0\n", "MIM of 0 x 11.645 um in 'X0 CT VSS"),
    ],
)
def test_garbled_cells_fail(capsys, run, corner, imes, old, new, message):
    path = folder(run, corner, imes) / "cells.spice"
    edit(path, old, new)
    line = failed(capsys, run)
    assert line.startswith(f"phase_model: {path}: ")
    assert message in line


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize(
    "old, new, message",
    [
        (".include ../../../kit/parameters_cap_high.spice\n", "", "no parameters_cap file is included, so the corner's MIM capacitance is unknown"),
        (
            ".include ../../../kit/parameters_cap_high.spice\n",
            ".include ../../../kit/parameters_cap_high.spice\n.include ../../../kit/parameters_cap_nom.spice\n",
            "../../../kit/parameters_cap_high.spice and ../../../kit/parameters_cap_nom.spice are both included",
        ),
        (".param corner_factor=1\n", "", "no .param corner_factor"),
        (".param MC_PR_SWITCH=0\n", "", "no .param mc_pr_switch"),
        (".param MC_MM_SWITCH=0\n", "", "no .param mc_mm_switch"),
        (".param MC_PR_SWITCH=0", ".param MC_PR_SWITCH=1", "mc_pr_switch is 1, and a Monte Carlo draw of the MIM is not modeled"),
        (".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", "mc_mm_switch is 1, and a Monte Carlo draw of the MIM is not modeled"),
        (".param corner_factor=1", ".param corner_factor=one", "corner_factor reads 'one', not a number"),
    ],
)
def test_deck_without_the_mim_corner_fails(capsys, run, imes, old, new, message):
    path = folder(run, "ss_cold", imes) / "run.sp"
    edit(path, old, new)
    assert failed(capsys, run) == f"phase_model: {path}: {message}"


def test_missing_kit_file_fails(capsys, run):
    (run / "kit" / "parameters_cap_low.spice").unlink()
    assert failed(capsys, run) == f"phase_model: {folder(run, 'ff_hot') / '../../../kit/parameters_cap_low.spice'} is missing"


def test_quoted_include_is_read(run):
    edit(folder(run, "ff_hot") / "run.sp", ".include ../../../kit/parameters_cap_low.spice", '.include "../../../kit/parameters_cap_low.spice"')
    assert model.timing_capacitance(folder(run, "ff_hot")) == pytest.approx(CT["ff_hot"], rel=1e-12)


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("high", ".param sw_cap_mim_ca", "* .param sw_cap_mim_ca", "no sw_cap_mim_ca"),
        ("low", "AGAUSS(0,2.4e-08,1)", "AGAUSS(0,2.4e-08,1) * 1.1", "unparsed line '.param sw_cap_mim_dw = "),
        ("low", ".param sw_cap_mim_dw", ".param sw_cap_mim_dw_spare", "no sw_cap_mim_dw"),
        ("nom", ".param sw_cap_mim_dw =", "* .param sw_cap_mim_dw =", "no sw_cap_mim_dw"),
        ("high", "{2e-15+corner_factor*2.3e-16}", "2.23e-15", "unparsed line '.param sw_cap_mim_ca = 2.23e-15 "),
        ("low", "{1.5e-07+corner_factor*-9.5e-08}", "{1.5e-07-corner_factor*9.5e-08}", "unparsed line '.param sw_cap_mim_dw = {1.5e-07-corner_factor"),
        ("nom", "{2e-15+corner_factor*0.0}", "{-2e-15+corner_factor*0.0}", "sw_cap_mim_ca is -2e-15, not a positive capacitance"),
        ("high", "GAUSS(0,0.027,1)\n", "GAUSS(0,0.027,1)\n.param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n", "sw_cap_mim_ca is given twice"),
    ],
)
def test_garbled_kit_file_fails(capsys, run, name, old, new, message):
    path = run / "kit" / f"parameters_cap_{name}.spice"
    edit(path, old, new)
    line = failed(capsys, run)
    assert line.startswith(f"phase_model: {path.parent.parent / 'spec'}")
    assert f"/../../../kit/parameters_cap_{name}.spice: {message}" in line


# The kit's own parameter files against ngspice's figure for one unit, as
# written down in tests/cases/phase_model/README
@pytest.mark.parametrize("deck, unit", [("tt.sp", 278.244e-15), ("cap_high.sp", 315.26e-15)])
def test_mim_unit_agrees_with_ngspice(tmp_path, deck, unit):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "mim" / deck, tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector", output, re.I | re.M), output
    simulated = re.findall(r"^unit_ff = (\S+)\s*$", output, re.M)
    assert len(simulated) == 1, output
    simulated = 1e-15 * float(simulated[0])

    predicted = model.mim_capacitance(model.read_mim_corner(tmp_path / deck), 11.645, 11.645)
    assert predicted == pytest.approx(simulated, rel=0.01)
    assert simulated == pytest.approx(unit, rel=1e-4)


# PLANTED ERRORS (DR8)


def planted(run, change):
    return {key: change(inputs) for key, inputs in model.run_inputs(model.read_runs(run)).items()}


@pytest.mark.parametrize(
    "change",
    [
        lambda inputs: inputs._replace(a=2 * inputs.a),
        lambda inputs: inputs._replace(ct=2 * inputs.ct),
        lambda inputs: inputs._replace(iref=2 * inputs.iref),
    ],
    ids=["2A", "2CT", "2IREF"],
)
def test_planted_error_fails_everywhere(run, change):
    lines, passed = model.check(run, planted(run, change))
    assert not passed
    assert all("past" in line for line in lines[:-1])


# Imes = IREF at the 100 nA point, where the swap leaves the model's inputs
# as they were. The miss must come from the points at 50, 250 and 500 nA.
def test_planted_swap_of_imes_and_iref_fails_where_they_differ(run):
    def swap(inputs):
        return inputs._replace(cell_current=inputs.a * inputs.iref, iref=inputs.cell_current / inputs.a)

    inputs = planted(run, swap)
    unchanged = model.run_inputs(model.read_runs(run))
    assert all(inputs[1e-07, corner] == unchanged[1e-07, corner] for corner in CORNERS)
    lines, passed = model.check(run, inputs)
    assert not passed
    for corner in CORNERS:
        assert line_of(lines, corner, 1e-07).endswith(WITHIN)
        for imes in (5e-08, 2.5e-07, 5e-07):
            assert "Tch past 10 %" in line_of(lines, corner, imes)


# TOLERANCES


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize(
    "charge, discharge, past",
    [
        (1.1001, 1.08, "Tch past 10 %"),
        (0.8999, 0.91, "Tch past 10 %"),
        (1.085, 1.1001, "Tdis past 10 %"),
        (0.91, 0.8999, "Tdis past 10 %"),
        (1.0, 1.0201, "Tdis/Tch past 2 %"),
        (1.0, 0.9799, "Tdis/Tch past 2 %"),
    ],
)
def test_just_past_a_tolerance_fails(capsys, run, imes, charge, discharge, past):
    set_times(run, "ss_cold", imes, charge, discharge)
    status, lines = main(capsys, run)
    assert status == 1
    for point in POINTS:
        for corner in CORNERS:
            line = line_of(lines, corner, point)
            assert line.endswith(f": {past}" if (corner, point) == ("ss_cold", imes) else WITHIN)


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize(
    "charge, discharge",
    [(1.0999, 1.08), (0.9001, 0.91), (1.085, 1.0999), (0.91, 0.9001), (1.0, 1.0199), (1.0, 0.9801)],
)
def test_just_inside_a_tolerance_passes(capsys, run, imes, charge, discharge):
    set_times(run, "ff_hot", imes, charge, discharge)
    status, lines = main(capsys, run)
    assert status == 0
    assert all(line.endswith(WITHIN) for line in lines[:-1])


def test_two_misses_are_both_named(capsys, run):
    set_times(run, "tt", 5e-07, 1.2, 1.2)
    status, lines = main(capsys, run)
    assert status == 1
    assert line_of(lines, "tt", 5e-07).endswith(": Tch past 10 % and Tdis past 10 %")


# WORST OVER CORNERS AND POINTS


# Times in units of the prediction, so that ties are exact
def comparison(corner, cell_current, charge):
    return model.Comparison(corner, cell_current, 3.3, 10e-12, model.Phases(1.0, 1.0, 2e-6), charge, 1.0)


@pytest.mark.parametrize(
    "first, second, chosen",
    [(1.125, 1.25, 1), (1.25, 1.125, 0), (0.75, 1.125, 0), (1.125, 0.75, 1), (1.25, 0.75, 0), (0.75, 1.25, 0)],
)
@pytest.mark.parametrize("runs", [(("tt", 2e-6), ("ff_hot", 2e-6)), (("tt", 1e-6), ("tt", 10e-6)), (("ss_cold", 5e-6), ("tt", 1e-6))])
def test_worst_is_the_largest_magnitude(runs, first, second, chosen):
    comparisons = [comparison(*runs[0], first), comparison(*runs[1], second)]
    assert model.worst(comparisons, "Tch") is comparisons[chosen]


@pytest.mark.parametrize("charge", [1.25, 0.75])
def test_worst_of_equal_magnitudes_is_the_first(charge):
    comparisons = [comparison("tt", 2e-6, charge), comparison("tt", 1e-6, 2 - charge)]
    assert model.worst(comparisons, "Tch") is comparisons[0]


@pytest.mark.parametrize(
    "smaller, larger",
    [
        (("ss_cold", 1e-07), ("ff_hot", 1e-07)),
        (("ff_hot", 1e-07), ("ss_cold", 1e-07)),
        (("tt", 5e-08), ("tt", 2.5e-07)),
        (("tt", 2.5e-07), ("tt", 5e-08)),
        (("ss_cold", 1e-07), ("ff_hot", 5e-07)),
        (("ff_hot", 5e-07), ("ss_cold", 1e-07)),
    ],
)
def test_worst_line_names_the_corner_and_point(capsys, run, smaller, larger):
    set_times(run, *smaller, 1.03, 1.0)
    set_times(run, *larger, 1.05, 1.0)
    status, lines = main(capsys, run)
    assert status == 1
    where = f"{larger[0]} and {CELL[larger[1]]}"
    assert lines[-1].startswith(f"phase_model: worst Tch +5.00 % at {where}, ")
    assert f"Tdis/Tch -4.76 % at {where}, " in lines[-1]


# BROKEN RUNS


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
def test_missing_run_folder_fails(capsys, run, corner, imes):
    shutil.rmtree(folder(run, corner, imes))
    assert failed(capsys, run) == (
        f"phase_model: {folder(run, corner, imes)} is missing, so the phase bench did not run at {corner} with imes {imes:g}"
    )


def test_no_phase_runs_fail(capsys, run):
    shutil.rmtree(run / "spec" / "phase")
    assert failed(capsys, run).endswith("is missing, so the phase bench did not run at tt with imes 1e-07")


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize("name", ["run.log", "run.sp", "cells.spice"])
def test_missing_file_fails(capsys, run, name, imes):
    (folder(run, "ss_cold", imes) / name).unlink()
    assert failed(capsys, run) == f"phase_model: {folder(run, 'ss_cold', imes) / name} is missing"


@pytest.mark.parametrize("imes", POINTS)
@pytest.mark.parametrize("name", ["tch_us", "tdis_us", "td_high_us", "td_low_us"])
def test_missing_figure_fails(capsys, run, name, imes):
    path = folder(run, "ff_hot", imes) / "run.log"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} = ")]
    path.write_text("\n".join(lines) + "\n")
    assert failed(capsys, run) == f"phase_model: {path}: no {name}"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("tch_us = 167.2", "tch_us = 167.2x", "tch_us reads '167.2x', not a number"),
        ("tdis_us = 166.1", "tdis_us = nan", "tdis_us is nan, not a finite number"),
        ("td_high_us = 0.4", "td_high_us = inf", "td_high_us is inf, not a finite number"),
        ("td_low_us = 0.6", "td_low_us = 0.6 us", "unparsed line 'td_low_us = 0.6 us'"),
        ("td_low_us = 0.6", "td_low_us = failed", "ngspice reports 'td_low_us = failed'"),
        ("tch_us = 167.2", "tch_us = 0", "tch_us is 0, not a positive time"),
        ("tdis_us = 166.1", "tdis_us = -166.1", "tdis_us is -166.1, not a positive time"),
        ("td_high_us = 0.4", "td_high_us = -166.1", "td_high_us is -166.1, as long as a phase of 166.1 us"),
        ("td_low_us = 0.6", "td_low_us = 166.1", "td_low_us is 166.1, as long as a phase of 166.1 us"),
        ("tdis_us = 166.1\n", "tdis_us = 166.1\ntdis_us = 166.1\n", "tdis_us is given twice"),
        ("No. of Data Rows", "Error: no such vector phase\nNo. of Data Rows", "ngspice reports 'Error: no such vector phase'"),
        ("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted\nNo. of Data Rows", "simulation(s) aborted"),
    ],
)
def test_garbled_log_fails(capsys, run, old, new, message):
    path = folder(run) / "run.log"
    edit(path, old, new)
    line = failed(capsys, run)
    assert line.startswith(f"phase_model: {path}: ")
    assert message in line


@pytest.mark.parametrize(
    "corner, imes, old, new, message",
    [
        ("tt", 5e-08, "tch_us = 334.0", "tch_us = 334,0", "tch_us reads '334,0', not a number"),
        ("ss_cold", 2.5e-07, "td_low_us = 0.92", "td_low_us = 0.92e", "td_low_us reads '0.92e', not a number"),
        ("ff_hot", 5e-07, "tdis_us = 159.2", "tdis_us = 159.2 159.2", "unparsed line 'tdis_us = 159.2 159.2'"),
    ],
)
def test_garbled_log_at_another_point_fails(capsys, run, corner, imes, old, new, message):
    path = folder(run, corner, imes) / "run.log"
    edit(path, old, new)
    assert failed(capsys, run) == f"phase_model: {path}: {message}"


def test_other_figures_are_not_read(capsys, run):
    edit(folder(run) / "run.log", "dump_mv = 5.1", "dump_mv = 5.1 mV")
    assert main(capsys, run)[0] == 0


@pytest.mark.parametrize(
    "header",
    ["", "* phase bench", "* run at tt 3.3 V 27 C", "* run at tt, 3.3V, 27 C", "* run at tt, 3.3 V, 27 C, sample 3 of 40"],
)
def test_unparsed_header_fails(capsys, run, header):
    path = folder(run) / "run.sp"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[1:]]) + "\n")
    assert failed(capsys, run) == f"phase_model: {path}: unparsed header '{header}'"


# signoff titles a deck with the corner's process, its rail as :g, and its
# res and cap where they are not typical. The corner's own name is taken too.
@pytest.mark.parametrize(
    "corner, header",
    [
        ("tt", "* run at tt, 3.3 V, 27 C"),
        ("ss_cold", "* run at ss_cold, 3.0 V, -40 C"),
        ("ss_cold", "* run at ss_cold, 3 V, -40 C, res high, cap high"),
        ("ss_cold", "* run at ss, 3.0 V, -40 C"),
        ("ss_cold", "* run at ss, 3 V, -40 C, res high, cap high"),
        ("ff_hot", "* run at ff_hot, 3.6 V, 85 C"),
        ("ff_hot", "* run at ff, 3.6 V, 85 C, res low, cap low"),
    ],
)
def test_header_names_the_corner_or_its_process(capsys, run, corner, header):
    for imes in POINTS:
        path = folder(run, corner, imes) / "run.sp"
        lines = path.read_text().splitlines()
        path.write_text("\n".join([header, *lines[1:]]) + "\n")
    status, lines = main(capsys, run)
    assert status == 0
    for imes in POINTS:
        assert line_of(lines, corner, imes).endswith(WITHIN)


def test_case_headers_are_signoff_titles():
    titles = {
        "tt": "* run at tt, 3.3 V, 27 C",
        "ss_cold": "* run at ss, 3 V, -40 C, res high, cap high",
        "ff_hot": "* run at ff, 3.6 V, 85 C, res low, cap low",
    }
    for corner in CORNERS:
        for imes in POINTS:
            assert (folder(CASES / "run", corner, imes) / "run.sp").read_text().splitlines()[0] == titles[corner]


def test_empty_deck_fails(capsys, run):
    path = folder(run) / "run.sp"
    path.write_text("")
    assert failed(capsys, run) == f"phase_model: {path}: unparsed header ''"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("* run at ss, 3 V,", "* run at tt, 3 V,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
        ("* run at ss, 3 V,", "* run at ss, 2.6 V,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
        ("-40 C,", "27 C,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
        ("* run at ss, 3 V,", "* run at ss, 3,0 V,", "the header's vdd reads '3,0', not a number"),
        ("* run at ss, 3 V,", "* run at ff_hot, 3 V,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
        ("* run at ss, 3 V,", "* run at tt, 3.0 V,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
        ("* run at ss, 3 V,", "* run at ss_cold, 2.6 V,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
        ("* run at ss, 3 V,", "* run at ss_hot, 3 V,", "is not the run of ss_cold (ss, 3 V, -40 C)"),
    ],
)
@pytest.mark.parametrize("imes", POINTS)
def test_header_of_another_run_fails(capsys, run, imes, old, new, message):
    path = folder(run, "ss_cold", imes) / "run.sp"
    edit(path, old, new)
    line = failed(capsys, run)
    assert line.startswith(f"phase_model: {path}: ")
    assert message in line


# LIMITS


def test_corners_are_those_of_the_limits():
    with open(LIMITS, "rb") as file:
        limits = tomllib.load(file)
    corners = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"]) for corner in limits["corner"]}
    assert corners == model.CORNERS


# A comparator that turns before its threshold gives a negative delay, which
# the model takes, and the check still holds the phase times.
def test_a_negative_delay_is_taken_by_the_model(capsys, run):
    set_figure(run, "tt", 1e-07, "td_high_us", -0.4)
    set_times(run, "tt", 1e-07, 1.0, 1.0)
    status, lines = main(capsys, run)
    assert status == 0
    assert line_of(lines, "tt", 1e-07).endswith("within 10, 10 and 2 %")
