import numpy as np
import pytest

from muster_card import devices, extract, measure
from muster_card.bsim3 import params as table
from muster_card.checks import release

from conftest import CASES, ROOT

CARDS = {"lv_nmos": CASES / "card_nmos.lib", "lv_pmos": CASES / "card_pmos.lib"}


@pytest.fixture(scope="module")
def device_list():
    return devices.load("sg13g2", ROOT / "devices")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["lv_nmos", "lv_pmos"])
def test_trial_card_runs_the_charge_decks(device_list, name, build, tmp_path):
    """Stages 0 and 5 run a trial card, wrapped as the kit device, over the kit's C-V deck."""
    family = device_list.families[name]
    runner = extract.CardRunner(device_list, family, tmp_path / "work", build)
    points = [point for point in measure.cv_points(device_list, family) if point["w"] == family.large[0]][:8]
    frame = runner.capacitances(table.complete({}, family.polarity), points)
    assert runner.runs == 1 and len(frame) == len(points)
    gate = frame[frame["drive"] == "g"]
    drain = frame[frame["drive"] == "d"]
    assert (gate["cgg"] > 0).all() and (drain["cbd"] > 0).all()


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["lv_nmos", "lv_pmos"])
def test_card_frames_cover_every_point_of_the_kit_plans(device_list, name, build):
    """The check step's I-V and C-V runs of a card, with signed terminal currents and no instance outputs."""
    family = device_list.families[name]
    card_iv, card_cv = release.card_frames(device_list, family, CARDS[name], build)
    plans = {plan: measure.iv_plan(device_list, family, plan) for plan in measure.PLANS}
    expected = sum(len(family.geometries) * 2 * (len(sweeps["vgs"].values) * len(sweeps["vbs"].values)
                                                 + len(sweeps["vds"].values) * len(sweeps["vgo"].values))
                   for sweeps in plans.values())
    assert len(card_iv) == expected and len(card_cv) == len(measure.cv_points(device_list, family))
    on = card_iv[(card_iv["sweep"] == 3) & np.isclose(card_iv["vgs"] * family.polarity, 1.2) & (card_iv["vbs"] == 0)]
    assert (np.sign(on["id"]) == family.polarity).all()
    assert "ids" not in card_iv.columns
