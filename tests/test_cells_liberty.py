"""Liberty writer's own figures: worst side state per point, pin capacitance and max_capacitance."""

import numpy as np
import pandas as pd
import pytest

from muster_card.cells import liberty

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
    slews, loads, tables = liberty.timing_tables(frame)["A", "Y", "fall"]
    assert list(slews) == [1e-11, 1e-10] and list(loads) == [1e-15, 1e-14]
    assert tables["delay"][0, 0] == pytest.approx(12e-12 * 1.01, rel=1e-9, abs=0)
    assert tables["transition"][0, 0] == pytest.approx(40e-12 * 1.01, rel=1e-9, abs=0)
    assert tables["energy"][1, 1] == pytest.approx(2e-15 * 1.1, rel=1e-9, abs=0)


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
