"""Gummel symmetry: the figures by hand, and the check on the test cards, the fitted cards and the kit devices."""

import dataclasses

import numpy as np
import pandas as pd
import pytest

from muster_card import devices, measure, ngspice, raw, report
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


# the kit's own device

# the sizes and gate voltages where the fitted cards' worst Gummel figures stand (signoff/pending)
KIT_CASES = [("sky130", "nfet_01v8", (0.42e-6, 0.15e-6, 1.1)), ("sg13g2", "lv_nmos", (0.15e-6, 0.13e-6, 0.78))]


def _family(kit, name):
    device_list = devices.load(kit)
    return device_list, device_list.families[name]


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("kit, name, case", KIT_CASES, ids=[name for _, name, _ in KIT_CASES])
def test_kit_device_is_gummel_symmetric(kit, name, case, build):
    device_list, family = _family(kit, name)
    vx = gummel.grid()
    current = gummel.kit_currents(device_list, family, [case], vx, build)[0]
    result = gummel.figures(vx, current)
    w, l, vg = case
    line = f"{kit} {name} kit w={w * 1e6:g} l={l * 1e6:g} vg={vg:.3f}: {result}"
    print(line)
    assert current[-1] > 1e-7
    listed.judge(f"muster:miss:gummel-kit-{name}", result.passed, line)


def _operating_point(vectors):
    plot = raw.Plot("gummel", "Operating Point", set(), list(vectors), {key: np.asarray(value)
                                                                        for key, value in vectors.items()})
    return ngspice.Result("made-up", None, [plot], "", True)


def test_garbled_or_missing_kit_result_fails_by_name():
    vx = gummel.grid()
    cases = [(1e-6, 1e-6, 1.0)]
    good = {}
    for index, value in enumerate(vx, start=1):
        good[f"i(vmd{index})"] = [1e-4 * value]
        good[f"i(vms{index})"] = [-1e-4 * value]
    assert np.allclose(gummel.read_currents(_operating_point(good), cases, vx)[0], 1e-4 * vx, rtol=1e-12, atol=0)

    missing = dict(good)
    del missing["i(vms7)"]
    with pytest.raises(gummel.GummelError, match="no current of vms7"):
        gummel.read_currents(_operating_point(missing), cases, vx)
    for garbled in ([], [1e-5, 2e-5], [1e-5 + 1e-9j]):
        with pytest.raises(gummel.GummelError, match="not one real value"):
            gummel.read_currents(_operating_point({**good, "i(vmd3)": garbled}), cases, vx)
    current = gummel.read_currents(_operating_point({**good, "i(vmd3)": [np.nan]}), cases, vx)[0]
    with pytest.raises(gummel.GummelError, match="non-finite"):
        gummel.figures(vx, current)
    with pytest.raises(gummel.GummelError, match="no operating point"):
        gummel.read_currents(ngspice.Result("made-up", None, [], "", True), cases, vx)


@pytest.mark.kit
@pytest.mark.ngspice
def test_kit_run_of_a_missing_device_fails(build):
    device_list, family = _family("sg13g2", "lv_nmos")
    family = dataclasses.replace(family, device="sg13_nokit_nmos")
    with pytest.raises(ngspice.NgspiceError):
        gummel.kit_currents(device_list, family, [(0.15e-6, 0.13e-6, 0.78)], gummel.grid(), build)


# one point at Vx = 50 mV against a plain operating point of the same device with its source at
# zero, every terminal raised by Vx: drain 2 Vx, gate Vg + Vx, body Vx
SHIFTED = """* Gummel hand check, source at zero
{models}
.option gmin={gmin} itl1=500 itl2=200 reltol=1e-6
.temp {temperature}
vd d 0 {drain!r}
vmd d dx 0
vg g 0 {gate!r}
vb b 0 {body!r}
vms 0 sx 0
x1 dx g sx b {device} {parameters}
.save i(vmd) i(vms) {instance}
.op
.end
"""


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("kit, name, case", [("sg13g2", "lv_nmos", (0.15e-6, 0.13e-6, 0.78)),
                                             ("sg13g2", "lv_pmos", (0.15e-6, 0.13e-6, -0.73))],
                         ids=["lv_nmos", "lv_pmos"])
def test_kit_current_at_one_point_against_a_shifted_operating_point(kit, name, case, build):
    device_list, family = _family(kit, name)
    w, l, vg = case
    # the drain on its normal side, so the kit's own channel current reads with the measure decks' signs
    vx = family.polarity * 0.05
    gummel_current = gummel.kit_currents(device_list, family, [case], np.array([-vx, 0.0, vx]), build)[0]

    path = measure.instance(kit, "x1", family.device)
    deck = SHIFTED.format(models="\n".join(device_list.model_lines()), gmin=device_list.gmin,
                          temperature=device_list.temperature, drain=2 * vx, gate=vg + vx, body=vx,
                          device=family.device,
                          parameters=measure.device_parameters(kit, family, round(w * 1e6, 6), round(l * 1e6, 6)),
                          instance=" ".join(f"@{path}[{value}]" for value in measure.instance_values(kit)))
    plot = ngspice.run_deck(deck, f"gummel-shifted-{name}", kit=kit, build=build).plot("Operating Point")
    drain, source = float(plot["i(vmd)"][0]), float(plot["i(vms)"][0])
    channel = measure.instance_columns(kit, family.polarity, lambda value: measure._vector(plot, f"@{path}[{value}]"),
                                       [drain])["ids"][0]
    print(f"{kit} {name} Vx {vx:+g} V: Gummel Ix {gummel_current[2]:.9e}, shifted (Id - Is)/2 "
          f"{(drain - source) / 2:.9e}, Id {drain:.9e}, Is {source:.9e}, kit channel {channel:.9e} A")

    # the current enters the higher drain and leaves the lower one, for either polarity
    assert family.polarity * gummel_current[2] > 1e-6 and abs(gummel_current[1]) <= 1e-12 * abs(gummel_current[2])
    assert gummel_current[2] == pytest.approx((drain - source) / 2, rel=1e-6)
    assert gummel_current[2] == pytest.approx(channel, rel=1e-6)
    assert gummel_current[0] == pytest.approx(-gummel_current[2], rel=1e-9)


# the card and the kit side by side

def _row(model, asymmetry, jump1, jump3, w=0.42, l=0.15, vg=1.1):
    result = gummel.Figures(asymmetry, {1: jump1, 3: jump3})
    return {"w_um": w, "l_um": l, "vg_V": vg, "model": model, "asymmetry": asymmetry, "jump1": jump1,
            "jump3": jump3, "passed": result.passed}


def test_worst_is_the_largest_figure_over_its_limit_in_either_order():
    # 3e-9 is three times its limit and beats a jump of 5 (2.5 times), in either order
    first = _row("card Python", 3e-9, 1.0, 1.0, w=0.42, l=0.15, vg=0.8)
    second = _row("card ngspice", 1e-16, 5.0, 1.0, w=5.0, l=2.0, vg=1.8)
    for rows in ([first, second], [second, first]):
        found = gummel.worst(pd.DataFrame(rows))
        assert (found["figure"], found["value"], found["limit"]) == ("asymmetry", 3e-9, gummel.ASYMMETRY_LIMIT)
        assert (found["w_um"], found["l_um"], found["vg_V"], found["model"]) == (0.42, 0.15, 0.8, "card Python")
        assert not found["passed"]

    # a third-difference jump just past the first-difference one
    first = _row("kit", 1e-16, 4.0, 4.01, w=0.15, l=0.13)
    second = _row("kit", 1e-16, 4.0, 1.0, w=5.0, l=2.0)
    for rows in ([first, second], [second, first]):
        found = gummel.worst(pd.DataFrame(rows))
        assert (found["figure"], found["value"], found["w_um"]) == ("jump of the third difference", 4.01, 0.15)

    with pytest.raises(gummel.GummelError, match="no Gummel figure"):
        gummel.worst(pd.DataFrame(columns=list(first)))
    with pytest.raises(gummel.GummelError, match="not a finite number"):
        gummel.worst(pd.DataFrame([first, _row("kit", np.nan, 1.0, 1.0)]))


@pytest.mark.kit
@pytest.mark.ngspice
def test_family_figures_give_the_card_and_the_kit_at_the_same_cases(build):
    device_list, family = _family("sg13g2", "lv_nmos")
    found = gummel.family_figures(device_list, family, CARDS[1], build)
    table = found["table"]
    print(table.to_string())
    assert list(table["model"]) == list(gummel.MODELS) * 4
    for _, group in table.groupby("model", sort=False):
        assert list(zip(group["w_um"], group["l_um"])) == [(0.15, 0.13), (0.15, 0.13), (5.0, 2.0), (5.0, 2.0)]
        assert group["vg_V"].iloc[1] == device_list.supply and group["vg_V"].iloc[3] == device_list.supply
    for side, models in (("card", ["card Python", "card ngspice"]), ("kit", ["kit"])):
        rows = table[table["model"].isin(models)]
        scores = [gummel.score(row)[0] for _, row in rows.iterrows()]
        worst = rows.iloc[int(np.argmax(scores))]
        assert (found[f"{side}_worst"]["w_um"], found[f"{side}_worst"]["vg_V"]) == (worst["w_um"], worst["vg_V"])
        assert found[f"{side}_passed"] == bool(rows["passed"].all())


def _gummel_record():
    table = pd.DataFrame([_row("card Python", 7.6e-16, 109.0, 3.5, vg=1.1), _row("card ngspice", 1.2e-15, 109.0, 3.5,
                                                                              vg=1.1),
                          _row("kit", 2.5e-15, 1.02, 1.1, vg=1.1)])
    return {"gummel": {"table": table, "step_V": 0.002, "span_V": 0.1, "asymmetry_limit": 1e-9, "jump_limit": 2.0,
                       "neighbours": 3, "card_worst": gummel.worst(table.iloc[:2]),
                       "kit_worst": gummel.worst(table.iloc[2:]), "card_passed": False, "kit_passed": True}}


def test_report_section_gives_the_table_and_judges_no_release():
    text = "\n".join(report._gummel(_gummel_record()))
    assert text.startswith("## Gummel symmetry")
    assert "2 mV steps from -0.1 to 0.1 V" in text and "(limit 1e-09)" in text and "(limit 2)" in text
    assert ("The card fails, its worst figure being jump of the first difference 109 (limit 2) at 0.42/0.15 um "
            "and Vg = 1.100 V (card Python).") in text
    assert "The kit passes" in text and "judges no release" in text
    assert "| 0.42/0.15 | 1.100 | card ngspice | 1.2e-15 | 109 | 3.5 | fail |" in text
    assert "| 0.42/0.15 | 1.100 | kit | 2.5e-15 | 1.02 | 1.1 | pass |" in text
    table_lines = [line for line in text.split("\n") if line.startswith("|")]
    assert len(table_lines) == 5 and {line.count("|") for line in table_lines} == {8}


def test_report_section_fails_without_the_gummel_entry():
    with pytest.raises(ValueError, match="no Gummel figures"):
        report._gummel({"family": "nfet_01v8"})
    record = _gummel_record()
    del record["gummel"]["kit_worst"]
    with pytest.raises(KeyError, match="kit_worst"):
        report._gummel(record)
