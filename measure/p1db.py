# ============================================================================
# p1db.py    input 1 dB compression point from a gain curve
# ============================================================================
"""python3 measure/p1db.py next STEP TOP RUN [RUN ...]
python3 measure/p1db.py record FOLDER CORNER [CORNER ...]

A RUN is the record of one tone run at 900 MHz, with tone_mhz, pin_dbm,
gain_db and settling_db as 'name = number' lines. next prints the input
power in dBm of the next run of a sweep, or nothing when the sweep is
done. record reads FOLDER/CORNER/900_*.txt and prints the compression
point and curve of each corner; it exits 1 if any corner has none."""

import glob
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spectrum as sp
from measure import records

DROP_DB = 1.0
RESOLUTION_DB = 1.0
FIGURES = ["tone_mhz", "pin_dbm", "gain_db", "settling_db"]


class CurveError(ValueError):
    """A gain curve from which no compression point can be read."""


class NotReached(CurveError):
    """A curve whose gain never drops far enough."""


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def bracket(points, drop=DROP_DB):
    """The small-signal gain (that of the lowest input) and the two points
    around the first fall of more than drop dB below it. points are
    (dBm, dB) pairs in any order."""
    curve = sorted(points)
    if len(curve) < 2:
        raise CurveError("fewer than two points")
    if not all(math.isfinite(value) for point in curve for value in point):
        raise CurveError("a point that is not finite")
    powers = [power for power, _ in curve]
    if len(set(powers)) != len(powers):
        raise CurveError("two points at the same input power")

    reference = curve[0][1]
    for low, high in zip(curve, curve[1:]):
        if reference - high[1] > drop:
            return reference, low, high
    raise NotReached(f"the gain falls by {reference - min(gain for _, gain in curve):.2f} dB "
                     f"at most, up to {powers[-1]:.1f} dBm")


def compression_point(points, drop=DROP_DB):
    """(input power, small-signal gain), the power where the gain is drop dB
    below the small-signal gain, interpolated linearly in dB."""
    reference, (low_power, low_gain), (high_power, high_gain) = bracket(points, drop)
    share = (low_gain - (reference - drop)) / (low_gain - high_gain)
    return low_power + share * (high_power - low_power), reference


def next_power(points, step, top, resolution=RESOLUTION_DB):
    """Input power of the next run, or None. The sweep rises by step until
    the gain has fallen by more than 1 dB or top is passed, and then
    halves the bracket until it is no wider than resolution."""
    try:
        if len(points) == 1:
            raise NotReached("one point")
        _, (low, _), (high, _) = bracket(points)
    except NotReached:
        following = round(max(power for power, _ in points), 1) + step
        return following if following <= top + 1e-9 else None
    if high - low > resolution + 0.01:
        return round((low + high) / 2, 1)
    return None


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_runs(paths):
    """Figures of the tone runs, each checked to be at 900 MHz."""
    runs = []
    for path in paths:
        figures = records.read_figures(path, FIGURES)
        if abs(figures["tone_mhz"] - 900) > 1e-3:
            raise sp.RecordError(f"{path}: tone at {figures['tone_mhz']:g} MHz, not 900 MHz")
        runs.append(figures)
    return runs


def read_curve(paths):
    """(dBm, dB) points of the tone runs."""
    return [(run["pin_dbm"], run["gain_db"]) for run in read_runs(paths)]


def record(folder, corners):
    """Lines of the compression table and curves, and whether every corner
    has its point. A corner without a point keeps the curve it has."""
    rows, curves, complete = [], [], True
    for corner in corners:
        paths = glob.glob(os.path.join(folder, corner, "900_*.txt"))
        try:
            if not paths:
                raise sp.RecordError(f"no runs in {os.path.join(folder, corner)}")
            runs = sorted(read_runs(paths), key=lambda run: run["pin_dbm"])
        except sp.RecordError as error:
            rows.append(f"{corner:<12} none: {error}")
            complete = False
            continue

        reference = runs[0]["gain_db"]
        curves += ["", corner] + [
            f"  {run['pin_dbm']:8.2f} {run['gain_db']:9.3f} {run['gain_db'] - reference:9.3f} {run['settling_db']:9.3f}"
            for run in runs]
        try:
            point, _ = compression_point([(run["pin_dbm"], run["gain_db"]) for run in runs])
        except CurveError as error:
            rows.append(f"{corner:<12} none: {error}")
            complete = False
            continue
        rows.append(f"{corner:<12} {reference:8.2f} dB {point:9.1f} dBm {len(runs):6d}")

    head = [f"{'corner':<12} {'gain':>11} {'input P1dB':>13} {'runs':>6}"]
    curve_head = ["", "Gain against available input power, each run:", "",
                  f"  {'pin dBm':>8} {'gain dB':>9} {'change dB':>9} {'settle dB':>9}"]
    return head + rows + curve_head + curves, complete


def main(argv):
    try:
        if len(argv) >= 5 and argv[1] == "next":
            step, top = float(argv[2]), float(argv[3])
            following = next_power(read_curve(argv[4:]), step, top)
            if following is not None:
                print(f"{following:g}")
            return 0
        if len(argv) >= 4 and argv[1] == "record":
            lines, complete = record(argv[2], argv[3:])
            print("\n".join(lines))
            return 0 if complete else 1
    except (sp.RecordError, CurveError, ValueError) as error:
        print(f"p1db.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(__doc__.splitlines()[:2]), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
