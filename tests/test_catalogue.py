"""Side vectors of the cell catalogue"""

import re
from pathlib import Path

import pytest

from unfurl_margins.cells.catalogue import HD_KINDS, CatalogueError, Project, load_cells, side_phrase, side_text

ROOT = Path(__file__).resolve().parent.parent

# One cell whose name, family, kind and pins each test fills in
CELL = """
[cell.{name}]
family = "{family}"
kind = "{kind}"
supply = "1v8"
nfet = {{ model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }}
pfet = {{ model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }}
{pins}
"""

NAND2_PINS = """pins.A = { direction = "input" }
pins.B = { direction = "input" }
pins.Y = { direction = "output", function = "!(A&B)" }"""

EBUFN_PINS = """pins.A = { direction = "input" }
pins.TE_B = { direction = "input" }
pins.Z = { direction = "output", function = "(A)", three_state = "(TE_B)" }"""


def load_cell(tmp_path, pins, name="nand2_svt_r2", family="own", kind="nand2"):
    """Write one cell to a catalogue in tmp_path and load it."""
    path = tmp_path / "cells.toml"
    path.write_text(CELL.format(name=name, family=family, kind=kind, pins=pins))
    return load_cells(path)[name]


def test_nand2_inputs_get_the_other_input_high(tmp_path):
    cell = load_cell(tmp_path, NAND2_PINS)
    assert cell.pins["A"].side == [{"B": 1}]
    assert cell.pins["B"].side == [{"A": 1}]
    assert cell.pins["Y"].side == []


def test_three_state_expression_is_read_with_the_function(tmp_path):
    cell = load_cell(tmp_path, EBUFN_PINS, name="sky130_fd_sc_hd__ebufn_2", family="hd", kind="ebufn")
    assert cell.pins["Z"].three_state == "(TE_B)"
    assert cell.pins["A"].side == [{"TE_B": 0}]
    assert cell.pins["TE_B"].side == [{"A": 0}, {"A": 1}]


@pytest.mark.parametrize(
    "pins, message",
    [
        (
            NAND2_PINS.replace("!(A&B)", "!(A&C)"),
            "cell nand2_svt_r2 pin Y: '!(A&C)' names C, which is not an input of the cell",
        ),
        (
            NAND2_PINS.replace("!(A&B)", "!(A&B"),
            "cell nand2_svt_r2 pin Y: function '!(A&B': a bracket is not closed",
        ),
        (
            NAND2_PINS.replace("!(A&B)", "!A"),
            "cell nand2_svt_r2 pin B: function '!A': neither it nor the three_state expression names B",
        ),
        (
            NAND2_PINS.replace(', function = "!(A&B)"', ""),
            "cell nand2_svt_r2 pin Y: an output needs a function",
        ),
        (
            NAND2_PINS.replace('pins.B = { direction = "input" }', 'pins.B = { direction = "input", side = [{ A = 1 }] }'),
            "cell nand2_svt_r2 pin B: remove the side list, because side vectors are derived from the function",
        ),
        (
            NAND2_PINS + '\npins.Z = { direction = "output", function = "A&B" }',
            "cell nand2_svt_r2: side vectors are derived for one output, and it has 2",
        ),
        (
            NAND2_PINS.replace('pins.B = { direction = "input" }', 'pins.B = { direction = "input", function = "A" }'),
            "cell nand2_svt_r2 pin B: an input takes no function",
        ),
    ],
    ids=["unknown pin", "not parsed", "input not named", "output without function", "side list", "two outputs", "input function"],
)
def test_catalogue_refuses_a_cell_whose_vectors_cannot_be_derived(tmp_path, pins, message):
    print(f"catalogue: expecting {message}")
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_cell(tmp_path, pins)


def test_side_list_of_an_inverter_is_refused_too(tmp_path):
    pins = 'pins.A = { direction = "input", side = [{}] }\npins.Y = { direction = "output", function = "!A" }'
    message = "cell inv_svt_r2 pin A: remove the side list, because side vectors are derived from the function"
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_cell(tmp_path, pins, name="inv_svt_r2", kind="inv")


def test_hd_cell_of_an_unknown_kind_is_refused(tmp_path):
    assert "nand2" not in HD_KINDS
    message = f"cell sky130_fd_sc_hd__nand2_1: kind 'nand2' is not one of the hd family's {sorted(HD_KINDS)}"
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_cell(tmp_path, NAND2_PINS, name="sky130_fd_sc_hd__nand2_1", family="hd", kind="nand2")


def test_own_cell_of_a_hd_kind_is_refused(tmp_path):
    message = "cell ebufn_svt_r2: kind 'ebufn' is not one of the own family's ['inv', 'nand2', 'nor2']"
    with pytest.raises(CatalogueError, match=re.escape(message)):
        load_cell(tmp_path, EBUFN_PINS, name="ebufn_svt_r2", kind="ebufn")


def test_checkout_catalogue_derives_the_vectors_of_the_new_hd_cells(monkeypatch):
    # Project.load reads only config/corners.toml and config/cells.toml, so it runs without the kit
    monkeypatch.delenv("PDK_ROOT", raising=False)
    cells = Project.load(ROOT).cells

    # Check nand3_1
    nand3 = cells["sky130_fd_sc_hd__nand3_1"].pins
    assert nand3["A"].side == [{"B": 1, "C": 1}]
    assert nand3["B"].side == [{"A": 1, "C": 1}]
    assert nand3["C"].side == [{"A": 1, "B": 1}]

    # Check a21oi_2
    a21oi = cells["sky130_fd_sc_hd__a21oi_2"].pins
    assert a21oi["B1"].side == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert a21oi["A1"].side == [{"A2": 1, "B1": 0}]
    assert a21oi["A2"].side == [{"A1": 1, "B1": 0}]

    # Check o22ai_4
    o22ai = cells["sky130_fd_sc_hd__o22ai_4"].pins
    assert o22ai["A1"].side == [{"A2": 0, "B1": 0, "B2": 1}, {"A2": 0, "B1": 1, "B2": 0}, {"A2": 0, "B1": 1, "B2": 1}]
    for pin in ("A1", "A2", "B1", "B2"):
        print(f"catalogue: o22ai_4 {pin} {[side_text(vector) for vector in o22ai[pin].side]}")
        assert len(o22ai[pin].side) == 3

    # Keep the inverters' one empty vector
    for name in ("inv_svt_r2", "inv_hv_r2", "sky130_fd_sc_hd__inv_2"):
        assert cells[name].pins["A"].side == [{}]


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
