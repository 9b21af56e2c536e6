# ============================================================================
# samples.py    spread of a figure over mismatch samples
# ============================================================================
"""python3 measure/samples.py RUNS FIGURE:WORST [FIGURE:WORST ...]

RUNS is the folder of one bench that signoff sim filled with --samples,
holding a folder CORNER_sample_N for every sample. WORST is min or max:
the direction in which the figure gets worse, which picks the value of a
sample that prints the figure more than once (the loop bench prints one
margin for each loop case). Prints the least, median and largest of the
samples' values for each figure."""

import glob
import os
import re
import statistics
import sys

LOGS = ("run.log", "post.log")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class SampleError(ValueError):
    """A sample folder whose figures can't be read."""


def sample_folders(runs):
    found = glob.glob(os.path.join(runs, "*_sample_*"))
    folders = sorted((path for path in found if os.path.isdir(path)),
                     key=lambda path: int(path.rsplit("_", 1)[1]))
    if not folders:
        raise SampleError(f"{runs}: no sample folders")
    return folders


def figures(folder):
    """Every 'name = value' line of a sample's logs, as lists by name."""
    values = {}
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError as error:
                    raise SampleError(f"{path}: {line.strip()!r} has no number") from error
                values.setdefault(match.group(1), []).append(value)
    return values


def worst(values, direction):
    if direction == "min":
        return min(values)
    if direction == "max":
        return max(values)
    raise SampleError(f"worst must be min or max, not {direction!r}")


def spread(runs, wanted):
    """(least, median, largest, count) for each (figure, direction)."""
    folders = sample_folders(runs)
    per_sample = {figure: [] for figure, _ in wanted}
    for folder in folders:
        values = figures(folder)
        for figure, direction in wanted:
            if figure not in values:
                raise SampleError(f"{folder}: no figure {figure}")
            per_sample[figure].append(worst(values[figure], direction))
    return {figure: (min(series), statistics.median(series), max(series), len(series))
            for figure, series in per_sample.items()}


def main(argv):
    if len(argv) < 3 or any(arg.count(":") != 1 for arg in argv[2:]):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    wanted = [tuple(arg.split(":")) for arg in argv[2:]]
    try:
        result = spread(argv[1], wanted)
    except SampleError as error:
        print(f"samples.py: {error}", file=sys.stderr)
        return 1
    for figure, (least, median, largest, count) in result.items():
        print(f"{figure}: {count} samples, least {least:.4g}, median {median:.4g}, largest {largest:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
