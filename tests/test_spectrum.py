import math

import numpy as np
import pytest

from moodsm import measure, spectrum

FCLK, POINTS, BAND = 16e6, 65536, 125e3
TONE = spectrum.Tone(83, POINTS, FCLK)
BAND_BIN = 512
NOISE_BINS = BAND_BIN + 1 - spectrum.DC_BINS - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)


def sine(amplitude, bin_, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(POINTS) / POINTS + phase)


def white(sigma, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, POINTS)


# COHERENT TONE
def test_coherent_tone_picks_the_nearest_prime_bin():
    tone = spectrum.coherent_tone(20e3, FCLK, POINTS)
    assert tone.bin == 83
    assert spectrum.frequency(tone) == pytest.approx(20263.671875, abs=1e-9)
    assert spectrum.coherent_tone(79.9 * FCLK / POINTS, FCLK, POINTS).bin == 79
    # 93 lies midway between 89 and 97
    assert spectrum.coherent_tone(93 * FCLK / POINTS, FCLK, POINTS).bin == 89


@pytest.mark.parametrize("target, fclk, points", [(0.0, FCLK, POINTS), (9e6, FCLK, POINTS), (20e3, -FCLK, POINTS),
                                                  (20e3, FCLK, 8), (math.nan, FCLK, POINTS)])
def test_coherent_tone_rejects_garbled_input(target, fclk, points):
    with pytest.raises(ValueError):
        spectrum.coherent_tone(target, fclk, points)


def test_tone_of_refuses_an_incoherent_frequency():
    assert spectrum.tone_of(20263.671875, FCLK, POINTS) == TONE
    with pytest.raises(ValueError):
        spectrum.tone_of(20e3, FCLK, POINTS)


# SNDR
def test_sndr_of_a_sine_in_known_white_noise():
    amplitude, sigma = 0.5, 2.0e-3
    # each one-sided bin holds 2 sigma^2 / N of white noise
    expected = 10 * math.log10((amplitude ** 2 / 2) / (NOISE_BINS * 2 * sigma ** 2 / POINTS))
    result = spectrum.analyse(sine(amplitude, TONE.bin) + white(sigma), TONE, BAND)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(amplitude), abs=0.01)
    doubled = spectrum.analyse(sine(amplitude, TONE.bin) + white(math.sqrt(2) * sigma), TONE, BAND)
    assert doubled.sndr_db == pytest.approx(expected - 3.01, abs=0.5)


def test_sndr_counts_only_the_band():
    amplitude, sigma = 0.5, 2.0e-3
    record = sine(amplitude, TONE.bin) + white(sigma)
    plain = spectrum.analyse(record, TONE, BAND).sndr_db
    above = spectrum.analyse(record + sine(0.1, 3 * BAND_BIN), TONE, BAND).sndr_db
    inside = spectrum.analyse(record + sine(0.1, BAND_BIN - 10), TONE, BAND).sndr_db
    assert above == pytest.approx(plain, abs=1e-6)
    assert inside == pytest.approx(20 * math.log10(amplitude / 0.1), abs=0.1)


def test_hann_window_keeps_out_of_band_leakage_out():
    # a strong tone between bins far above the band, as shaped quantization noise would be
    record = sine(0.5, TONE.bin) + white(2.0e-3)
    plain = spectrum.analyse(record, TONE, BAND).sndr_db
    assert spectrum.analyse(record + sine(0.3, 3000.5), TONE, BAND).sndr_db == pytest.approx(plain, abs=0.1)


def test_sndr_leaves_out_dc():
    record = sine(0.5, TONE.bin) + white(2.0e-3)
    assert spectrum.analyse(record + 0.3, TONE, BAND).sndr_db == pytest.approx(
        spectrum.analyse(record, TONE, BAND).sndr_db, abs=1e-6)


# SFDR
def test_sfdr_of_a_known_harmonic():
    amplitude = 0.5
    record = sine(amplitude, TONE.bin) + sine(amplitude * 1e-4, 3 * TONE.bin, 1.1) + white(1e-7)
    result = spectrum.analyse(record, TONE, BAND)
    assert result.sfdr_dbc == pytest.approx(80.0, abs=0.05)
    assert result.sndr_db == pytest.approx(80.0, abs=0.2)
    # the seventh harmonic (bin 581) lies above the band
    louder = record + sine(amplitude * 1e-3, 7 * TONE.bin)
    assert spectrum.analyse(louder, TONE, BAND).sfdr_dbc == pytest.approx(80.0, abs=0.05)
    # a -70 dBc spur in the band takes over
    spur = record + sine(amplitude * 10 ** (-70 / 20), 401)
    assert spectrum.analyse(spur, TONE, BAND).sfdr_dbc == pytest.approx(70.0, abs=0.05)


# MISPLACED SIGNAL
@pytest.mark.parametrize("told", [82, 84, 89, 300])
def test_a_wrong_signal_bin_is_refused(told):
    record = sine(0.5, TONE.bin) + white(2.0e-3)
    with pytest.raises(ValueError):
        spectrum.analyse(record, spectrum.Tone(told, POINTS, FCLK), BAND)


@pytest.mark.parametrize("told", [1, 512, 600])
def test_a_signal_bin_outside_the_band_is_refused(told):
    record = sine(0.5, told) + white(2.0e-3)
    with pytest.raises(ValueError):
        spectrum.analyse(record, spectrum.Tone(told, POINTS, FCLK), BAND)


# CODE RECORDS
def test_codes_map_to_levels():
    levels = sine(0.7, TONE.bin) + white(0.05)
    codes = np.clip(np.floor((levels + 1) * 3.5 + 0.5), 0, 7).astype(int)
    assert spectrum.analyse_codes(codes, TONE, BAND) == spectrum.analyse((2 * codes - 7) / 7, TONE, BAND)
    inverted = spectrum.analyse_codes(7 - codes, TONE, BAND)
    assert inverted.sndr_db == pytest.approx(spectrum.analyse_codes(codes, TONE, BAND).sndr_db, abs=1e-9)


def _garbled(kind):
    codes = np.full(POINTS, 4)
    if kind == "empty":
        return []
    if kind == "short":
        return codes[:-1]
    if kind == "long":
        return np.append(codes, 4)
    if kind == "two_d":
        return codes.reshape(2, -1)
    if kind == "text":
        return ["4"] * POINTS
    values = codes.astype(float)
    values[100] = {"high": 8, "negative": -1, "fraction": 2.5, "nan": math.nan}[kind]
    return values


@pytest.mark.parametrize("kind", ["empty", "short", "long", "two_d", "text", "high", "negative", "fraction", "nan"])
def test_a_garbled_code_record_is_refused(kind):
    with pytest.raises(ValueError):
        spectrum.analyse_codes(_garbled(kind), TONE, BAND)


def test_a_record_with_a_nan_level_is_refused():
    record = sine(0.5, TONE.bin)
    record[5] = math.nan
    with pytest.raises(ValueError):
        spectrum.analyse(record, TONE, BAND)


# MODEL OUTPUT READER
GOOD = "3 0.0 0.0\n4 1.25e-01 3.5e-01\n7 -2.5e-02 1.0e-01\n0 1.0e-03 -2.0e-01\n"


def test_read_record(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(GOOD)
    record = spectrum.read_record(path, 4)
    assert list(record.codes) == [3, 4, 7, 0]
    assert record.x1 == pytest.approx([0.0, 0.125, -0.025, 0.001])
    assert record.x2 == pytest.approx([0.0, 0.35, 0.1, -0.2])
    assert measure.plain_mean(record.codes) == pytest.approx((-1 + 1 + 7 - 7) / 28)


@pytest.mark.parametrize("text", [
    "",                                                  # empty
    GOOD[:-1],                                           # last line cut
    GOOD.rsplit("0 1.0e-03", 1)[0],                      # last line missing
    GOOD + "4 0.0 0.0\n",                                # one line too many
    GOOD.replace("7 -2.5e-02", "x -2.5e-02"),
    GOOD.replace("7 -2.5e-02", "8 -2.5e-02"),
    GOOD.replace("7 -2.5e-02", "7.0 -2.5e-02"),
    GOOD.replace("7 -2.5e-02 1.0e-01", "7 -2.5e-02"),
    GOOD.replace("1.0e-01", "1.0e-01 5"),
    GOOD.replace("1.0e-01", "nan"),
    GOOD.replace("1.0e-01", "1.0e-0x"),
])
def test_read_record_refuses_a_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_record(path, 4)


def test_read_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        spectrum.read_record(tmp_path / "none.txt", 4)


# HARMONICS
def test_harmonics_of_a_coherent_tone():
    amplitude = 0.5
    record = sine(amplitude, TONE.bin) + sine(amplitude * 10 ** (-72 / 20), 2 * TONE.bin, 0.9) \
        + sine(amplitude * 10 ** (-90 / 20), 3 * TONE.bin, 0.2) + white(1e-8)
    levels = spectrum.harmonics_dbc(record, TONE, 4)
    assert levels[0] == pytest.approx(-72.0, abs=0.05)
    assert levels[1] == pytest.approx(-90.0, abs=0.05)
    assert levels[2] < -120
    doubled = record + sine(amplitude * 10 ** (-72 / 20), 2 * TONE.bin, 0.9)
    assert spectrum.harmonics_dbc(doubled, TONE, 4)[0] == pytest.approx(-72.0 + 6.02, abs=0.05)


@pytest.mark.parametrize("count", [1, 400])
def test_harmonics_refuse_an_order_out_of_range(count):
    with pytest.raises(ValueError):
        spectrum.harmonics_dbc(sine(0.5, TONE.bin), TONE, count)


def test_harmonics_refuse_a_record_without_signal():
    with pytest.raises(ValueError):
        spectrum.harmonics_dbc(np.zeros(POINTS), TONE, 3)
