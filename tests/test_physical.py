import dataclasses

import numpy as np
import pandas as pd
import pytest

from conftest import CASES
from muster_card import devices, extract
from muster_card.bsim3 import card as cards, iv, params as table, terms
from muster_card.checks import physical
from muster_card.checks.physical import RuleError

DEVICE_LIST = devices.load("sky130")
FAMILY = DEVICE_LIST.families["nfet_01v8"]
PLAN = physical.plan(DEVICE_LIST, FAMILY)

# the fitted pfet_01v8_hvt card of the clean-clone CI run of c713e1f (SHA-256 e1bbcdbd...e86e)
HVT_C713E1F = CASES / "card_pfet_01v8_hvt_c713e1f.lib"


def nmos_card(**changes):
    return dict(table.complete(cards.read_card(CASES / "card_nmos.lib").params, 1), **changes)


def thin_oxide_card():
    """The test card with an oxide thin enough and a threshold high enough that Eeff starts near 6e8
    V/m, where UB within its range can lift a denominator that dips below 1 back up, and without
    UC, so that one corner's UA and UB alone set its least denominator and slope."""
    return nmos_card(tox=2.5e-9, toxm=2.5e-9, vth0=0.8, uc=0.0)


def dip_at_corner(values, denominator, slope, corner=0, plan=PLAN, field=None):
    """values with UA and UB at one corner of the fitted range set so that, at the low end of the Eeff
    span (or at field, V/m), the denominator is `denominator` and its slope in Eeff is `slope` (m/V)."""
    low = physical.field_span(values, 1, plan)[0] if field is None else field
    ub = (1.0 + slope * low - denominator) / low ** 2
    ua = slope - 2.0 * ub * low
    inverse_l, inverse_w = terms.corner_inverses(values, plan.ranges)
    result = values
    for name, corner_value in (("ua", ua), ("ub", ub)):
        corners = list(terms.effective(result, name, inverse_l, inverse_w))
        corners[corner] = corner_value
        result = terms.from_corners(result, name, corners, inverse_l, inverse_w)
    return result


def written(values, tmp_path):
    return extract.write_fitted_card(tmp_path / "nfet_01v8.lib", FAMILY, values, DEVICE_LIST)


# the mobility rule

def test_test_cards_keep_both_rules():
    for values in (nmos_card(), thin_oxide_card()):
        margins = physical.check_mobility(values, 1, PLAN)
        assert margins["denominator"].value > physical.DENOMINATOR_FLOOR and margins["slope"].value > 0
        assert physical.check_gds(values, 1, PLAN).worst.passed


def test_dip_lands_where_it_is_set():
    margins = physical.mobility_margins(dip_at_corner(thin_oxide_card(), 0.6, 1e-12), 1, PLAN)
    assert margins["denominator"].value == pytest.approx(0.6, abs=1e-9)
    assert margins["slope"].value == pytest.approx(1e-12, rel=1e-3)
    assert margins["denominator"].corner == "lmin, wmin"


def test_denominator_just_below_its_floor_is_refused_when_written(tmp_path):
    values = dip_at_corner(thin_oxide_card(), 0.499, 1e-12)
    with pytest.raises(extract.FitError, match=r"mobility rule: the mobility denominator .* is 0\.499 .*"
                                               r"at the lmin, wmin corner \(0\.42/0\.15 um\), Vbs") as error:
        written(values, tmp_path)
    assert "slope" not in str(error.value)
    assert not (tmp_path / "nfet_01v8.lib").exists()


def test_denominator_just_above_its_floor_is_written(tmp_path):
    path = written(dip_at_corner(thin_oxide_card(), 0.501, 1e-12), tmp_path)
    margins = physical.mobility_margins(cards.read_card(path).params, 1, PLAN)
    assert margins["denominator"].value == pytest.approx(0.501, abs=1e-6)


def test_denominator_falling_with_the_field_is_refused_when_written(tmp_path):
    values = dip_at_corner(thin_oxide_card(), 0.9, -1e-13)
    with pytest.raises(extract.FitError, match=r"mobility rule: the slope .* is -1e-13 .*lmin, wmin corner"):
        written(values, tmp_path)


def test_denominator_rising_with_the_field_by_a_little_is_written(tmp_path):
    path = written(dip_at_corner(thin_oxide_card(), 0.9, 1e-13), tmp_path)
    assert physical.mobility_margins(cards.read_card(path).params, 1, PLAN)["slope"].value > 0


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_rule_names_the_corner_of_the_least_value_in_either_order(first, second):
    values = dip_at_corner(dip_at_corner(thin_oxide_card(), 0.7, 1e-12, first), 0.8, 1e-12, second)
    margins = physical.mobility_margins(values, 1, PLAN)
    length, width = terms.CORNERS[first]
    assert margins["denominator"].corner == f"{length}, {width}"
    assert margins["denominator"].value == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("uc, vbs", [(1e-10, -1.8), (-1e-10, 0.0)])
def test_rule_names_the_body_bias_of_the_least_value_in_either_sense(uc, vbs):
    # UC Vbseff lowers the linear term at full reverse bias when UC is positive, and at zero bias otherwise
    margins = physical.mobility_margins(dict(thin_oxide_card(), uc=uc), 1, PLAN)
    assert margins["slope"].vbs == vbs
    assert margins["denominator"].vbs == vbs


def test_least_of_picks_the_least_value_in_either_order():
    corners = terms.corner_sizes(PLAN.ranges)
    body = np.array([0.0, 1.8])
    vbseff = np.array([[0.0, -1.8]] * 4)
    fields = np.array([1e8, 2e8, 3e8])
    grid = np.ones((4, 2, 3))
    grid[1, 0, 2], grid[2, 1, 0] = 0.3, 0.4
    least = physical.least_of("denominator", grid, corners, body, vbseff, fields)
    assert (least.corner, least.vbs, least.field, least.value) == ("lmin, wmax", 0.0, 3e8, 0.3)
    grid[1, 0, 2], grid[2, 1, 0] = 0.4, 0.3
    least = physical.least_of("denominator", grid, corners, body, vbseff, fields)
    assert (least.corner, least.vbs, least.field, least.value) == ("lmax, wmin", -1.8, 1e8, 0.3)


def test_field_span_is_that_of_the_sweeps_at_the_plan_sizes():
    values = nmos_card()
    low, high = physical.field_span(values, 1, PLAN)
    w, l = 0.42e-6, 0.15e-6
    result = iv.evaluate(values, 1, w, l, 1.8, 0.0, 0.0, 0.0, temp=25.0, gmin=1e-15)
    # the shortest narrowest device at full drain bias and zero gate bias lies inside the span
    assert low <= (result.vgsteff + 2 * result.vth) / values["tox"] <= high
    assert 1e8 < low < high < 2e9


def test_hold_leaves_a_card_that_keeps_the_rule_as_it_is():
    values = nmos_card(uc=-3e-11)
    assert physical.Hold(PLAN, 2e8)(values) is values


@pytest.mark.parametrize("uc", [3e-11, -3e-11])
def test_hold_raises_ua_to_the_slope_floor_of_either_sign_of_uc(uc):
    values = nmos_card(ua=-1.5e-9, ub=1e-18, uc=uc)
    held = physical.Hold(PLAN, 2e8)(values)
    # the slope 2 UB Eeff + UA - UC |Vbs| is least at full reverse bias for a positive UC, at zero otherwise
    expected = -2 * 2e8 * 1e-18 + max(uc, 0.0) * 1.8 + physical.SLOPE_MARGIN
    assert held["ua"] == pytest.approx(expected, rel=1e-12) and held["ub"] == 1e-18
    assert all(term not in held or held[term] == 0.0 for term in terms.term_names("ua"))
    assert physical.mobility_margins(held, 1, PLAN, [2e8])["slope"].value == pytest.approx(
        physical.SLOPE_MARGIN, rel=1e-3)


def test_hold_caps_ub_where_the_denominator_would_fall_below_its_floor():
    held = physical.Hold(PLAN, 4e8)(nmos_card(ub=5e-18))
    assert held["ub"] == pytest.approx(0.5 / 4e8 ** 2, rel=1e-8) and held["ub"] < 0.5 / 4e8 ** 2
    assert physical.mobility_margins(held, 1, PLAN, [4e8])["denominator"].value >= physical.DENOMINATOR_FLOOR


def test_hold_raises_only_the_corners_that_fall_short():
    values = nmos_card(uc=0.0)
    inverse_l, inverse_w = terms.corner_inverses(values, PLAN.ranges)
    values = terms.from_corners(values, "ua", [-1.5e-9, 1e-9, 1e-9, 1e-9], inverse_l, inverse_w)
    held = physical.Hold(PLAN, 2e8)(values)
    corners = terms.effective(held, "ua", inverse_l, inverse_w)
    assert corners[0] == pytest.approx(-2 * 2e8 * values["ub"] + physical.SLOPE_MARGIN, rel=1e-9)
    assert corners[1:] == pytest.approx([1e-9] * 3, rel=1e-9)


def test_held_card_keeps_the_card_rules_where_the_field_lies_below_its_span():
    values = thin_oxide_card()
    field = 0.8 * physical.field_span(values, 1, PLAN)[0]
    held = physical.Hold(PLAN, field)(dip_at_corner(values, 0.9, -1e-11))
    margins = physical.check_mobility(held, 1, PLAN)
    assert margins["slope"].value > 0 and margins["denominator"].value > physical.DENOMINATOR_FLOOR


def test_hold_refuses_what_it_cannot_hold():
    with pytest.raises(RuleError, match="UC without terms"):
        physical.Hold(PLAN, 2e8)(nmos_card(luc=1e-12))
    with pytest.raises(RuleError, match="at TNOM only"):
        physical.Hold(dataclasses.replace(PLAN, temperature=85.0), 2e8)(nmos_card())
    with pytest.raises(RuleError, match="not positive"):
        physical.Hold(PLAN, 0.0)


def test_fit_field_is_that_of_the_kit_threshold_share():
    assert physical.fit_field(0.5, 4e-9) == pytest.approx(2 * physical.FIT_THRESHOLD_SHARE * 0.5 / 4e-9,
                                                           rel=1e-12)
    for threshold, tox in ((0.0, 4e-9), (float("nan"), 4e-9), (0.5, -1.0)):
        with pytest.raises(RuleError, match="no fit field"):
            physical.fit_field(threshold, tox)


@pytest.mark.parametrize("first, second", [(0.41, 0.38), (0.38, 0.41)])
def test_least_threshold_takes_the_least_magnitude_of_either_sweep_in_either_order(first, second):
    table = pd.DataFrame({"vth_linear": [0.52, -first], "vth_saturation": [-second, float("nan")]})
    assert extract.least_threshold(table) == 0.38
    with pytest.raises(extract.FitError, match="no threshold"):
        extract.least_threshold(table.iloc[:0])


def test_rule_refuses_a_missing_or_garbled_parameter():
    values = nmos_card()
    del values["ua"]
    with pytest.raises(RuleError, match="gives no ua"):
        physical.check_mobility(values, 1, PLAN)
    with pytest.raises(RuleError, match="ub = nan is not finite"):
        physical.check_mobility(nmos_card(ub=float("nan")), 1, PLAN)
    with pytest.raises(RuleError, match="body bias"):
        physical.check_mobility(nmos_card(), 1, dataclasses.replace(PLAN, body=(0.0, -0.9)))
    with pytest.raises(Exception, match="fitted range"):
        physical.check_mobility(nmos_card(), 1, dataclasses.replace(PLAN, ranges={"lmin": 0.15e-6}))


# the gds rule

@pytest.mark.parametrize("cdscd", [-1e-6, table.bounds("cdscd", 1)[1] * (1 + 1e-6)])
def test_cdscd_just_outside_its_range_is_refused_when_written(cdscd, tmp_path):
    with pytest.raises(extract.FitError, match="cdscd"):
        written(nmos_card(cdscd=cdscd), tmp_path)


@pytest.mark.parametrize("cdscd", [0.0, table.bounds("cdscd", 1)[1]])
def test_cdscd_at_either_end_of_its_range_is_written(cdscd, tmp_path):
    assert written(nmos_card(cdscd=cdscd), tmp_path).is_file()


def test_high_cdscd_card_fails_the_gds_rule_at_the_one_micron_short_device():
    values = cards.read_card(CASES / "card_nmos_high_cdscd.lib").params
    plan = dataclasses.replace(PLAN, tuning=((1e-6, 0.15e-6),))
    sizes = physical.gds_sizes(plan)
    figure = physical.least_gds(values, 1, plan, sizes={"cell 1/0.15 um": sizes["cell 1/0.15 um"]})
    assert not figure.worst.passed and figure.worst.figure < -1e-6
    with pytest.raises(RuleError, match="gds rule: gds of the Python model falls to"):
        physical.check_gds(values, 1, plan)


def test_hvt_card_of_c713e1f_fails_the_gds_rule_at_the_middle_of_its_range():
    family = DEVICE_LIST.families["pfet_01v8_hvt"]
    plan = physical.plan(DEVICE_LIST, family)
    values = cards.read_card(HVT_C713E1F).params
    middle = "1.449/0.5477 um"
    figure = physical.least_gds(values, -1, plan, sizes={middle: physical.gds_sizes(plan)[middle]})
    assert not figure.worst.passed and figure.worst.figure < 0
    with pytest.raises(RuleError, match="gds rule") as error:
        physical.check_card(values, -1, plan, "pfet_01v8_hvt")
    # the same card breaks both mobility rules at its shortest corners
    assert "mobility rule: the mobility denominator" in str(error.value)
    assert "mobility rule: the slope" in str(error.value) and "lmin, wmax corner" in str(error.value)


# the fit inside the rules

def test_stage_with_the_hold_ends_inside_the_rules_where_its_data_lies_outside():
    # data made by a card whose UA breaks the slope rule at every corner; the free fit follows it there
    start = thin_oxide_card()
    breaking = dict(start, ua=-1.5e-9, ub=0.2e-18)
    vgs = np.linspace(1.0, 1.8, 9)
    w, l = np.full_like(vgs, 0.42e-6), np.full_like(vgs, 0.15e-6)
    ids = iv.evaluate(breaking, 1, w, l, 0.05, vgs, 0.0, 0.0, temp=25.0, gmin=1e-15).ids
    data = {"w": w, "l": l, "vd": np.full_like(vgs, 0.05), "vg": vgs, "vb": np.zeros_like(vgs), "ids": ids,
            "weight": np.ones_like(vgs)}
    free, _ = extract.run_stage(start, ["ua", "ub"], data, 1, 25.0, 1e-15, 1, "mobility", 1, 400)
    assert not physical.mobility_holds(free, 1, PLAN)
    field = 0.8 * physical.field_span(start, 1, PLAN)[0]
    kept, record = extract.run_stage(start, ["ua", "ub"], data, 1, 25.0, 1e-15, 1, "mobility", 1, 400,
                                     hold=physical.Hold(PLAN, field))
    assert physical.mobility_holds(kept, 1, PLAN)
    start_ids = iv.evaluate(start, 1, w, l, 0.05, vgs, 0.0, 0.0, temp=25.0, gmin=1e-15).ids
    assert record.rms < float(np.sqrt(np.mean(np.log(start_ids / ids) ** 2)))
