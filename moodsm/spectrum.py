import collections
import math
import pathlib

import numpy as np

from moodsm import measure

Tone = collections.namedtuple("Tone", "bin points fclk")
Spectrum = collections.namedtuple("Spectrum", "sndr_db sfdr_dbc signal_dbfs")
Record = collections.namedtuple("Record", "codes x1 x2")

DC_BINS = 2                   # bins 0 and 1
SIGNAL_HALF_WIDTH = 1         # bins k - 1 to k + 1


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_tone(target, fclk, points):
    """The prime bin nearest target Hz in a record of points samples at fclk (the lower one on a tie)."""
    target, fclk = measure.finite("target", target), measure.finite("fclk", fclk)
    if int(points) != points or points < 16 or fclk <= 0:
        raise ValueError("a tone needs a record of at least 16 points and a positive clock")
    if not 0 < target < fclk / 2:
        raise ValueError("the target must lie between DC and half the clock")
    points = int(points)
    ideal = target * points / fclk
    candidates = [number for number in range(2, points // 2) if is_prime(number)]
    if not candidates:
        raise ValueError("no prime bin below half the clock")
    best = min(candidates, key=lambda number: (abs(number - ideal), number))
    return Tone(best, points, fclk)


def frequency(tone):
    return tone.bin * tone.fclk / tone.points


def tone_of(u_freq, fclk, points):
    """The coherent tone that a model run's u_freq stands for. An incoherent u_freq is refused."""
    ideal = measure.finite("u_freq", u_freq) * points / measure.finite("fclk", fclk)
    whole = round(ideal)
    if abs(ideal - whole) > 1e-6 or whole < 1:
        raise ValueError(f"u_freq is {ideal:.6f} bins of a {points}-point record, not a whole bin")
    return Tone(whole, int(points), float(fclk))


def _record(levels, tone):
    values = np.asarray(levels, dtype=float)
    if values.ndim != 1 or values.size != tone.points:
        raise ValueError(f"the record must hold exactly {tone.points} samples")
    if np.any(~np.isfinite(values)):
        raise ValueError("the record holds a sample that is not finite")
    return values


def _hann_power(values):
    """Power in each bin under a periodic Hann window, which puts a coherent tone in exactly its bin
    and the two next to it, and the scale that turns a bin's power into a squared amplitude."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(values.size) / values.size)
    power = np.abs(np.fft.rfft(values * window)) ** 2
    return power, 2.0 / (values.size * np.sum(window ** 2))


def harmonics_dbc(levels, tone, count=5):
    """Level of each harmonic of a coherent tone, from the second to the count-th, in dBc.

    Each harmonic sums the three bins around its own, as the signal does.
    """
    values = _record(levels, tone)
    if count < 2 or count * tone.bin + SIGNAL_HALF_WIDTH > tone.points // 2:
        raise ValueError(f"harmonic {count} of bin {tone.bin} does not lie below half the clock")
    power, _ = _hann_power(values)
    around = lambda centre: power[centre - SIGNAL_HALF_WIDTH:centre + SIGNAL_HALF_WIDTH + 1].sum()  # noqa: E731
    signal = around(tone.bin)
    if signal <= 0:
        raise ValueError("the record holds no signal in its bin")
    levels = []
    for order in range(2, count + 1):
        share = around(order * tone.bin) / signal
        levels.append(10 * math.log10(share) if share > 0 else -math.inf)
    return levels


def analyse(levels, tone, band):
    """SNDR and SFDR of a record of feedback levels (units of full scale) under a Hann window.

    Noise and distortion are summed over the bins up to band, less the DC and signal bins.
    SFDR compares the largest such bin with the signal bin.
    """
    values = _record(levels, tone)
    band_bin = int(math.floor(measure.finite("band", band) * tone.points / tone.fclk))
    low, high = tone.bin - SIGNAL_HALF_WIDTH, tone.bin + SIGNAL_HALF_WIDTH
    if low < DC_BINS or high > band_bin:
        raise ValueError(f"signal bin {tone.bin} does not lie inside the band (bins {DC_BINS} to {band_bin})")

    power, scale = _hann_power(values)

    # DC bins 0-1, signal bins k-1..k+1
    in_band = np.arange(DC_BINS, band_bin + 1)
    others = in_band[(in_band < low) | (in_band > high)]
    if power[tone.bin] < power[in_band].max():
        raise ValueError(f"bin {tone.bin} is not the largest in the band, so it is not the signal")

    signal = power[low:high + 1].sum()
    noise = power[others].sum()
    sndr = 10 * math.log10(signal / noise) if noise > 0 else math.inf
    sfdr = 10 * math.log10(power[tone.bin] / power[others].max()) if power[others].max() > 0 else math.inf
    return Spectrum(sndr, sfdr, 10 * math.log10(signal * scale / 0.5))


def analyse_codes(codes, tone, band):
    """analyse() of a code record, codes 0..7 mapped to levels (2k - 7) / 7."""
    return analyse(measure.code_to_fs(codes), tone, band)


# MODEL OUTPUT
def read_record(path, cycles):
    """Reads the model's output file, which holds one 'code x1 x2' line for each of cycles cycles."""
    text = pathlib.Path(path).read_text()
    if not text:
        raise ValueError(f"{path} is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path} ends in a cut line")
    lines = text.splitlines()
    if len(lines) != cycles:
        raise ValueError(f"{path} holds {len(lines)} lines, not {cycles}")
    codes, x1, x2 = [], [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError("expected 'code x1 x2'")
            code, first, second = int(words[0]), float(words[1]), float(words[2])
            if not 0 <= code <= measure.LEVELS:
                raise ValueError(f"code {code} out of range")
            if not (math.isfinite(first) and math.isfinite(second)):
                raise ValueError("x1 or x2 not finite")
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        codes.append(code)
        x1.append(first)
        x2.append(second)
    return Record(np.array(codes), np.array(x1), np.array(x2))
