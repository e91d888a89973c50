import math

import numpy as np
import pytest

from moodsm import harmonics

FCLK, POINTS, TONE = 16e6, 1024, 27343.75
AMPLITUDE = 0.708


HALF = FCLK / TONE / 2            # half a tone period, in clock periods
SEGMENT = 576
BAND = 125e3


def record(dbc=(), phase=0.4, noise=0.0, seed=3, points=POINTS, start=0.0, turns=()):
    """A tone with harmonics at the given levels (HD2 first) and second-order shaped noise, from
    start clock periods on the tone's time axis. turns adds its angles to the harmonics' phases
    (HD2 first)."""
    index = np.arange(points) + start
    values = 0.01 + 2e-5 * index + AMPLITUDE * np.sin(2 * np.pi * TONE / FCLK * index + phase)
    for order, level in enumerate(dbc, 2):
        turn = turns[order - 2] if order - 2 < len(turns) else 0.0
        angle = 2 * np.pi * order * TONE / FCLK * index + order * phase + turn
        values += AMPLITUDE * 10 ** (level / 20) * np.cos(angle)
    if noise:
        white = np.random.default_rng(seed).normal(0.0, noise, points + 2)
        values += np.diff(white, 2)
    return values


def halves(dbc=(), noise=0.0, seed=3):
    """Two records of SEGMENT clocks, the second with the tone inverted (half a period later)."""
    return [harmonics.Segment(record(dbc, noise=noise, seed=seed, points=SEGMENT), 0.0),
            harmonics.Segment(record(dbc, noise=noise, seed=seed + 100, points=SEGMENT, start=HALF), HALF)]


RECORDS = pytest.mark.parametrize("records", [
    lambda dbc, **noise: [harmonics.Segment(record(dbc, **noise), 0.0)],
    lambda dbc, **noise: halves(dbc, **noise),
], ids=["one record", "two halves"])


# FIT
@RECORDS
def test_fit_reads_known_harmonics(records):
    result = harmonics.fit_segments(records((-72.0, -90.0, -80.0)), TONE, FCLK)
    assert result.amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert result.dbc[0] == pytest.approx(-72.0, abs=0.05)
    assert result.dbc[1] == pytest.approx(-90.0, abs=0.05)
    assert result.dbc[2] == pytest.approx(-80.0, abs=0.05)
    assert result.dbc[3] < -150


@RECORDS
def test_fit_holds_its_level_under_shaped_noise(records):
    # the shaped noise is about 30 dB above a -72 dBc harmonic at half the clock
    for seed in range(5):
        result = harmonics.fit_segments(records((-72.0, -85.0), noise=0.05, seed=seed), TONE, FCLK)
        assert result.dbc[0] == pytest.approx(-72.0, abs=1.0)
        assert result.dbc[1] == pytest.approx(-85.0, abs=3.0)


def test_fit_tells_a_doubled_harmonic():
    single = harmonics.fit(record((-80.0,)), TONE, FCLK).dbc[0]
    double = harmonics.fit(record((-80.0 + 20 * math.log10(2),)), TONE, FCLK).dbc[0]
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_fit_sndr_falls_with_noise():
    quiet = harmonics.fit(record(noise=0.01), TONE, FCLK).sndr_db
    loud = harmonics.fit(record(noise=0.02), TONE, FCLK).sndr_db
    assert quiet - loud == pytest.approx(6.02, abs=0.5)


@pytest.mark.parametrize("levels, frequency", [
    (record(points=300), TONE),                                    # too few samples for the filter
    (record(points=600), TONE),                                    # under 1.5 periods after the filter
    (np.where(np.arange(POINTS) == 5, np.nan, record()), TONE),    # a sample that is not finite
    (record(), 40e3),                                              # HD5 beyond the filter
    (record(), -TONE),
    (np.zeros(POINTS), TONE),                                      # no tone
])
def test_fit_refuses_garbled_input(levels, frequency):
    with pytest.raises(ValueError):
        harmonics.fit(levels, frequency, FCLK)


def test_fit_refuses_a_bare_fundamental():
    with pytest.raises(ValueError):
        harmonics.fit(record(), TONE, FCLK, count=1)


# SEGMENTS
def test_one_segment_is_the_plain_fit():
    levels = record((-72.0, -90.0), noise=0.01)
    plain = harmonics.fit(levels, TONE, FCLK)
    segment = harmonics.fit_segments([harmonics.Segment(levels, 0.0)], TONE, FCLK)
    assert segment.dbc == pytest.approx(plain.dbc, abs=1e-9)


def test_segments_need_their_starts():
    # the inverted half placed at the start of the plain one cancels most of the fundamental
    wrong = [harmonics.Segment(part.levels, 0.0) for part in halves((-72.0,))]
    assert harmonics.fit_segments(wrong, TONE, FCLK).amplitude < 0.5 * AMPLITUDE


@pytest.mark.parametrize("segments", [
    [],
    [harmonics.Segment(record(points=300), 0.0), harmonics.Segment(record(points=300, start=HALF), HALF)],
    [harmonics.Segment(record(points=SEGMENT), math.nan)],
])
def test_segments_refuse_garbled_input(segments):
    with pytest.raises(ValueError):
        harmonics.fit_segments(segments, TONE, FCLK)


# GAP
def test_gap_is_the_harmonic_that_one_record_lacks():
    plain = harmonics.fit(record((-100.0, -100.0)), TONE, FCLK)
    distorted = harmonics.fit(record((-80.0, -100.0)), TONE, FCLK)
    expected = 20 * math.log10(10 ** (-80 / 20) - 10 ** (-100 / 20))
    assert harmonics.largest_gap_dbc(distorted, plain) == pytest.approx(expected, abs=0.05)
    assert harmonics.largest_gap_dbc(plain, distorted) == pytest.approx(expected, abs=0.05)
    assert harmonics.largest_gap_dbc(plain, plain) == -math.inf


@pytest.mark.parametrize("order", [2, 3])
def test_gap_of_a_harmonic_of_opposite_sign_is_twice_its_size(order):
    levels = [-110.0] * 3
    levels[order - 2] = -80.0
    turned = [0.0] * 3
    turned[order - 2] = math.pi
    plain, inverted = harmonics.fit(record(levels), TONE, FCLK), harmonics.fit(record(levels, turns=turned), TONE, FCLK)
    assert inverted.dbc[order - 2] == pytest.approx(plain.dbc[order - 2], abs=0.01)
    assert harmonics.largest_gap_dbc(plain, inverted) == pytest.approx(-80.0 + 20 * math.log10(2), abs=0.05)
    assert harmonics.largest_gap_dbc(inverted, plain) == pytest.approx(-80.0 + 20 * math.log10(2), abs=0.05)


def test_gap_of_a_quarter_turn():
    plain = harmonics.fit(record((-80.0,)), TONE, FCLK)
    turned = harmonics.fit(record((-80.0,), turns=(math.pi / 2,)), TONE, FCLK)
    assert harmonics.largest_gap_dbc(plain, turned) == pytest.approx(-80.0 + 10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("first, second, expected", [
    ((-80.0,), (-86.0,), 20 * math.log10(10 ** -4 - 10 ** -4.3)),
    ((-86.0,), (-80.0,), 20 * math.log10(10 ** -4 - 10 ** -4.3)),
])
def test_gap_of_unequal_harmonics_in_both_orders(first, second, expected):
    fitted = harmonics.fit(record(first), TONE, FCLK)
    same = harmonics.largest_gap_dbc(fitted, harmonics.fit(record(second), TONE, FCLK))
    opposite = harmonics.largest_gap_dbc(fitted, harmonics.fit(record(second, turns=(math.pi,)), TONE, FCLK))
    assert same == pytest.approx(expected, abs=0.05)
    assert opposite == pytest.approx(20 * math.log10(10 ** -4 + 10 ** -4.3), abs=0.05)


@pytest.mark.parametrize("delay", [1.0, 37.3, HALF / 3])
def test_a_delay_common_to_tone_and_harmonics_is_no_gap(delay):
    # the fit is told that both start at 0, so only the referred phases can take the delay out
    levels = (-80.0, -90.0, -95.0)
    plain = harmonics.fit(record(levels), TONE, FCLK)
    delayed = harmonics.fit(record(levels, start=delay), TONE, FCLK)
    assert harmonics.largest_gap_dbc(plain, delayed) < -130
    late_halves = [harmonics.Segment(record(levels, points=SEGMENT, start=start + delay), start)
                   for start in (0.0, HALF)]
    assert harmonics.largest_gap_dbc(harmonics.fit_segments(halves(levels), TONE, FCLK),
                                     harmonics.fit_segments(late_halves, TONE, FCLK)) < -130


def test_a_record_of_opposite_sign_has_an_even_gap_and_no_odd_one():
    levels = (-80.0, -80.0)
    plain = harmonics.fit(record(levels), TONE, FCLK)
    negated = harmonics.fit(-record(levels), TONE, FCLK)
    assert harmonics.largest_gap_dbc(plain, negated, orders=(2,)) == pytest.approx(-80.0 + 20 * math.log10(2), abs=0.05)
    assert harmonics.largest_gap_dbc(plain, negated, orders=(3,)) < -130


def test_gap_refuses_fits_of_different_orders():
    with pytest.raises(ValueError):
        harmonics.largest_gap_dbc(harmonics.fit(record(), TONE, FCLK), harmonics.fit(record(), TONE, FCLK, count=3))


# NOISE BANDS
def test_noise_bands_of_white_noise():
    sigma = 0.01
    white = np.random.default_rng(11).normal(0.0, sigma, POINTS)
    low, high = harmonics.noise_bands_db(white, FCLK)
    # each bin holds sigma^2, and the bands hold 192 and 256 bins of 15.625 kHz
    assert low == pytest.approx(10 * math.log10(192 * sigma ** 2), abs=0.5)
    assert high == pytest.approx(10 * math.log10(256 * sigma ** 2), abs=0.5)


def test_noise_bands_follow_the_noise_and_not_the_tone():
    shaped = record(noise=0.01)
    low, high = harmonics.noise_bands_db(shaped, FCLK)
    louder = harmonics.noise_bands_db(record(noise=0.02), FCLK)
    assert louder[0] - low == pytest.approx(6.02, abs=0.3)
    assert louder[1] - high == pytest.approx(6.02, abs=0.3)
    quiet_tone = harmonics.noise_bands_db(shaped - record() + record() / 2, FCLK)
    assert quiet_tone[0] == pytest.approx(low, abs=0.05)
    # second-order shaping puts more power in the upper band
    assert high > low


@pytest.mark.parametrize("levels, bands", [
    (np.ones(32), harmonics.NOISE_BANDS),
    (record(), ((1e6, 9e6),)),
    (record(), ((1e6, 1.01e6),)),
    ([math.inf] * POINTS, harmonics.NOISE_BANDS),
])
def test_noise_bands_refuse_garbled_input(levels, bands):
    with pytest.raises(ValueError):
        harmonics.noise_bands_db(levels, FCLK, bands)


# COMPARISON
def test_compare_a_record_with_itself_and_with_a_louder_one():
    one = lambda levels: [harmonics.Segment(levels, 0.0)]  # noqa: E731
    same = harmonics.compare(one(record((-90.0,), noise=0.01)), one(record((-90.0,), noise=0.01)), TONE, FCLK, BAND)
    assert same.ntf_gap_db == 0.0
    assert same.harmonic_gap_dbc == -math.inf
    louder = harmonics.compare(one(record((-80.0,), noise=0.01)), one(record((-100.0,), noise=0.02)), TONE, FCLK, BAND)
    assert louder.ntf_gap_db == pytest.approx(6.02, abs=0.3)
    assert louder.harmonic_gap_dbc == pytest.approx(-80.9, abs=1.0)
    assert louder.fits[0].dbc[0] == pytest.approx(-80.0, abs=1.0)


def test_compare_two_halves():
    plain, distorted = halves((-100.0,), noise=0.01), halves((-80.0,), noise=0.02)
    result = harmonics.compare(distorted, plain, TONE, FCLK, BAND)
    assert result.ntf_gap_db == pytest.approx(6.02, abs=0.5)
    assert result.harmonic_gap_dbc == pytest.approx(-80.9, abs=1.0)


def test_gap_leaves_out_harmonics_beyond_the_band():
    # HD5 of 27.34 kHz lies at 137 kHz
    plain = harmonics.fit(record((-100.0, -100.0, -100.0, -100.0)), TONE, FCLK)
    loud_hd5 = harmonics.fit(record((-100.0, -100.0, -100.0, -70.0)), TONE, FCLK)
    assert harmonics.largest_gap_dbc(loud_hd5, plain) == pytest.approx(-70.0, abs=0.5)
    assert harmonics.largest_gap_dbc(loud_hd5, plain, orders=(2, 3, 4)) < -120
    result = harmonics.compare([harmonics.Segment(record((-100.0, -100.0, -100.0, -70.0)), 0.0)],
                               [harmonics.Segment(record((-100.0, -100.0, -100.0, -100.0)), 0.0)], TONE, FCLK, BAND)
    assert result.harmonic_gap_dbc < -120


def test_gap_refuses_orders_that_the_fits_lack():
    plain = harmonics.fit(record(), TONE, FCLK)
    for orders in ((), (1,), (6,)):
        with pytest.raises(ValueError):
            harmonics.largest_gap_dbc(plain, plain, orders)
