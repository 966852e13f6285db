"""Liberty function strings"""

import itertools

import pytest

from unfurl_margins.cells.function import FunctionError, evaluate, names, timing_sense

# Functions of the catalogue's kinds and of the hd cells, with their truth in Python
FUNCTIONS = [
    ("!A", ["A"], lambda A: not A),
    ("(!A)", ["A"], lambda A: not A),
    ("!(A&B)", ["A", "B"], lambda A, B: not (A and B)),
    ("!(A|B)", ["A", "B"], lambda A, B: not (A or B)),
    ("(!A&!B&!C) | (!A&!B&C) | (!A&B) | (A&!B) | (A&B&!C)", ["A", "B", "C"], lambda A, B, C: not (A and B and C)),
    ("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], lambda A1, A2, B1: not ((A1 and A2) or B1)),
    ("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"], lambda A0, A1, S: not (A1 if S else A0)),
    ("A' B + C ^ D", ["A", "B", "C", "D"], lambda A, B, C, D: ((not A) and B) or (C != D)),
    ("A * B", ["A", "B"], lambda A, B: A and B),
    ("A B'", ["A", "B"], lambda A, B: A and not B),
]


@pytest.mark.parametrize("expression, inputs, truth", FUNCTIONS)
def test_evaluate_gives_the_truth_table(expression, inputs, truth):
    print(f"function {expression}")
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        assignment = dict(zip(inputs, levels))
        assert evaluate(expression, assignment) == int(bool(truth(*levels))), assignment


def test_precedence_puts_not_over_and_over_xor_over_or():
    # Read as (A & B) | (C ^ (D & E)), not left to right
    assert evaluate("A & B | C ^ D & E", {"A": 0, "B": 1, "C": 1, "D": 1, "E": 1}) == 0
    assert evaluate("A & B | C ^ D & E", {"A": 1, "B": 1, "C": 1, "D": 1, "E": 1}) == 1
    assert evaluate("!A & B", {"A": 0, "B": 0}) == 0


def test_names_in_order_of_first_use():
    assert names("(!A1&!B1) | (!A2&!B1)") == ["A1", "B1", "A2"]


@pytest.mark.parametrize(
    "expression, pin, vector, sense",
    [
        ("!A", "A", {}, "negative_unate"),
        ("(A)", "A", {}, "positive_unate"),
        ("!(A&B)", "A", {"B": 1}, "negative_unate"),
        ("(!A0&!S) | (!A1&S)", "S", {"A0": 1, "A1": 0}, "positive_unate"),
        ("(!A0&!S) | (!A1&S)", "S", {"A0": 0, "A1": 1}, "negative_unate"),
    ],
)
def test_timing_sense_of_each_vector(expression, pin, vector, sense):
    assert timing_sense(expression, pin, vector) == sense


def test_a_vector_that_holds_the_output_is_refused():
    with pytest.raises(FunctionError, match="does not follow A"):
        timing_sense("!(A&B)", "A", {"B": 0})


@pytest.mark.parametrize(
    "expression, levels, message",
    [
        ("", {}, "is empty"),
        ("!(A&B", {"A": 1, "B": 1}, "not closed"),
        ("A&", {"A": 1}, "ends early"),
        ("A&B)", {"A": 1, "B": 1}, "unexpected"),
        ("A & %", {"A": 1}, "can't read"),
        ("A & C", {"A": 1}, "no level for C"),
        ("!A", {"A": 2}, "not 0 or 1"),
        ("!A", {"A": True}, "not 0 or 1"),
    ],
)
def test_garbled_functions_and_levels_are_refused(expression, levels, message):
    with pytest.raises(FunctionError, match=message):
        evaluate(expression, levels)
