import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

LOW_FRACTION = 0.25
HIGH_FRACTION = 0.75
BENCH_IMES = 1e-07
CORNERS = {"tt": ("tt", 3.3, 27.0), "ss_cold": ("ss", 3.0, -40.0), "ff_hot": ("ff", 3.6, 85.0)}
TIME_TOLERANCE = 0.10
RATIO_TOLERANCE = 0.02
FIGURES = ("tch_us", "tdis_us", "td_high_us", "td_low_us")
HEADER = re.compile(r"^\* run at (?P<process>\w+), (?P<vdd>\S+) V, (?P<temp>\S+) C(?:, \w+ \w+)*\s*$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)(?P<rest>.*)$")
FAILED_RUN = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|no such vector|^\w+\s*=\s*failed\s*$", re.I)


class PhaseError(Exception):
    pass


class Design(NamedTuple):
    cell_current: float
    a: float
    iref: float
    ct: float


# The specification's design values, and the cell current at which the
# bench runs with imes = 100 nA
DESIGN = Design(cell_current=2e-6, a=20, iref=100e-9, ct=10e-12)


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


def folder_of(run, corner):
    return Path(run) / "spec" / "phase" / f"{corner}_imes_{BENCH_IMES!r}"


def read_text(path, corner):
    try:
        return path.read_text()
    except FileNotFoundError:
        if not path.parent.is_dir():
            raise PhaseError(f"{path.parent} is missing, so the phase bench did not run at {corner} with imes {BENCH_IMES:g}")
        raise PhaseError(f"{path} is missing")
    except UnicodeDecodeError as error:
        raise PhaseError(f"{path} is not text ({error})")


def read_header(path, corner):
    lines = read_text(path, corner).splitlines()
    first = lines[0] if lines else ""
    match = HEADER.match(first)
    if not match:
        raise PhaseError(f"{path}: unparsed header '{first.strip()}'")
    vdd = number(match["vdd"], path, "the header's vdd")
    temp = number(match["temp"], path, "the header's temperature")
    process, rail, corner_temp = CORNERS[corner]
    if match["process"] != process or not math.isclose(vdd, rail) or not math.isclose(temp, corner_temp):
        raise PhaseError(f"{path}: header '{first.strip()}' is not the run of {corner} ({process}, {rail:g} V, {corner_temp:g} C)")
    return vdd


def read_log(path, corner):
    figures = {}
    for line in read_text(path, corner).splitlines():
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
    for name in ("td_high_us", "td_low_us"):
        if figures[name] < 0:
            raise PhaseError(f"{path}: {name} is {figures[name]:g}, a negative delay")
    return figures


def read_runs(run):
    runs = {}
    for corner in CORNERS:
        folder = folder_of(run, corner)
        vdd = read_header(folder / "run.sp", corner)
        runs[corner] = (vdd, read_log(folder / "run.log", corner))
    return runs


# VERDICT


class Comparison(NamedTuple):
    corner: str
    vdd: float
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


def compare(runs, design=DESIGN):
    comparisons = []
    for corner, (vdd, figures) in runs.items():
        predicted = predict(
            design.cell_current,
            design.a,
            design.iref,
            design.ct,
            vdd,
            LOW_FRACTION,
            HIGH_FRACTION,
            figures["td_high_us"] * 1e-6,
            figures["td_low_us"] * 1e-6,
        )
        comparisons.append(Comparison(corner, vdd, predicted, figures["tch_us"] * 1e-6, figures["tdis_us"] * 1e-6))
    return comparisons


def misses(comparison):
    return [name for name, deviation in comparison.deviations.items() if not within(deviation, TOLERANCES[name])]


# The first of equal magnitudes is kept, in the order of CORNERS
def worst(comparisons, name):
    chosen = None
    for comparison in comparisons:
        if chosen is None or abs(comparison.deviations[name]) > abs(chosen.deviations[name]):
            chosen = comparison
    return chosen


def describe(comparison):
    predicted, deviations = comparison.predicted, comparison.deviations
    simulated_current = DESIGN.a * DESIGN.iref * comparison.discharge / comparison.charge
    parts = [
        f"Tch {1e6 * predicted.charge:.2f} us predicted, {1e6 * comparison.charge:.2f} us simulated, {100 * deviations['Tch']:+.2f} %",
        f"Tdis {1e6 * predicted.discharge:.2f} us, {1e6 * comparison.discharge:.2f} us, {100 * deviations['Tdis']:+.2f} %",
        f"Tdis/Tch {predicted.discharge / predicted.charge:.4f}, {comparison.discharge / comparison.charge:.4f}, "
        f"{100 * deviations['Tdis/Tch']:+.2f} %",
        f"read-out {1e6 * predicted.current:.4f} uA, {1e6 * simulated_current:.4f} uA",
    ]
    missed = misses(comparison)
    verdict = "within 10, 10 and 2 %" if not missed else " and ".join(f"{name} past {100 * TOLERANCES[name]:g} %" for name in missed)
    return f"phase_model: {comparison.corner}, {comparison.vdd:g} V, {1e6 * DESIGN.cell_current:g} uA in the cell: {', '.join(parts)}: {verdict}"


def check(run, design=DESIGN):
    comparisons = compare(read_runs(run), design)
    lines = [describe(comparison) for comparison in comparisons]
    largest = [(name, worst(comparisons, name)) for name in TOLERANCES]
    lines.append(
        "phase_model: worst "
        + ", ".join(f"{name} {100 * chosen.deviations[name]:+.2f} % at {chosen.corner}" for name, chosen in largest)
        + ", against 10, 10 and 2 %"
    )
    return lines, not any(misses(comparison) for comparison in comparisons)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tch, Tdis and their ratio of the phase bench at 2 uA in the cell, at each corner on its own rail, "
        "against the phase-time model."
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
