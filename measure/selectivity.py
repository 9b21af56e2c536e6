# ============================================================================
# selectivity.py    image, IF and half-IF rejection at every corner
# ============================================================================
"""python3 measure/selectivity.py SELECTIVITY TONES CORNER [CORNER ...]

Reads SELECTIVITY/CORNER.txt, the selectivity bench's figures, and
TONES/CORNER/850_-50.txt, the half-IF tone run at -50 dBm, and prints the
rejection of each unwanted tone at each corner. Exits 1 if any figure is
missing."""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spectrum as sp
from measure import records

HALF_IF_MHZ = 850
LEVEL_DBM = -50
UNSTEADY_DB = 0.1
SELECT_FIGURES = ["gain_db", "image_rejection_db", "if_rejection_db", "settling_db"]
TONE_FIGURES = ["tone_mhz", "gain_db", "settling_db"]


def half_if_run(folder, corner):
    path = os.path.join(folder, corner, f"{HALF_IF_MHZ}_{LEVEL_DBM}.txt")
    figures = records.read_figures(path, TONE_FIGURES)
    if abs(figures["tone_mhz"] - HALF_IF_MHZ) > 1e-3:
        raise sp.RecordError(f"{path}: tone at {figures['tone_mhz']:g} MHz, not {HALF_IF_MHZ} MHz")
    return figures


def corner_row(select_folder, tone_folder, corner):
    """The table row of one corner. Each run that can't be read is named
    in place of its figures."""
    faults = []
    try:
        select = records.read_figures(os.path.join(select_folder, f"{corner}.txt"), SELECT_FIGURES)
    except sp.RecordError as error:
        select = None
        faults.append(str(error))
    try:
        half = half_if_run(tone_folder, corner)
    except sp.RecordError as error:
        half = None
        faults.append(str(error))

    def mark(run):
        return "*" if run["settling_db"] > UNSTEADY_DB else " "

    if select:
        cells = [f"{select['gain_db']:8.2f} ",
                 f"{select['image_rejection_db']:9.2f} ",
                 f"{select['if_rejection_db']:9.2f} ",
                 f"{select['settling_db']:9.2f} "]
    else:
        cells = [f"{'none':>8} ", f"{'none':>9} ", f"{'none':>9} ", f"{'none':>9} "]
    if select and half:
        cells.append(f"{select['gain_db'] - half['gain_db']:9.2f}{mark(half)}")
    else:
        cells.append(f"{'none':>9} ")
    return f"{corner:<12} " + " ".join(cells), faults


def record(select_folder, tone_folder, corners):
    rows, faults = [], []
    for corner in corners:
        row, missing = corner_row(select_folder, tone_folder, corner)
        rows.append(row)
        faults += missing
    head = [f"{'corner':<12} {'gain':>8}  {'image':>9}  {'IF':>9}  {'settling':>9}  {'half-IF':>9}",
            f"{'':<12} {'dB':>8}  {'dB':>9}  {'dB':>9}  {'dB':>9}  {'dB':>9}"]
    note = ["", "Settling is the largest move of the gain, image or IF figure from the",
            "window 100 ns earlier.",
            "", f"* The half-IF run's last two windows differ by more than {UNSTEADY_DB} dB, so",
            "the figure is an estimate."]
    tail = ["", "Runs without figures:"] + faults if faults else []
    unsteady = any("*" in row for row in rows)
    return head + rows + note[:2] + note[2:] * unsteady + tail, not faults


def main(argv):
    if len(argv) < 4:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    lines, complete = record(argv[1], argv[2], argv[3:])
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
