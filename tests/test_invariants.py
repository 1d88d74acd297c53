import numpy as np
import pytest

import listed

from conftest import CASES
from muster_card import ngspice
from muster_card.bsim3 import card as cards
from muster_card.checks import invariants
from muster_card.checks.invariants import ROUNDING, InvariantError

FAMILIES = [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8_hvt"), ("sky130", "pfet_01v8"),
            ("sg13g2", "lv_nmos"), ("sg13g2", "lv_pmos")]
VOLTAGES = np.linspace(0.0, 1.0, 11)


def rising():
    return 1e-6 * np.exp(VOLTAGES)


# monotonicity

def test_step_just_down_fails_and_just_up_passes():
    currents = rising()
    currents[6] = currents[5] * (1 - 1e-12)
    worst = invariants.worst_step(VOLTAGES, currents)
    assert not worst.passed and worst.index == (5,)
    currents[6] = currents[5] * (1 + 1e-12)
    assert invariants.worst_step(VOLTAGES, currents).passed


def test_step_within_rounding_fails():
    currents = rising()
    currents[6] = currents[5] * (1 + ROUNDING / 2)
    assert not invariants.worst_step(VOLTAGES, currents).passed


def test_flat_zero_current_fails():
    assert not invariants.worst_step(VOLTAGES, np.zeros(11)).passed


def test_negative_currents_judged_by_magnitude():
    assert invariants.worst_step(-VOLTAGES, -rising()).passed
    assert not invariants.worst_step(-VOLTAGES, -rising()[::-1]).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_step_picks_the_worst_sweep_in_either_order(order):
    shallow, steep = rising(), 1e-6 * np.exp(2 * VOLTAGES)
    sweeps = np.array([shallow, steep])[list(order)]
    worst = invariants.worst_step(VOLTAGES, sweeps)
    assert worst.index[0] == order.index(0)
    assert worst.figure == pytest.approx(1 - np.exp(-0.1), rel=1e-9)


def test_step_below_the_floor_is_not_judged():
    currents = rising()
    currents[:2] = [ROUNDING * 1e-6, ROUNDING * 1e-6 / 2]
    assert invariants.worst_step(VOLTAGES, currents).passed


@pytest.mark.parametrize("voltages, currents", [
    (VOLTAGES, rising()[:-1]),
    (VOLTAGES[::-1], rising()),
    (VOLTAGES, np.where(VOLTAGES > 0.5, np.nan, rising())),
    (VOLTAGES[:1], rising()[:1]),
])
def test_garbled_sweep_fails(voltages, currents):
    with pytest.raises(InvariantError):
        invariants.worst_step(voltages, currents)


# output conductance

def test_gds_dip_just_below_zero_fails_and_zero_passes():
    currents = np.full(11, 1e-4)
    gds = np.full(11, 1e-5)
    gds[4] = -1e-30
    worst = invariants.least_gds(gds, currents)
    assert not worst.passed and worst.figure == -1e-30 and worst.index == (4,)
    gds[4] = 0.0
    assert invariants.least_gds(gds, currents).passed


def test_gds_dip_against_its_tolerance():
    currents = np.full(11, 1e-4)
    gds = np.full(11, 1e-5)
    gds[4] = -1.01e-20
    assert not invariants.least_gds(gds, currents, 1e-20).passed
    gds[4] = -0.99e-20
    assert invariants.least_gds(gds, currents, 1e-20).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gds_picks_the_least_in_either_order(order):
    gds = np.array([[1e-5, 2e-6, 3e-5], [1e-5, -3e-9, 3e-5]])[list(order)]
    worst = invariants.least_gds(gds, np.full(gds.shape, 1e-4))
    assert worst.figure == -3e-9 and worst.index == (order.index(1), 1)


def test_gds_garbled_fails():
    with pytest.raises(InvariantError):
        invariants.least_gds(np.ones(3), np.ones(4))
    with pytest.raises(InvariantError):
        invariants.least_gds(np.array([1.0, np.nan]), np.ones(2))


# subthreshold swing

def test_ideal_swing_is_59_2_mv_per_decade():
    assert invariants.ideal_swing(25.0) * 1e3 == pytest.approx(59.16, abs=0.01)


def test_swing_of_an_exponential_with_n_1_2():
    # kT/q at 298.15 K is 25.69 mV; 1.2 x 25.69 mV x ln 10 = 71.0 mV per decade
    vgs = np.linspace(0.0, 0.3, 31)
    currents = 1e-12 * np.exp(vgs / (1.2 * 0.025692))
    worst = invariants.steepest_swing(vgs, currents)
    assert worst.passed
    assert worst.figure * 1e3 == pytest.approx(71.0, abs=0.05)


def test_swing_of_59_mv_fails_and_59_3_passes():
    vgs = np.linspace(0.0, 0.3, 31)
    assert not invariants.steepest_swing(vgs, 1e-12 * 10 ** (vgs / 0.059)).passed
    assert invariants.steepest_swing(vgs, 1e-12 * 10 ** (vgs / 0.0593)).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_swing_picks_the_steepest_in_either_order(order):
    vgs = np.linspace(0.0, 0.3, 31)
    sweeps = np.array([10 ** (vgs / 0.080), 10 ** (vgs / 0.065)])[list(order)]
    worst = invariants.steepest_swing(vgs, sweeps)
    assert worst.figure == pytest.approx(0.065) and worst.index[0] == order.index(1)


def test_swing_only_below_threshold():
    vgs = np.linspace(0.0, 0.3, 31)
    currents = np.where(vgs < 0.15, 10 ** (vgs / 0.070), 10 ** (0.15 / 0.070 + (vgs - 0.15) / 0.050))
    assert not invariants.steepest_swing(vgs, currents).passed
    worst = invariants.steepest_swing(vgs, currents, vgs < 0.15)
    assert worst.passed and worst.figure == pytest.approx(0.070)


def test_swing_garbled_or_undecided_fails():
    vgs = np.linspace(0.0, 0.3, 31)
    with pytest.raises(InvariantError):
        invariants.steepest_swing(vgs, np.zeros(31))
    with pytest.raises(InvariantError):
        invariants.steepest_swing(vgs, np.full(31, 1e-9))
    with pytest.raises(InvariantError):
        invariants.steepest_swing(vgs, np.exp(vgs), np.zeros(31, dtype=bool))


# cards

def test_missing_card_fails(tmp_path):
    with pytest.raises(InvariantError, match="muster-card fit sky130"):
        invariants.load("sky130", "nfet_01v8", folder=tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(Exception):
        invariants.load("nokit", "nfet_01v8")


def test_garbled_ngspice_grid_fails():
    class Plot:
        name = "dc"
        vectors = {"v(v-sweep)": np.linspace(0.0, 1.0, 5), "i(vm1)": np.ones(5), "@m1[gds]": np.ones(5)}
    with pytest.raises(InvariantError, match="grid"):
        invariants.read_sweeps([Plot()], 1, [("a", 0.0)], np.array([0.1, 0.2]), np.linspace(0.0, 1.0, 5))


def fitted(kit, family):
    try:
        return invariants.load(kit, family)
    except InvariantError as error:
        pytest.fail(str(error))


def report(findings):
    for name, figure in findings.figures.items():
        print(f"{name}: {figure.worst.figure:.6g} at {figure.where}")


@pytest.mark.kit
@pytest.mark.parametrize("kit, family", FAMILIES)
def test_python_model_on_the_fitted_card(kit, family):
    findings = invariants.python_checks(fitted(kit, family))
    report(findings)
    # a negative gds is a listed miss of its card, every other failure fails here
    gds = findings.figures["gds"]
    listed.judge(f"muster:miss:gds-{family}", gds.worst.passed,
                 f"{kit} {family}: gds {gds.worst.figure:.3g} S at {gds.where}")
    assert not [failure for failure in findings.failures() if not failure.startswith("gds:")]


@pytest.mark.kit
@pytest.mark.parametrize("kit, family", FAMILIES)
def test_positive_over_the_fitted_range(kit, family):
    findings = invariants.positivity(fitted(kit, family))
    report(findings)
    assert set(findings.figures) == {"leff", "weff", "leff_cv", "weff_cv", "weff_bias", "vsat", "rds"}
    assert not findings.failures()


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("kit, family", FAMILIES)
def test_ngspice_on_the_fitted_card(kit, family, build):
    findings = invariants.ngspice_checks(fitted(kit, family), build)
    report(findings)
    assert set(findings.figures) == {"gds", "monotonic in Vgs", "monotonic in Vds"}
    assert not findings.failures()


@pytest.mark.kit
@pytest.mark.ngspice
def test_ngspice_gds_matches_the_python_difference(build):
    card = fitted("sky130", "nfet_01v8")
    deck, instances, outer, inner = invariants.ngspice_decks(card)["output"]
    result = ngspice.run_deck(deck, "invariants-gds-agreement", build=build)
    _, gds = invariants.read_sweeps(result.plots, card.polarity, instances, outer, inner)
    w, l = invariants.ngspice_sizes(card)[instances[0][0]]
    python, _ = invariants._gds(card, w, l, inner[45], outer[1], 0.0)
    assert gds[0, 1, 45] == pytest.approx(float(python), rel=1e-3)


# the committed test cards, so that the probes are tested whatever the fitted cards

TEST_RANGE = (0.15, 2.0, 0.42, 5.0)


def committed_card(polarity, **changes):
    """A test card as a fitted card; a changed one has no file, so that only the Python model sees it."""
    path = CASES / ("card_nmos.lib" if polarity > 0 else "card_pmos.lib")
    written = cards.read_card(path)
    return invariants.FittedCard("nokit", "test", None if changes else path, written.name, polarity,
                                 dict(written.params, **changes), 1.8, 25.0, 1e-12, TEST_RANGE)


@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_committed_card_is_positive_over_its_range(polarity):
    findings = invariants.positivity(committed_card(polarity))
    assert not findings.failures()


def test_rds_negative_at_zero_vgsteff_and_full_body_bias_fails():
    # 1 + PRWB (sqrt(phi + 1.8) - sqrt(phi)) is below zero there, and PRWG lifts it at any Vgsteff of 1 V or more
    findings = invariants.positivity(committed_card(1, prwb=-2.0, prwg=2.0))
    rds = findings.figures["rds"]
    assert not rds.worst.passed and rds.worst.figure < 0
    assert rds.where.endswith("Vgsteff 0 V, Vbs -1.8 V")
    assert [failure.split(":")[0] for failure in findings.failures()] == ["rds"]


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_ngspice_on_a_committed_card(polarity, build):
    fitted = committed_card(polarity)
    transfer = invariants.ngspice_decks(fitted)["transfer"][0]
    step = 1.8 / (invariants.NGSPICE_POINTS - 1)
    dc = next(line.split() for line in transfer.splitlines() if line.startswith(".dc"))
    assert [float(word) for word in dc[2:5]] == pytest.approx([0.0, polarity * 1.8, polarity * step], rel=1e-12)
    findings = invariants.ngspice_checks(fitted, build)
    report(findings)
    assert set(findings.figures) == {"gds", "monotonic in Vgs", "monotonic in Vds"}
    assert not findings.failures()


@pytest.mark.parametrize("below, fails", [(0.0, True), (1e-12, False)])
def test_output_deck_needs_a_threshold_below_the_supply(monkeypatch, below, fails):
    fitted = committed_card(1)
    monkeypatch.setattr(invariants, "_device_current", lambda *args: (np.ones(1), np.array(1.8 - below)))
    if fails:
        with pytest.raises(InvariantError, match="threshold 1.8 V is not below the supply"):
            invariants.ngspice_decks(fitted)
    else:
        assert set(invariants.ngspice_decks(fitted)) == {"transfer", "output"}
