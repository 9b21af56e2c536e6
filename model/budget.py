# ============================================================================
# budget.py    Friis cascade of gain, noise and IIP3 per pass
# ============================================================================
"""python3 model/budget.py RUN/blocks.json

Reads the block figures that the model bench fitted at one corner and
prints the share of each pass beside the whole.

The noise figure is an estimate built from .noise of each pass, because
the mixer is clocked and ngspice has no periodic noise analysis. The
mixer's own noise is taken with its quad held static and referred through
its conversion gain, so the noise that the quad makes while its LO edges
cross, when all four devices conduct, is left out. The bands that the LO's
third harmonic converts (2.3 and 2.5 GHz) are counted through the switch's
third harmonic. Higher harmonics are left out."""

import json
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spectrum as sp
from measure import twotone

NEEDED = ["a_rf", "g_rf", "g_mix", "g_ret", "a_if", "g_if", "g_buf", "k3", "kx", "ko",
          "mixer_iip3_v", "switch_third", "gain_rf_900", "gain_rf_700", "gain_rf_2300",
          "gain_rf_2500", "noise_rf_900", "noise_rf_700", "noise_rf_2300", "noise_rf_2500",
          "noise_mix_100", "noise_if_100", "source"]


class BudgetError(ValueError):
    """Block figures that can't make a budget."""


def checked(blocks):
    missing = [name for name in NEEDED if name not in blocks]
    if missing:
        raise BudgetError("block figures missing: " + ", ".join(missing))
    for name in NEEDED:
        value = blocks[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{name} is not a finite number: {value!r}")
        if name != "k3" and value < 0:
            raise BudgetError(f"{name} is negative")
    return blocks


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

def gains(blocks):
    """Voltage gain of each pass: the RF pass from the available antenna
    voltage to the mixer input, the mixer's conversion, and the IF pass
    from the mixer output through the return, the LNA and the buffer."""
    blocks = checked(blocks)
    stages = {
        "rf_pass": blocks["a_rf"] * blocks["g_rf"],
        "mixer": blocks["g_mix"],
        "if_pass": blocks["g_ret"] * blocks["a_if"] * blocks["g_if"] * blocks["g_buf"],
    }
    stages["whole"] = stages["rf_pass"] * stages["mixer"] * stages["if_pass"]
    return stages


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise(blocks):
    """Shares of the noise factor above 1, each stage's own noise referred
    to the antenna EMF and divided by the source's. The image term is the
    source and the RF pass at 700 MHz, which the mixer converts like the
    wanted band. The third-harmonic term is the same at 2.3 and 2.5 GHz,
    converted by the switch's third harmonic against its fundamental."""
    blocks = checked(blocks)
    source = blocks["source"]
    to_mixer = blocks["gain_rf_900"]
    to_mixer_output = to_mixer * blocks["g_mix"]
    to_pins = to_mixer_output * blocks["g_ret"] * blocks["a_if"] * blocks["g_if"] * blocks["g_buf"]
    if min(to_mixer, to_mixer_output, to_pins, source) <= 0:
        raise BudgetError("a gain or the source density is zero")
    def band(name):
        return (source * blocks[f"gain_{name}"] ** 2 + blocks[f"noise_{name}"]) / (source * to_mixer ** 2)
    return {
        "rf_pass": blocks["noise_rf_900"] / (source * to_mixer ** 2),
        "image": band("rf_700"),
        "lo_third": blocks["switch_third"] ** 2 * (band("rf_2300") + band("rf_2500")),
        "mixer": blocks["noise_mix_100"] / (source * to_mixer_output ** 2),
        "if_pass": blocks["noise_if_100"] / (source * to_pins ** 2),
    }


def noise_figure_db(shares):
    return 10 * math.log10(1 + sum(shares.values()))


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

def intercepts(blocks):
    """Input intercept amplitude (available antenna voltage, peak) of each
    third-order term, as if it were the only one. The shared LNA's cubic
    k3 acts on the RF tones (A) and the returned IF tones (B = A L) at its
    gate, where L is the gain from the gate's RF to its returned IF. At the
    IF gate, per unit cube of the input, the terms are (3/4) A^3 L (RF pass,
    then converted), (3/2) A B^2 L (RF by IF by IF at 885 and 915 MHz, then
    converted), (3/4) B^3 (IF pass) and (3/2) A^2 B (RF by RF by IF at 85
    and 115 MHz). The mixer's own intercept is referred back through the
    RF pass. The IF swing b = B g_if at the LNA's output takes the RF gain
    down as (1 - kx b^2), which gives (kx/2) b^2 A at 885 and 915 MHz, and
    has its own cubic ko, (3/4) ko b^3."""
    blocks = checked(blocks)
    a_rf = blocks["a_rf"]
    loop = blocks["g_rf"] * blocks["g_mix"] * blocks["g_ret"] * blocks["a_if"]
    swing = a_rf * loop * blocks["g_if"]
    k3 = abs(blocks["k3"])
    terms = {}
    terms["rf_by_if_swing"] = math.sqrt(2 / (blocks["kx"] * swing ** 2)) if blocks["kx"] > 0 else math.inf
    terms["if_output"] = math.sqrt(4 / (3 * blocks["ko"] * swing ** 2)) if blocks["ko"] > 0 else math.inf
    if k3 > 0:
        terms["rf_pass"] = math.sqrt(4 / (3 * k3 * a_rf ** 2))
        terms["rf_by_if_if"] = math.sqrt(2 / (3 * k3 * a_rf ** 2 * loop ** 2))
        terms["if_pass"] = math.sqrt(4 / (3 * k3 * a_rf ** 2 * loop ** 2))
        terms["rf_by_rf_if"] = math.sqrt(2 / (3 * k3 * a_rf ** 2))
    else:
        terms.update(rf_pass=math.inf, rf_by_if_if=math.inf, if_pass=math.inf, rf_by_rf_if=math.inf)
    if blocks["mixer_iip3_v"] <= 0:
        raise BudgetError("mixer intercept is not positive")
    terms["mixer"] = blocks["mixer_iip3_v"] / (a_rf * blocks["g_rf"])
    return terms


def combined(terms):
    """Intercept of terms whose IM3 lines add in phase, the worst case."""
    inverse = sum(1 / value ** 2 for value in terms.values() if math.isfinite(value))
    return math.inf if inverse == 0 else 1 / math.sqrt(inverse)


def dbm(amplitude):
    return twotone.available_dbm(amplitude) if math.isfinite(amplitude) else math.inf


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(blocks):
    """Figures of the budget as name and value, in printing order."""
    figures = {}
    for name, gain in gains(blocks).items():
        figures[f"gain_{name}_db"] = sp.db20(gain)
    shares = noise(blocks)
    for name, share in shares.items():
        figures[f"noise_share_{name}"] = share
    figures["nf_rf_pass_db"] = 10 * math.log10(1 + shares["rf_pass"])
    figures["nf_cascade_db"] = noise_figure_db(shares)
    terms = intercepts(blocks)
    for name, amplitude in terms.items():
        figures[f"iip3_{name}_dbm"] = dbm(amplitude)
    figures["iip3_lna_only_dbm"] = dbm(combined({name: terms[name] for name in terms if name != "mixer"}))
    figures["iip3_dbm"] = dbm(combined(terms))
    return figures


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            blocks = json.load(handle)
        figures = summary(blocks)
    except (OSError, ValueError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name:28s} {value:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
