import numpy as np
import pandas as pd
import pytest

from muster_card.checks import heldout

KEYS = ["w", "l", "plan", "sweep", "vgs", "vds", "vbs"]


def _frames(kit_ids, card_id, region):
    rows = len(kit_ids)
    base = pd.DataFrame({"w": [1.0] * rows, "l": [0.15] * rows, "plan": ["heldout"] * rows, "sweep": [3] * rows,
                         "vgs": np.linspace(0.1, 1.8, rows), "vds": [1.8] * rows, "vbs": [0.0] * rows})
    kit = base.assign(ids=kit_ids, id=kit_ids, heldout=True)
    card = base.assign(id=card_id)
    return kit, card, np.array(region, dtype=object)


def test_worst_picks_the_largest_magnitude_in_either_order():
    frame = pd.DataFrame({"w": [1.0, 2.0], "l": [1.0, 1.0], "sweep": [1, 1], "vgs": [1, 1], "vds": [1, 1], "vbs": [0, 0]})
    assert heldout.worst([-3.0, 2.0], frame).value == 3.0
    assert heldout.worst([-3.0, 2.0], frame).row["w"] == 1.0
    assert heldout.worst([2.0, -3.0], frame).row["w"] == 2.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(heldout.HeldoutError):
        heldout.worst([], pd.DataFrame())
    with pytest.raises(heldout.HeldoutError):
        heldout.worst([1.0, np.nan], pd.DataFrame({"a": [1, 2]}))


def test_relative_and_decade_errors_by_hand():
    kit, card, region = _frames([1e-4, 2e-4, 1e-9], [1.05e-4, 1.9e-4, 1e-8], ["saturation", "linear", "subthreshold"])
    table = heldout.compare(kit, card, region)
    above, below = heldout.summary(table)
    # 5% high and 5% low: the first of the equal magnitudes is reported
    assert above.value == pytest.approx(5.0)
    assert below.value == pytest.approx(1.0)
    assert table["error"].iloc[1] == pytest.approx(-0.05)


def test_a_point_just_past_the_bound_is_found():
    kit, card, region = _frames([1e-4, 1e-4, 1e-9], [1.0499e-4, 1.0501e-4, 1e-9],
                                ["saturation", "saturation", "subthreshold"])
    above, _ = heldout.summary(heldout.compare(kit, card, region))
    assert above.value == pytest.approx(5.01) and above.row["vgs"] == pytest.approx(0.95)


def test_sign_mismatch_below_threshold_fails():
    kit, card, region = _frames([1e-9], [-1e-9], ["subthreshold"])
    with pytest.raises(heldout.HeldoutError, match="sign"):
        heldout.compare(kit, card, region)


def test_frames_of_different_points_fail():
    kit, card, region = _frames([1e-4, 2e-4], [1e-4, 2e-4], ["linear", "linear"])
    with pytest.raises(heldout.HeldoutError, match="same points"):
        heldout.compare(kit, card.iloc[:1], region)
    shifted = card.assign(vgs=card["vgs"] + 0.01)
    with pytest.raises(heldout.HeldoutError, match="same points"):
        heldout.compare(kit, shifted, region)


def test_training_points_are_not_judged():
    kit, card, region = _frames([1e-4, 1e-4], [1.2e-4, 1.01e-4], ["linear", "linear"])
    kit["heldout"] = [False, True]
    table = heldout.compare(kit, card, region)
    judged = table[table["judged"] == "relative"]
    assert len(judged) == 1 and judged["error"].iloc[0] == pytest.approx(0.01)


def test_a_class_with_no_point_fails():
    kit, card, region = _frames([1e-4], [1e-4], ["linear"])
    with pytest.raises(heldout.HeldoutError, match="no point"):
        heldout.summary(heldout.compare(kit, card, region))
