"""Liberty table lookup tests"""

import math
from pathlib import Path

import pytest

from unfurl_margins.liberty.parse import parse_text
from unfurl_margins.liberty.table import Table, interpolate, is_table, read_table, read_templates, table_variables
from unfurl_margins.liberty.tree import Attribute, Group, LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
BASE = (CASES / "scale_tables.lib").read_text()
WHERE = 'cell ("TABLES") / pin ("Y")'

# The 3 x 4 cell_rise table of the case, whose corners all differ and which is not a plane
SLEWS = (0.1, 0.2, 0.4)
LOADS = (0.01, 0.02, 0.04, 0.08)
ROWS = ((1.0, 2.0, 4.0, 8.0), (3.0, 5.0, 9.0, 17.5), (6.0, 9.5, 16.0, 30.0))


def edited(*replacements):
    """Return the case text with each old text, found once, replaced by a new one."""
    text = BASE
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def table_group(kind, text=BASE):
    """Find one table group of the case cell by its kind, with the library's templates and its place."""
    library = parse_text(text, "scale_tables.lib")
    pin = library.group("cell", "TABLES").group("pin", "Y")
    for parent in pin.groups("timing") + pin.groups("internal_power"):
        group = parent.find(kind)
        if group is not None:
            return group, read_templates(library), f"{WHERE} / {parent.label()}"
    raise AssertionError(f"no {kind} table in the case")


def read(kind, text=BASE):
    """Read one table of the case cell by its kind."""
    return read_table(*table_group(kind, text))


def refused(kind, *replacements):
    """Read a table of an edited case and return the refusal."""
    with pytest.raises(LibertyError) as caught:
        read(kind, edited(*replacements))
    message = str(caught.value)
    print(f"  refused: {message}")
    assert 'cell ("TABLES")' in message and kind in message
    return message


def test_read_two_axes():
    table = read("cell_rise")
    assert table == Table(SLEWS, LOADS, ROWS)
    assert table.axes == 2
    assert ROWS[0][0] != ROWS[0][-1] != ROWS[-1][0] != ROWS[-1][-1] != ROWS[0][0]
    assert ROWS[0][0] + ROWS[1][1] != ROWS[0][1] + ROWS[1][0], "the case table must not be a plane"


def test_template_index_stands_where_the_table_gives_none():
    table = read("cell_fall")
    assert table.index_1 == (1.0, 2.0, 3.0)
    assert table.index_2 == (1.0, 2.0, 3.0, 4.0)
    assert table.values[2] == (31.0, 32.0, 33.0, 35.0)


def test_table_index_overrides_the_template():
    text = edited(('index_1 ("1, 2, 3");', 'index_1 ("5, 6, 7");'))
    assert read("cell_rise", text).index_1 == SLEWS
    assert read("cell_fall", text).index_1 == (5.0, 6.0, 7.0)


def test_read_one_axis_and_scalar():
    power = read("rise_power")
    assert (power.axes, power.index_1, power.index_2) == (1, (0.1, 0.2, 0.4, 0.8), ())
    assert power.values == ((0.5, 0.7, 1.3, 2.0),)
    scalar = read("fall_power")
    assert (scalar.axes, scalar.values) == (0, ((0.25,),))
    assert interpolate(scalar, None) == (0.25, False)


@pytest.mark.parametrize(
    "kind, variables",
    [
        ("cell_rise", ("input_net_transition", "total_output_net_capacitance")),
        ("rise_power", ("input_transition_time",)),
        ("fall_power", ()),
    ],
)
def test_table_variables_come_from_the_template(kind, variables):
    group, templates, where = table_group(kind)
    assert is_table(group)
    assert table_variables(group, templates, where) == variables


def test_table_variables_of_an_undefined_template_are_refused():
    group, templates, where = table_group("rise_power", edited(('rise_power ("power_4")', 'rise_power ("power_9")')))
    with pytest.raises(LibertyError, match=r"internal_power \(\): template power_9 is not defined by the library"):
        table_variables(group, templates, where)


def test_group_without_values_and_an_attribute_are_no_tables():
    library = parse_text(BASE, "scale_tables.lib")
    timing = library.group("cell", "TABLES").group("pin", "Y").groups("timing")[0]
    assert not is_table(timing)
    assert not is_table(Attribute("values", '"1"'))
    assert not is_table(Group("cell_rise", ['"delay_3x4"'], []))


def test_every_grid_point_comes_back_unchanged():
    table = read("cell_rise")
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert interpolate(table, x, y) == (ROWS[i][j], False)


# Points with their hand-worked value, t and u being the weights in the interval on each axis
INSIDE = [
    # Middle of the first cell, mean of 1, 2, 3 and 5
    (0.15, 0.015, 2.75),
    # t = 0.25 between rows 0 and 1, u = 0.5 between loads 0.02 and 0.04: 3 + 0.25 * (7 - 3)
    (0.125, 0.03, 4.0),
    # Last interval of both axes, t = 0.5 and u = 0.25: (11.125 + 19.5) / 2
    (0.3, 0.05, 15.3125),
    # Last slew value, u = 0.5 in the last interval of loads: 16 + 0.5 * 14
    (0.4, 0.06, 23.0),
    # Last load value, t = 0.5 in the first interval of slews: (8 + 17.5) / 2
    (0.15, 0.08, 12.75),
]


@pytest.mark.parametrize("x, y, expected", INSIDE)
def test_bilinear_inside_the_grid(x, y, expected):
    value, extrapolated = interpolate(read("cell_rise"), x, y)
    print(f"  ({x}, {y}) gives {value!r}, by hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12)
    assert not extrapolated


def test_bilinear_differs_from_a_plane():
    # A plane through three corners of the first cell misses the fourth
    value, _ = interpolate(read("cell_rise"), 0.15, 0.015)
    plane = 1.0 + 0.5 * (3.0 - 1.0) + 0.5 * (2.0 - 1.0)
    assert value != pytest.approx(plane)


# Points outside an axis, with the value from the end interval worked by hand
OUTSIDE = [
    # Below the slews, t = -0.5 in the first interval at load 0.01: 1 - 0.5 * 2
    (0.05, 0.01, 0.0),
    # Above the slews, t = 2 in the last interval at load 0.02: 5 + 2 * 4.5
    (0.6, 0.02, 14.0),
    # Below the loads, u = -0.5 in the first interval at slew 0.4: 6 - 0.5 * 3.5
    (0.4, 0.005, 4.25),
    # Above the loads, u = 1.5 in the last interval at slew 0.1: 4 + 1.5 * 4
    (0.1, 0.1, 10.0),
    # Above both, t = u = 1.5 in the last cell: 21.75 + 1.5 * (37 - 21.75)
    (0.5, 0.1, 44.625),
    # Below both, t = u = -1 in the first cell: 1 - (2 - 1) - (3 - 1) + (5 - 3 - 2 + 1)
    (0.0, 0.0, -1.0),
]


@pytest.mark.parametrize("x, y, expected", OUTSIDE)
def test_extrapolation_is_flagged(x, y, expected):
    value, extrapolated = interpolate(read("cell_rise"), x, y)
    print(f"  ({x}, {y}) gives {value!r}, by hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert extrapolated


# The 1-axis table: index 0.1, 0.2, 0.4, 0.8 with values 0.5, 0.7, 1.3, 2.0
ONE_AXIS = [
    (0.2, 0.7, False),
    (0.8, 2.0, False),
    (0.3, 1.0, False),
    (0.6, 1.65, False),
    (0.05, 0.4, True),
    (1.0, 2.35, True),
]


@pytest.mark.parametrize("x, expected, flagged", ONE_AXIS)
def test_one_axis(x, expected, flagged):
    value, extrapolated = interpolate(read("rise_power"), x)
    print(f"  {x} gives {value!r}, by hand {expected}")
    assert value == pytest.approx(expected, rel=1e-12)
    assert extrapolated is flagged


@pytest.mark.parametrize(
    "x, y, expected, flagged",
    [
        (0.2, 0.02, 0.2, False),
        (0.2, 0.03, 0.3, False),
        (0.3, 0.03, 0.3, True),
        (0.1, 0.08, 0.6, True),
        (0.2, 0.1, 0.7, True),
    ],
)
def test_single_value_axis_is_constant_along_it(x, y, expected, flagged):
    table = read("rise_transition")
    assert table.index_1 == (0.2,)
    value, extrapolated = interpolate(table, x, y)
    assert value == pytest.approx(expected, rel=1e-12)
    assert extrapolated is flagged


# Texts of the case that the refusals edit
SLEW_INDEX = 'index_1 ("0.1, 0.2, 0.4");'
LOAD_INDEX = 'index_2 ("0.01, 0.02, 0.04, 0.08");'
ROW_1 = '"3.0, 5.0, 9.0, 17.5"'
FIRST_VALUES = 'values ("1.0, 2.0, 4.0, 8.0", \\'
TEMPLATE_INDEX = 'index_1 ("1, 2, 3");\n        index_2 ("1, 2, 3, 4");\n'
SECOND_VARIABLE = 'variable_2 : "total_output_net_capacitance";'
POWER_INDEX = 'index_1 ("0.1, 0.2, 0.4, 0.8");'
POWER_VALUES = 'values ("0.5, 0.7, 1.3, 2.0");'
SCALAR_VALUES = 'values ("0.25");'


@pytest.mark.parametrize(
    "kind, replacements, reason",
    [
        ("cell_rise", [(SECOND_VARIABLE, SECOND_VARIABLE + '\n variable_3 : "time";')], "third axis"),
        ("cell_rise", [(LOAD_INDEX, LOAD_INDEX + '\n index_3 ("1, 2");')], "index_3"),
        ("cell_rise", [(ROW_1, '"3.0, 5.0, 9.0"')], "ragged"),
        ("cell_rise", [(ROW_1 + ", \\", "")], "2 rows, and the index wants 3"),
        ("cell_rise", [(SLEW_INDEX, 'index_1 ("0.1, 0.2, 0.4, 0.8");')], "3 rows, and the index wants 4"),
        ("cell_rise", [(LOAD_INDEX, 'index_2 ("0.01, 0.02, 0.04");')], "4 entries, and the index wants 3"),
        ("cell_rise", [(ROW_1, '"3.0, 5.0, x, 17.5"')], "'x', not a finite number"),
        ("cell_rise", [(ROW_1, '"3.0, 5.0, , 17.5"')], "not a finite number"),
        ("cell_rise", [(LOAD_INDEX, 'index_2 ("0.01, 0.02, 0.04, nan");')], "index_2 entry 3"),
        ("cell_rise", [(SLEW_INDEX, 'index_1 ("0.1, 0.2, 0.2");')], "index_1 does not rise strictly"),
        ("cell_rise", [(LOAD_INDEX, 'index_2 ("0.01, 0.04, 0.02, 0.08");')], "index_2 does not rise strictly"),
        ("cell_rise", [('cell_rise ("delay_3x4")', 'cell_rise ("nokit_3x4")')], "template nokit_3x4 is not defined"),
        ("cell_rise", [('cell_rise ("delay_3x4")', "cell_rise ()")], "names no template"),
        ("cell_rise", [(TEMPLATE_INDEX, ""), (SLEW_INDEX, "")], "gives one index_1"),
        ("cell_rise", [('variable_1 : "input_net_transition";', "")], "no variable_1"),
        ("cell_rise", [(FIRST_VALUES, 'values ("1.0, 2.0, 4.0, 8.0");\n ' + FIRST_VALUES)], "values is given twice"),
        ("rise_power", [(POWER_VALUES, "")], "no values"),
        ("rise_power", [(POWER_INDEX, POWER_INDEX + '\n index_2 ("1, 2");')], "has no variable_2"),
        ("rise_power", [(POWER_VALUES, 'values ("0.5, 0.7, 1.3");')], "3 entries, and the index wants 4"),
        ("fall_power", [(SCALAR_VALUES, 'values ("0.25, 0.5");')], "2 entries, and the index wants 1"),
        ("fall_power", [(SCALAR_VALUES, 'index_1 ("1");\n ' + SCALAR_VALUES)], "a scalar table has no index_1"),
    ],
)
def test_refusal(kind, replacements, reason):
    assert reason in refused(kind, *replacements)


@pytest.mark.parametrize(
    "replacements, reason",
    [
        ([(ROW_1, '"3.0, 5.0, 1e99999999999999999999, 17.5"')], "values row 1 entry 2 is 1e99999999999999999999"),
        ([(ROW_1, '"3.0, 5.0, 1e400, 17.5"')], "values row 1 entry 2 is 1e400"),
        ([(ROW_1, '"3.0, 5.0, 1e-400, 17.5"')], "values row 1 entry 2 is 1e-400"),
        ([(LOAD_INDEX, 'index_2 ("0.01, 0.02, 0.04, 1.8e308");')], "index_2 entry 3 is 1.8e308"),
        ([(SLEW_INDEX, 'index_1 ("-1e-99999999999999999999, 0.2, 0.4");')], "index_1 entry 0 is -1e-99999999999999999999"),
    ],
)
def test_entry_beyond_a_float_is_refused(replacements, reason):
    assert f"{reason}, outside the range of a floating-point number" in refused("cell_rise", *replacements)


def test_entry_at_the_ends_of_a_float_is_read():
    table = read("cell_rise", edited((ROW_1, '"5e-324, 5.0, 9.0, 1.7e308"')))
    assert table.values[1] == (5e-324, 5.0, 9.0, 1.7e308)


def test_template_defined_twice_is_refused():
    text = edited(('power_lut_template ("power_4")', 'lu_table_template ("delay_3x4")'))
    with pytest.raises(LibertyError, match="template delay_3x4 is defined twice"):
        read_templates(parse_text(text))


@pytest.mark.parametrize(
    "index_1, index_2, values, reason",
    [
        ((0.1, 0.2), (), ((1.0, 2.0), (3.0, 4.0)), "2 rows, and the index wants 1"),
        ((), (0.1, 0.2), ((1.0, 2.0),), "index_2 but no index_1"),
        ((0.2, 0.1), (), ((1.0, 2.0),), "does not rise strictly"),
        ((0.1, 0.2), (), ((1.0, math.inf),), "not a finite number"),
        ((0.1, "0.2"), (), ((1.0, 2.0),), "not a finite number"),
        ((), (), (), "0 rows"),
    ],
)
def test_table_refuses_a_bad_shape(index_1, index_2, values, reason):
    with pytest.raises(LibertyError, match=reason):
        Table(index_1, index_2, values)


@pytest.mark.parametrize(
    "point, reason",
    [
        ((None, 0.01), "needs a finite number on axis 1"),
        ((0.1, None), "needs a finite number on axis 2"),
        ((math.nan, 0.01), "needs a finite number on axis 1"),
        (("0.1", 0.01), "needs a finite number on axis 1"),
        ((True, 0.01), "needs a finite number on axis 1"),
    ],
)
def test_interpolate_refuses_a_bad_point(point, reason):
    with pytest.raises(LibertyError, match=reason):
        interpolate(read("cell_rise"), *point)


def test_interpolate_refuses_an_axis_the_table_lacks():
    with pytest.raises(LibertyError, match="takes no value on axis 2"):
        interpolate(read("rise_power"), 0.1, 0.2)
    with pytest.raises(LibertyError, match="takes no value on axis 1"):
        interpolate(read("fall_power"), 0.1)
    with pytest.raises(LibertyError, match="needs a Table"):
        interpolate(((1.0,),), 0.1)


@pytest.mark.parametrize(
    "table, point, expected",
    [
        (Table((-1e308, 1e308), (), ((-1e308, 1e308),)), (0.5,), 0.5),
        (Table((-1e308, 1e308), (), ((1e308, -1e308),)), (-0.25,), 0.25),
        (Table((0.0, 1.0), (-1e308, 1e308), ((-1e308, 1e308), (-1e308, 1e308))), (0.5, 2.0), 2.0),
        (Table((-1e308, 1e308), (0.0, 1.0), ((0.0, 4.0), (0.0, 8.0))), (0.0, 0.5), 3.0),
    ],
    ids=["rising axis span", "falling entries", "index_2 span", "index_1 span"],
)
def test_interpolate_reads_an_interval_past_a_float_exactly(table, point, expected):
    # Check points on an interval that overflows a float, where a float weight would come out as zero
    value, outside = interpolate(table, *point)
    print(f"interpolate: {point} gives {value!r}, expected {expected!r}")
    assert value == pytest.approx(expected, rel=1e-12) and not outside


@pytest.mark.parametrize(
    "table, point",
    [
        (Table((0.0, 1e-300), (), ((0.0, 1e300),)), (1e10,)),
        (Table((0.0, 1.0), (0.0, 1e-300), ((0.0, 1e300), (0.0, 1e300))), (0.5, 1e10)),
    ],
)
def test_interpolate_refuses_a_value_past_a_float(table, point):
    with pytest.raises(LibertyError, match="outside the range of a floating-point number"):
        interpolate(table, *point)


def test_interpolate_refuses_an_extrapolation_past_a_float():
    # Extend a row that ends at 1.7e308 to just under the largest float, about 1.797e308
    table = Table((0.0, 1.0), (), ((0.0, 1.7e308),))
    value, outside = interpolate(table, 1.05)
    print(f"interpolate: 1.05 gives {value!r}")
    assert value == pytest.approx(1.785e308, rel=1e-12) and outside

    # Extend it just past and far past
    for x in (1.06, 2.0):
        print(f"interpolate: {x} must be refused")
        with pytest.raises(LibertyError, match="outside the range of a floating-point number"):
            interpolate(table, x)
