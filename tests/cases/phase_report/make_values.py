import csv
import sys
from pathlib import Path

CT = 10e-12
IREF = 100e-9
CORNERS = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
LOW_RAIL_VDD = 2.6
IMES = (5e-08, 1e-07, 2.5e-07, 5e-07)

ERROR_PCT = {5e-08: 0.21, 1e-07: 0.12, 2.5e-07: -0.08, 5e-07: -0.17}
ERROR_SHIFT_PCT = {"tt": 0.0, "ss_cold": 0.05, "ff_hot": -0.04}
SKEW_NS = {"tt": 4.2, "ss_cold": 6.8, "ff_hot": 2.9}
DUMP_MV = {"tt": 5.1, "ss_cold": 6.3, "ff_hot": 4.4}
SUPPLY_BASE_UA = {"tt": 0.70, "ss_cold": 0.62, "ff_hot": 1.12}
OFF_NA = {"tt": 0.41, "ss_cold": 0.02, "ff_hot": 2.6}
DELAY_V = 0.012

OTHER_ROWS = [
    ["offset_sigma", "tt, sigma of 40 samples", "1.1558623724044244", "mV", "layout"],
    ["phase_margin", "tt r2=70000.0", "70.206", "deg", "layout"],
    ["phase_margin_low_rail", "tt r2=70000.0 vdd=2.6", "69.1", "deg", "layout"],
]


def figures(corner, low_rail, imes):
    vdd = LOW_RAIL_VDD if low_rail else CORNERS[corner]
    error = ERROR_PCT[imes] + ERROR_SHIFT_PCT[corner] + 0.03 * low_rail
    charge = 1e6 * CT * (vdd / 2 + DELAY_V) / imes
    discharge = charge * imes / IREF * (1 + error / 100)
    skew = SKEW_NS[corner] + 1.5 * low_rail + 2e6 * imes
    phase_load = 2 * 20e-12 / CT * imes * IREF / (imes + IREF)
    supply = SUPPLY_BASE_UA[corner] * (0.9 if low_rail else 1.0) + 1e6 * phase_load
    off = OFF_NA[corner] * (0.8 if low_rail else 1.0)
    return {
        "phase_charge_time": (charge, "us"),
        "phase_discharge_time": (discharge, "us"),
        "phase_skew": (skew, "ns"),
        "phase_ratio_error": (error, "%"),
        "phase_dump": (DUMP_MV[corner] + 0.4 * low_rail, "mV"),
        "phase_supply": (supply, "uA"),
        "phase_supply_off": (off, "nA"),
    }


def rows():
    found = list(OTHER_ROWS)
    for low_rail in (False, True):
        for base in figures("tt", False, IMES[0]):
            for corner in CORNERS:
                for imes in IMES:
                    value, unit = figures(corner, low_rail, imes)[base]
                    where = f"{corner} imes={imes!r}" + f" vdd={LOW_RAIL_VDD!r}" * low_rail
                    found.append([base + "_low_rail" * low_rail, where, f"{value:.6g}", unit, "layout"])
    return found


def write(path):
    with open(path, "w", newline="") as file:
        table = csv.writer(file)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows(rows())


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("values.csv"))
