"""Liberty function strings"""

import itertools
import re
import sys

import pytest

from unfurl_margins.cells.function import FunctionError, evaluate, names, side_vectors, timing_sense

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


def test_precedence_puts_not_over_xor_over_and_over_or():
    # Read as (A & B) | ((C ^ D) & E), not left to right and not with AND over XOR
    assert evaluate("A & B | C ^ D & E", {"A": 0, "B": 1, "C": 1, "D": 0, "E": 0}) == 0
    assert evaluate("A & B | C ^ D & E", {"A": 0, "B": 1, "C": 1, "D": 0, "E": 1}) == 1
    assert evaluate("A & B | C ^ D & E", {"A": 1, "B": 1, "C": 1, "D": 1, "E": 0}) == 1
    assert evaluate("!A & B", {"A": 0, "B": 0}) == 0


# Functions that read otherwise with AND over XOR, with the manual's truth and that other one
XOR_OVER_AND = [
    ("A&B^C", lambda A, B, C: A and (B != C), lambda A, B, C: (A and B) != C),
    ("A^B&C", lambda A, B, C: (A != B) and C, lambda A, B, C: A != (B and C)),
    ("A B^C", lambda A, B, C: A and (B != C), lambda A, B, C: (A and B) != C),
    ("A*B^C", lambda A, B, C: A and (B != C), lambda A, B, C: (A and B) != C),
    ("A|B^C&A", lambda A, B, C: A or ((B != C) and A), lambda A, B, C: A or (B != (C and A))),
    ("!A&B'^C", lambda A, B, C: (not A) and ((not B) != C), lambda A, B, C: ((not A) and (not B)) != C),
    ("A'^B C", lambda A, B, C: ((not A) != B) and C, lambda A, B, C: (not A) != (B and C)),
    ("A^!B&C'", lambda A, B, C: (A != (not B)) and not C, lambda A, B, C: A != ((not B) and not C)),
    ("(A&B)'^C&A", lambda A, B, C: ((not (A and B)) != C) and A, lambda A, B, C: (not (A and B)) != (C and A)),
    ("A+B&C^A'", lambda A, B, C: A or (B and (C != (not A))), lambda A, B, C: A or ((B and C) != (not A))),
]


def check_reading(expression, truth, other):
    """Check a function by truth table against one reading, where the other reading differs."""
    print(f"function {expression}")
    rows = list(itertools.product((0, 1), repeat=3))
    assert any(bool(truth(*levels)) != bool(other(*levels)) for levels in rows), "both readings agree, so the case checks nothing"
    for levels in rows:
        assignment = dict(zip(["A", "B", "C"], levels))
        assert evaluate(expression, assignment) == int(bool(truth(*levels))), assignment


@pytest.mark.parametrize("expression, truth, other", XOR_OVER_AND, ids=[entry[0] for entry in XOR_OVER_AND])
def test_xor_binds_before_and(expression, truth, other):
    check_reading(expression, truth, other)


# Functions that read otherwise left to right, with OR last
OR_LAST = [
    ("A|B^C", lambda A, B, C: A or (B != C), lambda A, B, C: (A or B) != C),
    ("A|B&C", lambda A, B, C: A or (B and C), lambda A, B, C: (A or B) and C),
    ("A+B C'", lambda A, B, C: A or (B and not C), lambda A, B, C: (A or B) and not C),
    ("!A|B^C'", lambda A, B, C: (not A) or (B != (not C)), lambda A, B, C: ((not A) or B) != (not C)),
]


@pytest.mark.parametrize("expression, truth, other", OR_LAST, ids=[entry[0] for entry in OR_LAST])
def test_or_binds_last(expression, truth, other):
    check_reading(expression, truth, other)


# Depths past Python's call stack, and those that escaped the recursive parser
DEPTHS = [198, 989, 2 * sys.getrecursionlimit()]


@pytest.mark.parametrize("depth", DEPTHS)
def test_deep_inversions_and_brackets_are_read(depth):
    print(f"function depth {depth}")
    assert evaluate("!" * depth + "A", {"A": 1}) == (depth + 1) % 2
    assert evaluate("A" + "'" * depth, {"A": 1}) == (depth + 1) % 2
    assert evaluate("(" * depth + "A" + ")" * depth, {"A": 1}) == 1
    assert evaluate("(" * depth + "!A&B" + ")" * depth + "^B", {"A": 0, "B": 1}) == 0
    assert names("(" * depth + "B&A" + ")" * depth) == ["B", "A"]


@pytest.mark.parametrize("depth", DEPTHS)
@pytest.mark.parametrize(
    "shape, message",
    [
        (lambda depth: "!" * depth, "ends early"),
        (lambda depth: "(" * depth, "ends early"),
        (lambda depth: "(" * depth + "A", "a bracket is not closed"),
        (lambda depth: "(" * depth + "A" + ")" * (depth + 1), "unexpected ')'"),
        (lambda depth: "(" * depth + "A&" + ")" * depth, "unexpected ')'"),
    ],
    ids=["inversions alone", "brackets alone", "brackets not closed", "one bracket too many", "operand missing"],
)
def test_deep_garbled_functions_are_refused(depth, shape, message):
    expression = shape(depth)
    print(f"function of {len(expression)} characters")
    with pytest.raises(FunctionError, match=re.escape(message)):
        evaluate(expression, {"A": 1})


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


# Function strings of the kit's hd cells
NAND3 = "(!A) | (!B) | (!C)"
A21OI = "(!A1&!B1) | (!A2&!B1)"
O22AI = "(!B1&!B2) | (!A1&!A2)"
MUX2I = "(!A0&!S) | (!A1&S)"
EBUFN = "(A)"
EBUFN_THREE_STATE = "(TE_B)"


def test_nand3_input_has_one_vector():
    assert side_vectors(NAND3, "A", ["A", "B", "C"]) == [({"B": 1, "C": 1}, "negative_unate")]


def test_a21oi_b1_has_three_vectors_in_binary_order():
    found = side_vectors(A21OI, "B1", ["A1", "A2", "B1"])
    print(f"side vectors: a21oi_2 B1 {found}")
    assert found == [
        ({"A1": 0, "A2": 0}, "negative_unate"),
        ({"A1": 0, "A2": 1}, "negative_unate"),
        ({"A1": 1, "A2": 0}, "negative_unate"),
    ]


def test_o22ai_a1_holds_a2_low_with_either_b_high():
    found = side_vectors(O22AI, "A1", ["A1", "A2", "B1", "B2"])
    assert found == [
        ({"A2": 0, "B1": 0, "B2": 1}, "negative_unate"),
        ({"A2": 0, "B1": 1, "B2": 0}, "negative_unate"),
        ({"A2": 0, "B1": 1, "B2": 1}, "negative_unate"),
    ]


@pytest.mark.parametrize("pin", ["A1", "A2", "B1", "B2"])
def test_every_o22ai_input_has_three_vectors(pin):
    found = side_vectors(O22AI, pin, ["A1", "A2", "B1", "B2"])
    print(f"side vectors: o22ai_4 {pin} {[vector for vector, _ in found]}")
    assert len(found) == 3
    assert {sense for _, sense in found} == {"negative_unate"}


def test_order_follows_the_sorted_names_not_the_given_order():
    # Give the inputs as the kit's related_pin order lists them
    given = side_vectors(O22AI, "B1", ["B2", "A1", "A2", "B1"])
    assert given == side_vectors(O22AI, "B1", ["A1", "A2", "B1", "B2"])
    assert [list(vector) for vector, _ in given] == [["A1", "A2", "B2"]] * 3


def test_mux2i_select_has_two_vectors_of_opposite_sense():
    assert side_vectors(MUX2I, "S", ["A0", "A1", "S"]) == [
        ({"A0": 0, "A1": 1}, "negative_unate"),
        ({"A0": 1, "A1": 0}, "positive_unate"),
    ]


def test_ebufn_data_input_holds_the_driver_enabled():
    found = side_vectors(EBUFN, "A", ["A", "TE_B"], EBUFN_THREE_STATE)
    assert found == [({"TE_B": 0}, "positive_unate")]


def test_ebufn_enable_takes_both_data_levels():
    # TE_B is named only by the three_state expression
    found = side_vectors(EBUFN, "TE_B", ["A", "TE_B"], EBUFN_THREE_STATE)
    print(f"side vectors: ebufn_2 TE_B {found}")
    assert found == [({"A": 0}, "positive_unate"), ({"A": 1}, "positive_unate")]


def test_enable_alone_is_not_named_without_the_three_state_expression():
    with pytest.raises(FunctionError, match="neither it nor the three_state expression names TE_B"):
        side_vectors(EBUFN, "TE_B", ["A", "TE_B"])


@pytest.mark.parametrize(
    "function, pin, inputs, three_state, message",
    [
        ("(!A) | (!D)", "A", ["A", "B"], "", "D is not an input of the cell"),
        ("(A)", "A", ["A", "TE_B"], "(EN)", "EN is not an input of the cell"),
        ("(!A) | (!B", "A", ["A", "B"], "", "a bracket is not closed"),
        ("(!A) | %B", "A", ["A", "B"], "", "can't read"),
        ("(A)", "A", ["A", "TE_B"], "(TE_B", "a bracket is not closed"),
        ("!A", "B", ["A", "B"], "", "neither it nor the three_state expression names B"),
        ("!(A&B)", "Y", ["A", "B"], "", "Y is not an input"),
        ("(A&B) | B", "A", ["A", "B"], "", "no side vector makes the output follow A"),
        ("(A)", "A", ["A"], "1", "no side vector makes the output follow A"),
    ],
    ids=[
        "unknown pin",
        "unknown pin in three_state",
        "bracket not closed",
        "unreadable character",
        "three_state not closed",
        "input not named",
        "not an input",
        "never followed",
        "never enabled",
    ],
)
def test_side_vectors_refuse_a_bad_function_or_pin(function, pin, inputs, three_state, message):
    print(f"side vectors: {function!r} three_state {three_state!r} pin {pin}")
    with pytest.raises(FunctionError, match=re.escape(message)):
        side_vectors(function, pin, inputs, three_state)


# Three-state buffers for the cross-check, with the truth of their disable expression
THREE_STATE_FUNCTIONS = [
    (EBUFN, EBUFN_THREE_STATE, ["A", "TE_B"], lambda A, TE_B: A, lambda A, TE_B: TE_B),
    ("!A", "!TE", ["A", "TE"], lambda A, TE: not A, lambda A, TE: not TE),
]

# Every function of the cross-check, with a disable expression that is never true where there is none
CROSS_CHECKED = [(expression, "", inputs, truth, lambda *levels: False) for expression, inputs, truth in FUNCTIONS]
CROSS_CHECKED += [
    (NAND3, "", ["A", "B", "C"], lambda A, B, C: not (A and B and C), lambda *levels: False),
    (O22AI, "", ["A1", "A2", "B1", "B2"], lambda A1, A2, B1, B2: not ((A1 or A2) and (B1 or B2)), lambda *levels: False),
    *THREE_STATE_FUNCTIONS,
]


def flipping_vectors(inputs, pin, truth, disabled):
    """List by brute force the vectors under which toggling pin changes what drives the output."""
    others = sorted(name for name in inputs if name != pin)
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, levels))
        low = [{**vector, pin: 0}[name] for name in inputs]
        high = [{**vector, pin: 1}[name] for name in inputs]

        # Follow the data with the driver on at both levels, else the driver switching
        if not disabled(*low) and not disabled(*high):
            before, after = bool(truth(*low)), bool(truth(*high))
        else:
            before, after = bool(disabled(*low)), bool(disabled(*high))
        if before != after:
            found.append((vector, "positive_unate" if after else "negative_unate"))
    return found


@pytest.mark.parametrize(
    "expression, three_state, inputs, truth, disabled", CROSS_CHECKED, ids=[entry[0] for entry in CROSS_CHECKED]
)
def test_side_vectors_are_every_assignment_that_flips_the_output(expression, three_state, inputs, truth, disabled):
    for pin in inputs:
        expected = flipping_vectors(inputs, pin, truth, disabled)
        found = side_vectors(expression, pin, inputs, three_state)
        print(f"side vectors: {expression} {pin} {len(found)} of {2 ** (len(inputs) - 1)}")
        assert expected, f"{expression}: {pin} never flips the output, so the case checks nothing"
        assert found == expected, pin
