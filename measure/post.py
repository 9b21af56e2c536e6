# ============================================================================
# post.py    figures of the receiver's transient benches
# ============================================================================
"""Run after a bench deck, in the project's root:
python3 measure/post.py BENCH [run folder], for a bench of BENCHES. The
folder defaults to $SIGNOFF_DIR. Figures are printed as 'name = number'."""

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


# The selectivity deck's tones. The wanted pair brackets the IF of each
# unwanted line, and its gain is interpolated in dB to that IF, so every
# rejection compares lines at the same IF. The IF lines are two bins
# apart, so that the Hann taper keeps them apart.
SELECT_BIN_HZ = 1e7 / 3
SELECT_TONES = {
    "low": 900e6 - 2 * SELECT_BIN_HZ,
    "high": 900e6 + 4 * SELECT_BIN_HZ,
    "if": IF_HZ,
    "image": 700e6 - 2 * SELECT_BIN_HZ,
}
SELECT_WINDOW_S = 300e-9
SELECT_EARLIER_S = 100e-9
SELECT_POINTS = 16384
SELECT_TONE_SPREAD = 0.01
SELECT_CLEAN = 1e-3


def if_of(rf_hz):
    """IF line of an antenna tone: the tone itself below the IF band's
    top, otherwise its distance from the LO."""
    return rf_hz if rf_hz < LO_HZ / 2 else abs(rf_hz - LO_HZ)


def wanted_gain_at(gains, if_hz):
    """Conversion gain in dB at if_hz, on the straight line in dB through
    the two wanted tones, which must bracket it."""
    low, high = if_of(SELECT_TONES["low"]), if_of(SELECT_TONES["high"])
    if not low <= if_hz <= high:
        raise sp.RecordError(f"{if_hz / 1e6:g} MHz lies outside the wanted pair")
    fraction = (if_hz - low) / (high - low)
    return gains["low"] + fraction * (gains["high"] - gains["low"])


def select_spectra(time, col, start, stop):
    """Frequencies and line amplitudes of the IF output, through the Hann
    taper, and of the EMF, in one window of the selectivity plan."""
    freq, out = sp.line_spectrum(time, col["vif"], start, stop, SELECT_POINTS, hann=True)
    _, emf = sp.line_spectrum(time, col["vemf"], start, stop, SELECT_POINTS)
    return freq, out, emf


def select_gains(freq, out, emf, names):
    """Gain in dB of each named tone of SELECT_TONES, from its available
    voltage (half its EMF line) to its own IF line."""
    return {name: sp.db20(sp.tone(freq, out, if_of(SELECT_TONES[name]))
                          / (sp.tone(freq, emf, SELECT_TONES[name]) / 2))
            for name in names}


def select_window(time, col, start, stop):
    """Gain of every tone to its own IF line, and the image and IF
    rejection, in one window. The EMF must hold the four tones at equal
    amplitude and nothing else, or the stimulus is not the planned one."""
    freq, out, emf = select_spectra(time, col, start, stop)
    drive = {name: sp.tone(freq, emf, hz) for name, hz in SELECT_TONES.items()}
    largest = max(drive.values())
    if min(drive.values()) < (1 - SELECT_TONE_SPREAD) * largest:
        raise sp.RecordError("the antenna tones are not all present at one level: " +
                             ", ".join(f"{name} {1e3 * peak:.3g} mV" for name, peak in drive.items()))
    rest = emf.copy()
    rest[0] = 0
    for hz in SELECT_TONES.values():
        rest[sp.bin_of(freq, hz)] = 0
    if np.max(rest) > SELECT_CLEAN * largest:
        raise sp.RecordError(f"the EMF holds a line at {freq[int(np.argmax(rest))] / 1e6:g} MHz "
                             "outside the frequency plan")
    gains = select_gains(freq, out, emf, SELECT_TONES)
    image_if, antenna_if = if_of(SELECT_TONES["image"]), if_of(SELECT_TONES["if"])
    return {
        "gain_db": wanted_gain_at(gains, antenna_if),
        "gain_low_db": gains["low"],
        "gain_high_db": gains["high"],
        "image_gain_db": gains["image"],
        "if_gain_db": gains["if"],
        "image_rejection_db": wanted_gain_at(gains, image_if) - gains["image"],
        "if_rejection_db": wanted_gain_at(gains, antenna_if) - gains["if"],
        "pin_dbm": sp.dbm_in(largest / 2, ANTENNA_OHMS),
    }


def selectivity(folder):
    """Image and IF rejection in the last window, their move from the
    window 100 ns earlier, and the gate drift over the last window."""
    time, col = sp.read_wrdata(os.path.join(folder, "selectivity.dat"),
                               ["vif", "vemf", "vgate_p", "vgate_n"])
    stop = time[-1]
    start = stop - SELECT_WINDOW_S
    figures = select_window(time, col, start, stop)
    earlier = select_window(time, col, start - SELECT_EARLIER_S, stop - SELECT_EARLIER_S)
    figures["settling_db"] = max(abs(figures[name] - earlier[name])
                                 for name in ("gain_db", "image_rejection_db", "if_rejection_db"))
    figures["gate_drift_mv"] = 1e3 * gate_drift(time, col, start)
    return figures


IDLE_CASES = {"terminated": "term", "open": "open"}
KICK_TO_END_S = 400e-9
KICK_EDGE_S = 1e-9


def idle_windows(time, col):
    """The 100 ns before the kick and the last 100 ns, which end
    KICK_TO_END_S after the kick. The kick must rise within KICK_EDGE_S
    of the start of that span, and the fast start of every case must have
    ended before the first window, or the windows don't mean what they
    claim."""
    start, stop = last_window(time)
    kick_at = stop - KICK_TO_END_S
    before = kick_at - WINDOW_S
    if before < time[0]:
        raise sp.RecordError("the record is too short for a window before the kick")
    peak = float(np.max(col["vkick"]))
    if not peak > 0:
        raise sp.RecordError("the record holds no kick")
    rise = time[int(np.argmax(col["vkick"] > 0.5 * peak))]
    if not kick_at <= rise <= kick_at + KICK_EDGE_S:
        raise sp.RecordError(f"the kick rises at {rise * 1e9:.2f} ns, not {KICK_TO_END_S * 1e9:.0f} ns "
                             "before the end of the record")
    for case in IDLE_CASES.values():
        fast = col[f"vfast_{case}"]
        late = time >= before
        if np.any(fast[late] >= 0.5):
            raise sp.RecordError(f"the fast start of case {case} has not ended by the window before "
                                 "the kick")
    return (before, kick_at), (start, stop)


def kicked_lines(time, value, before, last):
    """Line amplitudes of the last window. Each LO-harmonic bin holds only
    what the kick added there, the vector difference from the same bin of
    the window before the kick, because the LO's own lines are not a sign
    of oscillation."""
    freq, lines = sp.line_phasors(time, value, *last, detrend=True)
    _, reference = sp.line_phasors(time, value, *before, detrend=True)
    amplitude = np.abs(lines)
    for target in lo_harmonics(freq[-1]):
        if target < freq[-1] + (freq[1] - freq[0]) / 2:
            index = sp.bin_of(freq, target)
            amplitude[index] = abs(lines[index] - reference[index])
    return freq, amplitude


def idle(folder):
    """Largest line of the differential and common-mode IF outputs in the
    last window after the kick, with the balun tap terminated and open,
    and the gate drift of the terminated case over that window."""
    names = [f"{kind}_{case}" for case in IDLE_CASES.values() for kind in ("vifd", "vifc", "vfast", "isup")]
    time, col = sp.read_wrdata(os.path.join(folder, "idle.dat"), names + ["vkick", "vgate_p", "vgate_n"])
    before, last = idle_windows(time, col)
    supply_ma = {}
    for case in IDLE_CASES.values():
        supply_ma[case] = 1e3 * float(np.mean(sp.resample(time, col[f"isup_{case}"], *last, 1024)))
        if not supply_ma[case] >= LEAST_SUPPLY_MA:
            raise sp.RecordError(f"supply current {supply_ma[case]:.3g} mA in the last window of case "
                                 f"{case}, so the receiver is not running and a quiet output proves nothing")
    peaks = {}
    for tap, case in IDLE_CASES.items():
        for kind, label in (("d", "diff"), ("c", "cm")):
            freq, amplitude = kicked_lines(time, col[f"vif{kind}_{case}"], before, last)
            peaks[tap, label] = sp.largest_line(freq, amplitude)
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
        "gate_drift_mv": 1e3 * gate_drift(time, col, last[0]),
        "supply_ma": min(supply_ma.values()),
    }


LEAK_AFTER_FAST_S = 50e-9


def leak(folder):
    """LO line at the IF output, at the mixer output and at the antenna
    port. The fast start must have ended LEAK_AFTER_FAST_S before the
    window, or the window holds the release of the bias switches."""
    time, col = sp.read_wrdata(os.path.join(folder, "leak.dat"), ["vifd", "vant", "vmif", "vfast"])
    start, stop = last_window(time)
    if np.any(col["vfast"][time >= start - LEAK_AFTER_FAST_S] >= 0.5):
        raise sp.RecordError(f"the fast start has not ended {LEAK_AFTER_FAST_S * 1e9:.0f} ns before the window")
    freq, out = sp.line_spectrum(time, col["vifd"], start, stop)
    _, antenna = sp.line_spectrum(time, col["vant"], start, stop)
    _, mixer = sp.line_spectrum(time, col["vmif"], start, stop)
    return {
        "lo_if_dbv": sp.dbv_rms(sp.tone(freq, out, LO_HZ)),
        "lo_mif_dbv": sp.dbv_rms(sp.tone(freq, mixer, LO_HZ)),
        "lo_ant_dbm": sp.dbm_in(sp.tone(freq, antenna, LO_HZ), ANTENNA_OHMS),
    }


# ----------------------------------------------------------------------------
# Start-up and supply ramps
# ----------------------------------------------------------------------------

SETTLED_ON_S = 5e-6
SETTLED_OFF_S = 2e-6
SENSE_OFF_V = 0.150
RAMP_GATE_V = 1e-3
RAMP_STILL_V = 0.1e-3
RAMP_TAIL_S = 1e-6
RAMP_TOP = 1 - 1e-7


def mean_over(time, value, start, stop):
    """Time average of a record between start and stop, by the trapezoid
    rule on the record's own points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise sp.RecordError(f"window {start:g} to {stop:g} s not inside the record "
                             f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def en_intervals(time, control):
    """(high, first, last) of each interval of the en control, high where
    it is at least one half, with the times of its first and last points."""
    high = control >= 0.5
    edges = np.flatnonzero(high[1:] != high[:-1]) + 1
    firsts = np.concatenate([[0], edges])
    lasts = np.concatenate([edges - 1, [len(time) - 1]])
    return [(bool(high[first]), float(time[first]), float(time[last])) for first, last in zip(firsts, lasts)]


def startup(folder):
    """Supply current once the bias has started after the supply ramp, with
    the start-up device's gate, then the current late in each en low
    interval and the change of the current late in each later high one.
    Returns (name, value) pairs, a name once for each interval."""
    time, col = sp.read_wrdata(os.path.join(folder, "startup.dat"), ["isup", "vsup", "vctl", "vsense"])
    intervals = en_intervals(time, col["vctl"])
    if not intervals[0][0]:
        raise sp.RecordError("en is low at the start of the record, so it does not follow the supply up")
    if len(intervals) < 3 or not intervals[-1][0]:
        raise sp.RecordError("the record needs an en low interval followed by a high one")

    # started bias
    # The current counts only while the start-up device's gate is below
    # 150 mV, where the device is off by several decades, so a start-up
    # circuit that never lets go leaves idd_ma unprinted.
    stop = intervals[0][2]
    start = stop - SETTLED_ON_S
    if start < intervals[0][1]:
        raise sp.RecordError("the first en high interval is shorter than its window")
    if mean_over(time, col["vsup"], start, stop) < RAMP_TOP * col["vsup"][-1]:
        raise sp.RecordError("the supply is still ramping where the started current is read")
    started = mean_over(time, col["isup"], start, stop)
    sense = mean_over(time, col["vsense"], start, stop)
    figures = [("startup_gate_mv", 1e3 * sense)]
    if sense < SENSE_OFF_V:
        figures.append(("idd_ma", 1e3 * started))
    else:
        print(f"post.py: no idd_ma: start-up device still on, gate at {1e3 * sense:.1f} mV", file=sys.stderr)

    # power-down and restart
    for high, start, stop in intervals[1:]:
        if stop - start < (SETTLED_ON_S if high else SETTLED_OFF_S):
            raise sp.RecordError(f"the en interval from {start * 1e6:.2f} us is shorter than its window")
        if high:
            current = mean_over(time, col["isup"], stop - SETTLED_ON_S, stop)
            figures.append(("restart_pct", 100 * abs(current - started) / abs(started)))
        else:
            figures.append(("idd_off_na", 1e9 * mean_over(time, col["isup"], stop - SETTLED_OFF_S, stop)))
    return figures


RAMP_CASES = {"short": "ramp_short_us", "long": "ramp_long_ms"}


def ramp_settling(time, supply, gates):
    """Ramp time of the supply, and the time from its end until every gate
    stays within RAMP_GATE_V of its mean over the last RAMP_TAIL_S. Each
    gate must move less than RAMP_STILL_V between the two last RAMP_TAIL_S
    of the record, which stand for the settled value."""
    top = supply[-1]
    if not top > 0:
        raise sp.RecordError("the supply does not rise")
    end = float(time[int(np.argmax(supply >= RAMP_TOP * top))])
    begin = float(time[int(np.argmax(supply > (1 - RAMP_TOP) * top))])
    stop = time[-1]
    if end > stop - 2 * RAMP_TAIL_S:
        raise sp.RecordError("the record ends too soon after the ramp")
    settle = 0.0
    for gate in gates:
        settled = mean_over(time, gate, stop - RAMP_TAIL_S, stop)
        if abs(settled - mean_over(time, gate, stop - 2 * RAMP_TAIL_S, stop - RAMP_TAIL_S)) > RAMP_STILL_V:
            raise sp.RecordError("a gate still moves at the end of the record, so it has no settled value")
        after = time >= end
        outside = np.flatnonzero(after & (np.abs(gate - settled) > RAMP_GATE_V))
        if not len(outside):
            continue
        last = outside[-1]
        if last + 1 == len(time):
            raise sp.RecordError("a gate is outside its settled value at the end of the record")
        error = np.abs(gate[last:last + 2] - settled) - RAMP_GATE_V
        fraction = error[0] / (error[0] - error[1])
        leaves = time[last] + fraction * (time[last + 1] - time[last])
        settle = max(settle, leaves - end)
    return end - begin, settle


def ramp(folder):
    """Settling time of the LNA gate islands after each supply ramp, en
    tied high."""
    names = [f"{kind}_{case}" for case in RAMP_CASES for kind in ("vsup", "vgate_p", "vgate_n")]
    time, col = sp.read_wrdata(os.path.join(folder, "ramp.dat"), names)
    figures = {}
    for case, label in RAMP_CASES.items():
        ramp_s, settle_s = ramp_settling(time, col[f"vsup_{case}"],
                                         [col[f"vgate_p_{case}"], col[f"vgate_n_{case}"]])
        figures[label] = ramp_s * (1e3 if label.endswith("_ms") else 1e6)
        figures[f"settle_{case}_us"] = 1e6 * settle_s
    figures["settle_us"] = max(figures[f"settle_{case}_us"] for case in RAMP_CASES)
    return figures


BENCHES = {"conv": conv, "idle": idle, "leak": leak, "tone": tone, "selectivity": selectivity,
           "startup": startup, "ramp": ramp}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)} [folder]", file=sys.stderr)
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
    for name, value in figures.items() if isinstance(figures, dict) else figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
