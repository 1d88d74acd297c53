"""Cell table, kit netlist ports and LEF areas."""

from pathlib import Path

import pytest

from muster_card import kits
from muster_card.cells import characterise, lef

CASES = Path(__file__).parent / "cases"


def test_lef_size_and_area():
    assert lef.cell_size(CASES / "cells_garbled.lef", "cells_case_good") == (0.46, 2.72)
    assert lef.cell_area(CASES / "cells_garbled.lef", "cells_case_good") == pytest.approx(0.46 * 2.72)


@pytest.mark.parametrize("cell, message", [("cells_case_garbled", "garbled"), ("cells_case_sizeless", "has no SIZE"),
                                           ("cells_case_absent", "no MACRO")])
def test_lef_garbled_or_missing_size_fails(cell, message):
    with pytest.raises(lef.LefError, match=message):
        lef.cell_size(CASES / "cells_garbled.lef", cell)


def test_unknown_kit_cell_and_model_fail():
    with pytest.raises(characterise.CharacteriseError, match="nokit"):
        characterise.cell_table("nokit")
    with pytest.raises(characterise.CharacteriseError, match="not in the sky130 cell table"):
        characterise.cell_of("sky130", "sky130_fd_sc_hd__inv_16")
    with pytest.raises(characterise.CharacteriseError, match="not one of"):
        characterise.characterise("sky130", "bsim4", "tt", ["sky130_fd_sc_hd__inv_4"])
    with pytest.raises(characterise.CharacteriseError, match="no corner ss"):
        characterise.corner_of("sky130", "ss")


@pytest.mark.kit
def test_inv_4_from_the_kit_netlist():
    cell = characterise.cell_of("sky130", "sky130_fd_sc_hd__inv_4")
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert cell.devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    assert characterise.cell_families("sky130", [cell.name]) == ["nfet_01v8", "pfet_01v8_hvt"]
    assert cell.slews[0] == 0.01 and cell.slews[-1] == 1.5 and cell.loads[0] == 0.0005


@pytest.mark.kit
def test_inv_4_area_from_the_kit_lef():
    assert lef.cell_area(kits.get("sky130").lef(), "sky130_fd_sc_hd__inv_4") == pytest.approx(2.3 * 2.72)


@pytest.mark.kit
def test_a_function_that_leaves_an_arc_unsensitised_fails_naming_it(monkeypatch):
    table = characterise.cell_table("sky130")
    entry = dict(table["cell"]["sky130_fd_sc_hd__nand2_1"], functions={"Y": "!(A | (A & B))"})
    changed = {**table, "cell": {**table["cell"], "sky130_fd_sc_hd__nand2_1": entry}}
    monkeypatch.setattr(characterise, "cell_table", lambda kit: changed)
    with pytest.raises(characterise.CharacteriseError, match=r"nand2_1: arc B -> Y has no side state"):
        characterise.cell_of("sky130", "sky130_fd_sc_hd__nand2_1")


@pytest.mark.kit
@pytest.mark.parametrize("name, inputs, output, arcs", [
    ("sky130_fd_sc_hd__nand3_2", ["A", "B", "C"], "Y", 6),
    ("sky130_fd_sc_hd__o21ai_1", ["A1", "A2", "B1"], "Y", 10),
    ("sky130_fd_sc_hd__mux2i_1", ["A0", "A1", "S"], "Y", 12),
    ("sky130_fd_sc_hd__nand2_1", ["A", "B"], "Y", 4),
    ("sky130_fd_sc_hd__buf_1", ["A"], "X", 2),
])
def test_the_sky130_cells_read_from_the_kit_netlist(name, inputs, output, arcs):
    cell = characterise.cell_of("sky130", name)
    assert cell.inputs == inputs and cell.outputs == [output]
    edges = characterise.arc_runs(cell, [1e-11], [1e-15], [(1e-11, 1e-15, "grid")])
    assert len(edges) == arcs
