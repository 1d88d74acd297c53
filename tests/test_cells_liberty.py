"""Liberty writer's own figures: worst side state per point, timing groups per sense, pin capacitance and max_capacitance."""

import dataclasses
import re

import numpy as np
import pandas as pd
import pytest

from muster_card.cells import liberty, logic

LOADS = np.array([1e-15, 1e-14, 1e-13])


def test_max_capacitance_lies_where_the_slower_edge_reaches_the_limit():
    rise = np.array([[0, 0, 0], [0.2e-9, 0.6e-9, 2.0e-9]])
    fall = np.array([[0, 0, 0], [0.1e-9, 0.5e-9, 1.0e-9]])
    # rise reaches 1.5 ns at 0.9 / 1.4 of the way from 10 fF to 100 fF
    expected = 1e-14 + (0.9 / 1.4) * 9e-14
    assert liberty.max_capacitance(LOADS, rise, fall, 1.5e-9) == pytest.approx(expected, rel=1e-9, abs=0)
    assert liberty.max_capacitance(LOADS, fall, rise, 1.5e-9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_max_capacitance_is_the_last_load_when_the_limit_is_not_reached():
    rise = np.array([[0, 0, 0], [0.2e-9, 0.6e-9, 1.5e-9]])
    assert liberty.max_capacitance(LOADS, rise, rise, 1.5e-9) == LOADS[-1]
    # just past the limit at the last load
    rise[-1, -1] = 1.5001e-9
    assert liberty.max_capacitance(LOADS, rise, rise, 1.5e-9) < LOADS[-1]


def test_max_capacitance_fails_when_even_the_lightest_load_is_too_slow():
    rise = np.array([[0, 0, 0], [1.6e-9, 1.7e-9, 2.0e-9]])
    with pytest.raises(liberty.LibertyError):
        liberty.max_capacitance(LOADS, rise, rise, 1.5e-9)


def test_output_takes_the_least_max_capacitance_of_its_arcs_in_both_orders():
    light = (LOADS, np.array([[0, 0, 0], [0.2e-9, 1.0e-9, 2.0e-9]]), np.zeros((2, 3)))
    heavy = (LOADS, np.array([[0, 0, 0], [0.2e-9, 0.6e-9, 1.5e-9]]), np.zeros((2, 3)))
    expected = liberty.max_capacitance(*light, 1.5e-9)
    assert expected < LOADS[-1]
    assert liberty.output_max_capacitance([light, heavy], 1.5e-9) == expected
    assert liberty.output_max_capacitance([heavy, light], 1.5e-9) == expected


def _rows(states):
    """Grid rows of one arc at two points; states maps a when text to (delay, transition, energy, charge)."""
    rows = []
    for when, figures in states.items():
        for slew in (1e-11, 1e-10):
            for load in (1e-15, 1e-14):
                for quantity, value in zip(("delay", "transition", "energy"), figures[:3]):
                    rows.append({"quantity": quantity, "pin": "Y", "related_pin": "A", "edge": "fall", "input_edge": "rise",
                                 "when": when, "slew": slew, "load": load, "where": "grid", "value": value * (1 + slew * 1e9)})
                rows.append({"quantity": "charge", "pin": "A", "related_pin": "Y", "edge": "rise", "input_edge": "rise",
                             "when": when, "slew": slew, "load": load, "where": "grid", "value": figures[3]})
                rows.append({"quantity": "charge", "pin": "A", "related_pin": "Y", "edge": "fall", "input_edge": "fall",
                             "when": when, "slew": slew, "load": load, "where": "grid", "value": -figures[3]})
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_tables_take_the_slowest_state_and_its_own_transition(order):
    states = {"B": (10e-12, 50e-12, 1e-15, 9e-15), "!B": (12e-12, 40e-12, 2e-15, 8e-15)}
    frame = pd.DataFrame(_rows(dict(list(states.items())[::order])))
    table = liberty.timing_tables(frame)["A", "Y", "fall", "negative"]
    assert list(table.slews) == [1e-11, 1e-10] and list(table.loads) == [1e-15, 1e-14]
    assert table.values["delay"][0, 0] == pytest.approx(12e-12 * 1.01, rel=1e-9, abs=0)
    assert table.values["transition"][0, 0] == pytest.approx(40e-12 * 1.01, rel=1e-9, abs=0)
    assert table.values["energy"][1, 1] == pytest.approx(2e-15 * 1.1, rel=1e-9, abs=0)
    assert table.drawn == ("!B", "B") and liberty.setters(table) == {"!B": 4}


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_takes_the_greatest_state(order):
    states = {"B": (10e-12, 50e-12, 1e-15, 9e-15), "!B": (12e-12, 40e-12, 2e-15, 8.1e-15)}
    frame = pd.DataFrame(_rows(dict(list(states.items())[::order])))
    rise, fall = liberty.pin_capacitance(frame, "A", 1.8)
    assert rise == pytest.approx(5e-15, rel=1e-9, abs=0) and fall == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_pin_capacitance_fails_without_charge():
    frame = pd.DataFrame(_rows({"B": (10e-12, 50e-12, 1e-15, 9e-15)}))
    with pytest.raises(liberty.LibertyError, match="no charge"):
        liberty.pin_capacitance(frame, "B", 1.8)


O21AI = ("!((A1 | A2) & B1)", ["A1", "A2", "B1"])
MUX2I = ("!((A0 & !S) | (A1 & S))", ["A0", "A1", "S"])
SLEWS, POINT_LOADS = (1e-11, 1e-10), (1e-15, 1e-14)


def _arc_frame(cell, delay):
    """Grid rows of every arc of Y. delay(related, when, slew) gives the delay in seconds; the
    transition is three times it and the energy 1e-4 J/s times it, both scaled with the load."""
    function, inputs = cell
    rows = []
    for related, states in logic.arcs(logic.parse(function), inputs, "Y").items():
        for state, sense in states:
            when = logic.when(state)
            for input_edge in ("rise", "fall"):
                edge = input_edge if sense == "positive" else {"rise": "fall", "fall": "rise"}[input_edge]
                for slew in SLEWS:
                    for load in POINT_LOADS:
                        value = delay(related, when, slew) * (1 + load * 1e13)
                        for quantity, figure in (("delay", value), ("transition", 3 * value), ("energy", 1e-4 * value)):
                            rows.append({"quantity": quantity, "pin": "Y", "related_pin": related, "edge": edge,
                                         "input_edge": input_edge, "when": when, "slew": slew, "load": load,
                                         "where": "grid", "value": figure})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_three_side_states_give_the_slowest_at_each_point_and_name_it(order):
    # !A1&A2 is slowest at the small slew, A1&A2 at the large one, A1&!A2 never
    figures = {"!A1&A2": (14e-12, 9e-12), "A1&!A2": (12e-12, 10e-12), "A1&A2": (10e-12, 13e-12)}
    figures = {when: pair[::order] for when, pair in figures.items()}
    frame = _arc_frame(O21AI, lambda related, when, slew: figures.get(when, (10e-12, 10e-12))[SLEWS.index(slew)])
    table = liberty.timing_tables(frame)["B1", "Y", "rise", "negative"]
    small, large = ("!A1&A2", "A1&A2")[::order]
    assert table.drawn == ("!A1&A2", "A1&!A2", "A1&A2")
    assert list(table.chosen[0]) == [small, small] and list(table.chosen[1]) == [large, large]
    first, last = (14e-12, 13e-12)[::order]
    assert table.values["delay"][0, 0] == pytest.approx(first * 1.01, rel=1e-9, abs=0)
    assert table.values["delay"][1, 1] == pytest.approx(last * 1.1, rel=1e-9, abs=0)
    assert liberty.setters(table) == {small: 2, large: 2}
    groups = liberty.timing_groups(logic.parse(O21AI[0]), O21AI[1], "Y", liberty.timing_tables(frame))
    assert [(group.related, group.timing_sense, group.when) for group in groups] == [
        ("A1", "negative_unate", ""), ("A2", "negative_unate", ""), ("B1", "negative_unate", "")]


def test_a_state_missing_at_one_point_fails_naming_it():
    frame = _arc_frame(O21AI, lambda related, when, slew: 10e-12)
    gone = (frame["related_pin"] == "B1") & (frame["when"] == "A1&!A2") & (frame["slew"] == 1e-10) & (frame["load"] == 1e-15)
    with pytest.raises(liberty.LibertyError, match="arc B1 -> Y .* lacks states A1&!A2 at slew 1e-10"):
        liberty.timing_tables(frame[~gone])


def test_an_arc_that_no_state_sensitises_fails_naming_it():
    frame = _arc_frame(("A & B", ["A", "B"]), lambda related, when, slew: 10e-12)
    with pytest.raises(liberty.LibertyError, match="arc B -> Y "):
        liberty.timing_groups(logic.parse("A | (A & B)"), ["A", "B"], "Y", liberty.timing_tables(frame))


def _mux_groups(positive, negative, unate=(11e-12, 10e-12)):
    """Groups of mux2i_1 with the S -> Y delays of its two states and those of A0's two states."""
    delays = {("S", "A0&!A1"): positive, ("S", "!A0&A1"): negative, ("A0", "!A1&!S"): unate[0], ("A0", "A1&!S"): unate[1]}
    frame = _arc_frame(MUX2I, lambda related, when, slew: delays.get((related, when), 10e-12))
    return liberty.timing_groups(logic.parse(MUX2I[0]), MUX2I[1], "Y", liberty.timing_tables(frame))


def _blocks(text, kind):
    return [block for block in re.split(r"^(?=\w+ \(\) \{)", text, flags=re.M) if block.startswith(f"{kind} ()")]


def _first_value(block, table):
    return float(re.search(table + r' \("[^"]*"\) \{[^}]*?values \("([^,"]+)', block)[1])


@pytest.mark.parametrize("order", [1, -1])
def test_a_non_unate_arc_is_written_as_one_group_per_sense(order):
    positive, negative = (15e-12, 12e-12)[::order]
    unate = (11e-12, 10e-12)[::order]
    groups = _mux_groups(positive, negative, unate)
    assert [(group.related, group.timing_sense, group.when) for group in groups] == [
        ("A0", "negative_unate", ""), ("A1", "negative_unate", ""),
        ("S", "positive_unate", "A0&!A1"), ("S", "negative_unate", "!A0&A1")]

    # each sense's tables hold its own state only, whichever is slower
    for group, delay in zip(groups[2:], (positive, negative)):
        for edge in ("rise", "fall"):
            assert group.edges[edge].drawn == (group.when,)
            assert liberty.setters(group.edges[edge]) == {group.when: 4}
            assert group.edges[edge].values["delay"][0, 1] == pytest.approx(delay * 1.1, rel=1e-9, abs=0)
    # the unate A0 arc keeps the slower of its two states
    assert groups[0].edges["fall"].values["delay"][0, 0] == pytest.approx(11e-12 * 1.01, rel=1e-9, abs=0)
    assert liberty.setters(groups[0].edges["fall"]) == {("!A1&!S", "A1&!S")[order == -1]: 4}

    out = liberty.Writer()
    for group in groups:
        liberty.write_timing_group(out, group, MUX2I[1], 1e-9, 1e-12, 1e-15)
    text = out.text()
    assert "non_unate" not in text
    timing, power = _blocks(text, "timing"), _blocks(text, "internal_power")
    assert len(timing) == len(power) == 4
    assert [re.findall(r'(?:when|sdf_cond) : "[^"]*";', block) for block in timing] == [
        [], [], ['when : "A0&!A1";', 'sdf_cond : "A0&!A1";'], ['when : "!A0&A1";', 'sdf_cond : "!A0&A1";']]
    assert [re.findall(r'when : "[^"]*";', block) for block in power] == [[], [], ['when : "A0&!A1";'], ['when : "!A0&A1";']]
    assert "timing_sense : positive_unate;" in timing[2] and "timing_sense : negative_unate;" in timing[3]
    for block, delay in zip(timing[2:], (positive, negative)):
        assert _first_value(block, "cell_rise") == pytest.approx(delay * 1.01 / 1e-9, rel=1e-6, abs=0)
        assert _first_value(block, "fall_transition") == pytest.approx(3 * delay * 1.01 / 1e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("when, message", [("A0&", "'A0&' does not parse"), ("A0&D", "names D, not an input"),
                                           ("A0&!A0", "holds in no state"), ("A0&!S", "S, outside A0, A1"),
                                           ("!A0&A1", "allows states !A0&A1, not the states of its tables A0&!A1")])
def test_a_bad_when_is_never_written(when, message):
    group = dataclasses.replace(_mux_groups(15e-12, 12e-12)[2], when=when)
    out = liberty.Writer()
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write_timing_group(out, group, MUX2I[1], 1e-9, 1e-12, 1e-15)
    assert not out.lines


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_is_the_least_over_every_group_of_the_output(order):
    groups = _mux_groups(15e-12, 12e-12)
    loads = groups[0].edges["rise"].loads
    slow = [[0, 0], [1e-9, 3e-9]]
    fast = [[0, 0], [1e-9, 1.5e-9]]
    for group in groups:
        group.edges["rise"].values["transition"] = np.array(fast)
        group.edges["fall"].values["transition"] = np.array(fast)
    # only the negative S group reaches the limit, halfway to the heavier load
    groups[3].edges["rise"].values["transition"] = np.array(slow)
    expected = loads[0] + 0.5 * (loads[1] - loads[0])
    assert liberty.heaviest_load(groups[::order], 2e-9) == pytest.approx(expected, rel=1e-9, abs=0)
    assert liberty.heaviest_load(groups[:3][::order], 2e-9) == loads[-1]
