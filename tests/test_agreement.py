import json

import pytest

from moodsm import agreement

CELLS = """* The cells of bench sine
.subckt b x y
R1 x y 1k
.ends b
* a comment
.subckt a x y
C1 x y 1p
.ends a
"""


def test_netlist_text_drops_comments_and_orders_subcircuits():
    reordered = "* The cells of bench dc\n\n.subckt a x y\nC1 x y 1p\n.ends a\n.subckt b x y\nR1 x y 1k\n.ends b\n"
    assert agreement.netlist_text(CELLS) == agreement.netlist_text(reordered)


def test_digest_follows_a_changed_device():
    assert agreement.digest(CELLS, "deck") == agreement.digest(CELLS + "* another title\n", "deck")
    assert agreement.digest(CELLS, "deck") != agreement.digest(CELLS.replace("1k", "2k"), "deck")
    assert agreement.digest(CELLS, "deck") != agreement.digest(CELLS, "tran 2n 1u")


def test_netlist_text_refuses_an_open_subcircuit():
    with pytest.raises(ValueError):
        agreement.netlist_text(".subckt a x y\nC1 x y 1p\n")


@pytest.mark.parametrize("corner", agreement.CORNERS)
def test_recorded_cases_hold_both_halves(corner):
    case = agreement.load(agreement.case_path(corner))
    assert case["corner"] == corner
    assert [len(half["codes"]) for half in case["halves"]] == [576, 576]


def test_load_refuses_a_case_without_its_digest(tmp_path):
    case = json.loads(agreement.case_path("tt").read_text())
    del case["digest"]
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(ValueError):
        agreement.load(path)
