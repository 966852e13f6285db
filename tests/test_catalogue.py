"""Side vectors of the cell catalogue"""

import re

import pytest

from unfurl_margins.cells.catalogue import CatalogueError, load_cells, side_phrase, side_text

# A nand2 of own devices, with each input's side list filled in by the test
NAND2 = """
[cell.nand2_svt_r2]
family = "own"
kind = "nand2"
supply = "1v8"
nfet = {{ model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }}
pfet = {{ model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }}
pins.A = {{ direction = "input", side = {a_side} }}
pins.B = {{ direction = "input", side = [{{ A = 1 }}] }}
pins.Y = {{ direction = "output", function = "!(A&B)" }}
"""


def load_nand2(tmp_path, a_side):
    path = tmp_path / "cells.toml"
    path.write_text(NAND2.format(a_side=a_side))
    return load_cells(path)


def test_vector_naming_the_other_input_loads(tmp_path):
    cells = load_nand2(tmp_path, "[{ B = 1 }]")
    assert cells["nand2_svt_r2"].pins["A"].side == [{"B": 1}]


@pytest.mark.parametrize(
    "a_side, message",
    [
        ("[{}]", "side vector {}: gives no level to B"),
        ("[{ B = 1 }, {}]", "side vector {}: gives no level to B"),
        ("[{ B = 1, C = 0 }]", "side vector {B=1 C=0}: C is not another input of the cell"),
        ("[{ A = 1 }]", "side vector {A=1}: A is not another input of the cell"),
        ("[{ B = true }]", "side vector {B=True}: level of B is True, not 0 or 1"),
        ("[{ B = false }]", "side vector {B=False}: level of B is False, not 0 or 1"),
        ("[{ B = 2 }]", "side vector {B=2}: level of B is 2, not 0 or 1"),
        ("[{ B = 0.5 }]", "side vector {B=0.5}: level of B is 0.5, not 0 or 1"),
        ('[{ B = "1" }]', "side vector {B=1}: level of B is '1', not 0 or 1"),
        ("[{ B = 1 }, { B = 1 }]", "side vector {B=1}: listed twice"),
    ],
    ids=["empty", "empty second", "unknown input", "the swept input", "true", "false", "two", "half", "text", "twice"],
)
def test_catalogue_refuses_a_bad_side_vector(tmp_path, a_side, message):
    print(f"catalogue: nand2 A with side = {a_side}")
    with pytest.raises(CatalogueError, match=re.escape(f"cell nand2_svt_r2 pin A {message}")):
        load_nand2(tmp_path, a_side)


def test_input_without_a_side_list_fails(tmp_path):
    with pytest.raises(CatalogueError, match="pin A: an input lists no side vector"):
        load_nand2(tmp_path, "[]")


@pytest.mark.parametrize(
    "vector, text",
    [({}, ""), ({"B1": 0, "A2": 1}, "A2=1 B1=0"), ({"A2": 1, "B1": 0}, "A2=1 B1=0")],
    ids=["none", "given out of order", "given in order"],
)
def test_side_text_lists_levels_by_name(vector, text):
    assert side_text(vector) == text


@pytest.mark.parametrize(
    "vector, phrase",
    [({}, ""), ({"B1": 0, "A1": 1}, " with A1=1 B1=0")],
    ids=["no side inputs", "two side inputs"],
)
def test_side_phrase_names_the_levels_in_order(vector, phrase):
    assert side_phrase(vector) == phrase
