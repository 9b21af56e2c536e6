# ============================================================================
# plot.py    IF spectrum plot of a down-conversion run
# ============================================================================
"""python3 measure/plot.py RUN/conv.dat OUT.png"""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import post
from measure import spectrum as sp


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    record, image = argv[1], argv[2]
    try:
        figures = post.conv(os.path.dirname(record) or ".")
        time, col = sp.read_wrdata(record, ["vif"])
    except sp.RecordError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    start, stop = post.last_window(time)
    freq, amp = sp.line_spectrum(time, col["vif"], start, stop)
    level = 20 * np.log10(np.maximum(amp, 1e-12) / np.sqrt(2))

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    keep = freq <= 2.0e9
    ax.vlines(freq[keep] / 1e6, -160, level[keep], linewidth=1.2)
    ax.set_xlim(0, 2000)
    ax.set_ylim(-140, max(0, level[keep].max() + 10))
    ax.set_xlabel("Frequency (MHz)")
    ax.set_ylabel("Differential IF (dBV rms)")
    ax.set_title(f"IF spectrum, -50 dBm at 900 MHz, tt, drawn cells extracted: "
                 f"gain {figures['gain_db']:.1f} dB", fontsize=9)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(image) or ".", exist_ok=True)
    fig.savefig(image)
    print(f"gain_db = {figures['gain_db']:.2f}")
    print(f"spectrum plot: {image}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
