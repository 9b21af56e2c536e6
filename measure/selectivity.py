# ============================================================================
# selectivity.py    unwanted tones against the wanted conversion gain
# ============================================================================
"""python3 measure/selectivity.py FOLDER CORNER [CORNER ...]

Reads FOLDER/CORNER/MHZ_-50.txt, the tone runs at -50 dBm, and prints the
gain to the 100 MHz IF line of each unwanted tone against the 900 MHz
conversion gain of the same corner. Exits 1 if any figure is missing."""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spectrum as sp
from measure import records

WANTED_MHZ = 900
UNWANTED = [(700, "image"), (100, "IF"), (850, "half-IF")]
LEVEL_DBM = -50
UNSTEADY_DB = 0.1
FIGURES = ["tone_mhz", "pin_dbm", "gain_db", "settling_db", "if_dbv"]


def read_run(folder, corner, mhz):
    path = os.path.join(folder, corner, f"{mhz}_{LEVEL_DBM}.txt")
    figures = records.read_figures(path, FIGURES)
    if abs(figures["tone_mhz"] - mhz) > 1e-3:
        raise sp.RecordError(f"{path}: tone at {figures['tone_mhz']:g} MHz, not {mhz} MHz")
    return figures


def corner_rows(folder, corner):
    """The table row of one corner and its run lines. Each run that can't
    be read is named in place of its figure."""
    runs, faults = {}, []
    for mhz in [WANTED_MHZ] + [mhz for mhz, _ in UNWANTED]:
        try:
            runs[mhz] = read_run(folder, corner, mhz)
        except sp.RecordError as error:
            faults.append(str(error))

    def mark(mhz):
        return "*" if runs[mhz]["settling_db"] > UNSTEADY_DB else " "

    cells = []
    wanted = runs.get(WANTED_MHZ)
    cells.append(f"{wanted['gain_db']:8.2f}{mark(WANTED_MHZ)}" if wanted else f"{'none':>8} ")
    for mhz, _ in UNWANTED:
        if wanted and mhz in runs:
            cells.append(f"{runs[mhz]['gain_db'] - wanted['gain_db']:9.2f}{mark(mhz)}")
        else:
            cells.append(f"{'none':>9} ")
    row = f"{corner:<12} " + " ".join(cells)

    details = [f"{corner:<12} {mhz:5d} {run['pin_dbm']:8.2f} {run['gain_db']:8.2f} "
               f"{run['settling_db']:9.3f} {run['if_dbv']:9.2f}"
               for mhz, run in runs.items()]
    return row, details, faults


def record(folder, corners):
    rows, details, faults = [], [], []
    for corner in corners:
        row, lines, missing = corner_rows(folder, corner)
        rows.append(row)
        details += lines
        faults += missing
    head = [f"{'corner':<12} {'900 MHz':>8}  " + "  ".join(f"{mhz:>5} MHz" for mhz, _ in UNWANTED),
            f"{'':<12} {'gain dB':>8}  " + "  ".join(f"{name + ' dB':>9}" for _, name in UNWANTED)]
    note = ["", f"* The last two windows differ by more than {UNSTEADY_DB} dB, so the line is not",
            "steady and the figure is an estimate."]
    run_head = ["", "Each run, last 100 ns window:", "",
                f"{'corner':<12} {'MHz':>5} {'pin dBm':>8} {'gain dB':>8} {'settle dB':>9} {'IF dBV':>9}"]
    tail = ["", "Runs without figures:"] + faults if faults else []
    unsteady = any("*" in row for row in rows)
    return head + rows + note * unsteady + run_head + details + tail, not faults


def main(argv):
    if len(argv) < 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    lines, complete = record(argv[1], argv[2:])
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
