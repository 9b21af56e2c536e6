# ============================================================================
# sheet_plot.py    datasheet plots of the input and loop sweeps
# ============================================================================
"""python3 measure/sheet_plot.py input OUT.png RUN
python3 measure/sheet_plot.py loop OUT.png --locked "NAME ..." RUN [RUN ...]

RUN is the run folder of one corner of input_sweep or loop, named
after its corner. Prints the figures that the plot shows."""

import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import spectrum as sp

FIGURE_SIZE = (6, 3.4)
DPI = 100
BAND_MHZ = (880, 920)
S11_LIMIT_DB = -8
LOOP_LIMIT_DB = -10
LOOP_CASES = {
    "dm_a": ("differential", "+1"),
    "dm_b": ("differential", "-1"),
    "cm_at": ("common mode, centre tap at 25 ohm", "+1"),
    "cm_ao": ("common mode, centre tap open", "+1"),
    "cm_bt": ("common mode, centre tap at 25 ohm", "-1"),
    "cm_bo": ("common mode, centre tap open", "-1"),
}
TIE_DB = 0.01


def read_trace(path, name):
    """Frequency and one named column of an ngspice wrdata file of an AC or
    noise sweep, written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise sp.RecordError(f"{path}: {error.strerror}") from error
    if len(lines) < 3 or [word.lower() for word in lines[0]] != ["frequency", name]:
        raise sp.RecordError(f"{path}: not a record of frequency and {name}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise sp.RecordError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise sp.RecordError(f"{path}: rows that are not two finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise sp.RecordError(f"{path}: frequency does not rise monotonically")
    return data[:, 0], data[:, 1]


def save(fig, image):
    fig.tight_layout()
    os.makedirs(os.path.dirname(image) or ".", exist_ok=True)
    fig.savefig(image)
    plt.close(fig)


# ----------------------------------------------------------------------------
# Noise figure and S11
# ----------------------------------------------------------------------------

def input_plot(image, run):
    corner = os.path.basename(os.path.normpath(run))
    freq, nf = read_trace(os.path.join(run, "nf_sweep.dat"), "nf_db")
    freq_s11, s11 = read_trace(os.path.join(run, "s11_sweep.dat"), "s11_mag")
    mhz, mhz_s11 = freq / 1e6, freq_s11 / 1e6
    band = (mhz_s11 >= BAND_MHZ[0] - 1e-6) & (mhz_s11 <= BAND_MHZ[1] + 1e-6)
    if not band.any():
        raise sp.RecordError(f"{run}: no S11 point from {BAND_MHZ[0]} to {BAND_MHZ[1]} MHz")

    fig, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    left.plot(mhz, nf, linewidth=1.4)
    left.set_ylabel("Noise figure (dB)")
    left.set_ylim(0, max(3.0, nf.max() + 0.5))
    right.plot(mhz_s11, s11, linewidth=1.4, color="tab:red")
    right.axhline(S11_LIMIT_DB, color="grey", linestyle="--", linewidth=1)
    right.set_ylabel("S11 (dB)")
    right.set_ylim(top=max(S11_LIMIT_DB + 2, s11.max() + 1))
    for axes in (left, right):
        axes.axvspan(*BAND_MHZ, color="grey", alpha=0.12, linewidth=0)
        axes.set_xlim(mhz[0], mhz[-1])
        axes.set_xlabel("Frequency (MHz)")
        axes.grid(True, alpha=0.3)
    fig.suptitle(f"LNA noise figure and S11, {corner}, drawn cells extracted", fontsize=9)
    save(fig, image)

    print(f"nf_900_db = {np.interp(900, mhz, nf):.3f}")
    print(f"nf_least_db = {nf.min():.3f} at {mhz[nf.argmin()]:.0f} MHz")
    print(f"nf_most_db = {nf.max():.3f} at {mhz[nf.argmax()]:.0f} MHz")
    print(f"s11_band_worst_db = {s11[band].max():.2f}")
    print(f"s11_best_db = {s11.min():.2f} at {mhz_s11[s11.argmin()]:.0f} MHz")
    print(f"s11_below_limit_mhz = {below_limit(mhz_s11, s11)}")


def below_limit(mhz, s11):
    """The frequency span where S11 is under its limit, as text."""
    inside = mhz[s11 < S11_LIMIT_DB]
    if inside.size == 0:
        return "none"
    return f"{inside.min():.0f} to {inside.max():.0f}"


# ----------------------------------------------------------------------------
# Reflex loop gain
# ----------------------------------------------------------------------------

def read_loop(run):
    """|T| in dB of every loop case of one run, by case."""
    traces = {}
    for case in LOOP_CASES:
        traces[case] = read_trace(os.path.join(run, f"loop_{case}.dat"), "tmag")
    return traces


def least_cases(margins):
    """The cases within TIE_DB of the least margin of one corner. The two
    LO states of a case give the same margin to a few mdB."""
    least = min(margins.values())
    return [case for case, margin in margins.items() if margin - least < TIE_DB]


def case_label(cases):
    return ", ".join(dict.fromkeys(LOOP_CASES[case][0] for case in cases))


def loop_plot(image, runs, locked):
    margins, traces = {}, {}
    for run in runs:
        corner = os.path.basename(os.path.normpath(run))
        traces[corner] = read_loop(run)
        margins[corner] = {case: -float(gain.max()) for case, (_, gain) in traces[corner].items()}

    def least(corners):
        pairs = [(margin, corner, case) for corner in corners for case, margin in margins[corner].items()]
        return min(pairs) if pairs else None

    worst = least(margins)
    worst_locked = least([corner for corner in margins if corner in locked])
    shown = [worst] + ([worst_locked] if worst_locked and worst_locked[1] != worst[1] else [])

    fig, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for (margin, corner, case), style in zip(shown, ("-", "--")):
        freq, gain = traces[corner][case]
        label = f"{corner}, margin {margin:.1f} dB" + (" (crossing)" if corner not in locked else
                                                        " (least of the locked corners)" * (style == "--"))
        axes.semilogx(freq, gain, linestyle=style, linewidth=1.4, label=label)
        peak = gain.argmax()
        axes.plot(freq[peak], gain[peak], "o", markersize=4, color=axes.lines[-1].get_color())
    axes.axhline(LOOP_LIMIT_DB, color="grey", linestyle=":", linewidth=1, label="10 dB margin")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(top=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Loop gain |T| (dB)")
    axes.set_title(f"Reflex loop gain, {case_label(least_cases(margins[worst[1]]))}, "
                   "drawn cells extracted", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, image)

    for corner, cases in margins.items():
        print(f"margin_db {corner} = {min(cases.values()):.2f} ({', '.join(least_cases(cases))})")
    for margin, corner, case in shown:
        freq, gain = traces[corner][case]
        print(f"peak {corner} {case} = {gain.max():.2f} dB at {freq[gain.argmax()] / 1e6:.0f} MHz")
    print(f"least margin = {worst[0]:.2f} dB at {worst[1]} ({worst[2]})")
    if worst_locked:
        print(f"least margin of the locked corners = {worst_locked[0]:.2f} dB at {worst_locked[1]}")


def main(argv):
    parser = argparse.ArgumentParser(prog="sheet_plot.py")
    parser.add_argument("kind", choices=["input", "loop"])
    parser.add_argument("image")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--locked", default="", help="names of the locked corners, in one word list")
    args = parser.parse_args(argv[1:])
    try:
        if args.kind == "input":
            if len(args.runs) != 1:
                parser.error("input takes one run")
            input_plot(args.image, args.runs[0])
        else:
            loop_plot(args.image, args.runs, set(args.locked.replace(",", " ").split()))
    except sp.RecordError as error:
        print(f"sheet_plot.py: {error}", file=sys.stderr)
        return 1
    print(f"plot: {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
