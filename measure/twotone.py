# ============================================================================
# twotone.py    two-tone intercept of a transient record
# ============================================================================
"""Lines of a two-tone run and the input intercept that they give. The
intercept is referred to the input line amplitude, and IM3 is the larger of
the two third-order lines, so the figure is the worse of the two sides."""

import math

from measure import spectrum as sp

ANTENNA_OHMS = 100.0
FLOOR = 1e-7


class Lines:
    """Peak amplitudes of the two input tones, the two output tones and the
    two IM3 lines, the lower side first."""

    def __init__(self, inputs, outputs, im3):
        self.inputs = tuple(inputs)
        self.outputs = tuple(outputs)
        self.im3 = tuple(im3)
        for name, pair in (("input", self.inputs), ("output", self.outputs), ("IM3", self.im3)):
            if len(pair) != 2 or min(pair) <= 0:
                raise sp.RecordError(f"{name} lines must be two positive amplitudes, not {pair}")

    def input_amplitude(self):
        return math.sqrt(self.inputs[0] * self.inputs[1])

    def output_amplitude(self):
        return math.sqrt(self.outputs[0] * self.outputs[1])

    def gain(self):
        return self.output_amplitude() / self.input_amplitude()

    def worst_im3(self):
        return max(self.im3)

    def intercept(self):
        """Input amplitude at which the extrapolated output tone and the
        larger IM3 line meet. IM3 lines below FLOOR of the output tone are
        taken as numerical noise, which gives no intercept."""
        if self.worst_im3() < FLOOR * self.output_amplitude():
            raise sp.RecordError("IM3 lines are lost in numerical noise")
        return self.input_amplitude() * math.sqrt(self.output_amplitude() / self.worst_im3())

    def side_intercepts(self):
        """Intercepts of the lower and the upper IM3 line, each on its own."""
        if min(self.im3) < FLOOR * self.output_amplitude():
            raise sp.RecordError("an IM3 line is lost in numerical noise")
        return tuple(self.input_amplitude() * math.sqrt(self.output_amplitude() / line)
                     for line in self.im3)


def read_lines(time, output, source, tones_in, tones_out, start, stop):
    """Lines of a record. tones_in are the two source frequencies and
    tones_out the two output frequencies that they become, in the same
    order. source is scaled by the caller to the input amplitude."""
    low, high = sorted(tones_out)
    if low == high:
        raise sp.RecordError("the two output tones coincide")
    freq, out = sp.line_spectrum(time, output, start, stop)
    _, src = sp.line_spectrum(time, source, start, stop)
    inputs = [sp.tone(freq, src, tone) for tone in tones_in]
    outputs = [sp.tone(freq, out, tone) for tone in tones_out]
    im3 = [sp.tone(freq, out, abs(2 * low - high)), sp.tone(freq, out, 2 * high - low)]
    return Lines(inputs, outputs, im3)


def available_dbm(amplitude, ohms=ANTENNA_OHMS):
    """Available power of a source whose available voltage (half its EMF)
    has this peak amplitude."""
    return sp.dbm_in(amplitude, ohms)


def slopes(low, high):
    """Slopes of the output tone and of the larger IM3 line against the
    input, in dB per dB, from the Lines of two input levels."""
    if high.input_amplitude() < low.input_amplitude():
        low, high = high, low
    step = sp.db20(high.input_amplitude() / low.input_amplitude())
    if step < 1.0:
        raise sp.RecordError(f"input levels {step:.2f} dB apart, too close for a slope")
    fundamental = sp.db20(high.output_amplitude() / low.output_amplitude()) / step
    third = sp.db20(high.worst_im3() / low.worst_im3()) / step
    return fundamental, third


def check_slopes(low, high, third_tolerance=0.1, fundamental_tolerance=0.1):
    """Slopes of two levels, raising RecordError unless they show weakly
    nonlinear operation (fundamental 1, IM3 3)."""
    fundamental, third = slopes(low, high)
    if abs(fundamental - 1) > fundamental_tolerance or abs(third - 3) > third_tolerance:
        raise sp.RecordError(
            f"slopes {fundamental:.2f} and {third:.2f} dB/dB: not weakly nonlinear")
    return fundamental, third
