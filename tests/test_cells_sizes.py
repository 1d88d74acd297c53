"""Cell devices against the fitted range of their families, before any ngspice run."""

from pathlib import Path

import pytest

from muster_card import ngspice
from muster_card.cells import characterise
from muster_card.devices import Family, Geometry

CASES = Path(__file__).parent / "cases"
SKY130 = CASES / "cell_sizes.sp"
SG13G2 = CASES / "cell_sizes_sg13g2.sp"
CELL = "sky130_fd_sc_hd__inv_4"


def family(name, device, polarity, lmin, lmax, wmin, wmax):
    """A family whose training sizes span exactly lmin to lmax and wmin to wmax, in um."""
    geometries = [Geometry(wmax, lmax, "large"), Geometry(wmin, lmin, "corner"), Geometry(1.0, 0.5, "cell")]
    return Family(name, device, polarity, geometries, [], [], (wmax, lmax))


def sky130_families(lmin=0.15, lmax=2.0, wmin=0.42, wmax=5.0):
    return {"sky130_fd_pr__nfet_01v8": family("nfet_01v8", "sky130_fd_pr__nfet_01v8", 1, lmin, lmax, wmin, wmax),
            "sky130_fd_pr__pfet_01v8_hvt": family("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", -1,
                                                  lmin, lmax, wmin, wmax)}


SG13G2_FAMILIES = {"sg13_lv_nmos": family("lv_nmos", "sg13_lv_nmos", 1, 0.13, 2.0, 0.15, 5.0),
                   "sg13_lv_pmos": family("lv_pmos", "sg13_lv_pmos", -1, 0.13, 2.0, 0.15, 5.0)}


def check(cells, netlist=SKY130, kit="sky130", families=None):
    characterise.check_sizes(kit, cells, netlist, sky130_families() if families is None else families)


# edges and just past them

def test_devices_on_every_edge_are_taken():
    check(["edges"])
    check(["edges"], SG13G2, "sg13g2", SG13G2_FAMILIES)


def test_edge_device_whose_size_rounds_outside_is_taken():
    # 0.42u in metres reads back as 0.41999999999999993 um
    families = {**SG13G2_FAMILIES, "sg13_lv_nmos": family("lv_nmos", "sg13_lv_nmos", 1, 0.13, 2.0, 0.42, 5.0)}
    check(["rounded"], SG13G2, "sg13g2", families)


@pytest.mark.parametrize("cell, device, sizes, family_name", [
    ("short", "X0 (sky130_fd_pr__nfet_01v8)", "w = 0.65 um, l = 0.149 um", "nfet_01v8"),
    ("long", "X0 (sky130_fd_pr__nfet_01v8)", "w = 0.65 um, l = 2.001 um", "nfet_01v8"),
    ("narrow", "X7 (sky130_fd_pr__pfet_01v8_hvt)", "w = 0.419 um, l = 0.15 um", "pfet_01v8_hvt"),
    ("wide", "X7 (sky130_fd_pr__pfet_01v8_hvt)", "w = 5.001 um, l = 0.15 um", "pfet_01v8_hvt"),
    ("wide_fingers", "X2 (sky130_fd_pr__nfet_01v8)", "w = 10.002 um in 2 fingers of 5.001 um, l = 0.15 um",
     "nfet_01v8"),
])
def test_device_one_nanometre_outside_is_refused(cell, device, sizes, family_name):
    with pytest.raises(characterise.CharacteriseError) as error:
        check([cell])
    text = str(error.value)
    assert f"{cell} device {device}, {sizes}" in text
    assert f"fitted range of {family_name} (l = 0.15 to 2 um, w = 0.42 to 5 um)" in text


def test_sg13g2_sizes_in_metres_and_fingers_are_judged_per_finger():
    with pytest.raises(characterise.CharacteriseError) as error:
        check(["wide_fingers", "short"], SG13G2, "sg13g2", SG13G2_FAMILIES)
    text = str(error.value)
    assert "wide_fingers device XN1 (sg13_lv_nmos), w = 80.016 um in 16 fingers of 5.001 um, l = 0.13 um" in text
    assert "short device XP0 (sg13_lv_pmos), w = 1.12 um, l = 0.129 um" in text
    assert "fitted range of lv_pmos (l = 0.13 to 2 um, w = 0.15 to 5 um)" in text


def test_range_comes_from_the_family_in_both_orders():
    # the same device is refused by a family that starts above it and by one that ends below it
    with pytest.raises(characterise.CharacteriseError, match=r"l = 0\.2 to 2 um"):
        check(["edges"], families=sky130_families(lmin=0.2))
    with pytest.raises(characterise.CharacteriseError, match=r"w = 0\.42 to 4 um"):
        check(["edges"], families=sky130_families(wmax=4.0))


def test_every_offending_device_is_named_together():
    with pytest.raises(characterise.CharacteriseError) as error:
        check(["edges", "short", "narrow"], families=sky130_families(lmin=0.16, wmin=0.43))
    text = str(error.value)
    for name in ("X0", "X2", "X3", "X4"):
        assert f"edges device {name}" in text
    assert "short device X0" in text and "narrow device X7" in text
    assert "edges device X1" not in text


# missing and garbled devices

@pytest.mark.parametrize("cell, words", [
    ("no_width", "no_width device X5 (sky130_fd_pr__nfet_01v8) gives no w"),
    ("no_length", "no_length device X6 (sky130_fd_pr__nfet_01v8) gives no l"),
    ("garbled_width", "garbled_width device X8 (sky130_fd_pr__nfet_01v8) has w=wide, which is not a number"),
    ("half_finger", "half_finger device X9 (sky130_fd_pr__nfet_01v8) has nf=1.5, not a whole number of fingers"),
    ("stranger", "stranger device X3 (sky130_fd_pr__nfet_01v8_lvt) maps to no family of kit sky130"),
])
def test_device_that_cannot_be_judged_is_refused(cell, words):
    with pytest.raises(characterise.CharacteriseError) as error:
        check([cell])
    assert words in str(error.value)


def test_missing_cell_and_wrong_kit_are_refused():
    with pytest.raises(characterise.CharacteriseError, match="has no subcircuit absent"):
        check(["absent"])
    with pytest.raises(ValueError, match="kit nokit"):
        check(["edges"], kit="nokit")


def test_cell_table_family_that_the_device_list_does_not_build_is_refused(monkeypatch):
    monkeypatch.setattr(characterise, "cell_table", lambda kit: {"families": {"sky130_fd_pr__nfet_01v8": "nofamily"}})
    with pytest.raises(characterise.CharacteriseError, match="sky130_fd_pr__nfet_01v8 the family nofamily"):
        characterise.model_families("sky130")


# the kit's own cells

@pytest.mark.kit
def test_every_sky130_table_cell_lies_inside_its_families_ranges():
    cells = list(characterise.cell_table("sky130")["cell"])
    assert cells
    characterise.check_sizes("sky130", cells)


@pytest.mark.kit
@pytest.mark.parametrize("model", characterise.MODELS)
def test_every_variant_refuses_before_ngspice_runs(model, monkeypatch, tmp_path):
    # inv_4's devices are 0.15 um long, so a range that starts at 0.16 um refuses them
    def run_deck(*args, **kwargs):
        raise AssertionError("ngspice ran before the size check")

    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "model_families", lambda kit: sky130_families(lmin=0.16))
    for call in (lambda: characterise.characterise_cell("sky130", model, "tt", CELL, build=tmp_path),
                 lambda: characterise.characterise("sky130", model, "tt", [CELL], build=tmp_path)):
        with pytest.raises(characterise.CharacteriseError) as error:
            call()
        assert f"{CELL} device X0 (sky130_fd_pr__nfet_01v8), w = 0.65 um, l = 0.15 um" in str(error.value)


def test_ports_on_a_continuation_line_are_read():
    ports, devices = characterise.subcircuit(SKY130, "wrapped")
    assert ports == ["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"]
    assert devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
