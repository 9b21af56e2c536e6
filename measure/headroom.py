# ============================================================================
# headroom.py    least Vds - Vdsat of the signal and mirror devices
# ============================================================================
"""Command of the headroom bench. signoff runs it in the project's root once
for each corner, with the cells of that corner in $SIGNOFF_NETLIST. Figures
are printed as 'name = number'."""

import os
import re
import sys
from collections import namedtuple

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import runs

DECK = os.path.join(runs.ROOT, "benches", "headroom.sp")
STATES = (1, -1, 0)
STATE_NAMES = {1: "p", -1: "n", 0: "balanced"}
LEAST_SUPPLY_MA = 5.0

# Instance of each covered cell below the bench's xdut
PATHS = {
    "lna_core":  "xdut.xrx.xlna.xcore",
    "gilbert":   "xdut.xrx.xmix.xcore",
    "if_buffer": "xdut.xrx.xbuf",
    "bias":      "xdut.xrx.xbias",
}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWITCH_GATES = {"en", "enb", "en_b", "fast", "fastb", "fast_b", "bst", "bst_n"}
SUPPLIES = ("vdd", "vss")
BIAS_LINES = ("vb_lna", "vcas", "vb_mix", "vlo_cm", "vb_buf")

# Role of a device by its cell and gate net
GATE_ROLES = {
    "lna_core":  {"in_p": "cs", "in_n": "cs", "cas": "cascode"},
    "gilbert":   {"rf_p": "rf pair", "rf_n": "rf pair", "lo_p": "quad", "lo_n": "quad"},
    "if_buffer": {"in_p": "follower", "in_n": "follower", "vb": "sink"},
}

Device = namedtuple("Device", "name model drain gate source bulk")


class HeadroomError(RuntimeError):
    """A netlist, run or log that leaves the headroom unmeasured."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and
    .include files read in place."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise HeadroomError(f"{path}: {error.strerror}") from error
    lines = []
    for line in raw:
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            expanded += logical_lines(target, seen)
        else:
            expanded.append(line)
    return expanded


def read_cells(path):
    """MOS devices of every subcircuit in a netlist, by subcircuit name."""
    cells = {}
    current = None
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] in MODELS:
                if len(nodes) != 5:
                    raise HeadroomError(f"device {words[0]} has {len(nodes) - 1} terminals: {line}")
                current.append(Device(words[0], nodes[-1], *nodes[:4]))
    return cells


def switched_nets(devices):
    """Nets of the bias that a switch joins to a supply or a bias line,
    other than the supplies and bias lines themselves."""
    nets = set()
    for device in devices:
        if device.gate in SWITCH_GATES:
            nets |= {device.drain, device.source}
    return nets - set(SUPPLIES) - set(BIAS_LINES)


def role(cell, device, switched=()):
    """What a device does, or None where the bench leaves it out: dummies,
    switches, devices of a switched branch (the fast-start copies, off at
    the operating point), diodes of the bias and devices outside the
    covered groups."""
    terminals = {device.drain, device.gate, device.source}
    if len(terminals) == 1 or device.gate in SWITCH_GATES:
        return None
    if device.drain in switched or device.source in switched:
        return None
    if cell == "bias":
        for line in BIAS_LINES:
            if line in (device.drain, device.source) and device.gate not in (device.drain, device.source):
                return f"mirror output ({line})"
        return None
    return GATE_ROLES.get(cell, {}).get(device.gate)


def covered(cells):
    """(cell, device, role) of every device that the bench covers. Each
    covered cell must be in the netlist and hold at least one."""
    found = []
    for cell in PATHS:
        if cell not in cells:
            raise HeadroomError(f"the netlist has no subcircuit {cell}")
        switched = switched_nets(cells[cell]) if cell == "bias" else set()
        chosen = [(cell, device, role(cell, device, switched)) for device in cells[cell]]
        chosen = [entry for entry in chosen if entry[2]]
        if not chosen:
            raise HeadroomError(f"no device of {cell} is covered")
        found += chosen
    return found


def vector(cell, device, name):
    inner = "n" + device.model
    return f"@n.{PATHS[cell]}.{device.name}.{inner}[{name}]"


# ----------------------------------------------------------------------------
# Run and log
# ----------------------------------------------------------------------------

def control(devices):
    """Operating point, supply current and each device's Vds and Vdsat.
    PSP gives both for the conducting direction, so either terminal order
    of an extracted device reads the same."""
    lines = [".control", "op", "print i(vsup)"]
    for cell, device, _ in devices:
        lines.append(f"print {vector(cell, device, 'vds')} {vector(cell, device, 'vdss')}")
    lines.append(".endc")
    return "\n".join(lines)


def printed(output):
    """Every 'name = value' line of an ngspice log, as text by lower-case
    name."""
    return {name.lower(): text for name, text in re.findall(r"^\s*(\S+) = (\S+)\s*$", output, re.M)}


def number(values, name):
    if name not in values:
        raise HeadroomError(f"the run printed no {name}")
    try:
        return float(values[name])
    except ValueError as error:
        raise HeadroomError(f"unreadable value {values[name]!r} of {name}") from error


def margins(output, devices):
    """Supply current in mA and, for each covered device, (Vds, Vdsat) in
    volts, from the log of one run. A run whose bias did not start gives
    no margins, since every device would then show a large one."""
    values = printed(output)
    supply_ma = -1e3 * number(values, "i(vsup)")
    if not supply_ma >= LEAST_SUPPLY_MA:
        raise HeadroomError(f"supply current {supply_ma:.3g} mA is below {LEAST_SUPPLY_MA} mA, "
                            "so the bias has not started")
    pairs = [(number(values, vector(cell, device, "vds")), number(values, vector(cell, device, "vdss")))
             for cell, device, _ in devices]
    return supply_ma, pairs


def least(entries):
    """The entry of least margin, from (label, vds, vdsat) entries."""
    if not entries:
        raise HeadroomError("no device to judge")
    return min(entries, key=lambda entry: entry[1] - entry[2])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def report(devices, outputs):
    """Lines of the bench's report from the log of each LO state, by state.
    Every state of STATES must have a log."""
    lines = [f"covered: {len(devices)} devices of {', '.join(PATHS)}, listed with their "
             "channel, gate and channel nets"]
    entries = []
    for state in STATES:
        if state not in outputs:
            raise HeadroomError(f"no run of lo state {state:+d}")
        supply_ma, pairs = margins(outputs[state], devices)
        lines.append(f"lo state {state:+d}: supply {supply_ma:.3f} mA")
        for (cell, device, what), (vds, vdsat) in zip(devices, pairs):
            lines.append(f"  {cell:<9} {device.name:<8} {what:<22} {device.drain:<7} {device.gate:<7} "
                         f"{device.source:<7} vds {vds:.3f} V  vdsat {vdsat:.3f} V  "
                         f"margin {1e3 * (vds - vdsat):.0f} mV")
            entries.append((f"{cell} {device.name} {what}, lo state {state:+d}", vds, vdsat))

    label, vds, vdsat = least(entries)
    lines.append(f"least: {label}")
    lines.append(f"headroom_mv = {1e3 * (vds - vdsat):.6g}")
    return lines


def main():
    env = runs.environment()
    devices = covered(read_cells(env["SIGNOFF_NETLIST"]))
    with open(DECK) as handle:
        body = handle.read() + "\n" + control(devices)

    # State 0 holds both LO pins at vlo_cm, the quad's crossing point
    outputs = {}
    for state in STATES:
        _, outputs[state] = runs.simulate(env, f"state_{STATE_NAMES[state]}", runs.transistors(env),
                                          body, {"state": state})
    print("\n".join(report(devices, outputs)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.RunError, HeadroomError) as error:
        print(f"headroom bench: {error}", file=sys.stderr)
        sys.exit(1)
