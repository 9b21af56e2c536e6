# ============================================================================
# test_fit.py    known-answer tests of the model fit
# ============================================================================

import math

import numpy as np
import pytest

from model import fit


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def test_rational_fit_recovers_a_band_pass():
    freq = np.linspace(860e6, 940e6, 17)
    response = 3.5 * (1j * freq / 905e6 / 3.0) / (1 - (freq / 905e6) ** 2 + 1j * freq / 905e6 / 3.0)
    found, gain, error = fit.path(freq, response, 900e6, 2)
    assert error < 1e-6
    (c0, c1, c2, r0, r1), = found
    # poles of p^2 + r1 p + r0 in p = jf/900 MHz: centre 905 MHz and Q 3
    assert math.sqrt(r0) * 900e6 == pytest.approx(905e6, rel=1e-6)
    assert math.sqrt(r0) / r1 == pytest.approx(3.0, rel=1e-6)
    rebuilt = gain * (c0 + c1 * 1j - c2) / (r0 + r1 * 1j - 1)
    assert rebuilt == pytest.approx(response[8], rel=1e-6)


def fourth_order(freq):
    first = 1 / (1 - (freq / 80e6) ** 2 + 1j * freq / 80e6 / 6)
    second = (1j * freq / 125e6) / (1 - (freq / 125e6) ** 2 + 1j * freq / 125e6 / 8)
    return 0.9 * first * second


def test_two_resonances_need_two_sections():
    freq = np.linspace(70e6, 130e6, 13)
    found, gain, error = fit.path(freq, fourth_order(freq), 100e6, 4)
    assert len(found) == 2 and error < 1e-6
    p = 1j
    product = gain
    for c0, c1, c2, r0, r1 in found:
        product *= (c0 + c1 * p + c2 * p * p) / (r0 + r1 * p + p * p)
    assert product == pytest.approx(fourth_order(np.array([100e6]))[0], rel=1e-6)


def test_one_section_is_too_few_for_two_resonances():
    freq = np.linspace(70e6, 130e6, 13)
    with pytest.raises(fit.FitError):
        fit.path(freq, fourth_order(freq), 100e6, 2)


def test_lowest_order_that_fits_is_taken():
    freq = np.linspace(70e6, 130e6, 13)
    found, _, error = fit.lowest_path(freq, fourth_order(freq), 100e6, (2, 4))
    assert len(found) == 2 and error < 1e-6
    single = 0.5 / (1 - (freq / 100e6) ** 2 + 1j * freq / 100e6 / 3)
    found, gain, _ = fit.lowest_path(freq, single, 100e6, (2, 4))
    assert len(found) == 1
    assert abs(gain) == pytest.approx(0.5 * 3, rel=1e-6)


def test_no_order_that_fits_is_refused():
    freq = np.linspace(70e6, 130e6, 13)
    with pytest.raises(fit.FitError):
        fit.lowest_path(freq, fourth_order(freq), 100e6, (2,))


def test_right_half_plane_pole_is_refused():
    numerator = np.array([1.0, 0.0, 0.0])
    denominator = np.array([1.0, -0.2, 1.0])
    with pytest.raises(fit.FitError):
        fit.sections(numerator, denominator)


def test_rational_fit_rejects_bad_points():
    freq = np.linspace(70e6, 130e6, 13)
    response = fourth_order(freq)
    response[4] = complex("nan")
    with pytest.raises(fit.FitError):
        fit.path(freq, response, 100e6, 4)
    with pytest.raises(fit.FitError):
        fit.path(freq[:5], fourth_order(freq[:5]), 100e6, 4)


def test_value_at_needs_a_swept_point():
    freq = np.linspace(880e6, 920e6, 9)
    assert fit.value_at(freq, freq / 1e6, 900e6) == pytest.approx(900.0)
    with pytest.raises(fit.FitError):
        fit.value_at(freq, freq, 902e6)


# ----------------------------------------------------------------------------
# LNA cubic
# ----------------------------------------------------------------------------

def transfer(g1, k3, voltage):
    return g1 * (voltage - k3 * voltage ** 3 + 40 * voltage ** 5)


def test_cubic_known_answer():
    voltage = np.arange(-0.2, 0.2001, 0.002)
    g1, k3 = fit.lna_cubic(voltage, transfer(0.047, 2.5, voltage))
    assert g1 == pytest.approx(0.047, rel=1e-6)
    assert k3 == pytest.approx(2.5, rel=1e-6)


def test_cubic_keeps_the_sign_of_an_expansive_device():
    voltage = np.arange(-0.2, 0.2001, 0.002)
    _, k3 = fit.lna_cubic(voltage, transfer(0.047, -1.5, voltage))
    assert k3 == pytest.approx(-1.5, rel=1e-6)


def test_cubic_with_sweep_reversed():
    voltage = np.arange(0.2, -0.2001, -0.002)
    _, k3 = fit.lna_cubic(voltage, transfer(0.047, 2.5, voltage))
    assert k3 == pytest.approx(2.5, rel=1e-6)


def test_cubic_needs_the_whole_span():
    voltage = np.arange(-0.02, 0.02001, 0.002)
    with pytest.raises(fit.FitError):
        fit.lna_cubic(voltage, transfer(0.047, 2.5, voltage))


def test_cubic_rejects_inverted_device():
    voltage = np.arange(-0.2, 0.2001, 0.002)
    with pytest.raises(fit.FitError):
        fit.lna_cubic(voltage, -transfer(0.047, 2.5, voltage))


def lna_record(b_gate=0.02, gain=12.0, cross=1e-3, im3=2e-4, swap=False, points=60001):
    """Gate and output IF tones, an RF tone with cross products at 885 and
    905 MHz (the larger at 905 when swap), and IF IM3 lines."""
    time = np.linspace(0, 200e-9, points)
    tone = lambda amplitude, hertz: amplitude * np.cos(2 * math.pi * hertz * time)
    gate = tone(b_gate, 95e6) + tone(b_gate, 105e6) + tone(5e-3, 895e6)
    small, large = (0.5 * cross, cross) if not swap else (cross, 0.5 * cross)
    rfm = tone(0.03, 895e6) + tone(0.03 * small, 885e6) + tone(0.03 * large, 905e6)
    out = b_gate * gain
    ifl = (tone(out, 95e6) + tone(out, 105e6)
           + tone(out * im3, 85e6) + tone(out * im3 / 3, 115e6))
    return time, gate, rfm, ifl


def test_lna_products_known_answer():
    found = fit.lna_products(*lna_record(), 0.0, 200e-9)
    assert found["b_gate"] == pytest.approx(0.02, rel=1e-3)
    assert found["b_out"] == pytest.approx(0.24, rel=1e-3)
    assert found["cross_ratio"] == pytest.approx(1e-3, rel=1e-3)
    assert found["im3_ratio"] == pytest.approx(2e-4, rel=1e-3)


def test_lna_products_take_the_larger_cross_line_in_both_orders():
    plain = fit.lna_products(*lna_record(), 0.0, 200e-9)
    swapped = fit.lna_products(*lna_record(swap=True), 0.0, 200e-9)
    assert plain["cross_ratio"] == pytest.approx(swapped["cross_ratio"], rel=1e-5)


def test_drain_terms_known_answer():
    products = {"b_gate": 0.02, "b_out": 0.2, "cross_ratio": 2e-3, "im3_ratio": 3e-4}
    kx, ko = fit.drain_terms(products, 0.0)
    assert kx == pytest.approx(2 * 2e-3 / 0.04)
    assert ko == pytest.approx(4 * 3e-4 / (3 * 0.04))
    kx_less, ko_less = fit.drain_terms(products, 1.0)
    assert kx_less == pytest.approx(2 * (2e-3 - 1.5 * 4e-4) / 0.04)
    assert ko_less == pytest.approx(4 * (3e-4 - 0.75 * 4e-4) / (3 * 0.04), abs=1e-12)
    assert fit.drain_terms(products, 100.0) == (0.0, 0.0)


def test_lna_products_fail_on_a_lost_tone():
    time, gate, rfm, ifl = lna_record()
    with pytest.raises(fit.FitError):
        fit.lna_products(time, gate, 0 * rfm, ifl, 0.0, 200e-9)


# ----------------------------------------------------------------------------
# LO switch
# ----------------------------------------------------------------------------

def test_hard_switch_gives_four_over_pi():
    c1 = fit.switch_fundamental(0.6, 100e-12, 1.25e-9, 1e-6)
    assert c1 == pytest.approx(4 / math.pi, rel=1e-3)


def test_hard_switch_third_is_a_third():
    c1 = fit.switch_harmonic(0.6, 100e-12, 1.25e-9, 1e-6, 1)
    c3 = fit.switch_harmonic(0.6, 100e-12, 1.25e-9, 1e-6, 3)
    # a square wave, whose odd lines fall as 1/n
    assert c3 / c1 == pytest.approx(1 / 3, rel=2e-3)


def test_linear_switch_gives_trapezoid_fundamental():
    amplitude, edge, period, v_sw = 0.6, 100e-12, 1.25e-9, 100.0
    x = math.pi * edge / period
    expected = amplitude / v_sw * 4 / math.pi * math.sin(x) / x
    assert fit.switch_fundamental(amplitude, edge, period, v_sw) == pytest.approx(expected, rel=1e-3)


def test_trapezoid_levels_and_edge():
    time = np.array([0.0, 0.25e-9, 0.625e-9, 0.9e-9])
    values = fit.trapezoid(time, 0.5, 100e-12, 1.25e-9)
    assert values == pytest.approx([0.0, 0.5, 0.0, -0.5])


def test_switch_rejects_bad_lo():
    with pytest.raises(fit.FitError):
        fit.switch_fundamental(0.6, 0.7e-9, 1.25e-9, 0.05)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def noise_block():
    return {
        "frequency": 9e8,
        "inoise_spectrum": 1e-9,
        "onoise_n.xdut.xrx.xmix.xcore.x3.nsg13_lv_nmos": 3e-9,
        "onoise_n.xdut.xrx.xmix.xcore.x3.nsg13_lv_nmos_idid": 2.9e-9,
        "onoise_n.xdut.xrx.xmix.xcore.x3.nsg13_lv_nmos_flicker": 0.7677e-9,
        "onoise_r.xdut.xrx.xlna.xdin.xl_g_p.rloss": 4e-9,
        "onoise_r.xdut.xrx.xlna.xdin.xl_g_p.rloss_thermal": 4e-9,
        "onoise_r.xload.r_l": 12e-9,
        "onoise_r.xload.r_l_thermal": 12e-9,
        "onoise_spectrum": 13e-9,
    }


def test_device_noise_takes_each_total_once():
    devices = fit.device_noise(noise_block())
    assert set(devices) == {"xdut.xrx.xmix.xcore.x3.nsg13_lv_nmos",
                            "xdut.xrx.xlna.xdin.xl_g_p.rloss", "xload.r_l"}


def test_group_density_splits_mixer_rest_and_bench():
    devices = fit.device_noise(noise_block())
    assert fit.group_density(devices, mixer=True) == pytest.approx(9e-18)
    assert fit.group_density(devices, mixer=False) == pytest.approx(16e-18)


def test_device_noise_must_add_up():
    block = noise_block()
    block["onoise_spectrum"] = 26e-9
    with pytest.raises(fit.FitError):
        fit.device_noise(block)


def test_device_noise_needs_its_total():
    block = noise_block()
    del block["onoise_spectrum"]
    with pytest.raises(fit.FitError):
        fit.device_noise(block)


def test_source_density_of_100_ohm():
    assert fit.source_density() == pytest.approx(1.6011e-18, rel=1e-4)



def test_two_band_path_finds_the_high_pass_corner():
    # one band-pass section at 900 MHz behind a 500 MHz high-pass
    pass_freq = np.linspace(860e6, 940e6, 17)
    stop_freq = np.linspace(60e6, 140e6, 17)

    def path(freq):
        p = 1j * freq / 900e6
        return 2.0 * fit.high_pass(freq, 500e6, 900e6) * p / (1 + 0.4 * p + p * p) / (1 / 0.4)

    found, gain, corner = fit.two_band_path((pass_freq, path(pass_freq)), (stop_freq, path(stop_freq)),
                                            900e6, (2, 4))
    assert corner == pytest.approx(500e6, rel=0.02)
    assert len(found) == 1


def test_two_band_path_refuses_a_stop_band_it_cannot_meet():
    pass_freq = np.linspace(860e6, 940e6, 17)
    stop_freq = np.linspace(60e6, 140e6, 17)
    p = 1j * pass_freq / 900e6
    inside = 1 / (1 + 0.4 * p + p * p)
    # a stop band that rises 40 dB across it, which no high-pass follows
    outside = 1e-4 * (stop_freq / 60e6) ** 5.5
    with pytest.raises(fit.FitError):
        fit.two_band_path((pass_freq, inside), (stop_freq, outside), 900e6, (2, 4))
