# ============================================================================
# test_spectrum.py    known-answer tests of the FFT measurement
# ============================================================================

import math
import os

import numpy as np
import pytest

from measure import post
from measure import spectrum as sp

CASES = os.path.join(os.path.dirname(__file__), "cases")


def uneven_time(stop=400e-9, seed=7, largest=9e-12):
    """A time axis with steps of 1 ps to largest, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, largest, int(2 * stop / (1e-12 + largest)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 1e-12], stop)


def write_record(folder, name, columns, time):
    path = os.path.join(folder, name)
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{n:<14}" for n in names) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [columns[n][index] for n in columns]
            handle.write(" ".join(f"{v: .7e}" for v in values) + "\n")
    return path


def sine(time, amplitude, hertz, phase=0.0):
    return amplitude * np.sin(2 * math.pi * hertz * time + phase)


# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

def test_tone_amplitude_on_uneven_grid():
    time = uneven_time()
    value = sine(time, 0.0123, 100e6, 0.4) + sine(time, 0.05, 900e6) + 0.5
    freq, amp = sp.line_spectrum(time, value, 300e-9, 400e-9)
    assert sp.tone(freq, amp, 100e6) == pytest.approx(0.0123, rel=2e-3)
    assert sp.tone(freq, amp, 900e6) == pytest.approx(0.05, rel=5e-3)
    assert amp[0] == pytest.approx(0.5, rel=1e-4)


def test_detrend_removes_settling_ramp():
    time = uneven_time()
    value = sine(time, 1e-3, 50e6) + 2e6 * time
    freq, plain = sp.line_spectrum(time, value, 300e-9, 400e-9)
    _, clean = sp.line_spectrum(time, value, 300e-9, 400e-9, detrend=True)
    assert sp.tone(freq, clean, 50e6) == pytest.approx(1e-3, rel=1e-2)
    assert sp.largest_line(freq, clean)[0] == pytest.approx(50e6)
    assert sp.largest_line(freq, plain)[0] == pytest.approx(10e6)


def test_off_bin_frequency_is_refused():
    time = uneven_time()
    freq, amp = sp.line_spectrum(time, sine(time, 1, 100e6), 300e-9, 400e-9)
    with pytest.raises(sp.RecordError):
        sp.tone(freq, amp, 105e6)


def test_window_outside_record_is_refused():
    time = uneven_time(stop=200e-9)
    with pytest.raises(sp.RecordError):
        sp.line_spectrum(time, sine(time, 1, 100e6), 150e-9, 250e-9)


@pytest.mark.parametrize("first, second", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_largest_line_in_both_orders(first, second):
    time = uneven_time()
    value = sine(time, first, 50e6) + sine(time, second, 230e6)
    freq, amp = sp.line_spectrum(time, value, 300e-9, 400e-9)
    where, peak = sp.largest_line(freq, amp)
    assert where == pytest.approx(50e6 if first > second else 230e6)
    assert peak == pytest.approx(max(first, second), rel=1e-2)


def test_excluded_line_is_passed_over():
    time = uneven_time()
    value = sine(time, 0.2, 800e6) + sine(time, 1e-3, 130e6)
    freq, amp = sp.line_spectrum(time, value, 300e-9, 400e-9)
    where, peak = sp.largest_line(freq, amp, excluded=[800e6, 1600e6])
    assert where == pytest.approx(130e6)
    assert peak == pytest.approx(1e-3, rel=1e-2)


def test_units_and_signs():
    assert sp.dbv_rms(0.1 * math.sqrt(2)) == pytest.approx(-20.0)
    assert sp.dbm_in(1e-3, 100.0) == pytest.approx(-53.0103, abs=1e-3)
    assert sp.db20(0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(sp.RecordError):
        sp.db20(0.0)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def conv_record(folder, time, vif, vemf, gate_p=None, gate_n=None):
    """conv.dat with en rising at 10 ns over 100 ps and both gates at
    0.5 V unless given."""
    enable = np.clip((time - 10e-9) / 100e-12, 0.0, 1.0)
    flat = np.full(len(time), 0.5)
    write_record(folder, "conv.dat",
                 {"vif": vif, "vemf": vemf, "ven": enable,
                  "vgate_p": flat if gate_p is None else gate_p,
                  "vgate_n": flat if gate_n is None else gate_n}, time)


def test_conv_gain_known_answer(tmp_path):
    time = uneven_time()
    emf = sine(time, 2e-3, 900e6)
    out = sine(time, 25e-3, 100e6, 1.0) + sine(time, 4e-3, 900e6)
    conv_record(tmp_path, time, out, emf)
    figures = post.conv(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(25), abs=0.05)
    assert figures["available_mv"] == pytest.approx(1.0, rel=5e-3)


@pytest.mark.parametrize("early, late", [(20e-3, 25e-3), (25e-3, 20e-3)])
def test_conv_prints_gain_of_both_windows(tmp_path, early, late):
    time = uneven_time()
    amplitude = np.where(time < 300e-9, early, late)
    conv_record(tmp_path, time, amplitude * np.sin(2 * math.pi * 100e6 * time), sine(time, 2e-3, 900e6))
    figures = post.conv(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(late / 1e-3), abs=0.05)
    assert figures["gain_prev_db"] == pytest.approx(20 * math.log10(early / 1e-3), abs=0.05)
    assert figures["settling_db"] == pytest.approx(abs(20 * math.log10(late / early)), abs=0.05)


def test_conv_record_shorter_than_two_windows_fails(tmp_path):
    time = uneven_time(stop=150e-9)
    conv_record(tmp_path, time, sine(time, 25e-3, 100e6), sine(time, 2e-3, 900e6))
    with pytest.raises(sp.RecordError):
        post.conv(str(tmp_path))


def test_conv_gain_below_unity_is_negative(tmp_path):
    time = uneven_time()
    conv_record(tmp_path, time, sine(time, 0.5e-3, 100e6), sine(time, 2e-3, 900e6))
    assert post.conv(str(tmp_path))["gain_db"] == pytest.approx(-6.02, abs=0.05)


# ----------------------------------------------------------------------------
# Wake-up and gate drift
# ----------------------------------------------------------------------------
# Records of 1610 ns, so that the 100 ns windows counted back from the end
# meet a step at 710 ns on a window edge. en rises through one half at
# 10.05 ns, and the first settled window ends at 810 ns.

def long_time():
    return uneven_time(stop=1610e-9, largest=25e-12)


@pytest.mark.parametrize("before, end_us", [(0.5, 0.81), (1.5, 0.81), (0.87, 0.81), (0.9, 0.21), (1.1, 0.21)])
def test_wake_known_answer(tmp_path, before, end_us):
    # 0.87 is 1.2 dB low and 1.5 is 3.5 dB high, both outside 1 dB, while
    # 0.9 and 1.1 are within it, so the gain counts as settled from the
    # first window after en, which ends at 210 ns
    time = long_time()
    amplitude = np.where(time < 710e-9, before * 20e-3, 20e-3)
    conv_record(tmp_path, time, amplitude * np.sin(2 * math.pi * 100e6 * time), sine(time, 2e-3, 900e6))
    figures = post.conv(str(tmp_path))
    assert figures["wake_us"] == pytest.approx(end_us - 0.01005, abs=1e-3)


def test_record_that_never_settles_prints_no_wake(tmp_path, capsys):
    time = long_time()
    amplitude = 20e-3 * (0.2 + 0.8 * time / time[-1])
    conv_record(tmp_path, time, amplitude * np.sin(2 * math.pi * 100e6 * time), sine(time, 2e-3, 900e6))
    assert post.main(["post.py", "conv", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    assert "wake_us" not in printed.out
    assert "gain_db = " in printed.out
    assert "no settled gain" in printed.err


@pytest.mark.parametrize("enable", ["never", "high"])
def test_wake_without_an_en_edge_fails(tmp_path, enable):
    time = long_time()
    conv_record(tmp_path, time, sine(time, 20e-3, 100e6), sine(time, 2e-3, 900e6))
    text = (tmp_path / "conv.dat").read_text().splitlines()
    column = text[0].split().index("ven")
    rows = [text[0]]
    for line in text[1:]:
        fields = line.split()
        fields[column] = "0.0" if enable == "never" else "1.0"
        rows.append(" ".join(fields))
    (tmp_path / "conv.dat").write_text("\n".join(rows) + "\n")
    assert post.main(["post.py", "conv", str(tmp_path)]) == 1


@pytest.mark.parametrize("moving", ["p", "n"])
@pytest.mark.parametrize("slope", [3e3, -3e3])
def test_gate_drift_known_answer(tmp_path, moving, slope):
    # 3 mV/us over the 190 ns between the middles of the first IF period
    # of the two windows and the last IF period of the record is 0.57 mV;
    # the 2 mV of 100 MHz ripple averages out
    time = long_time()
    ripple = sine(time, 2e-3, 100e6)
    ramp = 0.5 + slope * time + ripple
    still = 0.5 + ripple
    conv_record(tmp_path, time, sine(time, 20e-3, 100e6), sine(time, 2e-3, 900e6),
                gate_p=ramp if moving == "p" else still, gate_n=still if moving == "p" else ramp)
    assert post.conv(str(tmp_path))["gate_drift_mv"] == pytest.approx(0.57, abs=0.01)


def test_conv_without_the_gate_record_fails(tmp_path):
    time = uneven_time()
    write_record(tmp_path, "conv.dat", {"vif": sine(time, 20e-3, 100e6), "vemf": sine(time, 2e-3, 900e6),
                                        "ven": np.ones(len(time))}, time)
    assert post.main(["post.py", "conv", str(tmp_path)]) == 1


# Idle records of 600 ns, kicked at 200 ns, so that the window before the
# kick is 100 to 200 ns and the last one 500 to 600 ns.

IDLE_KICK_S = 200e-9


def idle_time():
    return uneven_time(stop=600e-9, largest=20e-12)


def idle_record(folder, time, lines, supply=9e-3, kick_at=IDLE_KICK_S, fast_ends=50e-9, kick=20e-3):
    """idle.dat with the given lines added after the kick. lines maps a
    column to [(peak, hertz, phase)]. Every column carries the same LO
    family at 800 and 1600 MHz throughout, and the common-mode columns
    sit at 0.5 V."""
    after = time >= kick_at
    columns = {}
    for case in ("term", "open"):
        for kind in "dc":
            name = f"vif{kind}_{case}"
            value = sine(time, 0.3, 800e6) + sine(time, 0.1, 1600e6, 0.4) + (0.5 if kind == "c" else 0.0)
            for peak, hertz, phase in lines.get(name, []):
                value = value + np.where(after, sine(time, peak, hertz, phase), 0.0)
            columns[name] = value
        columns[f"vfast_{case}"] = (time < fast_ends).astype(float)
        columns[f"isup_{case}"] = np.full(len(time), supply)
    columns["vkick"] = np.where((time >= kick_at) & (time < kick_at + 1e-9), kick, 0.0)
    columns["vgate_p"] = columns["vgate_n"] = np.full(len(time), 0.5)
    write_record(folder, "idle.dat", columns, time)


@pytest.mark.parametrize("diff, common", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_idle_reports_worse_of_diff_and_cm(tmp_path, diff, common):
    idle_record(tmp_path, idle_time(), {"vifd_term": [(diff, 170e6, 0.0)], "vifc_term": [(common, 60e6, 0.0)]})
    figures = post.idle(str(tmp_path))
    worst = max(diff, common)
    assert figures["spur_dbv"] == pytest.approx(sp.dbv_rms(worst), abs=0.1)
    assert figures["spur_mhz"] == pytest.approx(170 if diff > common else 60)
    assert figures["spur_is_cm"] == (1.0 if common > diff else 0.0)
    assert figures["spur_diff_dbv"] == pytest.approx(sp.dbv_rms(diff), abs=0.1)
    assert figures["spur_cm_dbv"] == pytest.approx(sp.dbv_rms(common), abs=0.1)
    assert figures["spur_tap_open"] == 0.0


@pytest.mark.parametrize("terminated, open_tap", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_idle_reports_worse_of_both_taps(tmp_path, terminated, open_tap):
    idle_record(tmp_path, idle_time(), {"vifc_term": [(terminated, 170e6, 0.0)],
                                        "vifc_open": [(open_tap, 190e6, 0.0)]})
    figures = post.idle(str(tmp_path))
    assert figures["spur_dbv"] == pytest.approx(sp.dbv_rms(max(terminated, open_tap)), abs=0.1)
    assert figures["spur_mhz"] == pytest.approx(170 if terminated > open_tap else 190)
    assert figures["spur_tap_open"] == (1.0 if open_tap > terminated else 0.0)
    assert figures["spur_terminated_dbv"] == pytest.approx(sp.dbv_rms(terminated), abs=0.1)
    assert figures["spur_open_dbv"] == pytest.approx(sp.dbv_rms(open_tap), abs=0.1)


def test_idle_lo_family_alone_is_no_spur(tmp_path):
    # The LO lines are 0.3 and 0.1 V before and after the kick, so only the 0.1 mV line counts
    idle_record(tmp_path, idle_time(), {"vifd_open": [(1e-4, 230e6, 0.0)]})
    figures = post.idle(str(tmp_path))
    assert figures["spur_dbv"] == pytest.approx(sp.dbv_rms(1e-4), abs=0.5)
    assert figures["spur_mhz"] == pytest.approx(230)


def test_idle_line_grown_on_an_lo_harmonic_counts(tmp_path):
    # An oscillation that locks to 1600 MHz adds 2 mV to that bin after the
    # kick only, so the excess is 2 mV on top of the 0.1 V LO line
    idle_record(tmp_path, idle_time(), {"vifd_term": [(2e-3, 1600e6, 0.4)], "vifd_open": [(1e-3, 170e6, 0.0)]})
    figures = post.idle(str(tmp_path))
    assert figures["spur_dbv"] == pytest.approx(sp.dbv_rms(2e-3), abs=0.1)
    assert figures["spur_mhz"] == pytest.approx(1600)


def test_idle_lo_line_moved_in_phase_counts_as_a_vector_difference(tmp_path):
    # The same 0.3 V magnitude at 800 MHz, turned by 0.01 rad: |0.3 (e^j0.01 - 1)| = 3 mV
    idle_record(tmp_path, idle_time(), {"vifd_term": [(-0.3, 800e6, 0.0), (0.3, 800e6, 0.01)]})
    figures = post.idle(str(tmp_path))
    assert figures["spur_dbv"] == pytest.approx(sp.dbv_rms(3e-3), abs=0.1)
    assert figures["spur_mhz"] == pytest.approx(800)


@pytest.mark.parametrize("supply", [2e-6, 2.5e-3])
def test_idle_of_a_receiver_that_is_not_running_fails(tmp_path, supply):
    idle_record(tmp_path, idle_time(), {}, supply=supply)
    assert post.main(["post.py", "idle", str(tmp_path)]) == 1


@pytest.mark.parametrize("kick_at, kick", [(150e-9, 20e-3), (250e-9, 20e-3), (IDLE_KICK_S, 0.0)])
def test_idle_kick_away_from_its_place_fails(tmp_path, kick_at, kick):
    idle_record(tmp_path, idle_time(), {"vifd_term": [(1e-3, 170e6, 0.0)]}, kick_at=kick_at, kick=kick)
    assert post.main(["post.py", "idle", str(tmp_path)]) == 1


def test_idle_fast_start_into_the_window_before_the_kick_fails(tmp_path):
    idle_record(tmp_path, idle_time(), {"vifd_term": [(1e-3, 170e6, 0.0)]}, fast_ends=150e-9)
    assert post.main(["post.py", "idle", str(tmp_path)]) == 1


def test_idle_without_the_open_tap_case_fails(tmp_path):
    time = idle_time()
    write_record(tmp_path, "idle.dat", {"vifd_term": sine(time, 1e-3, 170e6), "vifc_term": sine(time, 1e-3, 60e6),
                                        "vfast_term": np.zeros(len(time)), "isup_term": np.full(len(time), 9e-3),
                                        "vkick": np.zeros(len(time)), "vgate_p": np.full(len(time), 0.5),
                                        "vgate_n": np.full(len(time), 0.5)}, time)
    assert post.main(["post.py", "idle", str(tmp_path)]) == 1


def leak_record(folder, fast_ends=40e-9):
    time = uneven_time(stop=200e-9)
    write_record(folder, "leak.dat",
                 {"vifd": sine(time, 2e-3, 800e6) + sine(time, 5e-3, 1600e6),
                  "vant": sine(time, 1e-3, 800e6),
                  "vmif": sine(time, 8e-3, 800e6) + sine(time, 20e-3, 100e6),
                  "vfast": (time < fast_ends).astype(float)}, time)


def test_leak_known_answer(tmp_path):
    leak_record(tmp_path)
    figures = post.leak(str(tmp_path))
    assert figures["lo_if_dbv"] == pytest.approx(sp.dbv_rms(2e-3), abs=0.05)
    assert figures["lo_mif_dbv"] == pytest.approx(sp.dbv_rms(8e-3), abs=0.05)
    assert figures["lo_ant_dbm"] == pytest.approx(-53.01, abs=0.05)


def test_leak_without_the_mixer_output_fails(tmp_path):
    time = uneven_time(stop=200e-9)
    write_record(tmp_path, "leak.dat", {"vifd": sine(time, 2e-3, 800e6), "vant": sine(time, 1e-3, 800e6)}, time)
    assert post.main(["post.py", "leak", str(tmp_path)]) == 1


def test_leak_fast_start_ending_late_fails(tmp_path):
    # the window is 100 to 200 ns, so fast must be low from 50 ns on
    leak_record(tmp_path, fast_ends=60e-9)
    assert post.main(["post.py", "leak", str(tmp_path)]) == 1
    leak_record(tmp_path, fast_ends=45e-9)
    assert post.main(["post.py", "leak", str(tmp_path)]) == 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["post.py", "conv", str(tmp_path)]) == 1
    assert "conv.dat" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["garbled_conv.dat", "short_header_conv.dat"])
def test_garbled_file_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / "conv.dat").write_text(source.read())
    assert post.main(["post.py", "conv", str(tmp_path)]) == 1


def test_time_going_back_fails(tmp_path):
    time = uneven_time()
    time[100], time[101] = time[101], time[100]
    conv_record(tmp_path, time, sine(time, 1e-3, 100e6), sine(time, 1e-3, 900e6))
    with pytest.raises(sp.RecordError):
        post.conv(str(tmp_path))


def test_short_record_fails(tmp_path):
    time = uneven_time(stop=80e-9)
    conv_record(tmp_path, time, sine(time, 1e-3, 100e6), sine(time, 1e-3, 900e6))
    with pytest.raises(sp.RecordError):
        post.conv(str(tmp_path))


def test_unknown_bench_is_a_usage_error():
    assert post.main(["post.py", "nope", "."]) == 2


def test_tone_gain_at_the_image(tmp_path):
    # 700 MHz tone of -50 dBm (1.414 mV available), 20 mV at 100 MHz
    time = uneven_time(stop=250e-9)
    write_record(tmp_path, "tone.dat",
                 {"vif": sine(time, 20e-3, 100e6), "vemf": sine(time, 2.8284e-3, 700e6),
                  "vgate_p": 0.5 + 1e3 * time, "vgate_n": np.full(len(time), 0.5)}, time)
    figures = post.tone(str(tmp_path))
    assert figures["tone_mhz"] == pytest.approx(700.0)
    assert figures["pin_dbm"] == pytest.approx(-50.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20e-3 / 1.4142e-3), abs=0.05)
    assert figures["settling_db"] == pytest.approx(0.0, abs=0.01)
    # 1 mV/us over the 190 ns from the first IF period of the two windows
    assert figures["gate_drift_mv"] == pytest.approx(0.19, abs=0.005)


def test_tone_missing_record_fails(tmp_path):
    assert post.main(["post.py", "tone", str(tmp_path)]) == 1
