import importlib.util
import math
import pathlib

import numpy as np
import pytest

from moodsm import spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TONE = spectrum.coherent_tone(20e3, 16e6, 65536)     # bin 83, so HD2 to HD6 lie in the band


# WORST OVER SAMPLES
@pytest.mark.parametrize("first, second", [(81.2, 84.9), (84.9, 81.2)])
def test_worst_takes_the_lowest_for_min(first, second):
    samples = {1: {"sndr_db": first}, 2: {"sndr_db": second}, 3: {"sndr_db": 83.0}}
    assert bench.worst(samples, "sndr_db", min) == 81.2


@pytest.mark.parametrize("first, second", [(-83.6, -91.0), (-91.0, -83.6)])
def test_worst_takes_the_highest_for_max(first, second):
    samples = {1: {"hd_max_dbc": first}, 2: {"hd_max_dbc": -95.0}, 3: {"hd_max_dbc": second}}
    assert bench.worst(samples, "hd_max_dbc", max) == -83.6


@pytest.mark.parametrize("samples", [
    {},
    {1: {"sndr_db": 84.0}, 2: {"sfdr_dbc": 95.0}},
    {1: {"sndr_db": 84.0}, 2: {"sndr_db": math.nan}},
])
def test_worst_refuses_a_missing_figure(samples):
    with pytest.raises(ValueError):
        bench.worst(samples, "sndr_db", min)


# IN-BAND HARMONICS
def _tone_with(harmonics):
    """A tone of amplitude 0.5 on TONE's bin, with each harmonic at its level in dBc."""
    n = np.arange(TONE.points)
    phase = 2 * np.pi * TONE.bin * n / TONE.points
    levels = 0.5 * np.sin(phase)
    for order, dbc in harmonics.items():
        levels += 0.5 * 10 ** (dbc / 20) * np.sin(order * phase + 0.3)
    return levels


@pytest.mark.parametrize("harmonics, expected", [
    ({2: -80.0, 3: -90.0}, -80.0),
    ({2: -90.0, 3: -80.0}, -80.0),
    ({3: -95.0, 6: -86.0}, -86.0),
])
def test_largest_harmonic_known_answer(harmonics, expected):
    assert bench.largest_harmonic(_tone_with(harmonics), TONE) == pytest.approx(expected, abs=0.05)


def test_largest_harmonic_leaves_out_harmonics_above_the_band():
    # the seventh harmonic of bin 83 lies at 142 kHz
    assert bench.largest_harmonic(_tone_with({3: -95.0, 7: -60.0}), TONE) == pytest.approx(-95.0, abs=0.05)


def test_largest_harmonic_refuses_a_tone_with_no_harmonic_in_band():
    high = spectrum.coherent_tone(70e3, 16e6, 65536)
    with pytest.raises(ValueError):
        bench.largest_harmonic(_tone_with({}), high)


@pytest.mark.parametrize("levels", [np.zeros(1000), np.full(TONE.points, math.nan)])
def test_largest_harmonic_refuses_a_garbled_record(levels):
    with pytest.raises(ValueError):
        bench.largest_harmonic(levels, TONE)
