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
LEAST_SUPPLY_MA = 5.0
WAKE_DB = 1.0
SETTLED_DB = 0.05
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

def window_gain(time, col, start, stop, floor=False):
    """Gain from the available source voltage (half the differential
    EMF) to the differential IF line, and the IF line, in one window.
    With floor, a window with no IF line at all reads as -400 dB, as a
    powered-down receiver may give."""
    freq, out = sp.line_spectrum(time, col["vif"], start, stop)
    _, emf = sp.line_spectrum(time, col["vemf"], start, stop)
    available = sp.tone(freq, emf, RF_HZ) / 2
    if_peak = sp.tone(freq, out, IF_HZ)
    if floor:
        if_peak = max(if_peak, 1e-20 * available)
    return sp.db20(if_peak / available), if_peak, available


class NotSettled(sp.RecordError):
    """A record whose gain is still moving at its end."""


def en_rise(time, enable):
    """Time at which en, as a fraction of the supply, first rises through
    one half."""
    above = enable >= 0.5
    if above[0]:
        raise sp.RecordError("en is high at the start of the record, so it has no rising edge")
    if not above.any():
        raise sp.RecordError("en never rises")
    index = int(np.argmax(above))
    fraction = (0.5 - enable[index - 1]) / (enable[index] - enable[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def wake_time(time, col):
    """Time from en rising to the end of the first of the 100 ns windows
    from which the gain stays within WAKE_DB of the last window's. The
    windows are counted back from the end of the record. The last two
    windows must agree within SETTLED_DB, since the last one stands for
    the settled gain."""
    rise = en_rise(time, col["ven"])
    stop = time[-1]
    ends = []
    while stop - (len(ends) + 1) * WINDOW_S >= rise:
        ends.append(stop - len(ends) * WINDOW_S)
    if len(ends) < 2:
        raise sp.RecordError("fewer than two windows after en rises")
    gains = [window_gain(time, col, end - WINDOW_S, end, floor=True)[0] for end in ends]
    if abs(gains[0] - gains[1]) > SETTLED_DB:
        raise NotSettled(f"the last two windows differ by {abs(gains[0] - gains[1]):.3f} dB, "
                         "so the record holds no settled gain")
    settled = 0
    while settled + 1 < len(gains) and abs(gains[settled + 1] - gains[0]) <= WAKE_DB:
        settled += 1
    return ends[settled] - rise


def gate_drift(time, col, start):
    """Largest move of either LNA gate, in volts, from the first IF period
    after start to the last IF period of the record. A whole IF period
    holds whole periods of the RF tone and the LO, so the ripple averages
    out."""
    period = 1 / IF_HZ
    stop = time[-1]
    if start < time[0] or start + period > stop - period:
        raise sp.RecordError("the record is too short for the gate drift")
    grid = np.linspace(0, period, 201)
    drift = 0.0
    for name in ("vgate_p", "vgate_n"):
        early = np.mean(np.interp(start + grid, time, col[name]))
        late = np.mean(np.interp(stop - period + grid, time, col[name]))
        drift = max(drift, abs(late - early))
    return drift


def conv(folder):
    """Conversion gain in the last window and in the window before it, the
    wake-up time from en and the gate drift over both windows."""
    names = ["vif", "vemf", "ven", "vgate_p", "vgate_n"]
    time, col = sp.read_wrdata(os.path.join(folder, "conv.dat"), names)
    start, stop = last_window(time)
    gain, if_peak, available = window_gain(time, col, start, stop)
    gain_prev, _, _ = window_gain(time, col, start - WINDOW_S, start)
    figures = {
        "gain_db": gain,
        "gain_prev_db": gain_prev,
        "settling_db": abs(gain - gain_prev),
        "if_tone_mv": 1e3 * if_peak,
        "available_mv": 1e3 * available,
        "gate_drift_mv": 1e3 * gate_drift(time, col, start - WINDOW_S),
    }
    try:
        figures["wake_us"] = 1e6 * wake_time(time, col)
    except NotSettled as error:
        print(f"post.py: no wake_us: {error}", file=sys.stderr)
    return figures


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
    last window and in the window before it, and the gate drift over both."""
    time, col = sp.read_wrdata(os.path.join(folder, "tone.dat"), ["vif", "vemf", "vgate_p", "vgate_n"])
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
        "gate_drift_mv": 1e3 * gate_drift(time, col, start - WINDOW_S),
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
    last window after the kick, with the balun tap terminated and open,
    and the gate drift of the quiet terminated run over that window."""
    names = [f"vif{kind}_{run}" for pair in IDLE_CASES.values() for run in pair for kind in "dc"]
    time, col = sp.read_wrdata(os.path.join(folder, "idle.dat"), names + ["vgate_p", "vgate_n", "isup"])
    start, stop = last_window(time)
    supply_ma = 1e3 * float(np.mean(sp.resample(time, col["isup"], start, stop, 1024)))
    if not supply_ma >= LEAST_SUPPLY_MA:
        raise sp.RecordError(f"supply current {supply_ma:.3g} mA in the last window, so the receiver "
                             "is not running and a quiet output proves nothing")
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
        "gate_drift_mv": 1e3 * gate_drift(time, col, start),
        "supply_ma": supply_ma,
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
