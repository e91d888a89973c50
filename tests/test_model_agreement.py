import pytest

from moodsm import agreement

# The model held to the recorded runs of `make harmonics-corners` and `make harmonics-variant`
# (tests/cases/harmonics_*.json, tools/record_harmonics_case.py). This runs the model binary that
# `make model` builds. Whether the runs are of the circuit that CI signs off is checked after
# signoff run, by tools/harmonics_cases.py.

# Listed on signoff/pending (harmonics-tt-inverted-half): at tt the recorded inverted half parts
# from a sine for about 140 cycles, and the fit reads HD2 -50.1 dBc. A rerun of that stretch with a
# tighter solver shows no such part, so the recorded tt case holds the default solver's error.
HARMONIC_MISSES = {"tt"}


def listed(corners, misses):
    return [pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason="listed on signoff/pending"))
            if corner in misses else corner for corner in corners]


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    return {corner: agreement.compare(agreement.load(agreement.case_path(corner)), folder)
            for corner in agreement.CORNERS}


@pytest.mark.parametrize("corner", listed(agreement.CORNERS, HARMONIC_MISSES))
def test_transistor_harmonics_are_under_the_limit(comparisons, corner):
    hd2, hd3 = comparisons[corner].fits[0].dbc[:2]
    assert max(hd2, hd3) <= agreement.HARMONIC_DBC


@pytest.mark.parametrize("corner", listed(agreement.CORNERS, HARMONIC_MISSES))
def test_model_harmonics_follow_the_recorded_transistor_run(comparisons, corner):
    gap = comparisons[corner].harmonic_gap_dbc
    assert gap <= agreement.HARMONIC_GAP_DBC, (
        f"the model's harmonics part from the recorded transistor run by {gap:.2f} dBc at {corner}")


@pytest.mark.parametrize("corner", agreement.CORNERS)
def test_model_noise_shaping_follows_the_recorded_transistor_run(comparisons, corner):
    gap = comparisons[corner].ntf_gap_db
    assert gap <= agreement.NTF_GAP_DB, (
        f"the model's noise shaping parts from the recorded transistor run by {gap:.2f} dB at {corner}")


# The variant's DAC cell has unequal edges on purpose, so its harmonics are held to no limit; only
# the model's complex harmonic gap to it is.
def test_model_harmonics_follow_the_recorded_variant_run(tmp_path):
    path = agreement.variant_case_path()
    if not path.is_file():
        pytest.fail(f"no recorded variant case: {path.name} is missing (make harmonics-variant)", pytrace=False)
    case = agreement.load_variant()
    gap = agreement.compare(case, tmp_path).harmonic_gap_dbc
    assert gap <= agreement.HARMONIC_GAP_DBC, (
        f"the model's harmonics part from the recorded variant run by {gap:.2f} dBc ({case['variant']})")
