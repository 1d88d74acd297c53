"""Stage 4b: the corner values of the geometry terms, their bound check and the chain-rule Jacobian."""

import numpy as np
import pytest

from muster_card import extract
from muster_card.bsim3 import iv, params, terms

RANGES = {"lmin": 0.15e-6, "lmax": 2.0e-6, "wmin": 0.42e-6, "wmax": 5.0e-6}


def _card(**values):
    return params.complete(dict({"vth0": 0.48, "u0": 0.032, "lint": 1e-8, "wint": 2e-8}, **values), 1)


def test_terms_give_the_effective_value_of_ngspices_size_dependent_setup():
    card = _card(lvth0=0.01, wvth0=-0.02, pvth0=0.004)
    leff, weff = 0.5e-6 - 2e-8, 1.0e-6 - 4e-8
    expected = 0.48 + 0.01 / (leff * 1e6) - 0.02 / (weff * 1e6) + 0.004 / (leff * weff * 1e12)
    inverse_l, inverse_w = terms.inverse_size(card, 1.0e-6, 0.5e-6)
    assert terms.effective(card, "vth0", inverse_l, inverse_w) == pytest.approx(expected, rel=1e-14)


def test_corner_values_round_trip_through_the_terms():
    card = _card()
    corners_l, corners_w = terms.corner_inverses(card, RANGES)
    wanted = np.array([0.52, 0.47, 0.45, 0.44])
    moved = terms.from_corners(card, "vth0", wanted, corners_l, corners_w)
    assert terms.effective(moved, "vth0", corners_l, corners_w) == pytest.approx(wanted, abs=1e-14)
    rows = {row["parameter"]: row for row in terms.corner_table(moved, RANGES)}
    assert [rows["vth0"][f"{length}_{width}"] for length, width in terms.CORNERS] == pytest.approx(wanted, abs=1e-14)
    assert rows["k1"]["lk1"] == rows["k1"]["wk1"] == rows["k1"]["pk1"] == 0.0


def test_corner_weights_are_bilinear_inside_the_range():
    card = _card()
    corners_l, corners_w = terms.corner_inverses(card, RANGES)
    inverse_l, inverse_w = terms.inverse_size(card, np.array([0.42e-6, 1e-6, 5e-6]), np.array([0.15e-6, 0.5e-6, 2e-6]))
    weights = terms.corner_weights(corners_l, corners_w, inverse_l, inverse_w)
    assert weights.sum(axis=1) == pytest.approx(1.0, abs=1e-12)
    assert np.all(weights > -1e-12) and np.all(weights < 1 + 1e-12)
    # the shortest narrowest size takes the lmin, wmin corner alone, the longest widest the lmax, wmax corner
    assert weights[0] == pytest.approx([1, 0, 0, 0], abs=1e-12)
    assert weights[2] == pytest.approx([0, 0, 0, 1], abs=1e-12)


@pytest.mark.parametrize("corner", range(4))
@pytest.mark.parametrize("side", ["lower", "upper"])
def test_a_value_past_its_bound_at_one_corner_is_refused(corner, side):
    card = _card()
    lower, upper = params.bounds("vth0", 1)
    corners_l, corners_w = terms.corner_inverses(card, RANGES)
    inside = np.array([0.4, 0.5, 0.6, 0.7])
    past = inside.copy()
    past[corner] = upper + 1e-6 if side == "upper" else lower - 1e-6
    refused = terms.from_corners(card, "vth0", past, corners_l, corners_w)
    length, width = terms.CORNERS[corner]
    with pytest.raises(terms.TermError, match=rf"vth0 = \S+ at the {length}, {width} corner \(range 0.1 to 1.3\)"):
        terms.check_corner_bounds(refused, 1, RANGES)
    # the other three corners are inside, so the message names one corner only
    with pytest.raises(terms.TermError) as caught:
        terms.check_corner_bounds(refused, 1, RANGES)
    assert str(caught.value).count(" corner ") == 1


def test_a_value_on_its_bound_is_taken_and_a_narrowed_range_is_used():
    card = _card()
    corners_l, corners_w = terms.corner_inverses(card, RANGES)
    edge = terms.from_corners(card, "k1", [0.1, 1.2, 0.6, 0.6], corners_l, corners_w)
    terms.check_corner_bounds(edge, 1, RANGES)
    with pytest.raises(terms.TermError, match=r"k1 = \S+ at the lmin, wmin corner \(range 0.2 to 1\)"):
        terms.check_corner_bounds(edge, 1, RANGES, narrowed={"k1": [0.2, 1.0]})


def test_a_garbled_range_is_refused():
    with pytest.raises(terms.TermError, match="no wmax"):
        terms.corner_inverses(_card(), {key: value for key, value in RANGES.items() if key != "wmax"})
    with pytest.raises(terms.TermError, match="empty or not positive"):
        terms.corner_inverses(_card(), dict(RANGES, lmax=0.1e-6))


def _one_size(card, target):
    """Gate sweeps of one 1/0.5 um device at two drain and two body biases, measured on target."""
    vg, vd, vb = (array.ravel() for array in np.meshgrid(np.linspace(0.1, 1.8, 18), [0.05, 1.8], [0.0, -0.9]))
    w, l = np.full_like(vg, 1e-6), np.full_like(vg, 0.5e-6)
    ids = iv.evaluate(target, 1, w, l, vd, vg, 0.0, vb, temp=25.0, gmin=1e-15).ids
    return {"w": w, "l": l, "vd": vd, "vg": vg, "vb": vb, "ids": ids, "weight": np.ones_like(vg)}


def _central(variables, residual_of, start, column, step=1e-5):
    """A central difference of the residual in one scaled variable."""
    plus, minus = start.copy(), start.copy()
    plus[column] += step
    minus[column] -= step
    return (residual_of(variables.card(plus)) - residual_of(variables.card(minus))) / (2 * step)


@pytest.mark.parametrize("name", ["vth0", "u0", "pclm"])
def test_chain_rule_column_matches_a_finite_difference(name):
    card = _card(pclm=1.3)
    data = _one_size(card, _card(vth0=0.5, u0=0.03, pclm=1.1))
    variables = extract.GeometryTerms(card, 1, RANGES, data)

    def residual_of(trial):
        return extract.log_ratio(extract.model_current(trial, 1, data, 25.0, 1e-15), data["ids"])

    start = variables.start
    current = residual_of(variables.card(start))
    jacobian = variables.jacobian(variables.card(start), current, residual_of, step=1e-5, central=True)
    column = variables.names.index(name) * len(terms.CORNERS) + 1
    # a second calculation: a central difference in the corner value itself
    reference = _central(variables, residual_of, start, column)
    assert np.max(np.abs(reference)) > 1e-3
    assert np.max(np.abs(jacobian[:, column] - reference)) <= 1e-6 * np.max(np.abs(reference))
    # the fit's own forward differences are within 1e-5 of it
    forward = variables.jacobian(variables.card(start), current, residual_of)
    assert np.max(np.abs(forward[:, column] - reference)) <= 1e-5 * np.max(np.abs(reference))


def test_geometry_pass_started_at_the_optimum_keeps_its_start():
    card = _card()
    data = _one_size(card, card)
    data = {key: np.concatenate([value, value]) for key, value in data.items()}
    data["w"][len(data["w"]) // 2:] = 5e-6
    data["l"][len(data["l"]) // 2:] = 0.15e-6
    data["ids"] = extract.model_current(card, 1, data, 25.0, 1e-15)
    fitted, record = extract.geometry_pass(card, data, 1, 25.0, 1e-15, RANGES, 100)
    assert fitted == card
    assert record.number == extract.GEOMETRY and record.rms == 0.0
    assert record.name.endswith("keeps its start")
    assert len(record.parameters) == 4 * len(terms.NAMES)
    with pytest.raises(extract.FitError, match="power of 2 or more"):
        extract.geometry_pass(card, data, 1, 25.0, 1e-15, RANGES, 100, power=1)


@pytest.mark.parametrize("name", ["ua", "ub"])
def test_chain_rule_column_under_the_mobility_hold_matches_a_finite_difference(name):
    from muster_card.checks import physical
    plan = physical.Plan(RANGES, 1.8, 0.05, (0.0, 0.9, 1.8), (), (), 25.0, 1e-15)
    hold = physical.Hold(plan, 2e8)
    card = hold(_card(ua=-4e-10, ub=1.5e-18, uc=2e-11))
    data = _one_size(card, _card(ua=2e-10, ub=1e-18, uc=2e-11))
    variables = extract.GeometryTerms(card, 1, RANGES, data, hold=hold)

    def residual_of(trial):
        return extract.log_ratio(extract.model_current(hold(trial), 1, data, 25.0, 1e-15), data["ids"])

    # UA's variables stand above the floor, and the card of the start vector is the card itself
    start = variables.start
    column = variables.names.index(name) * len(terms.CORNERS) + 1
    assert variables.lower[variables.names.index("ua") * len(terms.CORNERS)] == 0.0
    inverse_l, inverse_w = terms.corner_inverses(card, RANGES)
    assert terms.effective(variables.card(start), "ua", inverse_l, inverse_w) == pytest.approx(
        terms.effective(card, "ua", inverse_l, inverse_w), rel=1e-9)
    current = residual_of(variables.card(start))
    jacobian = variables.jacobian(variables.card(start), current, residual_of, step=1e-5, central=True)
    reference = _central(variables, residual_of, start, column)
    assert np.max(np.abs(reference)) > 1e-4
    assert np.max(np.abs(jacobian[:, column] - reference)) <= 1e-5 * np.max(np.abs(reference))
