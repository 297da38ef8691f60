import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FRACS = (0.3, 0.5, 0.7)
LOW_RAIL_VDD = 2.6

BALANCE_FF = {0.3: 4.2, 0.5: -1.5, 0.7: -6.8}
CORNER_SHIFT_FF = {"tt": 0.0, "ss_cold": 1.1, "ff_hot": -0.9}
LOW_RAIL_SHIFT_FF = 0.6

OTHER_ROWS = [
    ["phase_margin", "tt r2=70000.0", "70.206", "deg", "layout"],
    ["phase_ratio_error", "tt imes=5e-07", "0.41", "%", "layout"],
]


def rows():
    found = list(OTHER_ROWS)
    for low_rail in (False, True):
        for corner in CORNERS:
            for frac in FRACS:
                value = BALANCE_FF[frac] + CORNER_SHIFT_FF[corner] + LOW_RAIL_SHIFT_FF * low_rail
                where = f"{corner} frac={frac!r}" + f" vdd={LOW_RAIL_VDD!r}" * low_rail
                found.append(["ct_balance" + "_low_rail" * low_rail, where, f"{value:.6g}", "fF", "layout"])
    return found


def write(path):
    with open(path, "w", newline="") as file:
        table = csv.writer(file)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows(rows())


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("values.csv"))
