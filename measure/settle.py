# ============================================================================
# settle.py    conv figures against the last window of a long run
# ============================================================================
"""python3 measure/settle.py SHORT LONG

SHORT and LONG are the run folders of one corner of the conv bench, as it
runs in CI and with tstop=5u. Each figure of SHORT is printed beside its
value in the last window of LONG. Exits with 1 where a judged figure is
further from it than its tolerance."""

import math
import os
import re
import sys

LOGS = ("run.log", "post.log")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")

# figure: (figure of the long run, kind, tolerance)
JUDGED = {
    "gain_db":      ("gain_db",    "db",        0.1),
    "gain_prev_db": ("gain_db",    "db",        0.1),
    "if_tone_mv":   ("if_tone_mv", "amplitude", 0.1),
    "supply_mw":    ("supply_mw",  "power",     0.1),
    "gate_p_v":     ("gate_p_v",   "volts",     0.5e-3),
    "gate_n_v":     ("gate_n_v",   "volts",     0.5e-3),
}
UNITS = {"db": "dB", "amplitude": "dB", "power": "dB", "volts": "mV"}


class SettleError(ValueError):
    """A run folder whose figures can't be read."""


def figures(folder):
    """The 'name = value' lines of a run's logs. A name printed twice keeps
    its last value."""
    values = {}
    found = False
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        found = True
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line.strip())
                if not match:
                    continue
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise SettleError(f"{path}: unreadable line {line.strip()!r}") from error
    if not found:
        raise SettleError(f"{folder}: no run.log or post.log")
    return values


def difference(kind, short, long):
    """The short run's figure less the long run's, in the unit of the kind."""
    if kind == "db":
        return short - long
    if kind == "volts":
        return 1e3 * (short - long)
    if short <= 0 or long <= 0:
        raise SettleError(f"{kind} figure is not positive, so it has no dB value")
    scale = 20 if kind == "amplitude" else 10
    return scale * math.log10(short / long)


def compare(short, long):
    """(figure, short value, long value, difference, unit, within) rows of
    every judged figure, then (figure, value, None, None, None, None) rows
    of those that describe the record itself and are not judged."""
    rows = []
    for name, (other, kind, tolerance) in JUDGED.items():
        if name not in short:
            raise SettleError(f"the short run printed no {name}")
        if other not in long:
            raise SettleError(f"the long run printed no {other}")
        delta = difference(kind, short[name], long[other])
        limit = 1e3 * tolerance if kind == "volts" else tolerance
        rows.append((name, short[name], long[other], delta, UNITS[kind], abs(delta) <= limit))
    for name in sorted(set(short) - set(JUDGED)):
        rows.append((name, short[name], None, None, None, None))
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: settle.py SHORT LONG", file=sys.stderr)
        return 2
    try:
        rows = compare(figures(argv[1]), figures(argv[2]))
    except SettleError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<16}{'run':>12}{'long run':>12}{'difference':>14}  verdict")
    for name, short, long, delta, unit, within in rows:
        if long is None:
            print(f"{name:<16}{short:>12.6g}{'':>12}{'':>14}  describes the record")
        else:
            verdict = "agrees" if within else "DIFFERS"
            print(f"{name:<16}{short:>12.6g}{long:>12.6g}{delta:>+11.3f} {unit:<2}  {verdict}")
    return 0 if all(row[5] for row in rows if row[2] is not None) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
