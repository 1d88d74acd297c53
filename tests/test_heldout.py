from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from muster_card import devices, measure
from muster_card.checks import heldout

KEYS = ["w", "l", "plan", "sweep", "vgs", "vds", "vbs"]


def _frames(kit_ids, card_id, region):
    rows = len(kit_ids)
    base = pd.DataFrame({"w": [1.0] * rows, "l": [0.15] * rows, "plan": ["heldout"] * rows, "sweep": [3] * rows,
                         "vgs": np.linspace(0.1, 1.8, rows), "vds": [1.8] * rows, "vbs": [0.0] * rows})
    kit = base.assign(ids=kit_ids, id=kit_ids, non_channel=0.0, heldout=True)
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


def test_decade_error_refuses_a_zero_or_opposite_current():
    assert heldout.decade_error([1e-8], [1e-9])[0] == pytest.approx(1.0)
    for card, kit in (([1e-9], [0.0]), ([0.0], [1e-9]), ([-1e-9], [1e-9]), ([1e-9], [-1e-9])):
        with pytest.raises(heldout.HeldoutError, match="sign or one is zero"):
            heldout.decade_error(card, kit)


def test_relative_error_refuses_a_zero_kit_current():
    with pytest.raises(heldout.HeldoutError, match="zero"):
        heldout.relative_error([1e-6], [0.0])


# held-out list

def _sized_frame():
    """Points of one training size, one cell size and one blind size under both bias plans."""
    parts = []
    for w, l, role in ((5.0, 2.0, "large"), (0.65, 0.15, "cell"), (0.45, 0.25, "blind")):
        for plan, vgs, vbs in (("train", [0.0, 0.9, 1.8], [0.0, -1.8]), ("heldout", [0.45, 1.35], [-0.225])):
            grid = pd.MultiIndex.from_product([vgs, vbs], names=["vgs", "vbs"]).to_frame(index=False)
            parts.append(grid.assign(w=w, l=l, role=role, plan=plan, sweep=1, vds=0.05))
    frame = pd.concat(parts, ignore_index=True)
    frame["set"] = measure.point_sets(frame)
    return frame


def test_heldout_list_holds_what_the_fit_never_saw():
    frame = _sized_frame()
    listing = heldout.heldout_list(frame)
    listed = set(zip(listing["w_um"], listing["l_um"], listing["plan"]))
    assert listed == {(5.0, 2.0, "heldout"), (0.65, 0.15, "heldout"), (0.45, 0.25, "heldout"), (0.45, 0.25, "train")}

    training = frame[frame["set"] == "training"]
    assert not listed & set(zip(training["w"], training["l"], training["plan"]))

    blind = listing[(listing["w_um"] == 0.45) & (listing["plan"] == "train")].iloc[0]
    assert blind["vbs_values"] == "-1.8 0" and blind["points"] == 6
    assert (blind["vgs_min"], blind["vgs_max"]) == (0.0, 1.8)
    large = listing[listing["role"] == "large"].iloc[0]
    assert large["vbs_values"] == "-0.225" and large["points"] == 2


def test_heldout_list_of_a_frame_without_held_out_points_fails():
    frame = _sized_frame()
    with pytest.raises(heldout.HeldoutError, match="no held-out point"):
        heldout.heldout_list(frame[frame["set"] != "heldout"])
    with pytest.raises(KeyError):
        heldout.heldout_list(frame.drop(columns="set"))


def test_kit_list_puts_the_family_first_in_the_list_columns():
    single = heldout.heldout_list(_sized_frame())
    listing = heldout.kit_list({"nfet": single, "pfet": single})
    assert list(listing.columns) == heldout.LIST_COLUMNS
    assert list(listing["family"]) == ["nfet"] * len(single) + ["pfet"] * len(single)


def test_kit_list_refuses_nothing_or_a_short_table():
    with pytest.raises(heldout.HeldoutError, match="no family"):
        heldout.kit_list({})
    single = heldout.heldout_list(_sized_frame())
    with pytest.raises(heldout.HeldoutError, match="columns"):
        heldout.kit_list({"nfet": single.drop(columns="points")})


@pytest.mark.kit
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_list_is_the_one_of_the_measured_frames(kit):
    """reports/KIT/heldout.csv, as 'muster-card check KIT' wrote it, against the device list and
    the frames of 'muster-card measure KIT'."""
    device_list = devices.load(kit)
    committed = pd.read_csv(Path(f"reports/{kit}/heldout.csv"))
    assert list(committed.columns) == heldout.LIST_COLUMNS
    assert set(committed["family"]) == set(device_list.families)

    lists = {}
    for name, family in device_list.families.items():
        frame, _ = measure.load(kit, name)
        lists[name] = heldout.heldout_list(frame)
        listed = committed[committed["family"] == name]

        # no listed point is a training point
        training = frame[frame["set"] == "training"]
        seen = set(zip(training["w"], training["l"], training["sweep"], training["vgs"], training["vds"],
                       training["vbs"]))
        chosen = frame.merge(listed[["w_um", "l_um", "plan"]].rename(columns={"w_um": "w", "l_um": "l"}))
        assert len(chosen) == listed["points"].sum()
        assert set(chosen["set"]) == {"heldout"}
        assert not seen & set(zip(chosen["w"], chosen["l"], chosen["sweep"], chosen["vgs"], chosen["vds"],
                                  chosen["vbs"]))

        # every size at held-out biases, and every held-out size at training biases but the tuning set
        pairs = set(zip(listed["w_um"].round(6), listed["l_um"].round(6), listed["plan"]))
        for geometry in family.geometries:
            size = (round(geometry.w, 6), round(geometry.l, 6))
            assert size + ("heldout",) in pairs, (name, geometry)
            assert (size + ("train",) in pairs) == (geometry.role in ("blind", "between")), (name, geometry)

    assert Path(f"reports/{kit}/heldout.csv").read_text() == heldout.list_text(heldout.kit_list(lists))
