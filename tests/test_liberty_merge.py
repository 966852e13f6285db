"""Liberty merge tests"""

import re
from pathlib import Path

import pytest

from unfurl_margins.liberty import Complex, Group, LibertyError, merge, parse_text, write
from unfurl_margins.liberty.header import THRESHOLDS

CASES = Path(__file__).parent / "cases" / "liberty"
BASE = (CASES / "cell_library.lib").read_text()


def library(cell="CELL", **values):
    """Parse the case library for one cell, with attributes set to other values."""
    text = BASE.replace("CELL", cell)
    for name, value in values.items():
        text, count = re.subn(rf"(\b{name} : )[^;]*;", rf"\g<1>{value};", text)
        assert count == 1, name
    return parse_text(text, f"{cell}.lib")


def refused(first, second):
    """Merge two libraries in both orders and return both refusals."""
    messages = []
    for pair in ([first, second], [second, first]):
        with pytest.raises(LibertyError) as caught:
            merge(pair, "unit_tt")
        messages.append(str(caught.value))
    print(messages[0])
    return messages


def test_two_cells_merge():
    inverter = library("INV")
    buffer = library("BUF")
    merged = merge([inverter, buffer], "unit_tt")

    # Keep the header once and both cells
    assert merged.kind == "library"
    assert merged.args == ['"unit_tt"']
    assert [cell.name for cell in merged.groups("cell")] == ["INV", "BUF"]
    assert merged.group("cell", "BUF") == buffer.group("cell", "BUF")
    assert merged.attribute("nom_voltage") == "1.8"
    assert len(merged.groups("lu_table_template")) == 1
    assert len(merged.groups("operating_conditions")) == 1
    assert [group.name for group in merged.groups("input_voltage")] == ["INV__A", "BUF__A"]
    voltage_maps = [item for item in merged.items if type(item) is Complex and item.name == "voltage_map"]
    assert voltage_maps == [Complex("voltage_map", ['"VPWR"', "1.8"]), Complex("voltage_map", ['"VGND"', "0.0"])]

    # Put every cell after the header
    kinds = [item.kind for item in merged.items if type(item) is Group]
    assert kinds.index("cell") == len(kinds) - 2

    # Leave the inputs as they were and write a text that parses back
    assert inverter == library("INV")
    assert parse_text(write(merged)) == merged


def test_one_input_keeps_the_library():
    merged = merge([library()], "unit_tt")
    assert merged.items == library().items


@pytest.mark.parametrize(
    "name, value, other",
    [
        ("time_unit", '"1ns"', '"1ps"'),
        ("voltage_unit", '"1V"', '"1mV"'),
        ("current_unit", '"1mA"', '"1uA"'),
        ("leakage_power_unit", '"1nW"', '"1pW"'),
        ("pulling_resistance_unit", '"1kohm"', '"1ohm"'),
        ("slew_derate_from_library", "1.0", "0.9"),
        ("nom_voltage", "1.8", "1.6"),
        ("nom_voltage", "1.8", "1.8000001"),
    ]
    + [(name, "40.0", "41.0") for name in THRESHOLDS],
)
def test_header_difference_is_refused(name, value, other):
    first, second = refused(library("INV", **{name: value}), library("BUF", **{name: other}))
    assert f"{name} is {value} in input 1" in first and f"and {other} in input 2" in first
    assert f"{name} is {other} in input 1" in second and f"and {value} in input 2" in second


def test_equal_numbers_in_other_text_agree():
    merged = merge([library("INV", nom_voltage="1.8"), library("BUF", nom_voltage="1.80")], "unit_tt")
    assert merged.attribute("nom_voltage") == "1.8"


def test_capacitive_load_unit_difference_is_refused():
    picofarad = library("INV")
    femtofarad = parse_text(BASE.replace("CELL", "BUF").replace('(1.0, "pf")', '(1.0, "ff")'))
    messages = refused(picofarad, femtofarad)
    assert all("capacitive_load_unit" in message and '"ff"' in message and '"pf"' in message for message in messages)

    # Accept the same scale in other text
    same = parse_text(BASE.replace("CELL", "BUF").replace('(1.0, "pf")', '(1.000, "pf")'))
    assert len(merge([picofarad, same], "unit_tt").groups("cell")) == 2


@pytest.mark.parametrize("name", ["time_unit", "nom_voltage", "slew_derate_from_library", "output_threshold_pct_fall"])
def test_missing_header_attribute_is_refused(name):
    lacking = parse_text(re.sub(rf"    {name} : [^;]*;\n", "", BASE.replace("CELL", "BUF")))
    for pair in ([library("INV"), lacking], [lacking, library("INV")]):
        with pytest.raises(LibertyError, match=rf"{name} is missing from input \d \(library unit_tt\)"):
            merge(pair, "unit_tt")


# Each bound picks the least or greatest of two unequal values
BOUNDS = [
    ("input_voltage", "CELL__A", "vil", "0.70", "0.72", "0.70"),
    ("input_voltage", "CELL__A", "vih", "1.10", "1.12", "1.12"),
    ("output_voltage", "CELL__Y", "vol", "0.01", "0.03", "0.03"),
    ("output_voltage", "CELL__Y", "voh", "1.77", "1.79", "1.77"),
]


@pytest.mark.parametrize("kind, group, name, low, high, expected", BOUNDS)
@pytest.mark.parametrize("order", ["low first", "high first"])
def test_noise_bound(kind, group, name, low, high, expected, order):
    pair = [library(**{name: low}), library(**{name: high})]
    if order == "high first":
        pair.reverse()
    merged = merge(pair, "unit_tt")
    assert merged.group(kind, group).attribute(name) == expected
    assert len(merged.groups("cell")) == 1

    # Leave the other values as they were
    wanted = library().group(kind, group)
    wanted.set(name, expected)
    assert merged.group(kind, group) == wanted


@pytest.mark.parametrize("kind, group, name, low, high, expected", BOUNDS)
def test_noise_bound_of_three(kind, group, name, low, high, expected):
    middle = f"{(float(low) + float(high)) / 2:.3f}"
    for values in ([middle, low, high], [high, middle, low], [low, high, middle]):
        merged = merge([library(**{name: value}) for value in values], "unit_tt")
        assert merged.group(kind, group).attribute(name) == expected


def test_equal_bounds_keep_the_first_text():
    merged = merge([library(vil="0.7"), library(vil="0.70")], "unit_tt")
    assert merged.group("input_voltage", "CELL__A").attribute("vil") == "0.7"


@pytest.mark.parametrize("name, value", [("vimin", "0.1"), ("vimax", "1.7"), ("vomin", "0.1"), ("vomax", "1.7")])
def test_noise_limits_must_agree(name, value):
    for message in refused(library(), library(**{name: value})):
        assert name in message


@pytest.mark.parametrize("name", ["vil", "vih", "vol", "voh"])
def test_noise_value_that_is_not_a_number_is_refused(name):
    for message in refused(library(), library(**{name: "0.5 * VDD"})):
        assert f"{name} is" in message and "must be numbers" in message


@pytest.mark.parametrize("value", ["1e99999999999999999999", "1e400", "-1e-400"])
def test_number_beyond_a_float_is_refused(value):
    outside = "outside the range of a floating-point number"

    # Compare a header attribute given in both
    messages = refused(library("INV", nom_voltage=value), library("BUF", nom_voltage=value))
    assert all(f"library / nom_voltage is {value}, {outside}" in message for message in messages)

    # Bound a noise value
    for message in refused(library(), library(vil=value)):
        assert "input_voltage" in message and f"vil in input " in message and f"is {value}, {outside}" in message


def test_noise_group_with_other_statements_is_refused():
    longer = parse_text(BASE.replace("vimax : 1.8;", "vimax : 1.8;\n        vimin : 0;"))
    for message in refused(library(), longer):
        assert "input_voltage" in message and "statements" in message


def test_cell_given_twice_must_agree():
    merged = merge([library(), library()], "unit_tt")
    assert len(merged.groups("cell")) == 1

    # Refuse a cell whose area differs
    for message in refused(library(), library(area="1.30")):
        assert 'cell ("CELL")' in message and "area is" in message and "1.30" in message and "1.25" in message


def test_cell_table_given_twice_must_agree():
    other = parse_text(BASE.replace('"0.033, 0.044"', '"0.033, 0.045"'))
    for message in refused(library(), other):
        assert "cell_rise" in message and "values" in message


def test_template_defined_twice_is_refused():
    other = parse_text(BASE.replace("CELL", "BUF").replace('index_1 ("1, 2");', 'index_1 ("1, 3");'))
    for message in refused(library("INV"), other):
        assert 'lu_table_template ("delay_2x2")' in message and "index_1" in message


def test_operating_conditions_defined_twice_are_refused():
    for message in refused(library("INV"), library("BUF", temperature="27.0")):
        assert "operating_conditions" in message and "temperature is" in message


def test_voltage_map_defined_twice_is_refused():
    other = parse_text(BASE.replace("CELL", "BUF").replace('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", 1.6);'))
    for message in refused(library("INV"), other):
        assert 'voltage_map ("VPWR", 1.8)' in message and 'voltage_map ("VPWR", 1.6)' in message


def defines(group):
    """Return the arguments of each define of a library, in order."""
    return [item.args for item in group.items if type(item) is Complex and item.name == "define"]


def test_defines_of_one_name_for_two_groups_are_both_kept():
    # Liberty keys a define by its name and its group, so that pin and cell may each carry unit_note
    flag = "define (unit_flag, library, string);"
    for_pin, for_cell = "define (unit_note, pin, string);", "define (unit_note, cell, string);"
    inverter = parse_text(BASE.replace("CELL", "INV").replace(flag, f"{flag}\n    {for_pin}"))
    buffer = parse_text(BASE.replace("CELL", "BUF").replace(flag, f"{flag}\n    {for_cell}"))
    both = parse_text(BASE.replace("CELL", "NAND2").replace(flag, f"{flag}\n    {for_pin}\n    {for_cell}"))
    library_flag = ["unit_flag", "library", "string"]
    pin_note, cell_note = ["unit_note", "pin", "string"], ["unit_note", "cell", "string"]

    # Keep both, from two inputs in either order and from one input
    assert defines(merge([inverter, buffer], "unit_tt")) == [library_flag, pin_note, cell_note]
    assert defines(merge([buffer, inverter], "unit_tt")) == [library_flag, cell_note, pin_note]
    assert defines(merge([both], "unit_tt")) == [library_flag, pin_note, cell_note]
    assert defines(merge([both, inverter, buffer], "unit_tt")) == [library_flag, pin_note, cell_note]


def test_defines_of_one_name_and_group_must_agree():
    flag = "define (unit_flag, library, string);"
    other = parse_text(BASE.replace("CELL", "BUF").replace(flag, "define (unit_flag, library, float);"))
    for message in refused(library("INV"), other):
        assert "define (unit_flag, library, string)" in message and "define (unit_flag, library, float)" in message


def test_other_header_attribute_must_agree():
    for message in refused(library("INV"), library("BUF", default_wire_load_mode="enclosed")):
        assert "default_wire_load_mode is" in message


@pytest.mark.parametrize(
    "inputs, reason",
    [
        ([], "at least one library"),
        ([Group("cell", ['"x"'], [])], "not a library"),
        (["library"], "not a library"),
    ],
)
def test_bad_inputs_are_refused(inputs, reason):
    with pytest.raises(LibertyError, match=reason):
        merge(inputs, "unit_tt")


@pytest.mark.parametrize("name", ['unit"tt', "unit\ntt", "unit\\tt"])
def test_bad_name_is_refused(name):
    with pytest.raises(LibertyError, match="cannot name a library"):
        merge([library()], name)
