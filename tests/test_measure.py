import json
import math
import pathlib

import numpy as np
import pytest

from moodsm import measure

CASES = pathlib.Path(__file__).parent / "cases"


# PLAIN MEAN
def test_plain_mean_known_levels():
    assert measure.plain_mean([7, 7]) == pytest.approx(1.0)
    assert measure.plain_mean([0]) == pytest.approx(-1.0)
    assert measure.plain_mean([4, 4, 4]) == pytest.approx(1 / 7)
    assert measure.plain_mean([4, 3]) == pytest.approx(0.0)
    assert measure.plain_mean([5, 5]) == pytest.approx(3 / 7)


@pytest.mark.parametrize("codes", [[], [8], [-1], [2.5], [float("nan")], ["4"], [[4, 4]]])
def test_plain_mean_rejects_garbled_codes(codes):
    with pytest.raises(ValueError):
        measure.plain_mean(codes)


# CHARGE-BALANCED MEAN (R5)
def test_charge_balanced_mean_recovers_inputs_where_plain_means_differ():
    cases = json.loads((CASES / "r5_streams.json").read_text())["cases"]
    plain = [measure.plain_mean(case["codes"]) for case in cases]
    balanced = [
        measure.charge_balanced_mean(case["codes"], case["code_before"], case["x1_first"], case["x1_last"], case["k1"])
        for case in cases
    ]
    inputs = [case["dcin"] for case in cases]
    assert abs(inputs[1] - inputs[0]) == pytest.approx(2e-4)
    assert abs(plain[1] - plain[0]) >= 0.0066
    for mean, dcin in zip(balanced, inputs):
        assert abs(mean - dcin) < 1e-4
    assert abs((balanced[1] - balanced[0]) - (inputs[1] - inputs[0])) < 1e-4


def test_charge_balanced_mean_signs_and_half_period():
    k1, count = 0.227, 4
    codes = [4] * count
    rising = measure.charge_balanced_mean(codes, 4, 0.0, 0.1 * count * k1, k1)
    falling = measure.charge_balanced_mean(codes, 4, 0.1 * count * k1, 0.0, k1)
    assert rising == pytest.approx(1 / 7 + 0.1)
    assert falling == pytest.approx(1 / 7 - 0.1)
    # the code before the window covers its first half period
    assert measure.charge_balanced_mean([0] * count, 7, 0.0, 0.0, k1) == pytest.approx(-1 + 2 / (2 * count))
    assert measure.charge_balanced_mean([7] * count, 0, 0.0, 0.0, k1) == pytest.approx(1 - 2 / (2 * count))


@pytest.mark.parametrize("arguments", [
    ([4, 4], 9, 0.0, 0.0, 0.227),
    ([4, 4], 4, float("nan"), 0.0, 0.227),
    ([4, 4], 4, 0.0, None, 0.227),
    ([4, 4], 4, 0.0, 0.0, 0.0),
    ([], 4, 0.0, 0.0, 0.227),
])
def test_charge_balanced_mean_rejects_garbled_input(arguments):
    with pytest.raises((ValueError, TypeError)):
        measure.charge_balanced_mean(*arguments)


# CODE ERROR
def test_code_error_pct_both_directions():
    assert measure.code_error_pct(0.505, 0.5) == pytest.approx(0.5)
    assert measure.code_error_pct(-0.49, -0.5) == pytest.approx(1.0)
    assert measure.code_error_pct(0.5, 0.505) == pytest.approx(0.5)


# SINE FIT
def test_sine_fit_known_answer():
    step = 1 / 128
    n = np.arange(256)
    amplitude, phase, offset = 10 ** (-3 / 20), 0.7, -0.02
    values = amplitude * np.cos(2 * np.pi * step * n + phase) + offset
    fitted = measure.sine_fit(values, step)
    assert fitted[0] == pytest.approx(amplitude, abs=1e-12)
    assert fitted[1] == pytest.approx(phase, abs=1e-9)
    assert fitted[2] == pytest.approx(offset, abs=1e-12)


def test_sine_fit_ignores_shaped_noise_and_wrong_frequency_fails():
    step = 1 / 128
    n = np.arange(256)
    signal = 0.7 * np.sin(2 * np.pi * step * n)
    noise = 0.3 * np.cos(np.pi * n)                  # at half the sample rate
    assert measure.sine_fit(signal + noise, step)[0] == pytest.approx(0.7, abs=1e-9)
    assert measure.sine_fit(signal, 2 * step)[0] < 0.1


@pytest.mark.parametrize("samples, step", [([1.0, 2.0], 0.1), ([0.0] * 8 + [float("inf")], 0.1), ([0.0] * 16, 0.6), ([0.0] * 16, 0.0)])
def test_sine_fit_rejects_garbled_input(samples, step):
    with pytest.raises(ValueError):
        measure.sine_fit(samples, step)


def test_amplitude_error_pct():
    assert measure.amplitude_error_pct(0.70, 0.7079) == pytest.approx(0.79, abs=1e-9)
    assert measure.amplitude_error_pct(0.7158, 0.7079) == pytest.approx(0.79, abs=1e-9)


# PEAK SWING
def test_peak_swing_picks_worst_in_either_order():
    low = [0.45, 0.55, 0.60]
    high = [0.30, 0.50, 0.52]
    assert measure.peak_swing(0.5, low, high) == pytest.approx(0.20)
    assert measure.peak_swing(0.5, high, low) == pytest.approx(0.20)
    assert measure.peak_swing(np.array([0.5, 0.5, 0.4]), [0.5, 0.5, 0.75]) == pytest.approx(0.35)


def test_peak_swing_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.peak_swing(0.5)
    with pytest.raises(ValueError):
        measure.peak_swing(0.5, [])
    with pytest.raises(ValueError):
        measure.peak_swing([0.5, 0.5], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        measure.peak_swing(0.5, [0.1, math.nan])


# K1 FIT
def test_fit_k1_recovers_the_loop_gain():
    for case in json.loads((CASES / "r5_streams.json").read_text())["cases"]:
        assert measure.fit_k1(case["codes"], case["code_before"], case["x1"]) == pytest.approx(case["k1"], rel=1e-9)


def test_fit_k1_scales_and_refuses_a_flat_or_reversed_stream():
    case = json.loads((CASES / "r5_streams.json").read_text())["cases"][0]
    doubled = [2 * value for value in case["x1"]]
    assert measure.fit_k1(case["codes"], case["code_before"], doubled) == pytest.approx(2 * case["k1"], rel=1e-9)
    with pytest.raises(ValueError):
        measure.fit_k1(case["codes"], case["code_before"], [-value for value in case["x1"]])
    with pytest.raises(ValueError):
        measure.fit_k1([4] * 8, 4, [0.1 * i for i in range(9)])
    with pytest.raises(ValueError):
        measure.fit_k1(case["codes"], case["code_before"], case["x1"][:-1])


# OFFSET AND DAC1 GAIN (R7)
@pytest.mark.parametrize("gain, offset, level", [(1.01, 0.5e-3, -1.0), (0.99, -0.5e-3, -1.0), (1.002, 2e-3, 3 / 7)])
def test_offset_and_gain_known_answers(gain, offset, level):
    u = offset + gain * (level + offset)
    found_offset, found_error = measure.offset_and_gain(u, offset, level)
    assert found_offset == pytest.approx(offset, abs=1e-12)
    assert found_error == pytest.approx(gain - 1.0, abs=1e-12)


def test_offset_and_gain_keeps_the_sign_of_a_weak_dac():
    # a DAC1 unit 1 % high in resistance gives 1 % less feedback
    _, error = measure.offset_and_gain(-1.0 / 1.01, 0.0, -1.0)
    assert error == pytest.approx(1 / 1.01 - 1, rel=1e-9)
    assert error < 0


@pytest.mark.parametrize("arguments", [(0.1, 0.0, 0.0), (float("nan"), 0.0, -1.0), (1.0, 0.0, -1.0), (0.5, None, -1.0)])
def test_offset_and_gain_rejects_garbled_input(arguments):
    with pytest.raises((ValueError, TypeError)):
        measure.offset_and_gain(*arguments)


# DECISIONS (L3)
def test_thresholds():
    levels = measure.thresholds()
    assert list(levels * 14) == pytest.approx([-3, -2, -1, 0, 1, 2, 3])


def test_first_difference():
    assert measure.first_difference([3, 4, 5], [3, 4, 5]) is None
    assert measure.first_difference([3, 4, 5, 5], [3, 4, 6, 5]) == 2
    assert measure.first_difference([3, 4, 6, 5], [3, 4, 5, 5]) == 2
    with pytest.raises(ValueError):
        measure.first_difference([3, 4], [3, 4, 5])
    with pytest.raises(ValueError):
        measure.first_difference([3, 9], [3, 4])


def test_decision_errors():
    levels = measure.thresholds()
    # 0.03 calls for code 4 and -0.2 for code 1; the second decision is one code high
    assert measure.decision_errors([0.03, -0.2], [4, 1], levels) == (0, 0.0)
    count, margin = measure.decision_errors([0.03, -0.2], [4, 2], levels)
    assert count == 1 and margin == pytest.approx(abs(-0.2 + 2 / 14))
    # 0.5 calls for code 7, so a 5 needs a shift down past 2 / 14
    count, margin = measure.decision_errors([0.03, -0.2, 0.5], [3, 2, 5], levels)
    assert count == 3 and margin == pytest.approx(0.5 - 2 / 14)
    with pytest.raises(ValueError):
        measure.decision_errors([0.03], [4, 1], levels)
    with pytest.raises(ValueError):
        measure.decision_errors([math.nan], [4], levels)
    with pytest.raises(ValueError):
        measure.decision_errors([0.03], [9], levels)
