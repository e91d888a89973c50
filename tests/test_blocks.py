import math
import re

import numpy as np
import pytest

from moodsm import blocks


# UNIT RESISTANCES
def test_unit_resistances_known_answer():
    positive = np.array([252e3, 250e3, 254e3, 252e3, 252e3, 251e3, 253e3])
    negative = np.array([251e3, 252e3, 253e3, 252e3, 250e3, 252e3, 252e3])
    switches = [100.0, 140.0, 120.0]
    expected = 2 / (1 / (positive + 120) + 1 / (negative + 120))
    assert blocks.unit_resistances(positive, negative, switches) == pytest.approx(expected, rel=1e-12)


def test_unit_resistances_take_the_conductance_mean():
    # 100 and 300 kOhm a side conduct as 150 kOhm twice
    found = blocks.unit_resistances([100e3] * 7, [300e3] * 7, [0.0])
    assert found == pytest.approx(np.full(7, 150e3))


@pytest.mark.parametrize("positive, switches", [
    ([252e3] * 6, [100.0]),
    ([252e3] * 6 + [-1.0], [100.0]),
    ([252e3] * 6 + [math.nan], [100.0]),
    ([252e3] * 7, []),
    ([252e3] * 7, [-5.0]),
])
def test_unit_resistances_refuse_bad_values(positive, switches):
    with pytest.raises(ValueError):
        blocks.unit_resistances(positive, [252e3] * 7, switches)


# CAPACITOR BRANCH
def _branch_voltages(r_in, r_units, capacitance, series, gain, frequency):
    """Node voltages of an integrator with a finite-gain op-amp (x = gain vg) for u = 1."""
    s = 2j * np.pi * frequency
    z = series + 1 / (s * capacitance)
    conductance = np.sum(1 / np.asarray(r_units))
    # (1 - vg)/r_in - vg G = (x + vg)/z with x = gain vg
    vg = (1 / r_in) / (1 / r_in + conductance + (gain + 1) / z)
    return 1.0 + 0j, vg, gain * vg


@pytest.mark.parametrize("series", [0.0, 11.1e3])
def test_series_branch_known_answer(series):
    units = [355e3] * 7
    u, vg, x = _branch_voltages(17.2e3, units, 4e-12, series, 40 - 3j, 1e6)
    capacitance, resistance = blocks.series_branch(u, vg, x, 17.2e3, units, 1e6)
    assert capacitance == pytest.approx(4e-12, rel=1e-9)
    assert resistance == pytest.approx(series, abs=1e-6)


def test_series_branch_refuses_an_inductive_branch():
    with pytest.raises(ValueError):
        blocks.series_branch(1.0, 0.0, 1j * 0.5, 36e3, [252e3] * 7, 1e6)


# OP-AMP GAIN
def test_opamp_gain_single_pole():
    dc_gain, pole = 3e4, 1.5e3
    gain = lambda f: dc_gain / (1 + 1j * f / pole)  # noqa: E731
    found_gain, bandwidth = blocks.opamp_gain(gain(10.0), gain(1e6), 1e6)
    assert found_gain == pytest.approx(abs(gain(10.0)), rel=1e-12)
    assert bandwidth == pytest.approx(dc_gain * pole, rel=1e-3)


@pytest.mark.parametrize("low, high", [(100, 200), (1000, 0.5), (math.nan, 10)])
def test_opamp_gain_refuses_a_gain_that_does_not_fall(low, high):
    with pytest.raises(ValueError):
        blocks.opamp_gain(low, high, 1e6)


# SWING
def _ramps(high, low, slope=2e5):
    """An integrator stepped up at 1 us and down at 8 us, saturating at +high and -low."""
    time = np.linspace(0, 20e-6, 801)
    x = np.zeros_like(time)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        direction = 0.0 if time[index] < 1e-6 else (1.0 if time[index] < blocks.SWING_REVERSE else -1.0)
        x[index] = np.clip(x[index - 1] + direction * slope * step, -low, high)
    return time, x


@pytest.mark.parametrize("high, low", [(0.73, 0.9), (0.9, 0.73)])
def test_swing_takes_the_smaller_side(high, low):
    time, x = _ramps(high, low)
    assert blocks.swing(time, x) == pytest.approx(0.73, abs=0.006)


def test_swing_refuses_a_ramp_that_never_saturates():
    time, x = _ramps(10.0, 10.0)
    with pytest.raises(ValueError):
        blocks.swing(time, x)


@pytest.mark.parametrize("time, x", [
    (np.linspace(0, 20e-6, 10), np.zeros(10)),
    (np.linspace(0, 20e-6, 100), np.zeros(99)),
    (np.linspace(0, 20e-6, 100), np.full(100, math.nan)),
    (np.linspace(0, 20e-6, 100), np.zeros(100)),
])
def test_swing_refuses_garbled_runs(time, x):
    with pytest.raises(ValueError):
        blocks.swing(time, x)


# DECKS
def test_loop_deck_reads_every_unit():
    deck = blocks.loop_deck("header.spice", "cells.spice")
    for dac in (1, 2):
        for unit in range(7):
            assert f"vm{dac}p{unit} s{dac}p{unit} d{dac}p{unit} 0" in deck
            assert f"print ru{dac}n{unit}" in deck
    switches = [line.split()[1] for line in deck.splitlines() if line.startswith("xdac")]
    assert switches.count("sel_high") == 8 and switches.count("sel_low") == 6


def test_threshold_deck_has_seven_comparators():
    deck = blocks.threshold_deck("header.spice", "cells.spice")
    assert sum(line.startswith("xcomp") for line in deck.splitlines()) == 7


# EDGE CHARGE
def _dac_log(dac1, dac2, delay_ns=0.97):
    lines = [f"edge1_{unit}_ac = {value}" for unit, value in enumerate(dac1)]
    lines += [f"edge2_{unit}_ac = {value}" for unit, value in enumerate(dac2)]
    return "\n".join(lines + [f"dac_delay_ns = {delay_ns}"]) + "\n"


def test_edge_charges_known_answer():
    found = blocks.edge_charges(_dac_log([1, -2, 3, -4, 5, -6, 70], [10, 20, 30, 40, 50, 60, 70.5]))
    assert [found[f"isi1_{unit}"] for unit in range(7)] == pytest.approx([-1e-18, 2e-18, -3e-18, 4e-18, -5e-18,
                                                                            6e-18, -70e-18])
    assert found["isi2"] == pytest.approx(-40.07e-18, rel=1e-3)
    assert found["dac_delay"] == pytest.approx(0.97e-9)


def test_edge_charges_take_dac2_as_the_mean_of_its_units():
    found = blocks.edge_charges(_dac_log([0] * 7, [7, 0, 0, 0, 0, 0, 0]))
    assert found["isi2"] == pytest.approx(-1e-18)


def test_edge_charges_refuse_a_missing_unit():
    text = _dac_log([1] * 7, [1] * 7).replace("edge1_3_ac = 1\n", "")
    with pytest.raises(SystemExit):
        blocks.edge_charges(text)


@pytest.mark.parametrize("delay", [0.0, -1.0, 40.0, float("nan")])
def test_edge_charges_refuse_a_delay_outside_half_a_period(delay):
    with pytest.raises(ValueError):
        blocks.edge_charges(_dac_log([1] * 7, [1] * 7, delay))


def test_dac_deck_holds_the_block_run_header_and_cells():
    lines = blocks.dac_deck("header.spice", "cells.spice").splitlines()
    assert lines[0].startswith("moodsm dac_edge bench")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    for dac in (1, 2):
        for unit in range(blocks.UNITS):
            assert f"xswitch{dac}_{unit} sel{dac} ckd ckm op{dac}_{unit} on{dac}_{unit}" in "\n".join(lines)


def test_dac_deck_dac2_units_are_int2s():
    schematic = (blocks.run.ROOT / "cells/int2.sch").read_text()
    sizes = set(re.findall(r"name=RD[PN]\d\nW=([0-9.]+)\nL=([0-9.]+)", schematic))
    deck = blocks.DAC_DECK.read_text()
    assert len(sizes) == 1
    width, length = sizes.pop()
    assert deck.count(f"sky130_fd_pr__res_high_po W={width} L={length}") == 2 * blocks.UNITS


def test_loop_deck_holds_every_latch_in_its_code():
    deck = blocks.loop_deck("header.spice", "cells.spice")
    for dac in (1, 2):
        for unit in range(blocks.UNITS):
            level, other = ("vdd_static", "vss") if unit < blocks.STATIC_CODE else ("vss", "vdd_static")
            assert f"rhold_xdac{dac}_{unit}_q xdac{dac}_{unit}.q {level} 1k" in deck
            assert f"rhold_xdac{dac}_{unit}_qb xdac{dac}_{unit}.qb {other} 1k" in deck
            assert f"let state{dac}_{unit} = v(xdac{dac}_{unit}.q)/vdd" in deck


def test_operating_point_deck_stops_after_op():
    deck = blocks.loop_deck("header.spice", "cells.spice", dynamic=False)
    commands = [line.split()[0] for line in deck.split(".control", 1)[1].splitlines() if line.strip()]
    assert "op" in commands
    assert not {"ac", "noise", "tran", "wrdata"} & set(commands)
    assert "print ru1p6" in deck and "print vg2" in deck


# MISMATCH SAMPLES
CORNER_HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
"""


def test_sample_header_known_answer():
    expected = """* tt
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=7 reltol=1e-4
.temp 27
.param vdd=1.8
"""
    assert blocks.sample_header(CORNER_HEADER, 7) == expected


def test_sample_header_gives_each_seed_its_own_draw():
    first, second = blocks.sample_header(CORNER_HEADER, 3), blocks.sample_header(CORNER_HEADER, 10)
    assert ".option seed=3 " in first and ".option seed=10 " in second


@pytest.mark.parametrize("text", [
    CORNER_HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    CORNER_HEADER.replace(".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n"),
    CORNER_HEADER + ".param MC_MM_SWITCH=0\n",
    CORNER_HEADER + ".option seed=2\n",
    CORNER_HEADER.replace("seed=1 ", "seed=1 seed=2 "),
    CORNER_HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH={x}"),
    CORNER_HEADER.replace("seed=1", "seed=x"),
])
def test_sample_header_refuses_a_header_it_cannot_rewrite(text):
    with pytest.raises(ValueError):
        blocks.sample_header(text, 2)


@pytest.mark.parametrize("seed", [0, -1, 2.0, True])
def test_sample_header_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        blocks.sample_header(CORNER_HEADER, seed)


def _nominal():
    names = ["fclk", "noise_vrms", "c1", "c2", "rz", "a1", "a2", "gbw1", "gbw2", "swing1", "swing2",
             *blocks.SAMPLE_PARAMETERS]
    return {name: float(index + 1) for index, name in enumerate(names)}


def test_merge_sample_moves_only_the_sample_parameters():
    nominal = _nominal()
    sample = {name: -nominal[name] for name in blocks.SAMPLE_PARAMETERS}
    merged = blocks.merge_sample(nominal, sample)
    assert list(merged) == list(nominal)
    for name, value in merged.items():
        assert value == (-nominal[name] if name in blocks.SAMPLE_PARAMETERS else nominal[name])
    assert nominal == _nominal()


def test_sample_parameters_are_the_mismatched_ones():
    expected = {"rin", "r2", "vos1", "vos2", "isi2", "dac_delay"}
    expected |= {f"{group}_{unit}" for group in ("ru1", "ru2", "thr", "isi1") for unit in range(7)}
    assert set(blocks.SAMPLE_PARAMETERS) == expected
    assert len(blocks.SAMPLE_PARAMETERS) == len(expected)


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_merge_sample_refuses_a_garbled_sample(change):
    nominal = _nominal()
    sample = {name: 1.0 for name in blocks.SAMPLE_PARAMETERS}
    if change == "missing":
        del sample["thr_3"]
    elif change == "extra":
        sample["c1"] = 1.0
    else:
        sample["isi1_4"] = math.nan
    with pytest.raises(ValueError):
        blocks.merge_sample(nominal, sample)


def test_merge_sample_refuses_nominal_parameters_without_a_sample_parameter():
    nominal = _nominal()
    del nominal["vos2"]
    with pytest.raises(ValueError):
        blocks.merge_sample(nominal, {name: 1.0 for name in blocks.SAMPLE_PARAMETERS})
