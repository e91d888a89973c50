import collections
import math

import numpy as np

from moodsm import measure

LOWPASS_HZ = 150e3            # above the band, below the steep rise of the shaped noise
TAPS = 127                    # Blackman-windowed sinc, about 0.7 MHz from pass to stop
HARMONICS = 5                 # fundamental and HD2 to HD5
MIN_PERIODS = 1.5             # a shorter record lets noise pull HD2 by several dB
NOISE_BANDS = ((1e6, 4e6), (4e6, 8e6))

Fit = collections.namedtuple("Fit", "amplitude dbc amplitudes sndr_db")


def _levels(levels):
    values = np.asarray(levels, dtype=float)
    if values.ndim != 1 or values.size == 0 or np.any(~np.isfinite(values)):
        raise ValueError("a record must be a non-empty list of finite levels")
    return values


def kernel(fclk, cutoff=LOWPASS_HZ, taps=TAPS):
    """Taps of a linear-phase low-pass FIR of unity DC gain."""
    fclk, cutoff = measure.finite("fclk", fclk), measure.finite("cutoff", cutoff)
    if not 0 < cutoff < fclk / 2:
        raise ValueError("the cut-off must lie between DC and half the clock")
    offsets = np.arange(taps) - (taps - 1) / 2
    taps = np.sinc(2 * cutoff / fclk * offsets) * np.blackman(taps)
    return taps / taps.sum()


def gain(taps, frequency, fclk):
    """Magnitude of a symmetric FIR's response at a frequency."""
    offsets = np.arange(len(taps)) - (len(taps) - 1) / 2
    return abs(float(np.sum(taps * np.cos(2 * np.pi * frequency / fclk * offsets))))


def lowpass(levels, fclk, cutoff=LOWPASS_HZ, taps=TAPS):
    """The record through kernel(). Only the samples that the whole filter covers are kept, so the
    result is taps - 1 samples shorter."""
    values = _levels(levels)
    if values.size < 2 * taps:
        raise ValueError(f"the record needs at least {2 * taps} samples for a {taps}-tap filter")
    return np.convolve(values, kernel(fclk, cutoff, taps), mode="valid")


def fit(levels, frequency, fclk, count=HARMONICS):
    """Least-squares fit of DC, a ramp and count harmonics of a tone to a low-passed record.

    levels holds one feedback level a clock (units of full scale). Returns the fundamental's
    amplitude, each harmonic from the second on in dBc, every amplitude, and the SNDR that the
    fit's residual gives. That SNDR counts the noise up to the filter's stop band, so it reads
    below a full spectrum's and only serves to compare two records of the same length.
    """
    frequency, fclk = measure.finite("frequency", frequency), measure.finite("fclk", fclk)
    if count < 2:
        raise ValueError("the fit needs the fundamental and at least one harmonic")
    if not 0 < count * frequency < LOWPASS_HZ:
        raise ValueError(f"harmonic {count} of the tone must lie below the {LOWPASS_HZ / 1e3:g} kHz filter")
    filtered = lowpass(levels, fclk)
    if filtered.size * frequency / fclk < MIN_PERIODS:
        raise ValueError(f"the filtered record holds under {MIN_PERIODS} periods of the tone")

    index = np.arange(filtered.size)
    columns = [np.ones(filtered.size), (index - index.mean()) / filtered.size]
    for harmonic in range(1, count + 1):
        angle = 2 * np.pi * harmonic * frequency / fclk * index
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, filtered, rcond=None)
    # each amplitude is taken back through the filter's droop at its own frequency
    taps = kernel(fclk)
    droop = np.array([gain(taps, harmonic * frequency, fclk) for harmonic in range(1, count + 1)])
    amplitudes = np.hypot(coefficients[2::2], coefficients[3::2]) / droop
    if amplitudes[0] <= 0:
        raise ValueError("the record holds no tone at that frequency")

    residual = filtered - basis @ coefficients
    distortion = residual.var() + np.sum(amplitudes[1:] ** 2) / 2
    sndr = 10 * math.log10(amplitudes[0] ** 2 / 2 / distortion) if distortion > 0 else math.inf
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(amplitudes[1:] / amplitudes[0])
    return Fit(float(amplitudes[0]), [float(value) for value in dbc], amplitudes, sndr)


def largest_gap_dbc(first, second):
    """Largest difference of two fits' harmonic amplitudes, relative to the first's fundamental,
    in dBc: the size of a harmonic that one record has and the other lacks."""
    if len(first.amplitudes) != len(second.amplitudes):
        raise ValueError("the fits hold different numbers of harmonics")
    gap = np.max(np.abs(np.asarray(first.amplitudes[1:]) - np.asarray(second.amplitudes[1:])))
    return 20 * math.log10(gap / first.amplitude) if gap > 0 else -math.inf


def noise_bands_db(levels, fclk, bands=NOISE_BANDS):
    """Power of a record in bands far above the signal band, in dB, under a Hann window.

    The shaped quantization noise dominates there, so the figures follow the loop's noise transfer
    function and not the signal.
    """
    values = _levels(levels)
    fclk = measure.finite("fclk", fclk)
    if values.size < 64:
        raise ValueError("the record needs at least 64 samples")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(values.size) / values.size)
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2 / np.sum(window ** 2)
    frequencies = np.arange(power.size) * fclk / values.size
    figures = []
    for low, high in bands:
        if not 0 < low < high <= fclk / 2:
            raise ValueError(f"band {low:g} to {high:g} Hz does not lie below half the clock")
        selected = (frequencies >= low) & (frequencies < high)
        if np.count_nonzero(selected) < 8:
            raise ValueError(f"band {low:g} to {high:g} Hz holds under 8 bins")
        figures.append(10 * math.log10(power[selected].sum()))
    return figures


Comparison = collections.namedtuple("Comparison", "fits bands harmonic_gap_dbc ntf_gap_db")


def compare(first, second, frequency, fclk):
    """Fits and noise bands of two records of the same stimulus (transistors first), the largest
    harmonic by which they differ, and the largest gap of their noise bands in dB."""
    fits = (fit(first, frequency, fclk), fit(second, frequency, fclk))
    bands = (noise_bands_db(first, fclk), noise_bands_db(second, fclk))
    gap = float(np.max(np.abs(np.subtract(bands[0], bands[1]))))
    return Comparison(fits, bands, largest_gap_dbc(fits[0], fits[1]), gap)
