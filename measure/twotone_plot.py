# ============================================================================
# twotone_plot.py    IF spectrum of the two-tone runs
# ============================================================================
"""python3 measure/twotone_plot.py TRANSISTOR/tones.dat MODEL/tones.dat OUT.png"""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import spectrum as sp
from measure import twotone

WINDOW_S = 200e-9
LINES_HZ = (85e6, 95e6, 105e6, 115e6)


def spectrum(path):
    time, column = sp.read_wrdata(path, ["vif", "vemf"])
    freq, amplitude = sp.line_spectrum(time, column["vif"], time[-1] - WINDOW_S, time[-1])
    lines = twotone.read_lines(time, column["vif"], column["vemf"] / 2, (895e6, 905e6),
                               (95e6, 105e6), time[-1] - WINDOW_S, time[-1])
    return freq, 20 * np.log10(np.maximum(amplitude, 1e-12) / np.sqrt(2)), lines


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        transistor = spectrum(argv[1])
        model = spectrum(argv[2])
    except sp.RecordError as error:
        print(f"twotone_plot.py: {error}", file=sys.stderr)
        return 1

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for (freq, level, lines), label, shift, colour in (
            (transistor, "transistors", -0.6, "tab:blue"), (model, "model", 0.6, "tab:orange")):
        keep = (freq >= 60e6) & (freq <= 140e6)
        iip3 = twotone.available_dbm(lines.intercept())
        ax.vlines(freq[keep] / 1e6 + shift, -160, level[keep], colors=colour, linewidth=1.6,
                  label=f"{label}, IIP3 {iip3:.1f} dBm")
    ax.set_xlim(60, 140)
    ax.set_ylim(-110, 0)
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Differential IF (dBV rms)")
    ax.set_title("Two tones at 895 and 905 MHz, -45 dBm each, tt, drawn cells extracted", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    os.makedirs(os.path.dirname(argv[3]) or ".", exist_ok=True)
    fig.savefig(argv[3])
    print(f"two-tone plot: {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
