"""Continuity of Ids, gm and gds: the criterion on made-up curves, then on the test and fitted cards."""

import numpy as np
import pytest

from muster_card import devices, ngspice
from muster_card.bsim3 import card, iv
from muster_card.checks import continuity
from muster_card.checks.continuity import ContinuityError

import listed
from conftest import CASES

# sizes of the test cards' made-up process, (w, l) in metres
TEST_SIZES = [(0.36e-6, 0.15e-6), (1.9e-6, 1.2e-6), (10e-6, 10e-6)]
TEST_SUPPLY = 1.8
TEST_VDS_LINEAR = 0.05


def from_second_differences(second):
    """A curve whose second differences are exactly the given ones."""
    return np.concatenate([[0.0, 0.0], np.cumsum(np.cumsum(second))])


# criterion on made-up curves

def test_smooth_curve_passes():
    x = np.linspace(0.0, 1.8, 1801)
    y = 1e-4 * np.log1p(np.exp((x - 0.45) / 0.04)) ** 2
    assert continuity.check(x, y).ratio < 1.1


def test_hand_calculation():
    # second differences 0 0 1 2 1 0 0; the middle one stands against 0 and 0 two samples away
    x = np.arange(9.0)
    y = np.array([0, 0, 0, 0, 1, 0, 0, 0, 0], dtype=float)
    kink = continuity.worst_kink(x, y)
    assert kink.where == 4.0
    assert kink.ratio == pytest.approx(2 / continuity.FLOOR)


@pytest.mark.parametrize("left, right", [(4.0, 1.0), (1.0, 4.0)])
def test_larger_neighbour_is_taken(left, right):
    second = np.array([0, 0, left, 0, 5, 0, right, 0, 0], dtype=float)
    kink = continuity.worst_kink(np.arange(11.0), from_second_differences(second))
    assert kink.ratio == pytest.approx(5 / 4, rel=1e-5)
    assert kink.where == 5.0


@pytest.mark.parametrize("offset", [0.0, 0.4e-3])
def test_kink_fails_and_names_where(offset):
    x = np.linspace(0.0, 1.0, 1001)
    corner = 0.6 + offset
    y = x ** 2 + 0.5 * np.maximum(x - corner, 0.0)
    kink = continuity.worst_kink(x, y)
    assert abs(kink.where - corner) <= 1e-3
    with pytest.raises(ContinuityError, match=f"at {kink.where:.6g}:"):
        continuity.check(x, y, "gm")


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_larger_of_two_kinks_is_named(first, second):
    x = np.linspace(0.0, 1.0, 1001)
    y = x ** 2 + 0.5 * np.maximum(x - first, 0.0) + 0.1 * np.maximum(x - second, 0.0)
    assert continuity.worst_kink(x, y).where == pytest.approx(first)


def _jump_at_limit():
    """Height of a step in x^2 on [-1, 1] that puts the ratio exactly at LIMIT.

    At the step the second difference is 2 h^2 + J, two samples away it is 2 h^2, and the
    curve's largest value is 1 + J, so J (1 - LIMIT FLOOR) = LIMIT (2 h^2 + FLOOR) - 2 h^2.
    """
    x = np.linspace(-1.0, 1.0, 2001)
    h = x[1] - x[0]
    limit, floor = continuity.LIMIT, continuity.FLOOR
    return x, (limit * (2 * h * h + floor) - 2 * h * h) / (1 - limit * floor)


@pytest.mark.parametrize("factor, fails", [(1.01, True), (0.99, False)])
def test_jump_at_the_limit(factor, fails):
    x, jump = _jump_at_limit()
    y = x ** 2 + factor * jump * (x > 0.2505)
    kink = continuity.worst_kink(x, y)
    assert kink.ratio == pytest.approx(continuity.LIMIT, rel=0.02)
    assert (kink.ratio > continuity.LIMIT) == fails
    if fails:
        with pytest.raises(ContinuityError, match="0.25"):
            continuity.check(x, y)
    else:
        continuity.check(x, y)


@pytest.mark.parametrize("x, y, message", [
    (np.arange(6.0), np.arange(6.0) ** 2, "needs 7"),
    (np.array([0, 1, 2, 3, 4, 5, 6.5]), np.arange(7.0) ** 2, "evenly spaced"),
    (np.arange(7.0)[::-1], np.arange(7.0) ** 2, "evenly spaced"),
    (np.arange(7.0), np.array([0, 1, 4, np.nan, 16, 25, 36]), "not finite"),
    (np.array([0, 1, 2, np.inf, 4, 5, 6]), np.arange(7.0) ** 2, "not finite"),
    (np.arange(7.0), np.zeros(7), "zero throughout"),
    (np.arange(8.0), np.arange(7.0) ** 2, "8 grid points against 7"),
])
def test_bad_grid_fails(x, y, message):
    with pytest.raises(ContinuityError, match=message):
        continuity.worst_kink(x, y)


@pytest.mark.parametrize("moved, fails", [(0.5e-6, False), (1.5e-6, True)])
def test_one_point_moved_against_the_spacing_tolerance(moved, fails):
    # one inner point off by a share of the step, either side of the tolerance of 1e-6
    x = np.arange(21) * 1e-3
    x[10] += moved * 1e-3
    y = x ** 2
    if fails:
        with pytest.raises(ContinuityError, match="evenly spaced"):
            continuity.worst_kink(x, y)
    else:
        continuity.worst_kink(x, y)


def test_card_grids_run_in_one_millivolt_steps_to_the_supply():
    # the limit of 3 was set on these grids
    rows = continuity.sweeps(1.8, 0.05)
    assert len(rows) == 4 + len(continuity.OUTPUT_GATE_FRACTIONS)
    for name, swept, grid, _ in rows:
        assert len(grid) == 1800, name
        assert np.diff(grid) == pytest.approx(np.full(1799, 1e-3), rel=1e-9, abs=0)
        first, last = (0.0, 1.799) if swept == "vgs" else (0.001, 1.8)
        assert grid[0] == pytest.approx(first, abs=1e-12) and grid[-1] == pytest.approx(last, rel=1e-12)


# the test cards, so that a lost Vdseff smoothing is caught whatever the fitted cards

def _test_card(polarity):
    return card.read_card(CASES / ("card_nmos.lib" if polarity > 0 else "card_pmos.lib")).params


def _report(label, rows):
    for quantity in continuity.QUANTITIES:
        worst = max((row for row in rows if row["quantity"] == quantity), key=lambda row: row["ratio"])
        print(f"{label} {quantity}: worst ratio {worst['ratio']:.3f} at {worst['where']:g} V, "
              f"{worst['w'] * 1e6:g}/{worst['l'] * 1e6:g} um, {worst['sweep']}")


def _failures(rows):
    return [row for row in rows if not row["ratio"] <= continuity.LIMIT]


@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_synthetic_card_is_continuous(polarity):
    rows = continuity.card_ratios(_test_card(polarity), polarity, TEST_SUPPLY, TEST_VDS_LINEAR, TEST_SIZES)
    assert len(rows) == len(TEST_SIZES) * 7 * 3
    _report("test card", rows)
    assert not _failures(rows)


def test_derivatives_against_terminal_differences():
    # PMOS, so that the device frame's sign shows; terminal steps of 1 mV
    params = _test_card(-1)
    w, l = TEST_SIZES[0]
    values, _, _ = continuity.sweep_values(params, -1, w, l, np.array([0.9]), np.array([1.2]), -0.5)

    def ids(drain, gate):
        return iv.evaluate(params, -1, w, l, drain, gate, 0.0, 0.5).ids[()]

    step = 1e-3
    # a device-frame rise is a terminal fall
    gm = (ids(-0.9, -1.2 - step) - ids(-0.9, -1.2 + step)) / (2 * step)
    gds = (ids(-0.9 - step, -1.2) - ids(-0.9 + step, -1.2)) / (2 * step)
    assert values["ids"][0] == pytest.approx(ids(-0.9, -1.2), rel=1e-12, abs=0)
    assert values["ids"][0] < 0
    assert values["gm"][0] == pytest.approx(gm, rel=1e-4)
    assert values["gds"][0] == pytest.approx(gds, rel=1e-3)
    assert values["gm"][0] < 0 and values["gds"][0] < 0
    assert values["gm"][0] / values["gds"][0] > 3


def test_grid_that_misses_threshold_fails():
    with pytest.raises(ContinuityError, match="does not cross Vth"):
        continuity.card_ratios(_test_card(1), 1, 0.2, TEST_VDS_LINEAR, TEST_SIZES[:1])


def test_family_sizes():
    sizes = continuity.family_sizes((0.15, 2.0, 0.42, 5.0), tuning=[(0.65, 0.15), (5.0, 2.0)])
    expected = [(0.42, 0.15), (5.0, 0.15), (np.sqrt(2.1), np.sqrt(0.3)), (0.42, 2.0), (5.0, 2.0), (0.65, 0.15)]
    assert len(sizes) == len(expected)
    for size, (w, l) in zip(sizes, expected):
        assert size == pytest.approx((w * 1e-6, l * 1e-6), rel=1e-12, abs=0)


# the fitted cards

@pytest.mark.kit
@pytest.mark.parametrize("kit, name", [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8_hvt"), ("sky130", "pfet_01v8"),
                                       ("sg13g2", "lv_nmos"), ("sg13g2", "lv_pmos")])
def test_fitted_card_is_continuous(kit, name):
    path = ngspice.BUILD.resolve() / "cards" / kit / f"{name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'muster-card fit {kit}' first")
    device_list = devices.load(kit)
    family = device_list.families[name]
    rows = continuity.card_ratios(card.read_card(path).params, family.polarity, device_list.supply,
                                  device_list.vds_linear,
                                  continuity.family_sizes(family.fitted_range(), [(g.w, g.l) for g in family.geometries
                                                                                  if g.role in devices.TUNING_ROLES]),
                                  device_list.temperature)
    _report(f"{kit} {name}", rows)
    failed = _failures(rows)
    worst = max(failed, key=lambda row: row["ratio"]) if failed else None
    listed.judge(f"muster:miss:continuity-{name}", not failed,
                 f"{kit} {name}: {len(failed)} sweeps jump, worst {worst['quantity']} {worst['ratio']:.3g} times its "
                 f"neighbours' at {worst['w'] * 1e6:g}/{worst['l'] * 1e6:g} um, {worst['sweep']}, near {worst['where']:g} V"
                 if failed else "")
