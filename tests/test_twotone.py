# ============================================================================
# test_twotone.py    known-answer tests of the two-tone reduction
# ============================================================================

import math

import numpy as np
import pytest

from measure import spectrum as sp
from measure import twotone

F1, F2 = 95e6, 105e6
WINDOW = (0.0, 200e-9)


def record(amplitude_in, gain, im3_low, im3_high, points=40001):
    """Input tones and output tones with chosen IM3 lines, on a fine grid."""
    time = np.linspace(0, 200e-9, points)
    source = amplitude_in * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    output = (gain * source
              + im3_low * np.cos(2 * math.pi * (2 * F1 - F2) * time + 0.3)
              + im3_high * np.cos(2 * math.pi * (2 * F2 - F1) * time - 1.1))
    return time, output, source


def lines(amplitude_in=1e-3, gain=10.0, im3_low=1e-5, im3_high=2e-5):
    time, output, source = record(amplitude_in, gain, im3_low, im3_high)
    return twotone.read_lines(time, output, source, (F1, F2), (F1, F2), *WINDOW)


# ----------------------------------------------------------------------------
# Lines and intercept
# ----------------------------------------------------------------------------

def test_lines_read_back():
    found = lines()
    assert found.inputs == pytest.approx((1e-3, 1e-3), rel=1e-4)
    assert found.outputs == pytest.approx((1e-2, 1e-2), rel=1e-4)
    assert found.im3 == pytest.approx((1e-5, 2e-5), rel=1e-3)


def test_intercept_known_answer():
    # 1 mV in, 10 mV out, larger IM3 20 uV: intercept 1 mV * sqrt(500)
    assert lines().intercept() == pytest.approx(1e-3 * math.sqrt(500), rel=1e-3)


def test_larger_im3_line_is_taken_in_both_orders():
    low_first = lines(im3_low=1e-5, im3_high=2e-5).intercept()
    high_first = lines(im3_low=2e-5, im3_high=1e-5).intercept()
    assert low_first == pytest.approx(high_first, rel=1e-3)
    assert low_first == pytest.approx(1e-3 * math.sqrt(10e-3 / 2e-5), rel=1e-3)


def test_double_im3_lowers_intercept_by_3_db():
    single = twotone.available_dbm(lines(im3_high=2e-5).intercept())
    double = twotone.available_dbm(lines(im3_high=4e-5).intercept())
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.01)


def test_available_power_of_minus_50_dbm():
    # -50 dBm in 100 ohm is 1 mV rms across the matched port
    assert twotone.available_dbm(math.sqrt(2) * 1e-3) == pytest.approx(-50.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Slopes
# ----------------------------------------------------------------------------

def scaled(factor, third=3.0, first=1.0):
    """Lines for an input scaled by factor, with the output tones growing
    as factor^first and IM3 as factor^third."""
    return twotone.Lines((1e-3 * factor,) * 2, (1e-2 * factor ** first,) * 2,
                         (1e-5 * factor ** third, 2e-5 * factor ** third))


def test_slopes_of_a_cubic():
    fundamental, third = twotone.check_slopes(scaled(1), scaled(math.sqrt(10)))
    assert fundamental == pytest.approx(1.0, abs=1e-9)
    assert third == pytest.approx(3.0, abs=1e-9)


def test_slopes_in_either_order():
    assert twotone.slopes(scaled(math.sqrt(10)), scaled(1)) == pytest.approx((1.0, 3.0))


def test_slope_of_two_rejected():
    with pytest.raises(sp.RecordError):
        twotone.check_slopes(scaled(1), scaled(math.sqrt(10), third=2.0))


@pytest.mark.parametrize("first", [0.85, 1.15])
def test_wrong_fundamental_slope_rejected(first):
    with pytest.raises(sp.RecordError):
        twotone.check_slopes(scaled(1), scaled(math.sqrt(10), first=first))


@pytest.mark.parametrize("third, passes", [(2.85, False), (2.95, True), (3.05, True), (3.15, False)])
def test_im3_slope_held_to_a_tenth(third, passes):
    if passes:
        twotone.check_slopes(scaled(1), scaled(math.sqrt(10), third=third))
    else:
        with pytest.raises(sp.RecordError):
            twotone.check_slopes(scaled(1), scaled(math.sqrt(10), third=third))


def test_side_intercepts_in_both_orders():
    low, high = lines(im3_low=1e-5, im3_high=2e-5).side_intercepts()
    assert low == pytest.approx(1e-3 * math.sqrt(1e-2 / 1e-5), rel=1e-3)
    assert high == pytest.approx(1e-3 * math.sqrt(1e-2 / 2e-5), rel=1e-3)
    swapped = lines(im3_low=2e-5, im3_high=1e-5).side_intercepts()
    assert swapped == pytest.approx((high, low), rel=1e-3)


def test_levels_too_close_rejected():
    with pytest.raises(sp.RecordError):
        twotone.slopes(scaled(1), scaled(1.01))


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_im3_line_fails():
    time, output, source = record(1e-3, 10.0, 0.0, 0.0)
    with pytest.raises(sp.RecordError):
        twotone.read_lines(time, output, source, (F1, F2), (F1, F2), 0.0, 200e-9).intercept()


def test_tone_off_the_bins_fails():
    time, output, source = record(1e-3, 10.0, 1e-5, 1e-5)
    with pytest.raises(sp.RecordError):
        twotone.read_lines(time, output, source, (F1, F2 + 1e6), (F1, F2 + 1e6), 0.0, 200e-9)


def test_missing_record_fails(tmp_path):
    with pytest.raises(sp.RecordError):
        sp.read_wrdata(str(tmp_path / "tones.dat"), ["vif", "vemf"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "tones.dat"
    path.write_text("time vif vemf\n0 1e-3 2e-3\n1e-12 1e-3 oops\n2e-12 1e-3 2e-3\n")
    with pytest.raises(sp.RecordError):
        sp.read_wrdata(str(path), ["vif", "vemf"])


def test_worst_side_difference_in_both_orders():
    from model import bench
    assert bench.worst_side_difference([1.5, -2.5]) == pytest.approx(2.5)
    assert bench.worst_side_difference([-2.5, 1.5]) == pytest.approx(2.5)
    assert bench.worst_side_difference([2.0, 0.5]) == pytest.approx(2.0)
    with pytest.raises(bench.fit.FitError):
        bench.worst_side_difference([1.0])
