# ============================================================================
# test_p1db.py    known-answer tests of the compression point
# ============================================================================

import math
import os
import random

import pytest

from measure import p1db
from measure import spectrum as sp

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Piecewise curve: 1 dB below 40.0 dB is 39.0 dB, between 39.3 dB at
# -36 dBm and 38.6 dB at -34 dBm, so at -36 + 2 * 0.3 / 0.7 dBm.
KINKED = [(-50, 40.0), (-44, 39.95), (-40, 39.8), (-36, 39.3), (-34, 38.6), (-32, 37.0)]
KINKED_P1DB = -36 + 2 * 0.3 / 0.7


def soft_limit(power, knee=-30.0, gain=40.0):
    """Gain of a soft limiter, 10 log10(1 + P/Pknee) dB below gain."""
    return gain - 10 * math.log10(1 + 10 ** ((power - knee) / 10))


def soft_limit_p1db(knee=-30.0, start=-50.0):
    """Where soft_limit is 1 dB below its value at start."""
    ratio = 10 ** 0.1 * (1 + 10 ** ((start - knee) / 10)) - 1
    return knee + 10 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def test_kinked_curve_known_answer():
    point, reference = p1db.compression_point(KINKED)
    assert reference == 40.0
    assert point == pytest.approx(KINKED_P1DB, abs=1e-9)


def test_soft_limiter_known_answer():
    curve = [(power, soft_limit(power)) for power in range(-50, -25)]
    point, _ = p1db.compression_point(curve)
    assert soft_limit_p1db() == pytest.approx(-35.662, abs=1e-3)
    assert point == pytest.approx(soft_limit_p1db(), abs=0.02)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_points_in_any_order(order):
    curve = list(KINKED)
    if order == "falling":
        curve.reverse()
    elif order == "shuffled":
        random.Random(3).shuffle(curve)
    assert p1db.compression_point(curve)[0] == pytest.approx(KINKED_P1DB, abs=1e-9)


def test_reference_is_the_lowest_input_in_any_order():
    curve = [(-30, 30.0), (-50, 20.0), (-40, 20.5)]
    with pytest.raises(p1db.NotReached):
        p1db.compression_point(curve)


@pytest.mark.parametrize("curve", [
    [(-50, 40.0), (-40, 39.5), (-30, 39.05), (-20, 39.1)],
    [(-50, 40.0), (-40, 40.4), (-30, 41.0)],
])
def test_curve_that_never_drops_1_db_fails(curve):
    with pytest.raises(p1db.NotReached):
        p1db.compression_point(curve)


@pytest.mark.parametrize("curve", [
    [(-50, 40.0)],
    [(-50, 40.0), (-40, math.nan), (-30, 30.0)],
    [(-50, 40.0), (-40, 39.0), (-40, 37.0)],
])
def test_unusable_curve_fails(curve):
    with pytest.raises(p1db.CurveError):
        p1db.compression_point(curve)


# ----------------------------------------------------------------------------
# Stepping
# ----------------------------------------------------------------------------

def test_first_step_from_one_point():
    assert p1db.next_power([(-50.002, 40.68)], 2, -10) == -48


def test_steps_until_the_gain_falls():
    assert p1db.next_power(KINKED[:4], 2, -10) == -34


def test_bracket_is_halved_once():
    curve = [(-50, 40.0), (-36, 39.3), (-34, 38.6)]
    assert p1db.next_power(curve, 2, -10) == -35
    assert p1db.next_power(curve + [(-35, 39.1)], 2, -10) is None


def test_sweep_stops_at_the_top():
    assert p1db.next_power([(-50, 40.0), (-12, 39.9)], 2, -10) == -10
    assert p1db.next_power([(-50, 40.0), (-10, 39.9)], 2, -10) is None


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_run_record_is_read():
    points = p1db.read_curve([os.path.join(CASES, "tone", "tt", "900_-50.txt")])
    assert points == [(-50.002, 40.682)]


@pytest.mark.parametrize("name", [
    "no_such_run.txt", "tone_garbled.txt", "tone_not_finite.txt",
    "tone_wrong_tone.txt", os.path.join("tone", "tt", "850_-50.txt"),
])
def test_missing_or_garbled_record_fails(name):
    with pytest.raises(sp.RecordError):
        p1db.read_curve([os.path.join(CASES, "tone", "tt", "900_-50.txt"), os.path.join(CASES, name)])


def test_next_fails_on_a_garbled_record(capsys):
    status = p1db.main(["p1db.py", "next", "2", "-10", os.path.join(CASES, "tone_garbled.txt")])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_record_names_a_corner_without_a_point():
    lines, complete = p1db.record(os.path.join(CASES, "tone"), ["tt", "ss_hot"])
    assert not complete
    assert any(line.startswith("tt ") and "none" in line for line in lines)
    assert any(line.startswith("ss_hot ") and "no runs" in line for line in lines)
