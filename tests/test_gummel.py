"""Gummel symmetry: the figures by hand, and the check on the test cards and the fitted cards."""

import numpy as np
import pytest

from muster_card import devices, ngspice
from muster_card.bsim3 import card
from muster_card.checks import gummel

import listed
from conftest import CASES

CARDS = {1: CASES / "card_nmos.lib", -1: CASES / "card_pmos.lib"}
FAMILIES = [("sky130", "nfet_01v8", 1), ("sky130", "pfet_01v8_hvt", -1), ("sky130", "pfet_01v8", -1),
            ("sg13g2", "lv_nmos", 1), ("sg13g2", "lv_pmos", -1)]

A, B, C = 2e-4, 3e-3, 5e-5
STEP = 0.002
SPAN = 0.1


def test_grid_is_symmetric_with_a_point_at_zero():
    vx = gummel.grid()
    assert vx.size == 101 and vx[50] == 0.0
    assert np.array_equal(vx, -vx[::-1])


def test_asymmetry_by_hand():
    vx = gummel.grid(SPAN, STEP)
    odd = A * vx + B * vx ** 3
    assert gummel.asymmetry(vx, odd) <= 1e-15

    # the even part's largest pair is at the ends; max |I| last for C > 0 and first for C < 0
    for even in (C, -C):
        current = odd + even * vx ** 2
        largest = A * SPAN + B * SPAN ** 3 + C * SPAN ** 2
        assert gummel.asymmetry(vx, current) == pytest.approx(2 * C * SPAN ** 2 / largest, rel=1e-9)

    # a larger even bump inside is picked over the ends
    current = odd + C * vx ** 2
    current[20] += 5e-7
    current[-21] += 5e-7
    largest = A * SPAN + B * SPAN ** 3 + C * SPAN ** 2
    inside = 2 * C * vx[20] ** 2 + 1e-6
    assert inside > 2 * C * SPAN ** 2
    assert gummel.asymmetry(vx, current) == pytest.approx(inside / largest, rel=1e-9)


def test_jump_by_hand():
    vx = gummel.grid(SPAN, STEP)
    odd = A * vx + B * vx ** 3
    # the third difference of a cubic is 6 B h^3 everywhere and the fifth is zero
    assert gummel.jump(vx, odd, 1) == pytest.approx(1.0, rel=1e-6)
    assert gummel.jump(vx, odd, 3) <= 1e-3
    assert gummel.figures(vx, odd).passed

    # K x|x| puts 2 K h^2 on the two straddling third differences, so the figure is 1 + K / (3 B h)
    for share, passed in ((1.01, False), (0.99, True)):
        kink = 3 * B * STEP * share
        current = odd + kink * vx * np.abs(vx)
        assert gummel.jump(vx, current, 1) == pytest.approx(1 + share, rel=1e-6)
        assert (gummel.jump(vx, current, 1) <= gummel.JUMP_LIMIT) == passed


def test_jump_on_a_smooth_odd_curve():
    vx = gummel.grid()
    assert gummel.figures(vx, 1e-4 * np.tanh(vx / 0.03)).passed


def test_jump_picks_the_worst_straddling_bend_in_either_order():
    """K max(x, 0)^3 gives third differences of 0, 0, K h^3, 5 K h^3, 6 K h^3, 6 K h^3 from the
    stencil ending at zero on: straddling 1 and 5, beside 0 and 6, so the figure is 5/6. Mirrored,
    the order turns round and the figure stays."""
    vx = gummel.grid(SPAN, STEP)
    for side in (1, -1):
        current = A * vx + 1e-2 * np.maximum(side * vx, 0.0) ** 3
        assert gummel.jump(vx, current, 1) == pytest.approx(5 / 6, rel=1e-6)


def test_limits_just_past():
    clean = gummel.Figures(gummel.ASYMMETRY_LIMIT * 0.99, {1: gummel.JUMP_LIMIT * 0.99, 3: gummel.JUMP_LIMIT * 0.99})
    assert clean.passed
    assert not gummel.Figures(gummel.ASYMMETRY_LIMIT * 1.01, clean.jumps).passed
    for order in gummel.ORDERS:
        assert not gummel.Figures(clean.asymmetry, {**clean.jumps, order: gummel.JUMP_LIMIT * 1.01}).passed
    assert not gummel.Figures(float("nan"), clean.jumps).passed
    assert not gummel.Figures(clean.asymmetry, {1: float("nan"), 3: 1.0}).passed


def test_refuses_bad_input(tmp_path):
    vx = gummel.grid()
    current = A * vx
    with pytest.raises(gummel.GummelError, match="symmetrically"):
        gummel.figures(vx + 0.001, current)
    with pytest.raises(gummel.GummelError, match="equal steps"):
        gummel.figures(np.r_[vx[:50], vx[51:]], np.r_[current[:50], current[51:]])
    broken = current.copy()
    broken[30] = np.nan
    with pytest.raises(gummel.GummelError, match="non-finite"):
        gummel.figures(vx, broken)
    broken[30] = np.inf
    with pytest.raises(gummel.GummelError, match="non-finite"):
        gummel.figures(vx, broken)
    with pytest.raises(gummel.GummelError, match="zero everywhere"):
        gummel.figures(vx, 0.0 * vx)
    with pytest.raises(gummel.GummelError, match="points"):
        gummel.figures(vx[45:56], current[45:56])
    with pytest.raises(gummel.GummelError, match="against"):
        gummel.figures(vx, current[:-1])
    with pytest.raises(FileNotFoundError):
        gummel.ngspice_currents(tmp_path / "missing.lib", 1, [(1e-6, 1e-6, 1.0)], vx, build=tmp_path)


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_odd_at_twenty_millivolts(polarity, build):
    path = CARDS[polarity]
    params = card.read_card(path).params
    vx = np.array([-0.02, 0.02])
    cases = [(1e-6, 0.15e-6, polarity * 1.0), (1e-6, 0.15e-6, polarity * 1.8), (10e-6, 10e-6, polarity * 1.8)]
    simulated = gummel.ngspice_currents(path, polarity, cases, vx, build=build)
    for (w, l, vg), spice in zip(cases, simulated):
        python = gummel.python_current(params, polarity, w, l, vg, vx)
        for name, current in (("python", python), ("ngspice", spice)):
            error = abs(current[0] + current[1]) / abs(current[1])
            print(f"{name} w={w:g} l={l:g} vg={vg:g}: Ix(+20 mV) {current[1]:.6e} odd error {error:.2e}")
            assert error <= 1e-9
            # positive into the drain when the drain stands higher, for either polarity
            assert current[1] > 1e-7
        assert np.max(np.abs(python - spice)) <= 1e-9 * abs(spice[1])


def _cases(kit, name):
    deck_list = devices.load(kit)
    family = deck_list.families[name]
    path = ngspice.BUILD.resolve() / "cards" / kit / f"{name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'muster-card fit {kit}' first")
    params = card.read_card(path).params
    shortest_l, longest_l, narrowest_w, widest_w = family.fitted_range()
    cases = []
    for w, l in ((narrowest_w * 1e-6, shortest_l * 1e-6), (widest_w * 1e-6, longest_l * 1e-6)):
        vth = gummel.threshold(params, family.polarity, w, l, deck_list.temperature)
        for drive in (vth + 0.3, deck_list.supply):
            cases.append((w, l, family.polarity * drive))
    return deck_list, family, path, params, cases


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("kit, name, polarity", FAMILIES)
def test_fitted_card_is_gummel_symmetric(kit, name, polarity, build):
    deck_list, family, path, params, cases = _cases(kit, name)
    assert family.polarity == polarity
    vx = gummel.grid()
    simulated = gummel.ngspice_currents(path, polarity, cases, vx, deck_list.temperature, deck_list.gmin, build)
    failed = []
    for (w, l, vg), spice in zip(cases, simulated):
        python = gummel.python_current(params, polarity, w, l, vg, vx, deck_list.temperature, deck_list.gmin)
        for simulator, current in (("python", python), ("ngspice", spice)):
            result = gummel.figures(vx, current)
            line = f"{kit} {name} w={w * 1e6:g} l={l * 1e6:g} vg={vg:.3f} {simulator}: {result}"
            print(line)
            if not result.passed:
                failed.append(line)
    # BSIM3 works from the source side, so its current bends at Vx = 0: a card that fails is a listed miss
    listed.judge(f"muster:miss:gummel-{name}", not failed, "\n".join(failed[:2]))
