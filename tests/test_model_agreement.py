import json

from moodsm import harmonics, measure, model

# A harmonics bench run at tt: the model's parameters from its block runs and the transistors'
# codes for the same stimulus (tools/record_harmonics_case.py). This runs the model binary that
# `make model` builds.
CASE = model.ROOT / "tests/cases/harmonics_tt.json"
NTF_GAP_DB = 2.0             # as the model_noise_shaping row
HARMONIC_GAP_DBC = -85.0     # as the model_harmonics row


def test_model_follows_the_recorded_transistor_run(tmp_path):
    case = json.loads(CASE.read_text())
    params = case["params"]
    record, _ = model.run(params, tmp_path, "agreement")
    modelled = record.codes[model.RESET_CYCLES + case["settle"]:]
    codes = case["transistor_codes"]
    assert len(modelled) == len(codes) == 1024

    result = harmonics.compare(measure.code_to_fs(codes), measure.code_to_fs(modelled),
                               float(params["u_freq"]), float(params["fclk"]))
    assert result.ntf_gap_db <= NTF_GAP_DB, (
        f"the model's noise shaping parts from the recorded transistor run by {result.ntf_gap_db:.2f} dB")
    assert result.harmonic_gap_dbc <= HARMONIC_GAP_DBC, (
        f"the model's harmonics part from the recorded transistor run by {result.harmonic_gap_dbc:.2f} dBc")
