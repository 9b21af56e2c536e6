# ============================================================================
# post.py    figures of the conv, idle, leak and tone benches
# ============================================================================
"""Run after a bench deck, in the project's root:
python3 measure/post.py conv|idle|leak|tone [run folder]. The folder defaults
to $SIGNOFF_DIR. Figures are printed as 'name = number'."""

import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import spectrum as sp

RF_HZ = 900e6
LO_HZ = 800e6
IF_HZ = 100e6
WINDOW_S = 100e-9
ANTENNA_OHMS = 100.0


def last_window(time):
    stop = time[-1]
    return stop - WINDOW_S, stop


def lo_harmonics(top_hz):
    count = int(top_hz // LO_HZ) + 1
    return [LO_HZ * k for k in range(1, count + 1)]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def window_gain(time, col, start, stop):
    """Gain from the available source voltage (half the differential
    EMF) to the differential IF line, and the IF line, in one window."""
    freq, out = sp.line_spectrum(time, col["vif"], start, stop)
    _, emf = sp.line_spectrum(time, col["vemf"], start, stop)
    available = sp.tone(freq, emf, RF_HZ) / 2
    if_peak = sp.tone(freq, out, IF_HZ)
    return sp.db20(if_peak / available), if_peak, available


def conv(folder):
    """Conversion gain in the last window, and in the window before it
    to show that the tone has settled."""
    time, col = sp.read_wrdata(os.path.join(folder, "conv.dat"), ["vif", "vemf"])
    start, stop = last_window(time)
    gain, if_peak, available = window_gain(time, col, start, stop)
    gain_prev, _, _ = window_gain(time, col, start - WINDOW_S, start)
    return {
        "gain_db": gain,
        "gain_prev_db": gain_prev,
        "settling_db": abs(gain - gain_prev),
        "if_tone_mv": 1e3 * if_peak,
        "available_mv": 1e3 * available,
    }


def tone_window_gain(time, col, start, stop):
    """As window_gain, for an antenna tone at any frequency, which is taken
    as the largest line of the EMF."""
    freq, out = sp.line_spectrum(time, col["vif"], start, stop)
    _, emf = sp.line_spectrum(time, col["vemf"], start, stop)
    tone_hz, emf_peak = sp.largest_line(freq, emf)
    available = emf_peak / 2
    if_peak = sp.tone(freq, out, IF_HZ)
    return sp.db20(if_peak / available), tone_hz, if_peak, available


def tone(folder):
    """Gain from an antenna tone at any frequency to the IF line, in the
    last window and in the window before it."""
    time, col = sp.read_wrdata(os.path.join(folder, "tone.dat"), ["vif", "vemf"])
    start, stop = last_window(time)
    gain, tone_hz, if_peak, available = tone_window_gain(time, col, start, stop)
    gain_prev, _, _, _ = tone_window_gain(time, col, start - WINDOW_S, start)
    return {
        "tone_mhz": tone_hz / 1e6,
        "pin_dbm": sp.dbm_in(available, ANTENNA_OHMS),
        "gain_db": gain,
        "gain_prev_db": gain_prev,
        "settling_db": abs(gain - gain_prev),
        "if_dbv": sp.dbv_rms(if_peak),
    }


IDLE_CASES = {"terminated": ("tk", "tq"), "open": ("ok", "oq")}


def kicked_lines(time, kicked, quiet, start, stop):
    """Line amplitudes of a kicked record. Each LO-harmonic bin holds only
    what the kick added there, the vector difference from the same bin of
    the record without the kick, because the LO's own lines are not a
    sign of oscillation."""
    freq, lines = sp.line_phasors(time, kicked, start, stop, detrend=True)
    _, reference = sp.line_phasors(time, quiet, start, stop, detrend=True)
    amplitude = np.abs(lines)
    for target in lo_harmonics(freq[-1]):
        if target < freq[-1] + (freq[1] - freq[0]) / 2:
            index = sp.bin_of(freq, target)
            amplitude[index] = abs(lines[index] - reference[index])
    return freq, amplitude


def idle(folder):
    """Largest line of the differential and common-mode IF outputs in the
    last window after the kick, with the balun tap terminated and open."""
    names = [f"vif{kind}_{run}" for pair in IDLE_CASES.values() for run in pair for kind in "dc"]
    time, col = sp.read_wrdata(os.path.join(folder, "idle.dat"), names)
    start, stop = last_window(time)
    peaks = {}
    for case, (kicked, quiet) in IDLE_CASES.items():
        for kind, label in (("d", "diff"), ("c", "cm")):
            freq, amplitude = kicked_lines(time, col[f"vif{kind}_{kicked}"], col[f"vif{kind}_{quiet}"],
                                           start, stop)
            peaks[case, label] = sp.largest_line(freq, amplitude)
    worst = max(peaks, key=lambda key: peaks[key][1])

    def largest(select):
        return sp.dbv_rms(max(peak for key, (_, peak) in peaks.items() if select(key)))

    return {
        "spur_dbv": sp.dbv_rms(peaks[worst][1]),
        "spur_diff_dbv": largest(lambda key: key[1] == "diff"),
        "spur_cm_dbv": largest(lambda key: key[1] == "cm"),
        "spur_terminated_dbv": largest(lambda key: key[0] == "terminated"),
        "spur_open_dbv": largest(lambda key: key[0] == "open"),
        "spur_mhz": peaks[worst][0] / 1e6,
        "spur_is_cm": 1.0 if worst[1] == "cm" else 0.0,
        "spur_tap_open": 1.0 if worst[0] == "open" else 0.0,
    }


def leak(folder):
    """LO line at the IF output, at the mixer output and at the antenna
    port."""
    time, col = sp.read_wrdata(os.path.join(folder, "leak.dat"), ["vifd", "vant", "vmif"])
    start, stop = last_window(time)
    freq, out = sp.line_spectrum(time, col["vifd"], start, stop)
    _, antenna = sp.line_spectrum(time, col["vant"], start, stop)
    _, mixer = sp.line_spectrum(time, col["vmif"], start, stop)
    return {
        "lo_if_dbv": sp.dbv_rms(sp.tone(freq, out, LO_HZ)),
        "lo_mif_dbv": sp.dbv_rms(sp.tone(freq, mixer, LO_HZ)),
        "lo_ant_dbm": sp.dbm_in(sp.tone(freq, antenna, LO_HZ), ANTENNA_OHMS),
    }


BENCHES = {"conv": conv, "idle": idle, "leak": leak, "tone": tone}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print("usage: post.py conv|idle|leak|tone [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except sp.RecordError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
