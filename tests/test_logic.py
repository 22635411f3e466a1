# Boolean functions and arcs

import pytest

from valley import logic


@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, True),
    ("!A", {"A": 1}, False),
    ("A&B", {"A": 1, "B": 1}, True),
    ("A&B", {"A": 1, "B": 0}, False),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 1}, True),
    ("A^B", {"A": 1, "B": 0}, True),
    ("A^B", {"A": 1, "B": 1}, False),
    ("!(A&B)|C", {"A": 1, "B": 1, "C": 0}, False),
    ("!!A", {"A": 1}, True),
])
def test_value(text, state, value):
    assert logic.Expression(text).value(state) is value


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("A &", "ends too early"),
    ("A $ B", "unknown symbol"),
    ("(A|B", "ends too early"),
    ("(A B)", "unbalanced"),
    ("A B", "unexpected"),
    ("A)", "unexpected"),
])
def test_garbled_function_fails(text, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.Expression(text)


def test_missing_pin_value_fails():
    with pytest.raises(logic.LogicError, match="no value for B"):
        logic.Expression("A&B").value({"A": 1})


def test_inputs_are_sorted():
    assert logic.Expression("C&!A|B").inputs == ["A", "B", "C"]


def test_states_first_pin_most_significant():
    assert list(logic.states(["A", "B"])) == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_condition():
    assert logic.condition({"A": 1, "B": 0}) == "A&!B"


def test_inverter_arc_is_negative():
    function = logic.Expression("!A")
    arcs = logic.arcs(function, function.inputs)
    assert arcs == [("A", {}, False)]
    assert logic.sense(arcs, "A") == "negative_unate"


def test_nand_arcs_need_the_other_input_high():
    function = logic.Expression("!(A&B)")
    arcs = logic.arcs(function, function.inputs)
    assert arcs == [("A", {"B": 1}, False), ("B", {"A": 1}, False)]


def test_xor_is_non_unate_with_both_side_states():
    function = logic.Expression("A^B")
    arcs = logic.arcs(function, function.inputs)
    assert [(pin, side) for pin, side, _ in arcs] == [
        ("A", {"B": 0}), ("A", {"B": 1}), ("B", {"A": 0}), ("B", {"A": 1})]
    assert logic.sense(arcs, "A") == "non_unate"


def test_and_is_positive():
    function = logic.Expression("A&B")
    assert logic.sense(logic.arcs(function, function.inputs), "B") == "positive_unate"


def test_pin_that_switches_nothing_fails():
    function = logic.Expression("A|!A&B")
    with pytest.raises(logic.LogicError, match="switches no output"):
        logic.sense(logic.arcs(function, function.inputs), "C")


def test_sdf_condition():
    assert logic.sdf_condition({"B": 0}) == "B == 1'b0"
    assert logic.sdf_condition({"A": 1, "CIN": 0}) == "A == 1'b1 && CIN == 1'b0"
