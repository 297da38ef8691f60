import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

LOW_FRACTION = 0.25
HIGH_FRACTION = 0.75
A = 20
IREF = 100e-9
CORNERS = {"tt": ("tt", 3.3, 27.0), "ss_cold": ("ss", 3.0, -40.0), "ff_hot": ("ff", 3.6, 85.0)}
TIME_TOLERANCE = 0.10
RATIO_TOLERANCE = 0.02
FIGURES = ("tch_us", "tdis_us", "td_high_us", "td_low_us")
HEADER = re.compile(r"^\* run at (?P<name>\w+), (?P<vdd>\S+) V, (?P<temp>\S+) C(?:, \w+ \w+)*\s*$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)(?P<rest>.*)$")
FAILED_RUN = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|no such vector|^\w+\s*=\s*failed\s*$", re.I)

MIM = "sky130_fd_pr__cap_mim_m3_1"
TIMING_NET = "CT"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
MIM_LINE = re.compile(rf"^X\S*\s+(?P<top>\S+)\s+(?P<bottom>\S+)\s+{MIM}\s+l=(?P<length>\S+)\s+w=(?P<width>\S+)\s*$", re.I)
INCLUDE = re.compile(r"^\.include\s+(?P<quote>\"?)(?P<path>[^\"\s]+)(?P=quote)\s*$", re.I)
PARAM = re.compile(r"^\.param\s+(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$", re.I)
CAP_PARAMETERS = re.compile(r"^parameters_cap_\w+\.spice$")
MIM_PARAMETER = re.compile(
    rf"^\.param\s+(?P<name>sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{{(?P<nominal>{NUMBER})\s*\+\s*corner_factor\s*\*\s*(?P<shift>{NUMBER})\}}"
    r"\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*A?GAUSS\([^()]*\)\s*$",
    re.I,
)


class PhaseError(Exception):
    pass


# Each bench point's imes, as its folder names it, and the cell current that
# it stands for. The plan names the 100 nA point, so it is compared first.
POINTS = ((1e-07, 2e-06), (5e-08, 1e-06), (2.5e-07, 5e-06), (5e-07, 1e-05))


class Inputs(NamedTuple):
    cell_current: float
    a: float
    iref: float
    ct: float


def run_inputs(runs):
    cell_currents = dict(POINTS)
    return {(imes, corner): Inputs(cell_currents[imes], A, IREF, run.ct) for (imes, corner), run in runs.items()}


class Phases(NamedTuple):
    charge: float
    discharge: float
    current: float


# MODEL


def predict(
    cell_current,
    a,
    iref,
    ct,
    vdd,
    low_fraction,
    high_fraction,
    td_high,
    td_low,
    measuring_capacitance=0.0,
    discharge_capacitance=0.0,
    skew=0.0,
):
    imes = cell_current / a
    charging_capacitance = ct + measuring_capacitance
    discharging_capacitance = ct + discharge_capacitance
    swing = (high_fraction - low_fraction) * vdd

    # Both phases ramp over the same span, the threshold swing with the
    # overshoot past V_H and the undershoot past V_L that the delays leave
    span = swing + td_high * imes / charging_capacitance + td_low * iref / discharging_capacitance
    charge = charging_capacitance / imes * span
    discharge = discharging_capacitance / iref * span

    charge_pin = charge - skew
    discharge_pin = discharge + skew
    return Phases(charge_pin, discharge_pin, a * iref * discharge_pin / charge_pin)


# RUNS


def number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise PhaseError(f"{where}: {name} reads '{text}', not a number")
    if not math.isfinite(value):
        raise PhaseError(f"{where}: {name} is {value:g}, not a finite number")
    return value


def folder_of(run, corner, imes):
    return Path(run) / "spec" / "phase" / f"{corner}_imes_{imes!r}"


def read_file(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PhaseError(f"{path} is missing")
    except UnicodeDecodeError as error:
        raise PhaseError(f"{path} is not text ({error})")


def read_text(path, corner, imes):
    if not path.parent.is_dir():
        raise PhaseError(f"{path.parent} is missing, so the phase bench did not run at {corner} with imes {imes:g}")
    return read_file(path)


# signoff titles a deck with the corner's process, and its res and cap where
# they are not typical. A title with the corner's own name is taken too.
def read_header(path, corner, imes):
    lines = read_text(path, corner, imes).splitlines()
    first = lines[0] if lines else ""
    match = HEADER.match(first)
    if not match:
        raise PhaseError(f"{path}: unparsed header '{first.strip()}'")
    vdd = number(match["vdd"], path, "the header's vdd")
    temp = number(match["temp"], path, "the header's temperature")
    process, rail, corner_temp = CORNERS[corner]
    if match["name"] not in (corner, process) or not math.isclose(vdd, rail) or not math.isclose(temp, corner_temp):
        raise PhaseError(f"{path}: header '{first.strip()}' is not the run of {corner} ({process}, {rail:g} V, {corner_temp:g} C)")
    return vdd


def read_log(path, corner, imes):
    figures = {}
    for line in read_text(path, corner, imes).splitlines():
        if FAILED_RUN.search(line):
            raise PhaseError(f"{path}: ngspice reports '{line.strip()}'")
        match = FIGURE_LINE.match(line)
        if not match or match["name"] not in FIGURES:
            continue
        name = match["name"]
        if match["rest"].strip():
            raise PhaseError(f"{path}: unparsed line '{line.strip()}'")
        if name in figures:
            raise PhaseError(f"{path}: {name} is given twice")
        figures[name] = number(match["value"], path, name)

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise PhaseError(f"{path}: no {' and no '.join(missing)}")
    for name in ("tch_us", "tdis_us"):
        if figures[name] <= 0:
            raise PhaseError(f"{path}: {name} is {figures[name]:g}, not a positive time")
    # A comparator that turns before its threshold reads a negative delay,
    # which the model takes as it is. One as long as a phase is garbled.
    shortest = min(figures["tch_us"], figures["tdis_us"])
    for name in ("td_high_us", "td_low_us"):
        if abs(figures[name]) >= shortest:
            raise PhaseError(f"{path}: {name} is {figures[name]:g}, as long as a phase of {shortest:g} us")
    return figures


# CT AT THE CORNER


class MimCorner(NamedTuple):
    area: float
    widening: float


# The kit's sky130_fd_pr__cap_mim_m3_1 (combined/continuous/models_capacitors.spice)
# is sw_cap_mim_ca x (w + dw) x (l + dw) with dw = sw_cap_mim_dw x 1e6 um, and
# has no multiplier. camimc and cpmimc of the rescap __lin files are not read,
# as they feed only the legacy model, which the bench does not include.
def mim_capacitance(corner, width, length):
    return corner.area * (width + corner.widening) * (length + corner.widening)


# The corner's sw_cap_mim_ca and sw_cap_mim_dw, from the parameters_cap file
# that the deck includes and the deck's own corner_factor
def read_mim_corner(deck):
    includes, parameters = [], {}
    for line in read_file(deck).splitlines():
        if match := INCLUDE.match(line):
            includes.append(match["path"])
        elif match := PARAM.match(line):
            parameters[match["name"].lower()] = match["value"]

    files = [include for include in includes if CAP_PARAMETERS.match(Path(include).name)]
    if not files:
        raise PhaseError(f"{deck}: no parameters_cap file is included, so the corner's MIM capacitance is unknown")
    if len(files) > 1:
        raise PhaseError(f"{deck}: {' and '.join(files)} are both included")
    for name in ("corner_factor", "mc_pr_switch", "mc_mm_switch"):
        if name not in parameters:
            raise PhaseError(f"{deck}: no .param {name}")
    for name in ("mc_pr_switch", "mc_mm_switch"):
        if number(parameters[name], deck, name) != 0:
            raise PhaseError(f"{deck}: {name} is {parameters[name]}, and a Monte Carlo draw of the MIM is not modeled")
    corner_factor = number(parameters["corner_factor"], deck, "corner_factor")

    path = deck.parent / files[0]
    values = {}
    for line in read_file(path).splitlines():
        if not re.match(r"^\.param\b.*\bsw_cap_mim_(ca|dw)\b", line, re.I):
            continue
        match = MIM_PARAMETER.match(line)
        if not match:
            raise PhaseError(f"{path}: unparsed line '{line.strip()}'")
        name = match["name"].lower()
        if name in values:
            raise PhaseError(f"{path}: {name} is given twice")
        values[name] = float(match["nominal"]) + corner_factor * float(match["shift"])
    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in values]
    if missing:
        raise PhaseError(f"{path}: no {' and no '.join(missing)}")
    if values["sw_cap_mim_ca"] <= 0:
        raise PhaseError(f"{path}: sw_cap_mim_ca is {values['sw_cap_mim_ca']:g}, not a positive capacitance")
    return MimCorner(values["sw_cap_mim_ca"], 1e6 * values["sw_cap_mim_dw"])


def mim_devices_on_ct(path):
    lines = []
    for line in read_file(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    start = next((index for index, line in enumerate(lines) if re.match(r"^\.subckt\s+oscillator\s", line, re.I)), None)
    if start is None:
        raise PhaseError(f"{path}: no .subckt oscillator")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"^\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise PhaseError(f"{path}: .subckt oscillator has no .ends")

    devices = []
    for line in lines[start + 1 : end]:
        if line.startswith("*") or "cap_mim" not in line.lower():
            continue
        match = MIM_LINE.match(line)
        if not match:
            raise PhaseError(f"{path}: unparsed MIM line '{line.strip()}'")
        if TIMING_NET not in (match["top"].upper(), match["bottom"].upper()):
            continue
        width = number(match["width"], path, "a MIM width")
        length = number(match["length"], path, "a MIM length")
        if width <= 0 or length <= 0:
            raise PhaseError(f"{path}: MIM of {width:g} x {length:g} um in '{line.strip()}'")
        devices.append((width, length))
    if not devices:
        raise PhaseError(f"{path}: no {MIM} on {TIMING_NET} in the oscillator")
    return devices


def timing_capacitance(folder):
    corner = read_mim_corner(folder / "run.sp")
    return sum(mim_capacitance(corner, width, length) for width, length in mim_devices_on_ct(folder / "cells.spice"))


# WHOLE RUN


class Run(NamedTuple):
    vdd: float
    ct: float
    figures: dict


def read_runs(run):
    runs = {}
    for imes, _ in POINTS:
        for corner in CORNERS:
            folder = folder_of(run, corner, imes)
            vdd = read_header(folder / "run.sp", corner, imes)
            runs[imes, corner] = Run(vdd, timing_capacitance(folder), read_log(folder / "run.log", corner, imes))
    return runs


# VERDICT


class Comparison(NamedTuple):
    corner: str
    cell_current: float
    vdd: float
    ct: float
    predicted: Phases
    charge: float
    discharge: float

    @property
    def deviations(self):
        ratio = (self.discharge / self.charge) / (self.predicted.discharge / self.predicted.charge)
        return {
            "Tch": self.charge / self.predicted.charge - 1,
            "Tdis": self.discharge / self.predicted.discharge - 1,
            "Tdis/Tch": ratio - 1,
        }


TOLERANCES = {"Tch": TIME_TOLERANCE, "Tdis": TIME_TOLERANCE, "Tdis/Tch": RATIO_TOLERANCE}


def within(deviation, tolerance):
    return abs(deviation) <= tolerance * (1 + 1e-9)


def compare(runs, inputs):
    cell_currents = dict(POINTS)
    comparisons = []
    for (imes, corner), run in runs.items():
        point = inputs[imes, corner]
        figures = run.figures
        predicted = predict(
            point.cell_current,
            point.a,
            point.iref,
            point.ct,
            run.vdd,
            LOW_FRACTION,
            HIGH_FRACTION,
            figures["td_high_us"] * 1e-6,
            figures["td_low_us"] * 1e-6,
        )
        charge, discharge = figures["tch_us"] * 1e-6, figures["tdis_us"] * 1e-6
        comparisons.append(Comparison(corner, cell_currents[imes], run.vdd, point.ct, predicted, charge, discharge))
    return comparisons


def misses(comparison):
    return [name for name, deviation in comparison.deviations.items() if not within(deviation, TOLERANCES[name])]


# The first of equal magnitudes is kept, in the order of the output
def worst(comparisons, name):
    chosen = None
    for comparison in comparisons:
        if chosen is None or abs(comparison.deviations[name]) > abs(chosen.deviations[name]):
            chosen = comparison
    return chosen


def describe(comparison):
    predicted, deviations = comparison.predicted, comparison.deviations
    simulated_current = A * IREF * comparison.discharge / comparison.charge
    parts = [
        f"Tch {1e6 * predicted.charge:.2f} us predicted, {1e6 * comparison.charge:.2f} us simulated, {100 * deviations['Tch']:+.2f} %",
        f"Tdis {1e6 * predicted.discharge:.2f} us, {1e6 * comparison.discharge:.2f} us, {100 * deviations['Tdis']:+.2f} %",
        f"Tdis/Tch {predicted.discharge / predicted.charge:.4f}, {comparison.discharge / comparison.charge:.4f}, "
        f"{100 * deviations['Tdis/Tch']:+.2f} %",
        f"read-out {1e6 * predicted.current:.4f} uA, {1e6 * simulated_current:.4f} uA",
    ]
    missed = misses(comparison)
    verdict = "within 10, 10 and 2 %" if not missed else " and ".join(f"{name} past {100 * TOLERANCES[name]:g} %" for name in missed)
    return (
        f"phase_model: {comparison.corner}, {comparison.vdd:g} V, {1e6 * comparison.cell_current:g} uA in the cell, "
        f"CT {1e12 * comparison.ct:.3f} pF: {', '.join(parts)}: {verdict}"
    )


def check(run, inputs=None):
    runs = read_runs(run)
    comparisons = compare(runs, inputs or run_inputs(runs))
    lines = [describe(comparison) for comparison in comparisons]
    largest = [(name, worst(comparisons, name)) for name in TOLERANCES]
    lines.append(
        "phase_model: worst "
        + ", ".join(
            f"{name} {100 * chosen.deviations[name]:+.2f} % at {chosen.corner} and {1e6 * chosen.cell_current:g} uA" for name, chosen in largest
        )
        + ", against 10, 10 and 2 %"
    )
    return lines, not any(misses(comparison) for comparison in comparisons)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tch, Tdis and their ratio of the phase bench at 1, 2, 5 and 10 uA in the cell, at each corner "
        "on its own rail, against the phase-time model."
    )
    parser.add_argument("--run", default="build/signoff/potentiostat_sky130", help="the whole run's folder")
    args = parser.parse_args(argv)

    try:
        lines, passed = check(args.run)
    except PhaseError as error:
        print(f"phase_model: {error}")
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
