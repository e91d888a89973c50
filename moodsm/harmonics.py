import collections
import math

import numpy as np

from moodsm import measure

LOWPASS_HZ = 150e3            # above the band, below the steep rise of the shaped noise
TAPS = 127                    # Blackman-windowed sinc, about 0.7 MHz from pass to stop
HARMONICS = 5                 # fundamental and HD2 to HD5
MIN_PERIODS = 1.5             # a shorter record lets noise pull HD2 by several dB
NOISE_BANDS = ((1e6, 4e6), (4e6, 8e6))

Fit = collections.namedtuple("Fit", "amplitude dbc amplitudes sndr_db phasors")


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


Segment = collections.namedtuple("Segment", "levels start")
Segment.__doc__ = """A record of one feedback level a clock, and where it starts on the tone's time
axis, in clock periods. A record of the same stimulus with the tone inverted starts half a tone
period later than the plain one."""


def fit(levels, frequency, fclk, count=HARMONICS):
    """Least-squares fit of DC, a ramp and count harmonics of a tone to a low-passed record.

    levels holds one feedback level a clock (units of full scale). Returns the fundamental's
    amplitude, each harmonic from the second on in dBc, every amplitude, the SNDR that the fit's
    residual gives, and each harmonic's complex amplitude referred to the fundamental's phase.
    That SNDR counts the noise up to the filter's stop band, so it reads below a full spectrum's
    and only serves to compare two records of the same length.
    """
    return fit_segments([Segment(levels, 0.0)], frequency, fclk, count)


def fit_segments(segments, frequency, fclk, count=HARMONICS):
    """fit() over several records of one stimulus: each has its own DC and ramp, and all share the
    harmonics, placed by each record's start."""
    frequency, fclk = measure.finite("frequency", frequency), measure.finite("fclk", fclk)
    if count < 2:
        raise ValueError("the fit needs the fundamental and at least one harmonic")
    if not 0 < count * frequency < LOWPASS_HZ:
        raise ValueError(f"harmonic {count} of the tone must lie below the {LOWPASS_HZ / 1e3:g} kHz filter")
    if not segments:
        raise ValueError("the fit needs at least one record")
    filtered = [lowpass(segment.levels, fclk) for segment in segments]
    total = sum(part.size for part in filtered)
    if total * frequency / fclk < MIN_PERIODS:
        raise ValueError(f"the filtered records hold under {MIN_PERIODS} periods of the tone")

    rows = []
    for number, (segment, part) in enumerate(zip(segments, filtered)):
        index = np.arange(part.size)
        # the filter's first output lies (TAPS - 1) / 2 samples into its record
        time = index + (TAPS - 1) / 2 + measure.finite("start", segment.start)
        columns = []
        for other in range(len(segments)):
            own = other == number
            columns += [np.full(part.size, 1.0 if own else 0.0),
                        (index - index.mean()) / part.size if own else np.zeros(part.size)]
        for harmonic in range(1, count + 1):
            angle = 2 * np.pi * harmonic * frequency / fclk * time
            columns += [np.cos(angle), np.sin(angle)]
        rows.append(np.column_stack(columns))
    basis, values = np.vstack(rows), np.concatenate(filtered)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    # each amplitude is taken back through the filter's droop at its own frequency
    taps = kernel(fclk)
    droop = np.array([gain(taps, harmonic * frequency, fclk) for harmonic in range(1, count + 1)])
    first = 2 * len(segments)
    phasors = (coefficients[first::2] - 1j * coefficients[first + 1::2]) / droop
    amplitudes = np.abs(phasors)
    if amplitudes[0] <= 0:
        raise ValueError("the record holds no tone at that frequency")
    # harmonic k turns by -k times the fundamental's phase, so that a delay common to two records
    # drops out of their difference
    orders = np.arange(1, count + 1)
    phasors = phasors * np.exp(-1j * orders * np.angle(phasors[0]))

    residual = values - basis @ coefficients
    distortion = residual.var() + np.sum(amplitudes[1:] ** 2) / 2
    sndr = 10 * math.log10(amplitudes[0] ** 2 / 2 / distortion) if distortion > 0 else math.inf
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(amplitudes[1:] / amplitudes[0])
    return Fit(float(amplitudes[0]), [float(value) for value in dbc], amplitudes, sndr, phasors)


def largest_gap_dbc(first, second, orders=None):
    """Largest magnitude of the difference of two fits' complex harmonic amplitudes, each referred
    to its own fundamental's phase, relative to the first's fundamental, in dBc. It is the size of
    a harmonic that one record has and the other lacks, and a harmonic of the same size and
    opposite sign counts twice. orders, when given, limits it to those harmonics (2 for HD2)."""
    if len(first.amplitudes) != len(second.amplitudes):
        raise ValueError("the fits hold different numbers of harmonics")
    chosen = range(2, len(first.amplitudes) + 1) if orders is None else list(orders)
    if not chosen or any(not 2 <= order <= len(first.amplitudes) for order in chosen):
        raise ValueError("the orders must be harmonics that both fits hold")
    gap = max(abs(first.phasors[order - 1] - second.phasors[order - 1]) for order in chosen)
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


def segment_bands_db(segments, fclk, bands=NOISE_BANDS):
    """noise_bands_db() of each record, their powers averaged."""
    if not segments:
        raise ValueError("the noise bands need at least one record")
    powers = np.array([noise_bands_db(segment.levels, fclk, bands) for segment in segments])
    return [float(value) for value in 10 * np.log10(np.mean(10 ** (powers / 10), axis=0))]


def compare(first, second, frequency, fclk, band):
    """Fits and noise bands of two lists of Segments of the same stimulus (transistors first), the
    largest harmonic by which they differ among those that fall in the band, and the largest gap
    of their noise bands in dB."""
    fits = (fit_segments(first, frequency, fclk), fit_segments(second, frequency, fclk))
    bands = (segment_bands_db(first, fclk), segment_bands_db(second, fclk))
    gap = float(np.max(np.abs(np.subtract(bands[0], bands[1]))))
    in_band = [order for order in range(2, HARMONICS + 1) if order * frequency <= band]
    if not in_band:
        raise ValueError("no harmonic of the tone falls in the band")
    return Comparison(fits, bands, largest_gap_dbc(fits[0], fits[1], in_band), gap)
