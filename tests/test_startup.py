# ============================================================================
# test_startup.py    known answers of the startup and ramp figures
# ============================================================================

import math
import os
import shutil

import numpy as np
import pytest

from measure import post
from measure import spectrum as sp

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_record(folder, name, columns, time):
    names = ["time"] + list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(f"{n:<14}" for n in names) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [columns[n][index] for n in columns]
            handle.write(" ".join(f"{v: .12e}" for v in values) + "\n")


# ----------------------------------------------------------------------------
# Start-up, power-down and restart
# ----------------------------------------------------------------------------
# The stimulus of the startup bench: supply ramp to 50 us, en low from 70,
# 95 and 120 us for 10 us each, en at 0.3 in the second low interval and
# at 0.7 in the last high one. Each interval's current reaches its settled
# value through a tail of 0.1 us, long gone by its reading window.

ON_MA = 9.0
OFF_NA = [165.0, 420.0, 180.0]
RESTART = [1.004, 0.99, 1.0025]
HIGH_AT = [80e-6, 105e-6, 130e-6]
LOW_AT = [70e-6, 95e-6, 120e-6]
LEVELS = [(0.0, 1.0), (0.3, 1.0), (0.0, 0.7)]


def startup_time():
    rng = np.random.default_rng(3)
    steps = rng.uniform(2e-9, 40e-9, 8000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < 145e-6 - 1e-9], 145e-6)


def settling(time, begin, start_value, final):
    return final + (start_value - final) * np.exp(-np.clip(time - begin, 0, None) / 0.1e-6)


def startup_record(folder, sense=5e-3, control=None, supply_ramp=50e-6):
    time = startup_time()
    supply = 1.2 * np.clip(time / supply_ramp, 0, 1)
    current = ON_MA * 1e-3 * np.clip(time / supply_ramp, 0, 1)
    level = np.ones(len(time))
    for low, high, off, restart, (low_level, high_level) in zip(LOW_AT, HIGH_AT, OFF_NA, RESTART, LEVELS):
        off_interval = (time >= low) & (time < high)
        on_interval = time >= high
        current = np.where(off_interval, settling(time, low, ON_MA * 1e-3, off * 1e-9), current)
        current = np.where(on_interval, settling(time, high, 2 * ON_MA * 1e-3, restart * ON_MA * 1e-3), current)
        level = np.where(off_interval, low_level, level)
        level = np.where(on_interval, high_level, level)
    sense_net = np.where(time < 20e-6, 0.6, sense)
    write_record(folder, "startup.dat", {"isup": current, "vsup": supply,
                                         "vctl": level if control is None else control(time),
                                         "vsense": sense_net}, time)


def printed(capsys):
    pairs = []
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        pairs.append((name, float(value)))
    return pairs


def values(pairs, name):
    return [value for key, value in pairs if key == name]


def test_startup_known_answer(tmp_path, capsys):
    startup_record(tmp_path)
    assert post.main(["post.py", "startup", str(tmp_path)]) == 0
    pairs = printed(capsys)
    assert values(pairs, "idd_ma") == [pytest.approx(ON_MA, rel=1e-3)]
    assert values(pairs, "startup_gate_mv") == [pytest.approx(5.0, rel=1e-3)]
    assert values(pairs, "idd_off_na") == [pytest.approx(off, rel=1e-3) for off in OFF_NA]
    assert values(pairs, "restart_pct") == [pytest.approx(100 * abs(r - 1), rel=1e-2) for r in RESTART]


@pytest.mark.parametrize("sense, counted", [(0.16, False), (0.14, True)])
def test_startup_current_counts_only_with_the_sense_net_below_150_mv(tmp_path, capsys, sense, counted):
    startup_record(tmp_path, sense=sense)
    assert post.main(["post.py", "startup", str(tmp_path)]) == 0
    pairs = printed(capsys)
    assert len(values(pairs, "idd_ma")) == (1 if counted else 0)
    assert values(pairs, "startup_gate_mv") == [pytest.approx(1e3 * sense, rel=1e-3)]
    assert len(values(pairs, "idd_off_na")) == 3


def test_startup_reads_the_supply_current_in_amperes(tmp_path):
    startup_record(tmp_path)
    figures = dict(post.startup(str(tmp_path)))
    assert figures["idd_ma"] == pytest.approx(9.0, rel=1e-3)


def test_supply_still_ramping_fails(tmp_path):
    startup_record(tmp_path, supply_ramp=68e-6)
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1


@pytest.mark.parametrize("control", [lambda time: np.ones(len(time)),
                                     lambda time: (time > 1e-6).astype(float),
                                     lambda time: (time < 70e-6).astype(float)])
def test_en_that_never_pulses_fails(tmp_path, control):
    startup_record(tmp_path, control=control)
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1


def test_en_pulse_shorter_than_its_window_fails(tmp_path):
    startup_record(tmp_path, control=lambda time: ((time < 70e-6) | (time >= 71e-6)).astype(float))
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1


def test_missing_startup_record_fails(tmp_path):
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1


def test_startup_record_not_finite_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "startup_not_finite.dat"), tmp_path / "startup.dat")
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1


def test_startup_record_without_the_sense_net_fails(tmp_path):
    time = startup_time()
    write_record(tmp_path, "startup.dat", {"isup": np.full(len(time), 9e-3), "vsup": np.full(len(time), 1.2),
                                           "vctl": np.ones(len(time))}, time)
    assert post.main(["post.py", "startup", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Supply ramps
# ----------------------------------------------------------------------------
# The short ramp ends at 5 us and the long one at 1 ms, and the record at
# 1020 us. After each ramp a gate closes an offset with a time constant,
# so it stays within 1 mV from tau ln(offset / 1 mV) on.

def ramp_time():
    grid = np.concatenate([np.linspace(0, 40e-6, 8001), np.linspace(0, 1020e-6, 20401),
                           np.linspace(995e-6, 1020e-6, 5001)])
    return np.unique(np.round(grid * 1e12)) / 1e12


def gate(time, ramp, offset, tau):
    supply = np.clip(time / ramp, 0, 1)
    return np.where(time < ramp, 0.45 * supply - offset,
                    0.45 - offset * np.exp(-np.clip(time - ramp, 0, None) / tau))


def ramp_record(folder, short=(0.06, 1.3e-6), long=(0.02, 1e-6), moving="p", tail=None):
    time = ramp_time()
    columns = {}
    for case, ramp, (offset, tau) in (("short", 5e-6, short), ("long", 1e-3, long)):
        settled = gate(time, ramp, 0.0, tau)
        late = gate(time, ramp, offset, tau)
        if tail is not None:
            late = late + tail * (time - time[-1])
        columns[f"vsup_{case}"] = 1.2 * np.clip(time / ramp, 0, 1)
        columns[f"vgate_p_{case}"] = late if moving == "p" else settled
        columns[f"vgate_n_{case}"] = settled if moving == "p" else late
    write_record(folder, "ramp.dat", columns, time)


@pytest.mark.parametrize("moving", ["p", "n"])
@pytest.mark.parametrize("short, long", [((0.06, 1.3e-6), (0.02, 1e-6)), ((0.02, 1e-6), (0.06, 1.3e-6))])
def test_ramp_known_answer_in_both_orders(tmp_path, moving, short, long):
    ramp_record(tmp_path, short=short, long=long, moving=moving)
    figures = post.ramp(str(tmp_path))
    expected = {case: 1e6 * tau * math.log(offset / 1e-3) for case, (offset, tau) in (("short", short),
                                                                                       ("long", long))}
    assert figures["settle_short_us"] == pytest.approx(expected["short"], abs=0.01)
    assert figures["settle_long_us"] == pytest.approx(expected["long"], abs=0.01)
    assert figures["settle_us"] == pytest.approx(max(expected.values()), abs=0.01)
    assert figures["ramp_short_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["ramp_long_ms"] == pytest.approx(1.0, abs=1e-4)


def test_gates_within_a_millivolt_at_the_ramp_end_settle_at_once(tmp_path):
    ramp_record(tmp_path, short=(0.5e-3, 1e-6), long=(0.9e-3, 1e-6))
    figures = post.ramp(str(tmp_path))
    assert figures["settle_us"] == 0.0


def test_gate_offset_above_the_settled_value_counts(tmp_path):
    ramp_record(tmp_path, short=(-0.06, 1.3e-6))
    assert post.ramp(str(tmp_path))["settle_short_us"] == pytest.approx(1.3 * math.log(60), abs=0.01)


def test_gate_still_moving_at_the_end_fails(tmp_path):
    # 0.2 mV/us moves the gate 0.2 mV between the last two microseconds
    ramp_record(tmp_path, tail=200.0)
    assert post.main(["post.py", "ramp", str(tmp_path)]) == 1


def test_missing_ramp_record_fails(tmp_path):
    assert post.main(["post.py", "ramp", str(tmp_path)]) == 1


def test_ramp_record_with_a_short_row_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "ramp_short_row.dat"), tmp_path / "ramp.dat")
    with pytest.raises(sp.RecordError):
        post.ramp(str(tmp_path))
