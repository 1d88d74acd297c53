"""Python against ngspice on a written card: the judge, and the gate on the cards of the fit step."""

import numpy as np
import pandas as pd
import pytest

from muster_card import devices, measure, ngspice
from muster_card.bsim3 import card, iv
from muster_card.cells import wrapper
from muster_card.checks import agreement, regions, release

from conftest import CASES


def _frame(ngspice_id, python_id, region, vth=(0.5, 0.5), vdsat=(0.2, 0.2), polarity=1):
    """A card frame of len(ngspice_id) points and the Python values at them; vth and vdsat give
    (ngspice, Python) in the device frame, the same at every point."""
    rows = len(ngspice_id)
    frame = pd.DataFrame({"w": np.linspace(1.0, 2.0, rows), "l": [0.15] * rows, "plan": ["heldout"] * rows,
                          "sweep": [3] * rows, "vgs": np.linspace(0.1, 1.8, rows), "vds": [1.8] * rows,
                          "vbs": [0.0] * rows, "id": ngspice_id, "vth": [vth[0]] * rows, "vdsat": [vdsat[0]] * rows})
    python = {"id": np.asarray(python_id, dtype=float),
              "vth": agreement.terminal_sign([vth[1]] * rows, polarity),
              "vdsat": agreement.terminal_sign([vdsat[1]] * rows, polarity)}
    return frame, python, np.array(region, dtype=object)


def _judge(ngspice_id, python_id, region, **kwargs):
    frame, python, region = _frame(ngspice_id, python_id, region, **kwargs)
    return agreement.summary(agreement.compare(frame, python, region, kwargs.get("polarity", 1)))


def test_terminal_sign_turns_a_pmos_voltage_negative():
    assert agreement.terminal_sign(0.45, -1) == -0.45
    assert agreement.terminal_sign(0.45, 1) == 0.45
    with pytest.raises(agreement.AgreementError, match="polarity"):
        agreement.terminal_sign(0.45, 0)


def test_figures_by_hand():
    found = _judge([1e-4, 1e-9], [1.00005e-4, 1.001e-9], ["saturation", "subthreshold"],
                   vth=(0.5, 0.50001), vdsat=(0.2, 0.19999))
    assert found["current_above"].value == pytest.approx(5e-5, rel=1e-6)
    assert found["current_below"].value == pytest.approx(np.log10(1.001), rel=1e-6)
    assert found["vth"].value == pytest.approx(2e-5, rel=1e-6)
    assert found["vdsat"].value == pytest.approx(5e-5, rel=1e-6)
    assert agreement.failures(found) == []


@pytest.mark.parametrize("quantity, kwargs", [
    ("current_above", dict(ngspice_id=[1e-4], python_id=[1e-4 * (1 + 1.01e-4)], region=["linear"])),
    ("current_below", dict(ngspice_id=[1e-9], python_id=[1e-9 * 10 ** 1.01e-3], region=["subthreshold"])),
    ("vth", dict(ngspice_id=[1e-4], python_id=[1e-4], region=["linear"], vth=(0.5, 0.5 * (1 + 1.01e-4)))),
    ("vdsat", dict(ngspice_id=[1e-4], python_id=[1e-4], region=["linear"], vdsat=(0.2, 0.2 * (1 - 1.01e-4)))),
])
def test_just_past_each_bound_fails(quantity, kwargs):
    frame, python, region = _frame(kwargs.pop("ngspice_id"), kwargs.pop("python_id"), kwargs.pop("region"), **kwargs)
    table = agreement.compare(frame, python, region, 1)
    # a second point just inside the bound keeps each quantity judged
    inside = _frame([1e-4, 1e-9], [1e-4 * (1 + 0.99e-4), 1e-9 * 10 ** 0.99e-3], ["linear", "subthreshold"],
                    vth=(0.5, 0.5 * (1 + 0.99e-4)), vdsat=(0.2, 0.2 * (1 + 0.99e-4)))
    both = pd.concat([table, agreement.compare(inside[0], inside[1], inside[2], 1)], ignore_index=True)
    misses = agreement.failures(agreement.summary(both))
    assert len(misses) == 1 and misses[0].startswith(quantity)


def test_just_inside_every_bound_passes():
    found = _judge([1e-4, 1e-9], [1e-4 * (1 - 0.99e-4), 1e-9 * 10 ** -0.99e-3], ["linear", "subthreshold"],
                   vth=(0.5, 0.5 * (1 - 0.99e-4)), vdsat=(0.2, 0.2 * (1 + 0.99e-4)))
    assert agreement.failures(found) == []


def test_worst_in_either_order():
    frame = pd.DataFrame({"w": [1.0, 2.0]})
    assert agreement.worst([3e-5, 2e-5], frame).row["w"] == 1.0
    assert agreement.worst([2e-5, 3e-5], frame).row["w"] == 2.0
    assert agreement.worst([2e-5, 3e-5], frame).value == 3e-5
    # equal values: the first wins
    assert agreement.worst([3e-5, 3e-5], frame).row["w"] == 1.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(agreement.AgreementError, match="no point"):
        agreement.worst([], pd.DataFrame())
    with pytest.raises(agreement.AgreementError, match="not a number"):
        agreement.worst([1e-5, np.nan], pd.DataFrame({"w": [1.0, 2.0]}))


def test_a_zero_current_agrees_only_with_a_zero():
    regions_ = ["linear", "linear", "subthreshold"]
    assert agreement.failures(_judge([0.0, 1e-4, 1e-9], [0.0, 1e-4, 1e-9], regions_)) == []
    found = _judge([0.0, 1e-4, 1e-9], [1e-30, 1e-4, 1e-9], regions_)
    assert found["current_above"].value == np.inf and found["current_above"].row["w"] == 1.0
    found = _judge([1e-4, 0.0, 1e-9], [1e-4, 0.0, 1e-9], ["linear", "subthreshold", "subthreshold"])
    assert found["current_below"].value == 0.0
    found = _judge([1e-4, 0.0, 1e-9], [1e-4, -1e-30, 1e-9], ["linear", "subthreshold", "subthreshold"])
    assert found["current_below"].value == np.inf


def test_a_region_with_no_point_fails():
    with pytest.raises(agreement.AgreementError, match="no point to judge current_below"):
        _judge([1e-4, 2e-4], [1e-4, 2e-4], ["linear", "saturation"])


def test_a_sign_that_differs_below_threshold_fails():
    found = _judge([1e-4, 1e-9, -1e-12], [1e-4, 1e-9, 1e-12], ["linear", "subthreshold", "subthreshold"])
    assert found["current_below"].value == np.inf
    assert agreement.failures(found)[0].startswith("current_below inf")


def test_pmos_voltages_compare_in_the_terminal_sign():
    frame, python, region = _frame([-1e-4], [-1e-4], ["linear"], vth=(0.45, 0.45), polarity=-1)
    table = agreement.compare(frame, python, region, -1)
    assert table["ngspice_vth"].iloc[0] == -0.45 and table["vth"].iloc[0] == 0.0
    # a Python Vth left in the device frame differs in sign: a relative difference of 2
    python["vth"] = np.array([0.45])
    assert agreement.compare(frame, python, region, -1)["vth"].iloc[0] == pytest.approx(2.0)


def test_missing_or_garbled_input_fails():
    frame, python, region = _frame([1e-4, 2e-9], [1e-4, 2e-9], ["linear", "subthreshold"])
    with pytest.raises(agreement.AgreementError, match="no column vdsat"):
        agreement.compare(frame.drop(columns="vdsat"), python, region, 1)
    with pytest.raises(agreement.AgreementError, match="finite"):
        agreement.compare(frame.assign(id=[1e-4, np.nan]), python, region, 1)
    with pytest.raises(agreement.AgreementError, match="finite"):
        agreement.compare(frame.assign(vth=["0.5", "x"]), python, region, 1)
    with pytest.raises(agreement.AgreementError, match="same points"):
        agreement.compare(frame, python, region[:1], 1)
    with pytest.raises(agreement.AgreementError, match="same points"):
        agreement.compare(frame, dict(python, vdsat=python["vdsat"][:1]), region, 1)
    with pytest.raises(agreement.AgreementError, match="no point"):
        agreement.compare(frame.iloc[:0], python, region[:0], 1)
    with pytest.raises(agreement.AgreementError, match="no column vth"):
        agreement.summary(agreement.compare(frame, python, region, 1).drop(columns="vth"))
    with pytest.raises(agreement.AgreementError, match="no figure"):
        agreement.failures({})


def test_wrapper_geometry_as_the_instance_line_gives_it():
    sky = wrapper.bsim3_geometry("sky130", 1.0, ad=0.0, as_=0.0, pd=0.0, ps=2.5, fingers=2)
    assert (float(sky["w"]), float(sky["pd"]), float(sky["ps"])) == (0.5, 0.5, 1.25)
    sg = wrapper.bsim3_geometry("sg13g2", 0.74, ad=0.25, as_=0.25, pd=2.16, ps=2.16)
    assert (float(sg["w"]), float(sg["ad"]), float(sg["pd"])) == (0.74, 0.25, 2.16)
    with pytest.raises(wrapper.ReleaseError, match="nokit"):
        wrapper.bsim3_geometry("nokit", 1.0)


def test_python_values_carry_the_junction_of_the_decks():
    """The junction current at Vbs = -1.2 V, Vgs = 0, Vds = 0.05 V against the same evaluation
    with the areas and perimeters written out for 0.5 um x 0.34 um."""
    values = card.read_card(CASES / "card_nmos.lib").params
    frame = pd.DataFrame({"w": [0.5], "l": [0.13], "vds": [0.05], "vgs": [0.0], "vbs": [-1.2]})
    found = agreement.python_values(values, 1, "sg13g2", frame, 25.0, 1e-15, junction_length=0.34)
    direct = iv.evaluate(values, 1, 0.5e-6, 0.13e-6, 0.05, 0.0, 0.0, -1.2, temp=25.0, ad=0.17e-12, as_=0.17e-12,
                         pd=1.68e-6, ps=1.68e-6, gmin=1e-15)
    bare = iv.evaluate(values, 1, 0.5e-6, 0.13e-6, 0.05, 0.0, 0.0, -1.2, temp=25.0, gmin=1e-15)
    assert found["id"][0] == pytest.approx(float(direct.id), rel=1e-12, abs=0)
    assert abs(float(direct.id) - float(bare.id)) > 1e-3 * abs(float(direct.id))
    assert found["vth"][0] == pytest.approx(float(direct.vth), rel=1e-12)


def test_card_decks_save_the_wrapped_instance():
    device_list = devices.load("sg13g2")
    family = device_list.families["lv_nmos"]
    deck = measure.render_iv(device_list, family, "train", [], kit_instances=False, card_instances=True)
    assert "@m.x4_0.m0[vdsat]" in deck and "reltol=1e-6" in deck
    with pytest.raises(measure.MeasureError, match="either"):
        measure.render_iv(device_list, family, "train", [], kit_instances=True, card_instances=True)


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("kit, name", [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8_hvt"), ("sky130", "pfet_01v8"),
                                       ("sg13g2", "lv_nmos"), ("sg13g2", "lv_pmos")])
def test_fitted_cards_agree_with_ngspice_on_every_point(kit, name, build):
    """The gate: the card that 'muster-card fit KIT' wrote, run afresh over every I-V deck of the
    check step, against the Python model at each point, held-out points among them."""
    path = ngspice.BUILD.resolve() / "cards" / kit / f"{name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'muster-card fit {kit}' first")
    device_list = devices.load(kit)
    family = device_list.families[name]
    kit_iv, _ = measure.load(kit, name, ngspice.BUILD)
    card_iv, _ = release.card_frames(device_list, family, path, build)
    values = card.read_card(path).params
    python = agreement.python_values(values, family.polarity, kit, card_iv, device_list.temperature,
                                     device_list.gmin, family.junction_length)
    region = regions.classify(kit_iv, regions.thresholds(kit_iv, device_list.supply, device_list.vds_linear),
                              python["vdsat"])
    table = agreement.compare(card_iv, python, region, family.polarity)
    assert set(table.loc[kit_iv["set"].to_numpy() == "heldout", "plan"]) == {"train", "heldout"}
    found = agreement.summary(table)
    for quantity in agreement.QUANTITIES:
        print(f"{kit} {name} {quantity} {found[quantity].describe(agreement.UNITS[quantity])}")
    assert agreement.failures(found) == []
