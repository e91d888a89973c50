import json

from moodsm import blocks, harmonics, measure, model

# A harmonics bench run at tt: the model's parameters from its block runs and the transistors'
# codes of both halves, the tone plain and inverted (tools/record_harmonics_case.py). This runs
# the model binary that `make model` builds.
CASE = model.ROOT / "tests/cases/harmonics_tt.json"
NTF_GAP_DB = 2.0             # as the model_noise_shaping row
HARMONIC_GAP_DBC = -85.0     # as the model_harmonics row
HALF_RECORD = 576            # as benches/harmonics.py


def test_model_follows_the_recorded_transistor_run(tmp_path):
    case = json.loads(CASE.read_text())
    params = case["params"]
    frequency, fclk = float(params["u_freq"]), float(params["fclk"])
    measured, modelled = [], []
    for half in case["halves"]:
        start = 0.0 if half["sign"] > 0 else fclk / frequency / 2
        record, _ = model.run({**params, "u_amp": half["sign"] * float(params["u_amp"])}, tmp_path, half["name"])
        codes = record.codes[model.RESET_CYCLES + case["settle"]:]
        assert len(codes) == len(half["codes"]) == HALF_RECORD
        measured.append(harmonics.Segment(measure.code_to_fs(half["codes"]), start))
        modelled.append(harmonics.Segment(measure.code_to_fs(codes), start))

    result = harmonics.compare(measured, modelled, frequency, fclk, blocks.BAND)
    assert result.ntf_gap_db <= NTF_GAP_DB, (
        f"the model's noise shaping parts from the recorded transistor run by {result.ntf_gap_db:.2f} dB")
    assert result.harmonic_gap_dbc <= HARMONIC_GAP_DBC, (
        f"the model's harmonics part from the recorded transistor run by {result.harmonic_gap_dbc:.2f} dBc")
