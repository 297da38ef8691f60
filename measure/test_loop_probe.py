import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
CIRCUIT = ROOT / "tests" / "cases" / "loop" / "probe_circuit.sp"

GM = 1e-6
LOADS = (1 / 100e6 + 1 / 1e9, 5e-12 + 0.2e-12)
POLE = (1e3, 0.8e-9)


def control_block(text):
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, f"{DECK} has no .control block"
    return match.group(0)


def expected(cdl):
    frequency = np.logspace(0, 8, 400001)
    s = 2j * np.pi * frequency
    load = 1 / (LOADS[0] + s * LOADS[1])
    pole = 1 / (1 + s * POLE[0] * (POLE[1] + cdl))
    gain = GM * load * pole
    index = np.argmax(np.abs(gain) < 1)
    margin = 180 + np.degrees(np.unwrap(np.angle(gain)))[index]
    return frequency[index], margin


def run_probe(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "probe.sp"
    deck.write_text(CIRCUIT.read_text() + "\n" + control_block(DECK.read_text()) + ".end\n")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path
    )
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return figures, result


def test_probe_of_the_loop_deck_matches_the_known_loop_gain(tmp_path):
    figures, result = run_probe(tmp_path)
    assert {"pm_deg", "ugf_hz", "pm_randles_deg"} <= set(figures), result.stdout + result.stderr

    crossing, margin = expected(1e-15)
    assert float(figures["ugf_hz"]) == pytest.approx(crossing, rel=0.01)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.5)

    _, margin = expected(100e-9)
    assert float(figures["pm_randles_deg"]) == pytest.approx(margin, abs=0.5)


def test_known_loop_has_distinct_margins():
    assert abs(expected(1e-15)[1] - expected(100e-9)[1]) > 20
