# ============================================================================
# spectrum.py    coherent FFT of ngspice transient records
# ============================================================================
"""Line amplitudes from a transient, taken on a uniformly resampled,
coherent window. Amplitudes are peak volts unless a name says rms."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that can't be read or doesn't cover the window."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. Returns the scale (time unless named) and one array per
    requested name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise RecordError(f"{path}: first column is {lines[0][0]!r}, not {scale}")
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: {scale} does not rise monotonically")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise RecordError(f"{path}: no column {name!r}")
        columns[name] = data[:, header.index(name.lower())]
    return time, columns


# ----------------------------------------------------------------------------
# Window and transform
# ----------------------------------------------------------------------------

def resample(time, value, start, stop, points):
    """Uniform samples on [start, stop), by linear interpolation."""
    if points < 16:
        raise RecordError("too few points in the window")
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise RecordError(
            f"window {start:g} to {stop:g} s not inside the record "
            f"{time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def line_phasors(time, value, start, stop, points=4096, detrend=False, hann=False):
    """Frequencies and complex peak phasors of every bin of the window.
    The window must hold a whole number of periods of each tone of
    interest, so no taper is applied. detrend subtracts the straight
    line through the values at the window's two ends, which leaves a
    periodic signal untouched and keeps a slow settling tail from
    leaking into the low bins. hann applies a periodic Hann taper, which
    spreads each line over its two neighbouring bins and keeps the
    skirts of large, slowly settling lines out of every bin further
    away. A line on a bin keeps its amplitude."""
    samples = resample(time, value, start, stop, points)
    if detrend:
        end = float(np.interp(stop, time, value))
        samples = samples - (end - samples[0]) * np.arange(points) / points
    taper = np.ones(points)
    if hann:
        taper = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)
    phasor = np.fft.rfft(samples * taper) / np.sum(taper)
    phasor[1:] *= 2
    if points % 2 == 0:
        phasor[-1] /= 2
    frequency = np.arange(len(phasor)) / (stop - start)
    return frequency, phasor


def line_spectrum(time, value, start, stop, points=4096, detrend=False, hann=False):
    """Frequencies and peak amplitudes of every bin of the window, as
    line_phasors."""
    frequency, phasor = line_phasors(time, value, start, stop, points, detrend, hann)
    return frequency, np.abs(phasor)


def bin_of(frequency, target):
    """Index of the bin at target, which must fall on a bin."""
    step = frequency[1] - frequency[0]
    index = int(round(target / step))
    if index >= len(frequency) or abs(index * step - target) > 1e-6 * step + 1e-9 * target:
        raise RecordError(f"{target:g} Hz is not on a bin of the window")
    return index


def tone(frequency, amplitude, target):
    """Peak amplitude of the line at target."""
    return float(amplitude[bin_of(frequency, target)])


def largest_line(frequency, amplitude, excluded=(), keep_dc=False):
    """(frequency, amplitude) of the largest line, leaving out the bins
    of the excluded frequencies and, unless asked, DC."""
    mask = np.ones(len(amplitude), dtype=bool)
    if not keep_dc:
        mask[0] = False
    for target in excluded:
        if target < frequency[-1] + (frequency[1] - frequency[0]) / 2:
            mask[bin_of(frequency, target)] = False
    if not mask.any():
        raise RecordError("every bin is excluded")
    index = int(np.argmax(np.where(mask, amplitude, -1.0)))
    return float(frequency[index]), float(amplitude[index])


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def db20(ratio):
    if ratio <= 0:
        raise RecordError("ratio is not positive, so it has no dB value")
    return 20 * math.log10(ratio)


def dbv_rms(peak):
    """dBV of the rms value of a line of the given peak amplitude."""
    return db20(peak / math.sqrt(2))


def dbm_in(peak, ohms):
    """dBm of a line of the given peak voltage across a resistance."""
    if peak <= 0:
        raise RecordError("amplitude is not positive, so it has no dBm value")
    return 10 * math.log10(peak ** 2 / (2 * ohms) / 1e-3)
