"""Cell functions, side states and the choice of the slowest state."""

import pytest

from muster_card.cells import characterise, logic


def test_functions_evaluate():
    tree = logic.parse("!((A1 & A2) | B1)")
    assert logic.pins(tree) == {"A1", "A2", "B1"}
    assert logic.evaluate(tree, {"A1": 1, "A2": 1, "B1": 0}) == 0
    assert logic.evaluate(tree, {"A1": 1, "A2": 0, "B1": 0}) == 1
    assert logic.evaluate(logic.parse("A'+B*C^1"), {"A": 1, "B": 1, "C": 1}) == 0


def test_side_states_of_a_nand_and_a_mux():
    nand = logic.parse("!(A & B)")
    assert logic.side_states(nand, ["A", "B"], "A") == [({"B": 1}, "negative")]
    mux = logic.parse("!((A0 & !S) | (A1 & S))")
    states = logic.side_states(mux, ["A0", "A1", "S"], "S")
    assert states == [({"A0": 0, "A1": 1}, "negative"), ({"A0": 1, "A1": 0}, "positive")]
    assert logic.timing_sense(sense for _, sense in states) == "non_unate"
    assert logic.timing_sense(["negative"]) == "negative_unate"
    assert logic.when({"A0": 0, "A1": 1}) == "!A0&A1"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "A $ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_slowest_state_in_both_orders():
    fast = {"delay": 10e-12, "transition": 30e-12, "state": "B"}
    slow = {"delay": 12e-12, "transition": 20e-12, "state": "!B"}
    assert characterise.slowest([fast, slow]) is slow
    assert characterise.slowest([slow, fast]) is slow
    # a negative delay is still the faster one
    early = {"delay": -5e-12, "transition": 1e-12, "state": "C"}
    assert characterise.slowest([early, fast]) is fast
    assert characterise.slowest([fast, early]) is fast
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([])


def test_greatest_in_both_orders():
    assert characterise.greatest([8.2e-15, 8.3e-15]) == 8.3e-15
    assert characterise.greatest([8.3e-15, 8.2e-15]) == 8.3e-15
    with pytest.raises(characterise.CharacteriseError):
        characterise.greatest([])
