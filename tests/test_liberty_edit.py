"""Liberty edit tests"""

import copy
import os
import time
from pathlib import Path

import pytest

from unfurl_margins.liberty.edit import parse_path, remove_at, set_at
from unfurl_margins.liberty.parse import parse_file, parse_text
from unfurl_margins.liberty.tree import Attribute, Complex, Group, LibertyError
from unfurl_margins.liberty.write import write

CASES = Path(__file__).parent / "cases" / "liberty"


def library():
    """Parse the two-input case library afresh."""
    return parse_file(CASES / "edit_nand2.lib")


def shape(group):
    """List the type and name of each statement of a group, in order."""
    return [(type(item).__name__, item.kind if type(item) is Group else item.name) for item in group.items]


def unit_place(tree):
    """Return the position of each capacitive_load_unit among the library's statements."""
    return [i for i, item in enumerate(tree.items) if type(item) is Complex and item.name == "capacitive_load_unit"]


def refused(path, text=None):
    """Apply one edit that must fail, check the library is unchanged, and return the message."""
    tree = library()
    with pytest.raises(LibertyError) as caught:
        if text is None:
            remove_at(tree, path)
        else:
            set_at(tree, path, text)
    print(caught.value)
    assert tree == library()
    return str(caught.value)


# Paths


def test_path_steps():
    steps = parse_path('cell("NAND2") / pin(A , B)/timing()[2]/related_pin')
    assert [(step.name, step.args, step.index) for step in steps] == [
        ("cell", ('"NAND2"',), None),
        ("pin", ("A", "B"), None),
        ("timing", (), 2),
        ("related_pin", None, None),
    ]


@pytest.mark.parametrize(
    "path, step, reason",
    [
        ("", None, "the path is empty"),
        ("   ", None, "the path is empty"),
        ("/cell(NAND2)/area", "step 1 ''", "the step is empty"),
        ("cell(NAND2)//area", "step 2 ''", "the step is empty"),
        ("cell(NAND2)/", "step 2 ''", "the step is empty"),
        ("cell(NAND2/area", "step 1 'cell(NAND2/area'", "unbalanced parenthesis"),
        ("cell NAND2)/area", "step 1 'cell NAND2)'", "unbalanced parenthesis"),
        ("cell(NAND2))/area", "step 1 'cell(NAND2))'", "unbalanced parenthesis"),
        ("cell(NAND2)(B)/area", "step 1 'cell(NAND2)(B)'", "'(B)' follows the argument list"),
        ("cell((NAND2))/area", "step 1 'cell((NAND2))'", "a parenthesis stands inside the argument list"),
        ("9cell(NAND2)/area", "step 1 '9cell(NAND2)'", "'9cell' is not a group kind or attribute name"),
        ("cell(NAND2)/are a", "step 2 'are a'", "'are a' is not a group kind or attribute name"),
        ("cell(NAND2)[0]/area", "step 1 'cell(NAND2)[0]'", "[N] counts from 1"),
        ("cell(NAND2)[x]/area", "step 1 'cell(NAND2)[x]'", "[x] is not a whole number"),
        ("cell(NAND2)[]/area", "step 1 'cell(NAND2)[]'", "[] is not a whole number"),
        ("cell(NAND2)[\u0663]/area", "step 1 'cell(NAND2)[\u0663]'", "[\u0663] is not a whole number"),
        ("cell(NAND2)[1]x/area", "step 1 'cell(NAND2)[1]x'", "where only [N] may stand"),
        ("cell(NAND2)[" + "9" * 5000 + "]/area", "step 1 'cell(NAND2)[999", "[N] of 5000 digits is past any count of matches"),
        ("cell(NAND2)/area[2]", "step 2 'area[2]'", "[N] follows only a group step"),
        ("cell(NAND2,)/area", "step 1 'cell(NAND2,)'", "an argument is empty"),
        ("cell(NAND 2)/area", "step 1 'cell(NAND 2)'", "'NAND 2' is not a Liberty argument"),
        ('cell("NAND2)/area', None, "a quote is not closed"),
        ("area/cell(NAND2)", "step 1 'area'", "only the last step may be an attribute name"),
    ],
)
def test_garbled_path_is_refused(path, step, reason):
    with pytest.raises(LibertyError) as caught:
        parse_path(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"edit path {path!r}")
    if step:
        assert step in message
    assert reason in message

    # Refuse it in both operations before anything changes
    refused(path, "1.0")
    refused(path)


def test_top_group_must_be_a_library():
    with pytest.raises(LibertyError, match="not a library group"):
        set_at(Group("cell", ['"NAND2"'], []), "area", "1.0")


# Attributes


def test_area_is_replaced_where_it_stands():
    tree = library()
    before = shape(tree.group("cell", "NAND2"))

    set_at(tree, "cell(NAND2)/area", "3.75")
    cell = tree.group("cell", "NAND2")
    assert cell.attribute("area") == "3.75"
    assert shape(cell) == before

    # Leave everything else as it was
    cell.set("area", "2.5")
    assert tree == library()


def test_quoted_cell_name_matches():
    tree = library()
    set_at(tree, 'cell("NAND2")/area', "3.75")
    assert tree.group("cell", "NAND2").attribute("area") == "3.75"


def test_new_attribute_is_appended():
    tree = library()
    set_at(tree, "cell(NAND2)/dont_use", "true")
    assert tree.group("cell", "NAND2").items[-1] == Attribute("dont_use", "true")


def test_one_pin_capacitance_is_set_and_removed():
    tree = library()
    set_at(tree, "cell(NAND2)/pin(B)/capacitance", "0.0031")
    cell = tree.group("cell", "NAND2")
    assert cell.group("pin", "B").attribute("capacitance") == "0.0031"
    assert cell.group("pin", "A").attribute("capacitance") == "0.0021"

    remove_at(tree, "cell(NAND2)/pin(B)/capacitance")
    assert cell.group("pin", "B").get("capacitance") is None
    assert cell.group("pin", "B").items == [Attribute("direction", '"input"')]
    assert cell.group("pin", "A").attribute("capacitance") == "0.0021"

    # Write a text that parses back
    assert parse_text(write(tree)) == tree


def test_complex_attribute_is_set():
    tree = library()
    place = unit_place(tree)
    set_at(tree, "capacitive_load_unit", '(1.0, "ff")')
    assert unit_place(tree) == place
    assert tree.items[place[0]] == Complex("capacitive_load_unit", ["1.0", '"ff"'])
    assert shape(tree) == shape(library())


@pytest.mark.parametrize("text", [' (1.0, "ff")', '\t(1.0, "ff")', '  (1.0, "ff")'])
def test_complex_value_with_a_blank_before_its_parenthesis_is_set(text):
    tree = library()
    place = unit_place(tree)
    set_at(tree, "capacitive_load_unit", text)
    assert unit_place(tree) == place
    assert tree.items[place[0]] == Complex("capacitive_load_unit", ["1.0", '"ff"'])


def test_complex_attribute_replaces_every_one_of_its_name():
    tree = library()
    place = unit_place(tree)
    tree.items.append(Complex("capacitive_load_unit", ["1.0", '"nf"']))
    set_at(tree, "capacitive_load_unit", '(1.000, "ff")')
    assert unit_place(tree) == place
    assert tree.items[place[0]] == Complex("capacitive_load_unit", ["1.000", '"ff"'])


def test_new_complex_attribute_is_appended():
    tree = library()
    set_at(tree, "cell(NAND2)/pin(A)/voltage_map", '("VPWR", 1.8)')
    assert tree.group("cell", "NAND2").group("pin", "A").items[-1] == Complex("voltage_map", ['"VPWR"', "1.8"])


def test_complex_attribute_is_removed():
    tree = library()
    remove_at(tree, "capacitive_load_unit")
    assert not any(type(item) is Complex and item.name == "capacitive_load_unit" for item in tree.items)


def test_simple_attributes_go_before_complex_ones():
    tree = library()
    tree.items.append(Attribute("capacitive_load_unit", "1"))
    remove_at(tree, "capacitive_load_unit")
    assert tree == library()


@pytest.mark.parametrize(
    "path, text, reason",
    [
        ("cell(NAND2)/area", "1 ; b : 2", "is not a value of attribute area"),
        ("cell(NAND2)/area", '"open', "is not a value of attribute area"),
        ("cell(NAND2)/area", "", "is not a value of attribute area"),
        ("capacitive_load_unit", '(1.0, "ff"));', "does not parse"),
        ("capacitive_load_unit", '(1.0, "ff") ; time_unit : "1ps"', "is not one list of arguments"),
        ("capacitive_load_unit", "(1.0 { })", "does not parse"),
        ("cell(NAND2)/leakage_power()", "value : 0.004 ; }", "does not parse"),
        ("cell(NAND2)/leakage_power()", "value : 0.004 /* open", "does not parse"),
        ("cell(NAND2)/leakage_power()", "value 0.004 ;", "does not parse"),
    ],
)
def test_value_that_would_not_parse_back_is_refused(path, text, reason):
    message = refused(path, text)
    assert f"edit path {path!r}" in message and reason in message


@pytest.mark.parametrize(
    "path, text, reason",
    [
        ("cell(NAND2)/area", "1e99999999999999999999", "area is 1e99999999999999999999"),
        ("cell(NAND2)/area", "-1e-400", "area is -1e-400"),
        ("cell(NAND2)/pin(Y)/timing()[1]/cell_rise(delay_2x2)/values", '("0.011, 1e400", "0.033, 0.044")', "values is 1e400"),
        ("capacitive_load_unit", '(1e1000000, "ff")', "capacitive_load_unit is 1e1000000"),
        ("cell(NAND2)/leakage_power()", "value : 1.8e308 ;", "value is 1.8e308"),
    ],
)
def test_number_beyond_a_float_is_refused(path, text, reason):
    message = refused(path, text)
    assert f"edit path {path!r}" in message and f"{reason}, outside the range of a floating-point number" in message


def test_number_at_the_ends_of_a_float_is_set():
    tree = library()
    set_at(tree, "cell(NAND2)/area", "1.7e308")
    set_at(tree, "cell(NAND2)/leakage_power()", "value : 5e-324 ;")
    cell = tree.group("cell", "NAND2")
    assert (cell.attribute("area"), cell.group("leakage_power").attribute("value")) == ("1.7e308", "5e-324")


def test_simple_and_complex_forms_are_not_mixed():
    assert "area is a simple attribute" in refused("cell(NAND2)/area", "(2.5)")
    assert "capacitive_load_unit is a complex attribute" in refused("capacitive_load_unit", "1.0")


def test_attribute_given_twice_is_refused():
    tree = library()
    tree.group("cell", "NAND2").items.append(Attribute("area", "2.6"))
    with pytest.raises(LibertyError, match=r"step 2 'area': attribute area is given 2 times in cell \(\"NAND2\"\)"):
        set_at(tree, "cell(NAND2)/area", "3.0")


def test_nothing_to_remove_is_refused():
    message = refused("cell(NAND2)/pin(A)/max_capacitance")
    assert "step 3 'max_capacitance'" in message and 'pin ("A") holds no attribute max_capacitance' in message
    message = refused("cell(NAND2)/pin(Y)/internal_power()")
    assert "step 3 'internal_power()'" in message and 'pin ("Y") holds no group internal_power ()' in message


# Groups


def test_group_body_is_replaced():
    tree = library()
    set_at(tree, "cell(NAND2)/leakage_power()", 'value : 0.005 ;\nwhen : "A&B" ;')
    cell = tree.group("cell", "NAND2")
    assert cell.items[2] == Group("leakage_power", [], [Attribute("value", "0.005"), Attribute("when", '"A&B"')])
    assert len(cell.groups("leakage_power")) == 1


def test_new_group_is_appended():
    tree = library()
    set_at(tree, "cell(NAND2)/pin(Y)/internal_power()", 'related_pin : "A" ;')
    pin = tree.group("cell", "NAND2").group("pin", "Y")
    assert pin.items[-1] == Group("internal_power", [], [Attribute("related_pin", '"A"')])

    # Write a new group with its arguments as given
    set_at(tree, 'cell(NAND2)/pin("C")', 'direction : "input" ;')
    assert tree.group("cell", "NAND2").items[-1] == Group("pin", ['"C"'], [Attribute("direction", '"input"')])
    assert parse_text(write(tree)) == tree


def test_group_is_removed():
    tree = library()
    remove_at(tree, "cell(NAND2)/leakage_power()")
    assert tree.group("cell", "NAND2").groups("leakage_power") == []
    assert tree.group("cell", "NAND2").attribute("cell_footprint") == '"nand2"'


def test_index_picks_the_second_of_two_timing_groups():
    tree = library()
    set_at(tree, "cell(NAND2)/pin(Y)/timing()[2]/timing_sense", "positive_unate")
    first, second = tree.group("cell", "NAND2").group("pin", "Y").groups("timing")
    assert (first.attribute("related_pin"), first.attribute("timing_sense")) == ('"A"', '"negative_unate"')
    assert (second.attribute("related_pin"), second.attribute("timing_sense")) == ('"B"', "positive_unate")

    # Remove the first one
    remove_at(tree, "cell(NAND2)/pin(Y)/timing()[1]")
    assert tree.group("cell", "NAND2").group("pin", "Y").groups("timing") == [second]


def test_index_on_a_single_match_is_accepted():
    tree = library()
    set_at(tree, "cell(NAND2)[1]/area", "3.0")
    assert tree.group("cell", "NAND2").attribute("area") == "3.0"


def test_two_matches_without_index_are_refused():
    for text in ("positive_unate", None):
        message = refused("cell(NAND2)/pin(Y)/timing()/timing_sense" if text else "cell(NAND2)/pin(Y)/timing()", text)
        assert "step 3 'timing()'" in message and 'pin ("Y") holds 2 groups timing ()' in message
        assert "add [N]" in message


def test_index_past_the_matches_is_refused():
    message = refused("cell(NAND2)/pin(Y)/timing()[3]/timing_sense", "positive_unate")
    assert "step 3 'timing()[3]'" in message and 'pin ("Y") holds 2 groups timing ()' in message
    assert "no [3]" in message

    # Append no group for an index that matches nothing
    message = refused("cell(NAND2)/pin(Y)/internal_power()[1]", 'related_pin : "A" ;')
    assert 'pin ("Y") holds no group internal_power ()' in message and "no [1]" in message


@pytest.mark.parametrize(
    "path, step, group",
    [
        ("cell(NOR2)/area", "step 1 'cell(NOR2)'", 'library ("unit_edit") holds no group cell (NOR2)'),
        ("cell(NAND2)/pin(C)/capacitance", "step 2 'pin(C)'", 'cell ("NAND2") holds no group pin (C)'),
        ("cell(NAND2)/pin(A)/timing()/timing_sense", "step 3 'timing()'", 'pin ("A") holds no group timing ()'),
    ],
)
def test_missing_step_is_refused(path, step, group):
    for text in ("1.0", None):
        message = refused(path, text)
        assert step in message and group in message


# Kit


@pytest.mark.kit
def test_kit_inverter_area_is_set():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's Liberty files cannot be read"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"{path} is missing"
    print(f"\nedit of {path.name}")

    # Parse the kit file and keep an untouched copy
    start = time.perf_counter()
    tree = parse_file(path)
    original = copy.deepcopy(tree)
    print(f"  parse and copy  {time.perf_counter() - start:.2f} s")
    old_area = tree.group("cell", "sky130_fd_sc_hd__inv_2").attribute("area")
    new_area = "4.0000000000" if old_area != "4.0000000000" else "5.0000000000"

    # Set the area, write and parse again
    set_at(tree, "cell(sky130_fd_sc_hd__inv_2)/area", new_area)
    start = time.perf_counter()
    again = parse_text(write(tree), "edited tt")
    print(f"  write and parse  {time.perf_counter() - start:.2f} s, area {old_area} to {new_area}")

    # Find the new area where the old one stood
    edited = again.group("cell", "sky130_fd_sc_hd__inv_2")
    assert edited.attribute("area") == new_area
    assert shape(edited) == shape(original.group("cell", "sky130_fd_sc_hd__inv_2"))

    # Compare every other cell with the original tree
    others = [cell for cell in again.groups("cell") if cell.name != "sky130_fd_sc_hd__inv_2"]
    assert others == [cell for cell in original.groups("cell") if cell.name != "sky130_fd_sc_hd__inv_2"]
    print(f"  {len(others)} other cells unchanged")

    # Find the rest of the inverter and the header as they were
    edited.set("area", old_area)
    assert again == original


@pytest.mark.parametrize("depth", [3, 1000])
def test_group_body_nested_past_the_recursion_limit_is_checked(depth):
    # Check every number of a body whose groups nest deeper than Python's recursion limit
    print(f"edit: a leakage_power body of {depth} nested groups")
    body = "g () { " * depth + "value : 0.004 ; " + "} " * depth
    tree = library()
    set_at(tree, "cell(NAND2)/leakage_power()", body)
    assert "value : 0.004 ;" in write(tree)
    message = refused("cell(NAND2)/leakage_power()", body.replace("0.004", "1e400"))
    assert "outside the range of a floating-point number" in message
