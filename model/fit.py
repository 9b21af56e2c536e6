# ============================================================================
# fit.py    model parameters from the block runs
# ============================================================================

import math

import numpy as np

from measure import spectrum as sp
from measure import twotone

BOLTZMANN = 1.380649e-23
T0 = 290.0
MIXER_PREFIX = "xdut.xrx.xmix."
RECEIVER_PREFIX = "xdut."


class FitError(sp.RecordError):
    """Block runs that can't give a model parameter."""


# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

def value_at(axis, values, target):
    """The value at a point of the axis, which must be swept exactly."""
    index = int(np.argmin(np.abs(np.asarray(axis) - target)))
    if abs(axis[index] - target) > 1e-6 * abs(target):
        raise FitError(f"{target:g} is not a point of the sweep")
    return values[index]


def rational(freq, response, centre, order, iterations=12):
    """Real coefficients b and a, lowest power first, of the rational
    function b(p)/a(p) with a[0] = 1 and p = j f/centre that fits a complex
    response, by Sanathanan-Koerner iteration of the linearised least
    squares."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < 2 * order + 2 or not np.all(np.isfinite(response)):
        raise FitError(f"an order-{order} fit needs {2 * order + 2} or more finite points")
    p = 1j * freq / centre
    weight = np.ones(len(freq))
    for _ in range(iterations):
        columns = [p ** k for k in range(order + 1)] + [-(p ** k) * response for k in range(1, order + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:order + 1]
        denominator = np.concatenate([[1.0], solution[order + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], p))
    return numerator, denominator


def evaluate(numerator, denominator, freq, centre):
    p = 1j * np.asarray(freq, dtype=float) / centre
    return np.polyval(numerator[::-1], p) / np.polyval(denominator[::-1], p)


def _pairs(roots):
    """Roots in conjugate or real pairs, each as the real coefficients
    (q0, q1) of p^2 + q1 p + q0, sorted by the size of q0."""
    roots = list(roots)
    upper = [root for root in roots if root.imag > 1e-9 * max(1.0, abs(root))]
    real = sorted(root.real for root in roots if abs(root.imag) <= 1e-9 * max(1.0, abs(root)))
    if len(real) % 2:
        raise FitError("an odd number of real roots can't make second-order sections")
    pairs = [(abs(root) ** 2, -2 * root.real) for root in upper]
    pairs += [(real[k] * real[k + 1], -(real[k] + real[k + 1])) for k in range(0, len(real), 2)]
    return sorted(pairs)


def sections(numerator, denominator):
    """Second-order sections (c0, c1, c2, r0, r1), each (c0 + c1 p + c2 p^2)
    / (r0 + r1 p + p^2) with unit magnitude at p = j, and the real gain k
    that the product takes at p = j. Raises FitError for a pole in the right
    half plane."""
    numerator = np.trim_zeros(np.asarray(numerator, dtype=float), "b")
    denominator = np.asarray(denominator, dtype=float)
    order = len(denominator) - 1
    if order % 2 or len(numerator) - 1 > order or len(numerator) == 0:
        raise FitError("sections need an even order and no more zeros than poles")
    poles = _pairs(np.roots(denominator[::-1]))
    if any(r0 <= 0 or r1 <= 0 for r0, r1 in poles):
        raise FitError("the fit has a pole in the right half plane")
    zeros = _pairs(np.roots(numerator[::-1])) if len(numerator) > 1 else []
    zeros += [None] * (len(poles) - len(zeros))
    found = []
    product = 1.0 + 0j
    for (r0, r1), zero in zip(poles, sorted(zeros, key=lambda z: (z is None, z or (0, 0)))):
        c0, c1, c2 = (1.0, 0.0, 0.0) if zero is None else (zero[0], zero[1], 1.0)
        at_centre = (c0 + 1j * c1 - c2) / (r0 + 1j * r1 - 1)
        scale = 1 / abs(at_centre)
        found.append((c0 * scale, c1 * scale, c2 * scale, r0, r1))
        product *= at_centre * scale
    gain = evaluate(numerator, denominator, [1.0], 1.0)[0] / product
    if abs(gain.imag) > 1e-6 * abs(gain):
        raise FitError("sections do not multiply back to the fit")
    return found, float(gain.real)


def path(freq, response, centre, order, tolerance=0.05):
    """Sections and gain of one path of the receiver, checked against its
    response over the sweep."""
    numerator, denominator = rational(freq, response, centre, order)
    fitted = evaluate(numerator, denominator, freq, centre)
    error = float(np.max(np.abs(fitted / response - 1)))
    if error > tolerance:
        raise FitError(f"order-{order} fit around {centre:g} Hz is {100 * error:.1f} % off")
    found, gain = sections(numerator, denominator)
    return found, gain, error


def lowest_path(freq, response, centre, orders, tolerance=0.05):
    """The path of the lowest of these orders whose fit holds the
    tolerance. Raises the highest order's FitError if none does."""
    for order in orders:
        try:
            return path(freq, response, centre, order, tolerance)
        except FitError as error:
            failure = error
    raise failure


HIGH_PASS_Q = 0.7071


def high_pass(freq, corner, centre):
    """Second-order high-pass of this corner, with unit magnitude at the
    centre."""
    p = 1j * np.asarray(freq, dtype=float) / corner
    at_centre = (1j * centre / corner) ** 2 / (1 + 1j * centre / corner / HIGH_PASS_Q - (centre / corner) ** 2)
    return p * p / (1 + p / HIGH_PASS_Q + p * p) / abs(at_centre)


def two_band_path(pass_band, stop_band, centre, orders, tolerance=0.05, stop_db=10.0, corners=121):
    """Sections, gain and high-pass corner of a path that passes its own
    band and holds off the other pass's band, each band a (frequency,
    response) pair. The in-band sections are fitted to the response over a
    second-order high-pass, and the corner is the one of a logarithmic
    scan from centre/50 to the centre whose whole path meets the stop band's
    magnitude best. Raises FitError unless the whole path holds tolerance
    in the pass band and lies within stop_db of the stop band's magnitude.
    The stop band's phase is not followed."""
    pass_freq, pass_response = (np.asarray(part) for part in pass_band)
    stop_freq, stop_response = (np.asarray(part) for part in stop_band)
    best = None
    for corner in centre * np.logspace(math.log10(0.02), 0, corners):
        shaped = pass_response / high_pass(pass_freq, corner, centre)
        try:
            found, gain, inside = lowest_path(pass_freq, shaped, centre, orders, tolerance)
        except FitError:
            continue
        whole = _product(found, gain, stop_freq, centre) * high_pass(stop_freq, corner, centre)
        outside = float(np.max(np.abs(20 * np.log10(np.abs(whole / stop_response)))))
        if best is None or outside < best[0]:
            best = (outside, found, gain, float(corner), inside)
    if best is None:
        raise FitError(f"no order of {orders} follows the pass band around {centre:g} Hz")
    outside, found, gain, corner, inside = best
    if outside > stop_db:
        raise FitError(f"path around {centre:g} Hz is {100 * inside:.1f} % off in band and "
                       f"{outside:.1f} dB off out of band")
    return found, gain, corner


def _product(found, gain, freq, centre):
    p = 1j * np.asarray(freq, dtype=float) / centre
    value = gain * np.ones(len(p), dtype=complex)
    for c0, c1, c2, r0, r1 in found:
        value *= (c0 + c1 * p + c2 * p * p) / (r0 + r1 * p + p * p)
    return value


# ----------------------------------------------------------------------------
# LNA device
# ----------------------------------------------------------------------------

def lna_cubic(voltage, current, span=0.08):
    """Small-signal transconductance and the cubic k3 (1/V^2) of an odd
    transfer i = g1 (v - k3 v^3 + ...), from a dc sweep of the
    differential gate voltage. Positive k3 compresses."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or not np.all(np.isfinite(current)):
        raise FitError("sweep voltage and current do not pair up")
    keep = np.abs(voltage) <= span * (1 + 1e-9)
    if keep.sum() < 9 or voltage[keep].min() > -0.9 * span or voltage[keep].max() < 0.9 * span:
        raise FitError(f"the sweep does not cover +-{span:g} V")
    v = voltage[keep]
    odd = np.column_stack([v, v ** 3, v ** 5, v ** 7])
    (g1, g3, _, _), *_ = np.linalg.lstsq(odd, current[keep], rcond=None)
    if g1 <= 0:
        raise FitError("the sweep shows no positive transconductance")
    return float(g1), float(-g3 / g1)


LNA_RF_HZ = 895e6
LNA_IF_HZ = (95e6, 105e6)


def lna_products(time, gate, rfm, ifl, start, stop):
    """Lines of the lna run: the IF tone amplitude at the gate and at the
    LNA's IF output, the larger RF-by-IF-by-IF line at the mixer input
    against the RF tone, and the larger IF IM3 line against the IF tones."""
    low, high = LNA_IF_HZ
    freq, gate_lines = sp.line_spectrum(time, gate, start, stop)
    _, rfm_lines = sp.line_spectrum(time, rfm, start, stop)
    _, ifl_lines = sp.line_spectrum(time, ifl, start, stop)
    b_gate = math.sqrt(sp.tone(freq, gate_lines, low) * sp.tone(freq, gate_lines, high))
    b_out = math.sqrt(sp.tone(freq, ifl_lines, low) * sp.tone(freq, ifl_lines, high))
    rf = sp.tone(freq, rfm_lines, LNA_RF_HZ)
    cross = max(sp.tone(freq, rfm_lines, LNA_RF_HZ + low - high),
                sp.tone(freq, rfm_lines, LNA_RF_HZ + high - low))
    im3 = max(sp.tone(freq, ifl_lines, 2 * low - high), sp.tone(freq, ifl_lines, 2 * high - low))
    if min(b_gate, b_out, rf) <= 0:
        raise FitError("the lna run lost a tone")
    return {"b_gate": b_gate, "b_out": b_out, "cross_ratio": cross / rf, "im3_ratio": im3 / b_out}


def drain_terms(products, k3):
    """Coefficients of the IF output swing b (1/V^2): kx, with which the RF
    gain falls as (1 - kx b^2), and ko, the cubic on the IF output. Each is
    what the run shows beyond the gate cubic's own share, (3/2) k3 B^2 for
    the cross product and (3/4) k3 B^2 for the IF IM3, and never below 0."""
    b_gate, b_out = products["b_gate"], products["b_out"]
    cross = products["cross_ratio"] - 1.5 * abs(k3) * b_gate ** 2
    im3 = products["im3_ratio"] - 0.75 * abs(k3) * b_gate ** 2
    return max(0.0, 2 * cross / b_out ** 2), max(0.0, 4 * im3 / (3 * b_out ** 2))


# ----------------------------------------------------------------------------
# LO switch
# ----------------------------------------------------------------------------

def trapezoid(time, amplitude, edge, period):
    """The bench LO, +-amplitude with linear edges, centred on its rising
    edge at time 0."""
    phase = np.mod(np.asarray(time, dtype=float) + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return amplitude * (2 * (rise - fall) - 1)


def switch_harmonic(amplitude, edge, period, v_sw, order=1, points=8192):
    """Peak of the line at order times the LO frequency of tanh(v_lo /
    v_sw) for the bench LO of this differential amplitude. A hard switch
    gives 4/(pi order) for odd orders."""
    if min(amplitude, period, v_sw) <= 0 or not 0 < edge < period / 2:
        raise FitError("LO amplitude, edge, period and v_sw must be positive")
    time = period * np.arange(points) / points
    switch = np.tanh(trapezoid(time, amplitude, edge, period) / v_sw)
    return float(2 * abs(np.mean(switch * np.exp(-2j * np.pi * order * time / period))))


def switch_fundamental(amplitude, edge, period, v_sw, points=8192):
    return switch_harmonic(amplitude, edge, period, v_sw, 1, points)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def device_noise(block):
    """Output noise density (V/rtHz) of each device in a .noise block that
    ngspice printed with every contribution, by instance path. A device's
    total is the entry that its partial entries extend."""
    if "onoise_spectrum" not in block:
        raise FitError("noise block has no onoise_spectrum")
    names = [name for name in block if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            path = name[len("onoise_"):]
            if "." in path and len(path.split(".", 1)[0]) == 1:
                path = path.split(".", 1)[1]
            devices[path] = block[name]
    if not devices:
        raise FitError("noise block lists no device")
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(total / block["onoise_spectrum"] - 1) > 0.01:
        raise FitError(f"device noise sums to {total:.4g}, "
                       f"not the total {block['onoise_spectrum']:.4g}")
    return devices


def group_density(devices, mixer):
    """Summed density (V^2/Hz) of the mixer's devices, or of every other
    device of the receiver. Bench parts (balun, LO source, load) are left
    out of both."""
    chosen = 0.0
    for path, value in devices.items():
        in_receiver = path.startswith(RECEIVER_PREFIX)
        in_mixer = path.startswith(MIXER_PREFIX)
        if in_receiver and in_mixer == mixer:
            chosen += value ** 2
    return chosen


def source_density():
    """EMF noise density of the 100 ohm antenna at 290 K, V^2/Hz."""
    return 4 * BOLTZMANN * T0 * twotone.ANTENNA_OHMS


# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

# The image notch at the mixer input makes the RF pass fourth order, and
# the model has two RF sections. The RF pass is fitted at IF too, because
# the returned IF at the gate would otherwise reach the mixer's cubic
# through it at the full RF gain. Its IF response carries the notch of the
# branch's 100 MHz trap, which the high-pass follows only within about
# 6 dB, so the stop band is held to 10 dB.
RF_ORDERS = (2, 4)


def section_params(name, found, gain, numbered=False):
    params = {f"{name}_k": gain}
    if len(found) == 1 and not numbered:
        labels = [name]
    else:
        labels = [f"{name}{index}" for index in range(1, len(found) + 1)]
    for label, (c0, c1, c2, r0, r1) in zip(labels, found):
        params.update({f"{label}_c0": c0, f"{label}_c1": c1, f"{label}_c2": c2,
                       f"{label}_r0": r0, f"{label}_r1": r1})
    return params


def fit(records, lo, v_sw=0.05, r_lo=3e3, r_source=50.0):
    """Model parameters and block figures from the block runs.

    records holds: rf (frequency, gate per EMF, mixer input per gate), if
    (frequency, gate per return, LNA IF output per gate, pins per LNA IF
    output), the last three complex; mixer (Lines of mif against rfm and of
    ret against mif), sweep (voltage, current), lna (lna_products), noise
    blocks rf_900, rf_700, rf_2300, rf_2500, if_100, mix_100 as printed, and supply_ma. lo
    holds the bench LO's amplitude, edge and period."""
    freq, gate_per_emf, rfm_per_gate = records["rf"]
    a_rf = 2 * abs(value_at(freq, gate_per_emf, 900e6))
    g_rf = abs(value_at(freq, rfm_per_gate, 900e6))
    rf_found, rf_gain, rf_corner = two_band_path((freq, rfm_per_gate), records["rf_at_if"], 900e6,
                                                 RF_ORDERS)

    freq_if, gate_per_ret, ifl_per_gate, if_per_ifl = records["if"]
    band = (np.asarray(freq_if) >= 70e6) & (np.asarray(freq_if) <= 130e6)
    a_if = abs(value_at(freq_if, gate_per_ret, 100e6))
    g_if = abs(value_at(freq_if, ifl_per_gate, 100e6))
    g_buf = abs(value_at(freq_if, if_per_ifl, 100e6))
    rg_found, rg_gain, _ = path(np.asarray(freq_if)[band], np.asarray(gate_per_ret)[band], 100e6, 4)
    if_found, if_gain, _ = path(np.asarray(freq_if)[band], np.asarray(ifl_per_gate)[band], 100e6, 2)

    mixer, ret = records["mixer"]
    g_mix = mixer.gain()
    g_ret = ret.gain()
    amplitude = 2 * lo["amp"] * r_lo / (r_lo + r_source)
    c1 = switch_fundamental(amplitude, lo["edge"], lo["period"], v_sw)
    c3 = switch_harmonic(amplitude, lo["edge"], lo["period"], v_sw, 3)
    k_mix = 2 * g_mix / c1

    _, k3 = lna_cubic(*records["sweep"])
    kx, ko = drain_terms(records["lna"], k3)

    # noise of each pass, referred to where the model adds it
    rf_900 = device_noise(records["noise"]["rf_900"])
    rf_700 = device_noise(records["noise"]["rf_700"])
    if_100 = device_noise(records["noise"]["if_100"])
    mix_100 = device_noise(records["noise"]["mix_100"])
    s_rf = group_density(rf_900, mixer=False)
    s_rf_image = group_density(rf_700, mixer=False)
    s_mix = group_density(mix_100, mixer=True)
    s_if = group_density(if_100, mixer=False)
    gain_rf_900 = records["noise"]["rf_900"]["onoise_spectrum"] / records["noise"]["rf_900"]["inoise_spectrum"]
    gain_rf_700 = records["noise"]["rf_700"]["onoise_spectrum"] / records["noise"]["rf_700"]["inoise_spectrum"]
    third = {}
    for band in ("rf_2300", "rf_2500"):
        block = records["noise"][band]
        third["gain_" + band] = block["onoise_spectrum"] / block["inoise_spectrum"]
        third["noise_" + band] = group_density(device_noise(block), mixer=False)

    params = {"a_rf": a_rf}
    params.update(section_params("rf", rf_found, rf_gain, numbered=True))
    params["rf_hp"] = rf_corner
    params.update({"k3": k3, "kx": kx, "ko": ko,
                   "k_mix": k_mix, "k3_mix": 4 / (3 * mixer.intercept() ** 2),
                   "v_sw": v_sw, "r_lo": r_lo, "g_ret": g_ret})
    params.update(section_params("rg", rg_found, rg_gain))
    params.update(section_params("if", if_found, if_gain))
    params.update({"g_buf": g_buf,
                   "sn_rf": s_rf / g_rf ** 2,
                   "sn_mix": s_mix / g_mix ** 2,
                   "sn_if": s_if / g_buf ** 2,
                   "idd": records["supply_ma"] / 1e3})
    blocks = {
        "a_rf": a_rf, "g_rf": g_rf, "g_mix": g_mix, "g_ret": g_ret, "a_if": a_if,
        "g_if": g_if, "g_buf": g_buf, "k3": k3, "kx": kx, "ko": ko,
        "mixer_iip3_v": mixer.intercept(),
        "gain_rf_900": gain_rf_900, "gain_rf_700": gain_rf_700,
        "noise_rf_900": s_rf, "noise_rf_700": s_rf_image,
        "noise_mix_100": s_mix, "noise_if_100": s_if,
        "source": source_density(),
        "switch_third": c3 / c1,
    }
    blocks.update(third)
    return params, blocks


def model_card(params, name="nevrflx_fit"):
    """The .model line of the Verilog-A model with these parameters."""
    fields = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} nevrflx_model {fields}"
