import math

import pandas as pd
import pytest

from muster_card import devices, measure
from muster_card.checks import release


def test_subthreshold_rule_takes_twice_the_largest_jump_in_either_order():
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.011, 0.031]})) == pytest.approx(0.07)
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.031, 0.011]})) == pytest.approx(0.07)


def test_subthreshold_rule_never_falls_below_five_percent():
    floor = math.log10(1.05)
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.0]})) == pytest.approx(0.03)
    # just past the floor and just under it
    assert release.subthreshold_rule(pd.DataFrame({"decades": [floor / 2 + 0.0045]})) == pytest.approx(0.04)
    assert release.subthreshold_rule(pd.DataFrame({"decades": [0.0149]})) == pytest.approx(0.03)


def test_unbinned_family_takes_the_floor_and_gives_no_jumps():
    assert release.subthreshold_rule(None, binned=False) == pytest.approx(0.03)
    with pytest.raises(release.ReleaseCheckError, match="unbinned"):
        release.subthreshold_rule(pd.DataFrame({"decades": [0.0]}), binned=False)
    with pytest.raises(release.ReleaseCheckError, match="no bin-edge"):
        release.subthreshold_rule(None)


def test_subthreshold_rule_needs_a_measurement():
    with pytest.raises(release.ReleaseCheckError, match="no bin-edge"):
        release.subthreshold_rule(pd.DataFrame({"decades": []}))


@pytest.mark.kit
def test_stated_bounds_follow_the_rule_on_the_measured_edges():
    device_list = devices.load("sky130")
    for name, family in device_list.families.items():
        stated = release.family_bound(device_list, name)
        assert stated == pytest.approx(release.subthreshold_rule(measure.load_edges("sky130", name)))
        assert family.binned
    device_list = devices.load("sg13g2")
    for name, family in device_list.families.items():
        assert not family.binned
        assert release.family_bound(device_list, name) == pytest.approx(release.subthreshold_rule(None, False))


def test_a_family_without_a_stated_bound_fails(tmp_path):
    text = (devices.DEVICES / "sky130.toml").read_text().replace("subthreshold_decades_bound = 0.03\n", "", 1)
    (tmp_path / "sky130.toml").write_text(text)
    device_list = devices.load("sky130", tmp_path)
    with pytest.raises(release.ReleaseCheckError, match="states no subthreshold_decades_bound"):
        release.family_bound(device_list, "nfet_01v8")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(release.ReleaseCheckError, match="missing"):
        release.specification_limits(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[heldout]\n")
    with pytest.raises(release.ReleaseCheckError, match="has no"):
        release.specification_limits(tmp_path / "bad.toml")


@pytest.mark.kit
@pytest.mark.ngspice
def test_a_card_that_misses_is_not_released_and_the_cells_refuse_it(tmp_path, monkeypatch):
    import json
    import shutil

    from muster_card.bsim3 import card as cards
    from muster_card.bsim3 import params as table
    from muster_card.cells import characterise, wrapper
    from muster_card.extract import fitted_range

    build = tmp_path / "build"
    shutil.copytree(measure.ngspice.BUILD / "data", build / "data")
    device_list = devices.load("sky130")
    for name, family in device_list.families.items():
        # planted: a threshold 0.2 V away from any the kit has
        values = table.complete({"vth0": family.polarity * 0.75, "tox": 4.1e-9}, family.polarity)
        ranges = fitted_range(family)
        path = build / "cards" / "sky130" / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        cards.write_card(path, name, family.polarity, values, lengths=(ranges["lmin"], ranges["lmax"]),
                         widths=(ranges["wmin"], ranges["wmax"]), tnom=25.0, command="a test that plants a card")
        (build / "fit" / "sky130").mkdir(parents=True, exist_ok=True)
        errors = {"above_worst_pct": 1.0, "below_worst_decades": 0.01, "on_worst_pct": 0.5, "mid_worst_pct": 0.7}
        passes = {"points": {"sizes": ["0.65/0.15"], "count": 1}, "staged": errors, "chosen": 2, "targets": None,
                  "passes": [dict(errors, power=2, rms=0.1, worst=0.2)]}
        weighting = dict(passes, geometry=passes)
        (build / "fit" / "sky130" / f"{name}.json").write_text(json.dumps({"stages": [], "weighting": weighting,
                                                                           "at_bounds": []}))

    models = tmp_path / "models"
    (models / "sky130").mkdir(parents=True)
    (models / "sky130" / "nfet_01v8.lib").write_text("* the card released before\n")
    monkeypatch.setattr(release, "MODELS", models)
    monkeypatch.setattr(release, "REPORTS", tmp_path / "reports")

    summary = release.check_kit("sky130", build=build)
    assert not any(record["released"] for record in summary.values())
    assert sorted(path.name for path in (models / "sky130").iterdir()) == ["nfet_01v8.lib"]
    assert (models / "sky130" / "nfet_01v8.lib").read_text() == "* the card released before\n"

    listing = build / "release" / "sky130.toml"
    with pytest.raises(wrapper.ReleaseError, match="not released"):
        characterise.model_lines("sky130", "card", characterise.corner_of("sky130", "tt"),
                                 ["sky130_fd_sc_hd__inv_4"], release=listing)


# the per-size table

def _judged_table():
    rows = []
    for w, l, role, point_set, errors in (
            (0.42, 0.15, "corner", "training", [(0.02, "relative"), (-0.05, "relative"), (0.1, "decades")]),
            (0.6, 0.18, "blind", "heldout", [(0.31, "relative"), (-0.2, "decades"), (0.05, "decades")]),
            (2.0, 0.3, "between", "heldout", [(-0.42, "relative"), (0.1, "relative"), (0.0, "")]),
            (0.65, 0.15, "cell", "tuning", [(0.04, "relative")]),
            (1.2, 0.15, "blind", "heldout", [(0.07, "relative"), (0.01, "decades")])):
        for error, judged in errors:
            rows.append({"w": w, "l": l, "role": role, "set": point_set, "error": error, "judged": judged})
    frame = pd.DataFrame(rows)
    return frame, frame[["role"]]


def test_per_size_table_gives_median_and_worst_of_each_size_and_set():
    table, kit = _judged_table()
    sizes = release.geometry_table(table, kit)
    assert list(sizes["points"]) == ["training", "tuning", "heldout", "heldout", "heldout"]
    corner = sizes.iloc[0]
    assert corner["above_median_pct"] == pytest.approx(3.5) and corner["above_worst_pct"] == pytest.approx(5.0)
    assert corner["below_worst_decades"] == pytest.approx(0.1)
    between = sizes[sizes["w_um"] == 2.0].iloc[0]
    assert between["count"] == 2 and between["above_worst_pct"] == pytest.approx(42.0)
    assert math.isnan(between["below_worst_decades"])
    assert sizes[sizes["w_um"] == 0.6].iloc[0]["below_worst_decades"] == pytest.approx(0.2)


def test_worst_sizes_in_either_order():
    table, kit = _judged_table()
    forward = release.worst_sizes(release.geometry_table(table, kit))
    backward = release.worst_sizes(release.geometry_table(table.iloc[::-1].reset_index(drop=True),
                                                          kit.iloc[::-1].reset_index(drop=True)))
    assert list(zip(forward["w_um"], forward["l_um"])) == [(2.0, 0.3), (0.6, 0.18), (1.2, 0.15)]
    assert list(zip(backward["w_um"], backward["l_um"])) == [(2.0, 0.3), (0.6, 0.18), (1.2, 0.15)]
    assert len(release.worst_sizes(release.geometry_table(table, kit), count=1)) == 1


def test_per_size_table_of_nothing_judged_fails():
    table, kit = _judged_table()
    with pytest.raises(release.ReleaseCheckError, match="no judged point"):
        release.geometry_table(table.assign(judged=""), kit)
    with pytest.raises(release.ReleaseCheckError, match="no heldout size"):
        release.worst_sizes(release.geometry_table(table[table["set"] == "training"],
                                                   kit[table["set"] == "training"]))


# design targets

def _target_frames(polarity, card_on, card_middle, card_cgg):
    """One tuning size with its on-current, mid-swing and Cgg points among neighbours that must not be taken."""
    sign = polarity
    rows = [(3, 1.8, 1.8, 0.0, 100e-6, card_on), (3, 1.8, 1.8, -0.9, 80e-6, 80e-6),
            (2, 0.9, 0.9, 0.0, 50e-6, card_middle), (2, 0.9, 1.8, 0.0, 60e-6, 60e-6),
            (2, 1.8, 0.9, 0.0, 90e-6, 90e-6), (4, 0.9, 0.9, -0.9, 40e-6, 40e-6)]
    kit_iv = pd.DataFrame([{"w": 0.65, "l": 0.15, "plan": "train", "sweep": sweep, "vgs": sign * vgs,
                            "vds": sign * vds, "vbs": -sign * vbs, "ids": sign * kit} for sweep, vgs, vds, vbs, kit, _
                           in rows])
    card_iv = kit_iv.assign(id=[sign * card for *_, card in rows]).drop(columns="ids")
    kit_cv = pd.DataFrame([{"w": 0.65, "l": 0.15, "drive": "g", "vgs": sign * vgs, "vds": sign * vds, "cgg": cgg}
                           for vgs, vds, cgg in ((1.8, 0.0, 2e-15), (-1.8, 0.0, 1.5e-15), (1.8, 1.8, 1.8e-15))])
    card_cv = kit_cv.assign(cgg=[card_cgg, 1.5e-15, 1.8e-15])
    return kit_iv, card_iv, kit_cv, card_cv


def _target_family(polarity):
    geometries = [devices.Geometry(5.0, 2.0, "large"), devices.Geometry(0.65, 0.15, "cell")]
    return devices.Family("nfet_test", "nfet_test", polarity, geometries, [], [], (5.0, 2.0))


@pytest.mark.parametrize("polarity", [1, -1])
def test_design_targets_against_a_hand_calculation(polarity):
    from types import SimpleNamespace

    device_list = SimpleNamespace(supply=1.8)
    family = _target_family(polarity)
    # kit 100 uA on, 50 uA mid-swing and 2 fF: just outside each target, then just inside
    outside = release.design_targets(device_list, family, *_target_frames(polarity, 97.9e-6, 51.05e-6, 2.021e-15))
    row = outside.iloc[0]
    assert row["kit_on_uA"] == pytest.approx(100.0) and row["card_on_uA"] == pytest.approx(97.9)
    assert row["on_error_pct"] == pytest.approx(-2.1)
    assert row["kit_mid_uA"] == pytest.approx(50.0) and row["mid_error_pct"] == pytest.approx(2.1)
    assert row["kit_cgg_fF"] == pytest.approx(2.0) and row["cgg_error_pct"] == pytest.approx(1.05)
    assert not row["on_meets"] and not row["mid_meets"] and not row["cgg_meets"]

    inside = release.design_targets(device_list, family, *_target_frames(polarity, 98.1e-6, 50.95e-6, 2.019e-15))
    row = inside.iloc[0]
    assert row["on_error_pct"] == pytest.approx(-1.9) and row["mid_error_pct"] == pytest.approx(1.9)
    assert row["cgg_error_pct"] == pytest.approx(0.95)
    assert row["on_meets"] and row["mid_meets"] and row["cgg_meets"]
    assert len(inside) == 1

    # a card whose current has the wrong sign misses by about 200%, however close its magnitude
    flipped = release.design_targets(device_list, family, *_target_frames(polarity, -100e-6, -50e-6, 2e-15))
    row = flipped.iloc[0]
    assert row["on_error_pct"] == pytest.approx(-200.0) and row["mid_error_pct"] == pytest.approx(-200.0)
    assert not row["on_meets"] and not row["mid_meets"] and row["cgg_meets"]


def test_a_missing_design_target_point_names_its_size_and_bias():
    from types import SimpleNamespace

    device_list = SimpleNamespace(supply=1.8)
    family = _target_family(1)
    kit_iv, card_iv, kit_cv, card_cv = _target_frames(1, 98e-6, 50e-6, 2e-15)
    kept = ~((kit_iv["sweep"] == 2) & (kit_iv["vgs"] == 0.9) & (kit_iv["vds"] == 0.9))
    with pytest.raises(release.ReleaseCheckError, match=r"nfet_test: 0 mid-swing \(\|Vgs\| = \|Vds\| = 0.9 V, "
                                                        r"Vbs = 0, sweep 2\) points at 0.65/0.15 um"):
        release.design_targets(device_list, family, kit_iv[kept], card_iv[kept], kit_cv, card_cv)
    kept = ~((kit_iv["sweep"] == 3) & (kit_iv["vbs"] == 0))
    with pytest.raises(release.ReleaseCheckError, match=r"0 on-current \(\|Vgs\| = \|Vds\| = 1.8 V, Vbs = 0"):
        release.design_targets(device_list, family, kit_iv[kept], card_iv[kept], kit_cv, card_cv)
    with pytest.raises(release.ReleaseCheckError, match=r"0 gate-capacitance \(\|Vgs\| = 1.8 V, Vds = 0\) points"):
        release.design_targets(device_list, family, kit_iv, card_iv, kit_cv.iloc[1:], card_cv.iloc[1:])


def test_the_card_range_must_be_the_device_list_range():
    family = devices.load("sky130").families["nfet_01v8"]
    values = {"lmin": 0.15e-6, "lmax": 2e-6, "wmin": 0.42e-6, "wmax": 5e-6}
    assert release.card_range(family, values) == values
    with pytest.raises(release.ReleaseCheckError, match="is not the device list's"):
        release.card_range(family, dict(values, lmin=0.18e-6))
    with pytest.raises(release.ReleaseCheckError, match="the card states no wmax"):
        release.card_range(family, {key: value for key, value in values.items() if key != "wmax"})
