# ============================================================================
# records.py    figures of recorded bench runs
# ============================================================================

import math

from measure import spectrum as sp


def read_figures(path, names):
    """The named figures of one recorded run, from its 'name = number'
    lines. A record without them, or with a value that is not a finite
    number, is refused."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise sp.RecordError(f"{path}: {error.strerror}") from error
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise sp.RecordError(f"{path}: {line.strip()!r} has no number") from error
        if not math.isfinite(number):
            raise sp.RecordError(f"{path}: {name} is {value.strip()}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        failure = next((line for line in lines if line.startswith("no figures")), "")
        raise sp.RecordError(f"{path}: no {', '.join(missing)}" + f" ({failure})" * bool(failure))
    return {name: found[name] for name in names}
