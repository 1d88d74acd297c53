import numpy as np
import pandas as pd
import pytest

from muster_card import devices
from muster_card.bsim3 import iv
from muster_card.bsim3 import params as table
from muster_card.checks import regions, threshold

SUPPLY = 1.8
VDS_LINEAR = 0.05
SLOPE = 0.08
SIZES = ((5.0, 2.0, "large", "training"), (0.42, 0.15, "corner", "training"), (0.65, 0.15, "cell", "tuning"))
BIASES = {"train": (0.0, -0.9, -1.8), "heldout": (-0.225,)}


def _frame(vth_of, column, polarity=1):
    """Sweeps 1 and 3 of every size and body bias, with a current that is exactly exponential in Vgs
    and reaches the region check's level at the threshold vth_of(w, l, vbs, sweep)."""
    frames = []
    for w, l, role, point_set in SIZES:
        for plan, biases in BIASES.items():
            vgs = np.arange(0.0, SUPPLY + 1e-9, 0.05) + (0.025 if plan == "heldout" else 0.0)
            for vbs in biases:
                for sweep, vds in ((1, VDS_LINEAR), (3, SUPPLY)):
                    level = regions.THRESHOLD_CURRENT * w / l
                    current = level * 10 ** ((vgs - vth_of(w, l, vbs, sweep)) / SLOPE)
                    frames.append(pd.DataFrame({
                        "w": w, "l": l, "role": role, "set": point_set if plan == "train" else "heldout",
                        "plan": plan, "sweep": sweep, "vgs": polarity * vgs, "vds": polarity * vds,
                        "vbs": -polarity * abs(vbs), column: polarity * current}))
    return pd.concat(frames, ignore_index=True)


def _kit_vth(w, l, vbs, sweep):
    return 0.45 + 0.1 * abs(vbs) - (0.05 if sweep == 3 else 0.0) - 0.01 / l


def test_a_card_threshold_ten_millivolts_above_the_kit_gives_plus_ten():
    kit = _frame(_kit_vth, "ids")
    card = _frame(lambda *size: _kit_vth(*size) + 0.010, "id")
    errors = threshold.threshold_errors(kit, card)
    assert len(errors) == len(SIZES) * 4 * 2
    assert errors["error_mV"].to_numpy() == pytest.approx(10.0, abs=1e-9)
    assert errors["kit_vth_V"].min() > 0.3
    assert set(errors["drain"]) == {"low", "full"}
    assert set(errors.loc[errors["w_um"] == 0.65, "points"]) == {"tuning", "heldout"}

    below = threshold.threshold_errors(kit, _frame(lambda *size: _kit_vth(*size) - 0.010, "id"))
    assert below["error_mV"].to_numpy() == pytest.approx(-10.0, abs=1e-9)


def test_pmos_thresholds_are_magnitudes_with_the_same_sign_rule():
    kit = _frame(_kit_vth, "ids", polarity=-1)
    card = _frame(lambda *size: _kit_vth(*size) + 0.010, "id", polarity=-1)
    assert threshold.threshold_errors(kit, card)["error_mV"].to_numpy() == pytest.approx(10.0, abs=1e-9)


def test_a_missing_sweep_is_refused_with_its_size_and_bias():
    kit = _frame(_kit_vth, "ids")
    card = _frame(_kit_vth, "id")
    gap = (kit["w"] == 0.42) & (kit["vbs"] == -0.9) & (kit["sweep"] == 3)
    with pytest.raises(threshold.ThresholdError, match=r"kit: no sweep 3 \(full drain bias\) at 0.42/0.15 um, "
                                                       r"train plan, Vbs = -0.9 V"):
        threshold.threshold_errors(kit[~gap], card)
    with pytest.raises(threshold.ThresholdError, match=r"card: no sweep 3 \(full drain bias\) at 0.42/0.15 um"):
        threshold.threshold_errors(kit, card[~gap])

    # a whole body bias gone from one side
    gone = (card["w"] == 5.0) & (card["vbs"] == -1.8)
    with pytest.raises(threshold.ThresholdError, match="the card frame has no .* drain bias sweep at 5/2 um"):
        threshold.threshold_errors(kit, card[~gone])

    # a size with no threshold sweep at all
    other = kit[kit["w"] == 5.0].assign(w=3.0, sweep=2)
    with pytest.raises(threshold.ThresholdError, match="kit: 3/2 um has no sweep 1 or 3 in the heldout plan"):
        threshold.threshold_errors(pd.concat([kit, other], ignore_index=True), card)


def test_a_sweep_that_never_crosses_is_refused_with_its_size_and_bias():
    kit = _frame(_kit_vth, "ids")
    # just past the top of the sweep, and just inside it
    late = _frame(lambda w, l, vbs, sweep: SUPPLY + 0.001 if (w, vbs, sweep) == (0.65, -1.8, 1) else 0.5, "id")
    with pytest.raises(threshold.ThresholdError, match=r"card threshold at 0.65/0.15 um, train plan, "
                                                       r"Vbs = -1.8 V, sweep 1 \(\|Vds\| = 0.05 V\)"):
        threshold.threshold_errors(kit, late)
    inside = _frame(lambda w, l, vbs, sweep: SUPPLY - 0.001 if (w, vbs, sweep) == (0.65, -1.8, 1) else 0.5, "id")
    assert threshold.threshold_errors(kit, inside)["card_vth_V"].max() == pytest.approx(SUPPLY - 0.001)


def test_a_garbled_frame_is_refused():
    kit = _frame(_kit_vth, "ids")
    with pytest.raises(threshold.ThresholdError, match="the card frame has no column id"):
        threshold.threshold_errors(kit, kit)
    with pytest.raises(threshold.ThresholdError, match="the kit frame has no column role"):
        threshold.threshold_errors(kit.drop(columns="role"), kit.rename(columns={"ids": "id"}))
    broken = kit.rename(columns={"ids": "id"})
    broken.loc[broken.index[3], "id"] = np.nan
    with pytest.raises(threshold.ThresholdError, match="card threshold at 5/2 um, train plan, Vbs = 0 V, sweep 1 "
                                                       ".*non-finite"):
        threshold.threshold_errors(kit, broken)


# the cubic and the kit's departure

def test_cubic_residuals_match_numpy_polyfit_on_seven_thresholds():
    lengths = np.array([0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]) * 1e-6
    x = 1 / (lengths - 2 * 3.4e-8)
    generator = np.random.default_rng(7)
    y = 0.42 + 2e-8 * x - 4e-15 * x ** 2 + 3e-22 * x ** 3 + generator.normal(0, 0.008, x.size)
    ours = threshold.cubic_residuals(x, y, "lengths at W = 5 um")
    theirs = y - np.polyval(np.polyfit(x, y, 3), x)
    assert np.max(np.abs(ours)) == pytest.approx(np.max(np.abs(theirs)), abs=1e-9)
    assert ours == pytest.approx(theirs, abs=1e-9)
    assert np.max(np.abs(ours)) > 1e-3

    # a cubic leaves nothing
    assert threshold.cubic_residuals(x, 0.4 + 1e-8 * x - 2e-22 * x ** 3, "cubic") == pytest.approx(0, abs=1e-12)


def test_a_series_of_four_sizes_is_refused_and_five_pass():
    x = 1 / np.array([0.15, 0.25, 0.5, 1.0, 2.0])
    y = np.array([0.40, 0.43, 0.45, 0.452, 0.455])
    assert threshold.cubic_residuals(x, y, "five").size == 5
    with pytest.raises(threshold.ThresholdError, match="series lengths at W = 5 um has 4 sizes"):
        threshold.cubic_residuals(x[:4], y[:4], "lengths at W = 5 um")
    with pytest.raises(threshold.ThresholdError, match="5 sizes against 4"):
        threshold.cubic_residuals(x, y[:4], "ragged")
    with pytest.raises(threshold.ThresholdError, match="not finite"):
        threshold.cubic_residuals(x, np.where(x > 5, np.nan, y), "gap")
    with pytest.raises(threshold.ThresholdError, match="one size twice"):
        threshold.cubic_residuals(np.array([1, 2, 3, 3, 4.0]), y, "twice")


def _family(lengths, widths):
    """A family laid out as the device list does it: lengths at the large and at the narrowest width,
    widths at the large and at the shortest length."""
    large = (5.0, 2.0)
    sizes = {(5.0, 2.0): "large"}
    for l in lengths:
        sizes.setdefault((5.0, l), "length")
    for w in widths:
        sizes.setdefault((w, 2.0), "width")
    sizes.setdefault((0.42, 0.15), "corner")
    for w in (0.55, 0.84, 1.5):
        sizes.setdefault((w, 0.15), "minimum_length")
    for l in lengths:
        sizes.setdefault((0.42, l), "minimum_width")
    sizes[(0.65, 0.15)] = "cell"
    geometries = [devices.Geometry(w, l, role) for (w, l), role in sizes.items()]
    return devices.Family("nfet_test", "nfet_test", 1, geometries, [], [], large)


def _series_errors(family, vth_of):
    rows = []
    for geometry in family.geometries:
        for vbs in (0.0, -1.8):
            for drain in ("low", "full"):
                rows.append({"w_um": geometry.w, "l_um": geometry.l, "role": geometry.role, "points": "training",
                             "plan": "train", "vbs_V": vbs, "drain": drain,
                             "vds_V": VDS_LINEAR if drain == "low" else SUPPLY,
                             "kit_vth_V": vth_of(geometry.w, geometry.l, vbs, drain), "card_vth_V": 0.0,
                             "error_mV": 0.0})
    return pd.DataFrame(rows)


def test_kit_departure_along_each_series_uses_the_card_leff_and_weff():
    lengths = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
    widths = (0.42, 0.55, 0.84, 1.5, 3.0, 5.0)
    family = _family(lengths, widths)
    values = table.complete({"lint": 2e-8, "wint": 3e-8}, 1)
    leff, _ = iv.geometry(values, np.full(len(lengths), 5e-6), np.array(lengths) * 1e-6)
    bump = {(5.0, 0.35): 0.004}

    def vth(w, l, vbs, drain):
        # a cubic in the card's 1/Leff along the lengths, and a bump of 4 mV at one size
        x = 1e-6 / float(iv.geometry(values, w * 1e-6, l * 1e-6)[0])
        return 0.4 + 0.02 * x - 0.003 * x ** 3 / 300 + bump.get((w, l), 0.0)

    departures = threshold.kit_departures(_series_errors(family, vth), values, family)
    assert list(dict.fromkeys(departures["series"])) == ["lengths at W = 5 um", "lengths at W = 0.42 um",
                                                         "widths at L = 2 um", "widths at L = 0.15 um"]
    along = departures[departures["series"] == "lengths at W = 5 um"]
    assert len(along) == 4 and set(along["at"]) == {"5/0.35"}
    x = 1 / np.asarray(leff)
    y = np.array([vth(5.0, l, 0.0, "low") for l in lengths])
    expected = np.max(np.abs(y - np.polyval(np.polyfit(x, y, 3), x))) * 1e3
    assert along["worst_mV"].abs().to_numpy() == pytest.approx(expected, abs=1e-6)
    assert 1.0 < expected < 4.0
    # the width series sees a threshold that does not change with width
    assert departures.loc[departures["series"] == "widths at L = 2 um", "worst_mV"].to_numpy() == pytest.approx(
        0.0, abs=1e-9)


def test_kit_departure_refuses_a_series_of_four_sizes_by_name():
    family = _family((0.15, 0.5, 1.0, 2.0), (0.42, 0.55, 0.84, 1.5, 3.0, 5.0))
    values = table.complete({}, 1)
    with pytest.raises(threshold.ThresholdError, match="nfet_test: series lengths at W = 5 um has 4 sizes"):
        threshold.kit_departures(_series_errors(family, lambda *size: 0.4), values, family)


def test_kit_departure_refuses_a_series_size_without_a_threshold():
    family = _family((0.15, 0.18, 0.25, 0.5, 2.0), (0.42, 0.55, 0.84, 1.5, 5.0))
    values = table.complete({}, 1)
    errors = _series_errors(family, lambda *size: 0.4)
    errors = errors[~((errors["w_um"] == 5.0) & (errors["l_um"] == 0.25) & (errors["vbs_V"] == -1.8))]
    with pytest.raises(threshold.ThresholdError, match=r"lengths at W = 5 um has no threshold at 5/0.25 um "
                                                       r"\(train plan, Vbs = -1.8 V"):
        threshold.kit_departures(errors, values, family)


def test_series_of_a_device_list_family():
    family = devices.load("sky130").families["nfet_01v8"]
    series = {item.name: len(item.sizes) for item in threshold.size_series(family)}
    assert series == {"lengths at W = 5 um": 7, "lengths at W = 0.42 um": 7, "widths at L = 2 um": 6,
                      "widths at L = 0.15 um": 5}


# worst and summary

def test_worst_is_the_largest_magnitude_in_either_order():
    assert threshold.worst_index([3.0, -5.0]) == 1
    assert threshold.worst_index([-5.0, 3.0]) == 0
    with pytest.raises(threshold.ThresholdError, match="nothing"):
        threshold.worst_index([])
    with pytest.raises(threshold.ThresholdError, match="not finite"):
        threshold.worst_index([1.0, np.nan])


def _summary_inputs(errors_mV, departures_mV):
    errors = pd.DataFrame({"w_um": [0.42, 5.0, 0.42, 5.0], "l_um": [0.15, 2.0, 0.15, 2.0],
                           "vbs_V": [0.0, -1.8, 0.0, -1.8], "drain": ["low", "low", "full", "full"],
                           "vds_V": [0.05, 0.05, 1.8, 1.8], "error_mV": errors_mV})
    departures = pd.DataFrame({"series": ["lengths at W = 5 um", "widths at L = 2 um"], "sizes": [7, 6],
                               "plan": ["train", "train"], "vbs_V": [0.0, -0.9], "drain": ["low", "full"],
                               "vds_V": [0.05, 1.8], "worst_mV": departures_mV, "at": ["5/0.25", "3/2"]})
    return errors, departures


@pytest.mark.parametrize("flip", [False, True])
def test_summary_picks_the_worst_error_and_departure_in_either_order(flip):
    errors, departures = _summary_inputs([3.0, -5.0, 8.0, 1.0], [4.0, -6.0])
    if flip:
        errors, departures = errors.iloc[::-1].reset_index(drop=True), departures.iloc[::-1].reset_index(drop=True)
    found = threshold.summary(errors, departures)
    assert found["low"]["worst_mV"] == -5.0 and found["low"]["at"] == "5/2" and found["low"]["median_mV"] == 4.0
    assert found["full"]["worst_mV"] == 8.0 and found["full"]["at"] == "0.42/0.15"
    assert found["departure"]["worst_mV"] == -6.0 and found["departure"]["series"] == "widths at L = 2 um"


def test_summary_of_nothing_fails():
    errors, departures = _summary_inputs([3.0, -5.0, 8.0, 1.0], [4.0, -6.0])
    with pytest.raises(threshold.ThresholdError, match="full drain bias"):
        threshold.summary(errors[errors["drain"] == "low"], departures)
    with pytest.raises(threshold.ThresholdError, match="no kit departure"):
        threshold.summary(errors, departures.iloc[0:0])


@pytest.mark.parametrize("flip", [False, True])
def test_series_table_keeps_the_worst_body_bias_in_either_order(flip):
    departures = pd.DataFrame({"series": ["lengths at W = 5 um"] * 3 + ["widths at L = 2 um"],
                               "sizes": [7, 7, 7, 6], "plan": ["train"] * 4, "vbs_V": [0.0, -0.9, -1.8, 0.0],
                               "drain": ["low", "low", "full", "low"], "vds_V": [0.05, 0.05, 1.8, 0.05],
                               "worst_mV": [2.0, -3.0, 1.0, 0.5], "at": ["5/0.25", "5/0.5", "5/1", "3/2"]})
    if flip:
        departures = departures.iloc[::-1].reset_index(drop=True)
    rows = threshold.series_table(departures)
    low = rows[(rows["series"] == "lengths at W = 5 um") & (rows["vds_V"] == 0.05)].iloc[0]
    assert low["worst_mV"] == -3.0 and low["at"] == "5/0.5" and low["vbs_V"] == -0.9
    assert len(rows) == 3


def test_size_table_gives_zero_and_full_body_bias_at_both_drain_biases():
    kit = _frame(_kit_vth, "ids")
    card = _frame(lambda w, l, vbs, sweep: _kit_vth(w, l, vbs, sweep) + 0.001 * abs(vbs) + 0.002 * sweep, "id")
    errors = threshold.threshold_errors(kit, card)
    sizes = threshold.size_table(errors, SUPPLY, VDS_LINEAR)
    assert list(sizes.columns[4:]) == ["body 0 V, drain 0.05 V (mV)", "body 0 V, drain 1.8 V (mV)",
                                       "body 1.8 V, drain 0.05 V (mV)", "body 1.8 V, drain 1.8 V (mV)"]
    corner = sizes[sizes["w_um"] == 0.42].iloc[0]
    assert corner[4:].to_numpy(dtype=float) == pytest.approx([2.0, 6.0, 3.8, 7.8], abs=1e-9)
    assert corner["role"] == "corner" and corner["points"] == "training"

    with pytest.raises(threshold.ThresholdError, match=r"0.65/0.15 um has 0 thresholds at \|Vbs\| = 1.8 V"):
        threshold.size_table(errors[~((errors["w_um"] == 0.65) & (errors["vbs_V"] == -1.8))], SUPPLY, VDS_LINEAR)
