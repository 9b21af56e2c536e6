# =============================================================================
# fold.py    parallel fingers of an extracted netlist folded together
# =============================================================================
"""python3 layout/fold.py EXTRACTED.spice FOLDED.spice

Magic extracts a many-finger MOS as one device per finger, which makes a
receiver transient about six times slower and gives every finger the
model's outer fringe capacitance of a whole device. Fingers with the same model,
length, finger width, gate, bulk and pair of source/drain nets are written
as one device whose w and ng are their sums, as the schematic draws it.
Magic names drain and source of each finger as it finds them, so the
junction areas and perimeters are summed per net: the folded device's ad
and pd hold every finger's junction on its drain net, and as and ps every
finger's junction on its source net. Every other line, the wiring
capacitance included, is copied unchanged."""

import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
JUNCTIONS = {"d": ("ad", "pd"), "s": ("as", "ps")}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A netlist line that can't be read."""


def number(text):
    """A SPICE number with an optional scale suffix. Letters after the
    suffix are ignored, as SPICE does, but a bare unknown letter is
    refused, since an extraction never writes one."""
    lowered = text.lower()
    for end in range(len(lowered), 0, -1):
        try:
            value = float(lowered[:end])
        except ValueError:
            continue
        rest = lowered[end:]
        if not rest:
            return value
        for suffix in sorted(SCALE, key=len, reverse=True):
            if rest.startswith(suffix):
                return value * SCALE[suffix]
        break
    raise NetlistError(f"{text!r} is not a number")


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS
    instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x"):
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or positional[4] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"{line!r}: parameter {field!r}")
            parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{line!r}: MOS without w and l")
    return (fields[0], *positional, parameters)


def fold(text):
    """The netlist with parallel fingers folded, and (fingers, devices)."""
    output, groups, order = [], {}, []
    fingers = 0
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        fingers += 1
        count = number(parameters.get("ng", "1"))
        width = number(parameters["w"])
        others = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)),
               round(number(parameters["l"]) * 1e12), round(width / count * 1e12), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "sums": dict.fromkeys(SUMMED, 0.0), "others": others,
                           "junctions": {}, "place": len(output)}
            order.append(key)
            output.append(None)
        sums = groups[key]["sums"]
        sums["w"] += width
        sums["ng"] += count
        for net, side in ((drain, "d"), (source, "s")):
            junction = groups[key]["junctions"].setdefault(net, {"area": 0.0, "perimeter": 0.0})
            area, perimeter = JUNCTIONS[side]
            junction["area"] += number(parameters[area]) if area in parameters else 0.0
            junction["perimeter"] += number(parameters[perimeter]) if perimeter in parameters else 0.0

    for key in order:
        group = groups[key]
        sums = group["sums"]
        drain, _, source, _ = group["nets"]
        junctions = group["junctions"]
        if drain == source:
            # A finger shorted on itself: both junctions lie on one net,
            # so they are split half and half.
            total = junctions[drain]
            junctions = {"d": {k: v / 2 for k, v in total.items()}, "s": {k: v / 2 for k, v in total.items()}}
            drain, source = "d", "s"
        sums["ad"], sums["pd"] = junctions[drain]["area"], junctions[drain]["perimeter"]
        sums["as"], sums["ps"] = junctions[source]["area"], junctions[source]["perimeter"]
        fields = [group["name"], *group["nets"], group["model"],
                  f"w={sums['w']:.6g}", f"ng={round(sums['ng'])}"]
        fields += [f"{area}={sums[area]:.6g}" for area in ("ad", "as", "pd", "ps") if sums[area]]
        fields += [f"{k}={v}" for k, v in group["others"]]
        output[group["place"]] = " ".join(fields)
    return "\n".join(output) + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        folded, fingers, devices = fold(text)
    except (OSError, NetlistError) as error:
        print(f"fold.py: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"fold.py: {argv[1]} holds no MOS", file=sys.stderr)
        return 1
    header = f"* generated by layout/fold.py from {argv[1]}: {fingers} fingers in {devices} devices\n"
    with open(argv[2], "w") as handle:
        handle.write(header + folded)
    print(f"fold.py: {argv[2]}, {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
