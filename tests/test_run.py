import pytest

from moodsm import run

HEADER = "* tt sample 1\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.option seed=2\n"


@pytest.mark.parametrize("switch, expected", [("1", True), ("0", False)])
def test_mismatch_reads_the_header(tmp_path, switch, expected):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.format(switch=switch))
    assert run.mismatch(path) is expected


@pytest.mark.parametrize("text", [
    "* tt\n.param MC_PR_SWITCH=0\n",                  # no mismatch switch at all
    HEADER.format(switch="2"),
    HEADER.format(switch="{x}"),
])
def test_mismatch_refuses_a_header_it_cannot_read(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        run.mismatch(path)


def test_mismatch_refuses_a_missing_header(tmp_path):
    with pytest.raises(OSError):
        run.mismatch(tmp_path / "none.spice")
