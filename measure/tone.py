# ============================================================================
# tone.py    IF line against an antenna tone at any frequency
# ============================================================================
"""Run after benches/tone.sp, in the project's root:
python3 measure/tone.py [run folder]. The folder defaults to $SIGNOFF_DIR.
Figures are printed as 'name = number'."""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import post
from measure import spectrum as sp


def window_gain(time, col, start, stop):
    """Gain from the available source voltage at the antenna tone to the
    differential 100 MHz IF line, the tone's frequency and both lines."""
    freq, out = sp.line_spectrum(time, col["vif"], start, stop)
    _, emf = sp.line_spectrum(time, col["vemf"], start, stop)
    tone_hz, emf_peak = sp.largest_line(freq, emf)
    available = emf_peak / 2
    if_peak = sp.tone(freq, out, post.IF_HZ)
    return sp.db20(if_peak / available), tone_hz, if_peak, available


def tone(folder):
    """Gain in the last window and in the window before it."""
    time, col = sp.read_wrdata(os.path.join(folder, "tone.dat"), ["vif", "vemf"])
    start, stop = post.last_window(time)
    gain, tone_hz, if_peak, available = window_gain(time, col, start, stop)
    gain_prev, _, _, _ = window_gain(time, col, start - post.WINDOW_S, start)
    return {
        "tone_mhz": tone_hz / 1e6,
        "pin_dbm": sp.dbm_in(available, post.ANTENNA_OHMS),
        "gain_db": gain,
        "gain_prev_db": gain_prev,
        "settling_db": abs(gain - gain_prev),
        "if_dbv": sp.dbv_rms(if_peak),
    }


def main(argv):
    if len(argv) > 2:
        print(__doc__.splitlines()[1], file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tone.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = tone(folder)
    except sp.RecordError as error:
        print(f"tone.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
