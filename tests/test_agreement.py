import json
import math
import pathlib
import runpy
import shutil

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


def test_netlist_text_of_a_cell_as_xschem_and_as_signoff_write_it():
    xschem = ("** sch_path: /work/cells/b.sch\n.subckt b x y\n*.PININFO x:B y:B\n"
              "XM1 x y 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1\n+ nf=1   m=1\n.ends\n")
    signoff = "* b\n.subckt b x y\nXM1 x y 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1\n.ends b\n"
    assert agreement.netlist_text(xschem) == agreement.netlist_text(signoff)
    assert agreement.netlist_text(xschem) != agreement.netlist_text(signoff.replace("w=1", "w=2"))
    assert agreement.netlist_text(xschem) != agreement.netlist_text(signoff.replace("nf=1 m=1", "nf=1"))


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


# DIGEST
BENCH = runpy.run_path(str(agreement.model.ROOT / "benches/harmonics.py"))
HEADER = """* tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include {kit}/models.spice
.option seed=1 
.temp {temp}
.param vdd=1.8
.param fclk=16000000.0
"""


def kit(folder, threshold="0.5"):
    folder.mkdir(parents=True)
    (folder / "models.spice").write_text('.include "inner/fet.spice"\n.lib "passives.lib" typical\n')
    (folder / "inner").mkdir()
    (folder / "inner/fet.spice").write_text(f".model nch nmos level=1 vto={threshold}\n")
    (folder / "passives.lib").write_text(".lib typical\n.include res.spice\n.endl typical\n"
                                         ".lib slow\n.include gone.spice\n.endl slow\n")
    (folder / "res.spice").write_text(".param rsheet=48\n")
    return folder


def run_folder(folder, models, temp="27", version="ngspice-45", cells=CELLS):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER.format(kit=models, temp=temp))
    (folder / "cells.spice").write_text(cells)
    env = {"fclk": "16000000.0", "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}
    for name, sign in agreement.HALVES:
        BENCH["transistor_deck"](env, folder, BENCH["TONE_BIN"] * 16e6 / BENCH["TONE_POINTS"],
                                 BENCH["SETTLE"] + BENCH["HALF_RECORD"], name, sign)
        (folder / f"{name}.log").write_text(f"Circuit: * moodsm harmonics bench\n******\n** {version}\n"
                                            "** Please get your ngspice manual\n")
    return folder


def changed_parts(first, second):
    return [part for part in agreement.PARTS if first[part] != second[part]]


def test_the_run_and_the_tree_give_one_digest(tmp_path):
    run = run_folder(tmp_path / "run", kit(tmp_path / "kit"))
    recorded = agreement.run_digest(run)
    assert set(recorded) == set(agreement.PARTS)
    assert recorded["version"] == "ngspice-45"
    assert agreement.tree_digest(CELLS, run / "header.spice", "ngspice-45") == recorded


@pytest.mark.parametrize("change, part", [
    (dict(threshold="0.45"), "kit files"),
    (dict(temp="-40"), "header"),
    (dict(version="ngspice-44"), "version"),
    (dict(cells=CELLS.replace("1k", "2k")), "cells"),
])
def test_digest_follows_a_change(tmp_path, change, part):
    change = dict(change)
    threshold = change.pop("threshold", "0.5")
    plain = agreement.run_digest(run_folder(tmp_path / "plain", kit(tmp_path / "kit")))
    changed = agreement.run_digest(run_folder(tmp_path / "changed", kit(tmp_path / "other_kit", threshold), **change))
    assert changed_parts(plain, changed) == [part]


def test_digest_ignores_titles_and_the_order_of_cells(tmp_path):
    models = kit(tmp_path / "kit")
    plain = agreement.run_digest(run_folder(tmp_path / "plain", models))
    reordered = "* The cells of bench dc\n\n.subckt a x y\nC1 x y 1p\n.ends a\n.subckt b x y\nR1 x y 1k\n.ends b\n"
    assert agreement.run_digest(run_folder(tmp_path / "reordered", models, cells=reordered)) == plain


def test_digest_follows_the_decks_and_the_modulator(tmp_path):
    run = run_folder(tmp_path / "run", kit(tmp_path / "kit"))
    plain = agreement.run_digest(run)
    deck = run / "half_inverted.sp"
    deck.write_text(deck.read_text().replace("tran 2n", "tran 1n"))
    assert changed_parts(plain, agreement.run_digest(run)) == ["decks"]
    modulator = run / "moodsm.spice"
    modulator.write_text(modulator.read_text().replace("delay=0.1n", "delay=0.2n"))
    assert changed_parts(plain, agreement.run_digest(run)) == ["modulator", "decks"]


def test_digest_ignores_where_the_run_and_the_kit_lie(tmp_path):
    run = run_folder(tmp_path / "run", kit(tmp_path / "kit"))
    plain = agreement.run_digest(run)
    moved = shutil.move(run, tmp_path / "elsewhere/run")
    assert agreement.run_digest(moved) == plain
    shutil.move(tmp_path / "kit", tmp_path / "kits/sky")
    header = pathlib.Path(moved) / "header.spice"
    header.write_text(header.read_text().replace(str(tmp_path / "kit"), str(tmp_path / "kits/sky")))
    assert agreement.run_digest(moved) == plain


def test_digest_reads_only_the_section_that_a_library_line_names(tmp_path):
    run = run_folder(tmp_path / "run", kit(tmp_path / "kit"))
    hashes = agreement.kit_files(run / "header.spice")
    # models.spice, inner/fet.spice, passives.lib's section and res.spice; gone.spice is in another section
    assert len(hashes) == 4
    assert hashes[2].endswith(" typical")


@pytest.mark.parametrize("spoil", [
    lambda run: (run / "half_plain.log").unlink(),
    lambda run: (run / "half_plain.log").write_text("Circuit: * moodsm harmonics bench\n"),
    lambda run: (run / "half_inverted.log").write_text("** ngspice-44\n"),
    lambda run: (run / "dwa.sv").unlink(),
    lambda run: (run / "cells.spice").unlink(),
    lambda run: (run / "half_plain.sp").write_text((run / "half_plain.sp").read_text() + ".include /opt/more.spice\n"),
    lambda run: (run / "rig.spice").write_text((run / "rig.spice").read_text() + '.include "sources.spice"\n'),
    lambda run: (run / "cells.spice").write_text('.include "/opt/cells/given.spice"\n' + CELLS),
    lambda run: (run / "header.spice").write_text(".temp 27\n"),
    lambda run: (run / "header.spice").write_text(".include /nonexistent/models.spice\n.temp 27\n"),
    lambda run: (run / "header.spice").write_text('.lib "/nonexistent/passives.lib" typical\n'),
], ids=["no log", "no version", "two versions", "no logic", "no cells", "another include", "rig include",
        "cells include", "no kit", "missing kit file",
        "missing library"])
def test_digest_refuses_an_incomplete_run(tmp_path, spoil):
    run = run_folder(tmp_path / "run", kit(tmp_path / "kit"))
    spoil(run)
    with pytest.raises(ValueError):
        agreement.run_digest(run)


def test_a_missing_section_is_refused(tmp_path):
    models = kit(tmp_path / "kit")
    (models / "models.spice").write_text('.lib "passives.lib" fast\n')
    with pytest.raises(ValueError):
        agreement.run_digest(run_folder(tmp_path / "run", models))


def test_a_digest_of_the_older_form_differs_in_every_part(tmp_path):
    current = agreement.run_digest(run_folder(tmp_path / "run", kit(tmp_path / "kit")))
    assert agreement.differing_parts("61f60b4544a7fce0", current) == list(agreement.PARTS)
    assert agreement.differing_parts(dict(current), current) == []
    assert agreement.differing_parts({**current, "version": "ngspice-44"}, current) == ["version"]


# VARIANTS
def test_swap_cells_puts_the_patched_cell_in_place_of_the_plain_one():
    plain = {"b": ".subckt b x y\nR1 x y 1k\n.ends b\n", "a": ".subckt a x y\nC1 x y 1p\n.ends a\n"}
    patched = {**plain, "b": "** sch_path: /tmp/copy/cells/b.sch\n.subckt b x y\nR1 x y 2k\n.ends b\n"}
    swapped = agreement.swap_cells(CELLS, plain, patched)
    assert agreement.netlist_text(swapped) == agreement.netlist_text(CELLS.replace("1k", "2k"))
    assert agreement.netlist_text(agreement.swap_cells(CELLS, plain, plain)) == agreement.netlist_text(CELLS)


def test_swap_cells_refuses_a_cell_that_the_cells_file_holds_otherwise():
    # as a cell simulated from its extracted layout
    plain = {"b": ".subckt b x y\nR1 x y 1.1k\n.ends b\n"}
    with pytest.raises(ValueError):
        agreement.swap_cells(CELLS, plain, {"b": ".subckt b x y\nR1 x y 2k\n.ends b\n"})


BODY = "--- a/{path}\n+++ b/{path}\n@@ -1 +1 @@\n-W=1\n+W=2\n"


@pytest.mark.parametrize("text, good", [
    ("Deliberate cell variant for a recorded case.\n\n" + BODY.format(path="cells/dacsw.sch"), True),
    ("A wider switch.\n\n" + BODY.format(path="cells/dacsw.sch"), False),
    ("Deliberate cell variant for a recorded case.\n\n" + BODY.format(path="netlist/moodsm.spice"), False),
    ("Deliberate cell variant for a recorded case.\n\n" + BODY.format(path="layout/int1.tcl"), False),
    ("Deliberate cell variant for a recorded case.\n", False),
])
def test_variant_patch_checks(tmp_path, text, good):
    (tmp_path / "variant.patch").write_text(text)
    if good:
        assert agreement.variant_patch(tmp_path / "variant.patch", tmp_path) == tmp_path / "variant.patch"
    else:
        with pytest.raises(ValueError):
            agreement.variant_patch(tmp_path / "variant.patch", tmp_path)


def test_variant_patch_must_lie_in_the_cases(tmp_path):
    (tmp_path / "variant.patch").write_text("Deliberate cell variant.\n\n" + BODY.format(path="cells/dacsw.sch"))
    with pytest.raises(ValueError):
        agreement.variant_patch(tmp_path / "variant.patch")


def test_the_committed_variant_patches_pass_their_checks():
    for patch in agreement.CASES.glob("*.patch"):
        agreement.variant_patch(patch)


# EDGE CHARGE
def edge_charge_case(folder, charge):
    """The tt case with every DAC1 unit's edge charge set, its codes made by the model itself."""
    case = agreement.load(agreement.case_path("tt"))
    params = {**case["params"], **{f"isi1_{unit}": charge for unit in range(agreement.blocks.UNITS)}}
    halves = []
    for half in case["halves"]:
        record, _ = agreement.model.run({**params, "u_amp": half["sign"] * abs(float(params["u_amp"]))}, folder,
                                        f"edge_{half['name']}")
        codes = record.codes[agreement.model.RESET_CYCLES + case["settle"]:]
        halves.append({**half, "codes": [int(code) for code in codes]})
    return {**case, "params": params, "halves": halves}


def test_the_gap_sees_the_sign_of_the_edge_charge(tmp_path):
    # 7.0e-17 C an edge is what the DAC switch deck read before the switch was mended
    plus = edge_charge_case(tmp_path, 7.0e-17)
    same = agreement.compare(plus, tmp_path)
    assert same.harmonic_gap_dbc == -math.inf
    swapped = agreement.compare({**plus, "params": {**plus["params"], **{key: -7.0e-17 for key in plus["params"]
                                                                         if key.startswith("isi1_")}}}, tmp_path)
    none = agreement.compare({**plus, "params": {**plus["params"], **{key: 0.0 for key in plus["params"]
                                                                      if key.startswith("isi1_")}}}, tmp_path)
    hd2 = swapped.fits[0].dbc[0]
    assert -84 < hd2 < -72
    # the swapped charge gives HD2 of about the same size, which magnitudes alone would pass
    assert swapped.fits[1].dbc[0] == pytest.approx(hd2, abs=2.0)
    assert swapped.harmonic_gap_dbc == pytest.approx(hd2 + 20 * math.log10(2), abs=2.0)
    assert none.harmonic_gap_dbc == pytest.approx(hd2, abs=2.0)
    assert min(swapped.harmonic_gap_dbc, none.harmonic_gap_dbc) > agreement.HARMONIC_GAP_DBC
