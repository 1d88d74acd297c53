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


def test_arcs_of_an_o21ai_give_each_input_its_side_states():
    arcs = logic.arcs(logic.parse("!((A1 | A2) & B1)"), ["A1", "A2", "B1"], "Y")
    assert list(arcs) == ["A1", "A2", "B1"]
    assert arcs["A1"] == [({"A2": 0, "B1": 1}, "negative")]
    assert arcs["B1"] == [({"A1": 0, "A2": 1}, "negative"), ({"A1": 1, "A2": 0}, "negative"), ({"A1": 1, "A2": 1}, "negative")]
    # an input that this output does not read has no arc to it
    assert list(logic.arcs(logic.parse("!A"), ["A", "B"], "Y")) == ["A"]


def test_an_input_that_never_moves_the_output_fails_naming_its_arc():
    with pytest.raises(logic.FunctionError, match="arc B -> Y "):
        logic.arcs(logic.parse("A | (A & B)"), ["A", "B"], "Y")


def test_a_function_reading_no_input_of_the_cell_fails_naming_the_pin():
    with pytest.raises(logic.FunctionError, match="reads D, "):
        logic.arcs(logic.parse("!(A & D)"), ["A", "B"], "Y")


def test_sense_conditions_split_a_mux_select_and_join_several_states():
    mux = logic.parse("!((A0 & !S) | (A1 & S))")
    split = logic.sense_conditions(logic.side_states(mux, ["A0", "A1", "S"], "S"))
    assert split == {"positive": ([{"A0": 1, "A1": 0}], "A0&!A1"), "negative": ([{"A0": 0, "A1": 1}], "!A0&A1")}
    o21ai = logic.parse("!((A1 | A2) & B1)")
    states = logic.side_states(o21ai, ["A1", "A2", "B1"], "B1")
    (sense, (members, text)), = logic.sense_conditions(states).items()
    assert sense == "negative" and text == "(!A1&A2) | (A1&!A2) | (A1&A2)"
    # the condition holds in exactly its own states
    assert logic.satisfying(logic.parse_when(text, ["A1", "A2", "B1"]), ["A1", "A2"]) == members
    assert logic.condition([{"B": 0}, {"B": 1}]) == "!B | B"
    with pytest.raises(logic.FunctionError):
        logic.condition([])


@pytest.mark.parametrize("text, message", [("A0&", "'A0&' does not parse"), ("A0 & !(A1", "'A0 & !\\(A1' does not parse"),
                                           ("", "'' does not parse"), ("A0&D", "'A0&D' names D, not an input"),
                                           ("A0&!A0", "'A0&!A0' holds in no state"), ("0", "'0' holds in no state")])
def test_a_bad_when_condition_fails_naming_it(text, message):
    with pytest.raises(logic.FunctionError, match=message):
        logic.parse_when(text, ["A0", "A1", "S"])


def test_a_good_when_condition_parses():
    assert logic.pins(logic.parse_when("(A0&!A1) | (!A0&A1)", ["A0", "A1", "S"])) == {"A0", "A1"}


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


@pytest.mark.parametrize("slow", [0, 1, 2])
def test_slowest_of_three_states_wherever_it_lies(slow):
    states = logic.side_states(logic.parse("!((A1 | A2) & B1)"), ["A1", "A2", "B1"], "B1")
    candidates = [{"delay": 10e-12 + k * 1e-12, "state": logic.when(state)} for k, (state, _) in enumerate(states)]
    candidates[slow]["delay"] = 13e-12
    for rotation in range(3):
        turned = candidates[rotation:] + candidates[:rotation]
        assert characterise.slowest(turned) is candidates[slow]
        assert characterise.slowest(turned[::-1]) is candidates[slow]


def test_greatest_in_both_orders():
    assert characterise.greatest([8.2e-15, 8.3e-15]) == 8.3e-15
    assert characterise.greatest([8.3e-15, 8.2e-15]) == 8.3e-15
    with pytest.raises(characterise.CharacteriseError):
        characterise.greatest([])
