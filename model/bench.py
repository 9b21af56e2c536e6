# ============================================================================
# bench.py    model bench: block runs, fit, model and transistor runs
# ============================================================================
"""Command of the model bench. signoff runs it in the project's root once
for each corner, with the cells of that corner in $SIGNOFF_NETLIST. Figures
are printed as 'name = number'."""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post
from measure import spectrum as sp
from measure import twotone
from model import budget
from model import fit
from model import runs

DECKS = os.path.join(runs.ROOT, "benches", "model")
LO_HZ = 800e6
TWO_TONES = (895e6, 905e6)
TWO_TONES_IF = tuple(tone - LO_HZ for tone in TWO_TONES)
TRANSISTOR_LEVEL_DBM = -45.0
MODEL_LEVELS_DBM = (-45.0, -55.0)
MODEL_STEP = "2p"
LNA_GATE_V = 0.02
CONV_EMF = 2.8284e-3
RECORD_S = 1.0e-6
WORKERS = 5


def deck(name):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        return handle.read()


def emf_of(level_dbm):
    """Peak EMF of a 100 ohm source with this available power."""
    return 2 * math.sqrt(2 * twotone.ANTENNA_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def lo_source():
    """Amplitude, edge and period of the bench LO, as fixture.spice sets them."""
    with open(os.path.join(runs.ROOT, runs.FIXTURE)) as handle:
        line = re.search(r"^\.subckt lo_source .*$", handle.read(), re.M)
    if not line:
        raise fit.FitError("fixture.spice has no lo_source")
    values = dict(re.findall(r"(\w+)=(\S+)", line.group(0)))
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    def number(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    return {name: number(values[name]) for name in ("amp", "edge", "period")}


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def block_runs(env, netlist, pool):
    records = {"noise": {}}
    folder, output = runs.simulate(env, "balanced", netlist, deck("balanced"))
    names = ["gate_emf", "rfm_gate"]
    frequency, column = sp.read_wrdata(os.path.join(folder, "rf_pass.dat"),
                                       [f"{name}_{part}" for name in names for part in ("re", "im")],
                                       scale="frequency")
    records["rf"] = (frequency, *[column[f"{name}_re"] + 1j * column[f"{name}_im"] for name in names])
    names = ["gate_ret", "ifl_gate", "if_ifl", "rfm_if"]
    frequency, column = sp.read_wrdata(os.path.join(folder, "if_pass.dat"),
                                       [f"{name}_{part}" for name in names for part in ("re", "im")]
                                       + ["ret_ohms"], scale="frequency")
    responses = [column[f"{name}_re"] + 1j * column[f"{name}_im"] for name in names]
    records["if"] = (frequency, *responses[:3])
    records["rf_at_if"] = (frequency, responses[3])
    records["noise"].update(runs.blocks(output))

    # IF tones of LNA_GATE_V at the gate, from the return's impedance
    gate_per_amp = fit.value_at(frequency, abs(records["if"][1]) * column["ret_ohms"], 100e6)

    lna_run = pool.submit(runs.simulate, env, "lna", netlist, deck("lna"),
                          {"emf": f"{emf_of(TRANSISTOR_LEVEL_DBM):.6g}",
                           "iret": f"{LNA_GATE_V / gate_per_amp:.6g}"})
    static_run = pool.submit(runs.simulate, env, "static", netlist, deck("static"))
    mixer_run = pool.submit(runs.simulate, env, "mixer", netlist, deck("mixer"))
    sweep_run = pool.submit(runs.simulate, env, "sweep", netlist, deck("sweep"))
    folder, lna_output = lna_run.result()
    running_supply_ma(lna_output)
    _, static_output = static_run.result()
    mixer_folder, _ = mixer_run.result()

    time, column = sp.read_wrdata(os.path.join(folder, "lna.dat"), ["vgate", "vrfm", "vifl"])
    records["lna"] = fit.lna_products(time, column["vgate"], column["vrfm"], column["vifl"],
                                      time[-1] - 200e-9, time[-1])

    records["noise"].update(runs.blocks(static_output))
    for name in ("rf_900", "rf_700", "rf_2300", "rf_2500", "if_100", "mix_100"):
        if name not in records["noise"]:
            raise fit.FitError(f"noise block {name} was not printed")

    time, column = sp.read_wrdata(os.path.join(mixer_folder, "mixer.dat"), ["vrfm", "vmif", "vret"])
    start, stop = time[-1] - 200e-9, time[-1]
    mixer = twotone.read_lines(time, column["vmif"], column["vrfm"], TWO_TONES, TWO_TONES_IF, start, stop)
    ret = twotone.read_lines(time, column["vret"], column["vmif"], TWO_TONES_IF, TWO_TONES_IF, start, stop)
    records["mixer"] = (mixer, ret)

    folder, _ = sweep_run.result()
    voltage, column = sp.read_wrdata(os.path.join(folder, "sweep.dat"), ["id_diff"], scale="v-sweep")
    records["sweep"] = (voltage, column["id_diff"])
    return records


def printed(output, name):
    """The one value that a run's log prints as 'name = number'."""
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    if len(found) != 1:
        raise fit.FitError(f"the run printed no single {name}")
    try:
        return float(found[0])
    except ValueError as error:
        raise fit.FitError(f"{name} = {found[0]} is not a number") from error


def running_supply_ma(output):
    """Supply current of a run that starts from the operating point. A
    failed operating point goes on as a transient from wherever it
    stopped, so a run whose bias is not up is refused."""
    supply = printed(output, "supply_ma")
    if not supply >= post.LEAST_SUPPLY_MA:
        raise fit.FitError(f"supply current {supply:.3g} mA, so the bias is not up")
    return supply


def transistor_selectivity(env, netlist):
    """The selectivity deck on the transistors: the conversion gain of its
    wanted pair at 100 MHz, the image and IF rejection, and the supply."""
    folder, output = runs.simulate(env, "selectivity", netlist,
                                   runs.body(os.path.join(runs.ROOT, "benches", "selectivity.sp")))
    figures = post.selectivity(folder)
    supply = printed(output, "supply_mw")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise fit.FitError("SIGNOFF_VDD is not set")
    figures["supply_ma"] = supply / vdd
    return figures


# ----------------------------------------------------------------------------
# Tone runs
# ----------------------------------------------------------------------------

# The model is small, so its runs take a tight tolerance, which keeps the
# numerical floor of its lines near -120 dB.
MODEL_OPTIONS = "reltol=1e-6 vntol=1e-9 abstol=1e-15"


def tones(env, name, netlist, params, options=None):
    folder, _ = runs.simulate(env, name, netlist, deck("tones"), params, options)
    return sp.read_wrdata(os.path.join(folder, "tones.dat"), ["vif", "vemf"])


def model_gain(env, netlist):
    """Conversion gain of the model at 100 MHz, from the selectivity deck's
    wanted pair at its level, window and interpolation."""
    low, high = post.SELECT_TONES["low"], post.SELECT_TONES["high"]
    time, column = tones(env, "model_conv", netlist,
                         {"f1": f"{low:.6f}", "f2": f"{high:.6f}", "emf1": CONV_EMF, "emf2": CONV_EMF,
                          "tstop": "600n"}, MODEL_OPTIONS)
    return wanted_pair_gain(time, column, time[-1] - post.SELECT_WINDOW_S, time[-1])


def wanted_pair_gain(time, column, start, stop):
    """Gain of the selectivity deck's two wanted tones, each to its own IF
    line, on the straight line in dB at 100 MHz."""
    gains = post.select_gains(*post.select_spectra(time, column, start, stop), ("low", "high"))
    return post.wanted_gain_at(gains, post.IF_HZ)


def two_tone(env, name, netlist, level_dbm, stop, options=None, step="10p"):
    emf = emf_of(level_dbm)
    time, column = tones(env, name, netlist, {"f1": "895meg", "f2": "905meg",
                                              "emf1": emf, "emf2": emf, "tstop": stop,
                                              "tstep": step}, options)
    return twotone.read_lines(time, column["vif"], column["vemf"] / 2, TWO_TONES, TWO_TONES_IF,
                              time[-1] - 200e-9, time[-1])


def iip3_dbm(lines):
    return twotone.available_dbm(lines.intercept())


def worst_side_difference(differences):
    """The larger size of the model's error on either IM3 side."""
    if len(differences) != 2:
        raise fit.FitError("a difference for each IM3 side is needed")
    return max(abs(value) for value in differences)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    env = runs.environment()
    netlist = runs.transistors(env)

    # Every transistor transient runs side by side with the block runs,
    # each ngspice on one thread, so the bench takes about as long as its
    # longest record.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending_reference = pool.submit(transistor_selectivity, env, netlist)
        pending_two_tone = None
        if env["SIGNOFF_CORNER"] == "tt":
            pending_two_tone = pool.submit(two_tone, env, "transistor_two_tone", netlist,
                                           TRANSISTOR_LEVEL_DBM, f"{RECORD_S * 1e9:.0f}n")
        records = block_runs(env, netlist, pool)
        reference = pending_reference.result()
        transistor_lines = pending_two_tone.result() if pending_two_tone else None
    records["supply_ma"] = reference["supply_ma"]
    params, blocks = fit.fit(records, lo_source())
    card = fit.model_card(params)
    with open(os.path.join(env["SIGNOFF_DIR"], "blocks.json"), "w") as handle:
        json.dump(blocks, handle, indent=1)
    with open(os.path.join(env["SIGNOFF_DIR"], "model.card"), "w") as handle:
        handle.write(card + "\n")
    behavioural = runs.model(card)

    figures = {}
    figures["gain_db"] = model_gain(env, behavioural)
    figures["transistor_gain_db"] = reference["gain_db"]
    figures["gain_error_db"] = abs(figures["gain_db"] - reference["gain_db"])
    for name in ("image_rejection_db", "if_rejection_db", "settling_db"):
        figures["selectivity_" + name] = reference[name]

    # The row's intercept comes from the transistor run's level, and a run
    # 10 dB lower gives the slopes. Both take 2 ps steps, so that the IM3
    # lines of a high intercept stay far above the numerical floor.
    level, lower_level = MODEL_LEVELS_DBM
    lines = two_tone(env, "model_two_tone", behavioural, level, "600n", MODEL_OPTIONS, MODEL_STEP)
    lower = two_tone(env, "model_two_tone_low", behavioural, lower_level, "600n", MODEL_OPTIONS,
                     MODEL_STEP)
    fundamental_slope, im3_slope = twotone.check_slopes(lower, lines)
    figures["iip3_dbm"] = iip3_dbm(lines)
    figures["fundamental_slope"] = fundamental_slope
    figures["im3_slope"] = im3_slope
    model_sides = lines.side_intercepts()
    figures["iip3_low_side_dbm"] = twotone.available_dbm(model_sides[0])
    figures["iip3_high_side_dbm"] = twotone.available_dbm(model_sides[1])

    plan = budget.summary(blocks)
    figures["nf_cascade_db"] = plan["nf_cascade_db"]
    for name, value in plan.items():
        if name != "nf_cascade_db":
            figures["budget_" + name] = value

    # Each IM3 side of the model against the same side of the transistors,
    # both at the transistor run's level
    if transistor_lines is not None:
        figures["transistor_iip3_dbm"] = iip3_dbm(transistor_lines)
        figures["iip3_difference_db"] = abs(figures["transistor_iip3_dbm"] - figures["iip3_dbm"])
        transistor_sides = transistor_lines.side_intercepts()
        differences = [twotone.available_dbm(model) - twotone.available_dbm(transistor)
                       for model, transistor in zip(model_sides, transistor_sides)]
        figures["transistor_iip3_low_side_dbm"] = twotone.available_dbm(transistor_sides[0])
        figures["transistor_iip3_high_side_dbm"] = twotone.available_dbm(transistor_sides[1])
        figures["iip3_difference_low_side_db"] = differences[0]
        figures["iip3_difference_high_side_db"] = differences[1]
        figures["iip3_side_difference_db"] = worst_side_difference(differences)

    for name, value in params.items():
        figures["param_" + name] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.RunError, sp.RecordError, budget.BudgetError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
