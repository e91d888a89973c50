import numpy as np
import pytest

from moodsm import measure, model


def test_params_round_trip(tmp_path):
    params = {"fclk": 16e6, "cycles": 65600, "rotate": 1, "rin": 36000.016417, "thr_3": 1.171875e-4}
    path = tmp_path / "run.params"
    model.write_params(params, path)
    text = model.read_params(path)
    assert list(text) == list(params)
    assert {name: float(value) for name, value in text.items()} == params
    assert text["cycles"] == "65600"


def test_read_params_skips_comments_and_blank_lines(tmp_path):
    path = tmp_path / "run.params"
    path.write_text("# RUN\nfclk 16e6   # clock\n\ncycles 64\n")
    assert model.read_params(path) == {"fclk": "16e6", "cycles": "64"}


@pytest.mark.parametrize("text", ["fclk\n", "fclk 16e6 extra\n"])
def test_read_params_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "run.params"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_params(path)


def test_read_params_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_params(tmp_path / "none.params")


# INTER-SYMBOL CHARGE
# These run the model binary that `make model` builds.
NOMINAL = model.ROOT / "tests/cases/model_nominal.params"
SETTLE, PERIOD = 200, 1 / 16e6


def _dc_run(tmp_path, name, **changes):
    params = dict(model.read_params(NOMINAL), cycles=20000, u_amp=0, u_dc=0.13, **changes)
    record, _ = model.run(params, tmp_path, name)
    return record.codes[SETTLE:], record.x1[SETTLE:]


def _dac1_charges(charges):
    return {f"isi1_{unit}": charge for unit, charge in enumerate(charges)}


def test_dac1_edge_charge_acts_as_an_input(tmp_path):
    # the rotated DAC toggles min(k[n-1] + k[n], 14 - k[n-1] - k[n]) units a cycle
    charge, rin = 1e-15, 36e3
    codes, _ = _dc_run(tmp_path, "plain")
    shifted, _ = _dc_run(tmp_path, "isi1", **_dac1_charges([charge] * 7))
    toggles = np.minimum(shifted[1:] + shifted[:-1], 14 - shifted[1:] - shifted[:-1]).mean()
    expected = charge * rin * toggles / PERIOD
    assert measure.plain_mean(shifted) - measure.plain_mean(codes) == pytest.approx(expected, rel=0.05)


def test_dac1_edge_charge_follows_each_unit(tmp_path):
    # rotation toggles every unit equally often, so the charge of one unit counts a seventh
    codes, _ = _dc_run(tmp_path, "plain")
    spread, _ = _dc_run(tmp_path, "spread", **_dac1_charges([1e-15] * 7))
    single, _ = _dc_run(tmp_path, "single", **_dac1_charges([7e-15, 0, 0, 0, 0, 0, 0]))
    shift = measure.plain_mean(spread) - measure.plain_mean(codes)
    assert measure.plain_mean(single) - measure.plain_mean(codes) == pytest.approx(shift, rel=0.1)


def test_dac2_edge_charge_moves_int1(tmp_path):
    # int2 balances the charge with int1's output through R2; the thermometer DAC toggles |k[n] - k[n-1]|
    charge, r2 = 1e-15, 17.2e3
    _, x1 = _dc_run(tmp_path, "plain")
    codes, shifted = _dc_run(tmp_path, "isi2", isi2=charge)
    expected = -charge * r2 * np.abs(np.diff(codes)).mean() / PERIOD
    assert shifted.mean() - x1.mean() == pytest.approx(expected, rel=0.05)
