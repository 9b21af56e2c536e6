# ============================================================================
# runs.py    ngspice runs of the model bench
# ============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARENTS = ["circuits/lna.spice", "circuits/mixer.spice",
           "circuits/receiver.spice", "circuits/nevrflx.spice"]
FIXTURE = "benches/fixture.spice"

# ngspice reports a failed run in its log and often still exits with 0
FAILED = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"no such vector|not available or has zero length|unable to open|"
    r"undefined parameter|too (few|many) parameters",
    re.I | re.M)


class RunError(RuntimeError):
    """A simulation that failed or left no record."""


def environment():
    """The sign-off variables that a command bench is given."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " not set")
    return {name: os.environ[name] for name in names}


def body(path):
    """A deck of the project without its title, models, includes and its
    own supply value, which the bench and the corner's header supply."""
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle):
            words = line.lower().replace("=", " ").split()
            if number == 0 or (words and words[0] in (".lib", ".include", ".end")):
                continue
            if words[:2] == [".param", "vdd"]:
                continue
            lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def transistors(env):
    """Includes of the transistor netlist: the cells signoff supplies at the
    corner, then the parents."""
    lines = [f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in PARENTS]
    return "\n".join(lines)


def model(card):
    """The Verilog-A model in place of the transistors, as subcircuit
    nevrflx with the same ports. The model has no power-down, so en is
    left unconnected inside."""
    return "\n".join([
        ".subckt nevrflx rf_p rf_n lo_p lo_n if_p if_n en vdd vss",
        "nmodel rf_p rf_n lo_p lo_n if_p if_n vdd vss nevrflx_fit",
        ".ends nevrflx",
        card])


def simulate(env, name, netlist, text, params=None, options=None):
    """Run one deck in its own folder under SIGNOFF_DIR. Returns the folder
    and the log's text."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    lines = [f"* {name} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             netlist,
             f".include {os.path.join(ROOT, FIXTURE)}"]
    # the bench's values come after the deck's own defaults, which they
    # replace
    lines += [text]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    if options:
        lines += [f".options {options}"]
    lines += [".end", ""]
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    # stderr goes to a file of its own, so that its notes never split a
    # printed line
    log = os.path.join(folder, "run.log")
    errors = os.path.join(folder, "run.err")
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                              stderr=err, stdin=subprocess.DEVNULL)
    with open(log) as handle:
        output = handle.read()
    with open(errors) as handle:
        failed = FAILED.search(output) or FAILED.search(handle.read())
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise RunError(f"{name}: ngspice failed ({reason}); see {log}")
    return folder, output


def blocks(output):
    """The 'name = value' lines between 'block NAME begin' and 'block NAME
    end' of a log, by block name."""
    found = {}
    current = None
    for line in output.splitlines():
        marker = re.match(r"^block (\w+) (begin|end)$", line.strip())
        if marker:
            current = marker.group(1) if marker.group(2) == "begin" else None
            if current:
                found[current] = {}
            continue
        if current and " = " in line:
            name, value = line.rsplit(" = ", 1)
            try:
                found[current][name.strip()] = float(value)
            except ValueError as error:
                raise RunError(f"block {current}: unreadable line {line.strip()!r}") from error
    return found
